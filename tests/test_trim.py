#------------------------------------------------------------------------------
# test_trim.py
# Production trim, its meters and its command benches
#------------------------------------------------------------------------------
import io
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# The project is not installed, so its root goes on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nanobias.drift import drift_bench
from nanobias.kit import header
from nanobias.meter import (CODE_SETTLE, OPERATING_SETTLE, Bench, Corner, MeterError, ReplicaMeter, Run,
                            StreamMeter, TableMeter, check_on, check_rails, check_reading, parse_reading)
from nanobias.ontime import (K_ORDER, capacitor, capacitor_program, held_current, node_capacitance,
                             kstep_bench, ontime_bench, program, tail_program)
from nanobias.trim import TARGET, TrimRejected, read_outputs, trim, trim_bench

CASES = ROOT / "tests" / "cases"
STANDIN = CASES / "nanobias_standin.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class LawMeter:
    """A part that reads 20 nA x gain x (45 + code) / 60.5 and records what is asked."""

    def __init__(self, gain):
        self.gain = gain
        self.asked = []

    def read(self, code):
        self.asked.append(code)
        return TARGET * self.gain * (45 + code) / 60.5


class RecordingMeter:
    """A readings file that records the codes asked for."""

    def __init__(self, name):
        self.table = TableMeter(CASES / name)
        self.asked = []

    def read(self, code):
        self.asked.append(code)
        return self.table.read(code)


def run_trim(arguments, replies=""):
    return subprocess.run([sys.executable, "-m", "nanobias.trim", *arguments], input=replies, cwd=ROOT,
                          capture_output=True, text=True)


def replies_for(name, codes):
    table = TableMeter(CASES / name)
    return "".join(f"{code} {table.read(code):.6e}\n" for code in codes)


#------------------------------------------------------------------------------
# Procedure on known readings
#------------------------------------------------------------------------------
@pytest.mark.parametrize("gain, code", [(0.85, 26), (0.95, 19), (1.07, 12), (1.25, 3)])
def test_linear_law_gives_nearest_code(gain, code):
    result = trim(LawMeter(gain))
    assert result.code == code
    assert result.residual == pytest.approx(gain * (45 + code) / 60.5 - 1, abs=1e-12)
    assert result.step == pytest.approx(gain / 60.5, rel=1e-9)


def test_linear_file_reads_fit_codes_then_neighbours():
    meter = RecordingMeter("trim_linear.txt")
    result = trim(meter)
    assert meter.asked == [8, 24, 11, 12, 13]
    assert result.fitted == pytest.approx(60.5 / 1.07 - 45, abs=1e-3)
    assert result.code == 12
    assert result.residual == pytest.approx(0.0081, abs=1e-4)


@pytest.mark.parametrize("name", ["trim_linear.txt", "trim_fit_one_off.txt", "trim_recode.txt"])
def test_fit_codes_in_either_order_give_the_same_code(name):
    forward, backward = RecordingMeter(name), RecordingMeter(name)
    ahead = trim(forward, first=8)
    behind = trim(backward, first=24)
    assert forward.asked[:2] == [8, 24]
    assert backward.asked[:2] == [24, 8]
    assert (ahead.code, ahead.fitted, ahead.residual) == (behind.code, behind.fitted, behind.residual)


@pytest.mark.parametrize("gain, asked", [
    (60.5 / 59, [8, 24, 13, 14, 15, 16]),
    (60.5 / 60, [8, 24, 14, 15, 16]),
    (60.5 / 61, [8, 24, 15, 16, 17]),
    (60.5 / 62, [8, 24, 15, 16, 17, 18]),
    (60.5 / 64, [8, 24, 18, 19, 20]),
])
def test_carry_codes_are_read_together(gain, asked):
    meter = LawMeter(gain)
    trim(meter)
    assert meter.asked == asked


def test_best_code_past_the_carry_is_found():
    meter = RecordingMeter("trim_past_carry.txt")
    result = trim(meter)
    assert round(result.fitted) == 17
    assert meter.asked == [8, 24, 15, 16, 17, 18, 14]
    assert result.code == 15


def test_replica_falling_with_code_is_rejected():
    meter = LawMeter(1.0)
    meter.read = lambda code: TARGET * (60.5 - (code - 15.5)) / 60.5
    with pytest.raises(TrimRejected, match="does not rise with the code"):
        trim(meter)


def test_non_monotonic_neighbours_are_rejected():
    meter = LawMeter(1.07)
    law = meter.read
    meter.read = lambda code: law(13) if code == 11 else law(code)
    with pytest.raises(TrimRejected, match="does not rise from code 11 to code 12"):
        trim(meter)


#------------------------------------------------------------------------------
# Review finding R4
#------------------------------------------------------------------------------
def test_fit_one_code_off_is_recoded_to_the_better_neighbour():
    result = trim(TableMeter(CASES / "trim_fit_one_off.txt"))
    assert round(result.fitted) == 10
    assert result.code == 11
    assert abs(result.residual) < 0.0005


def test_fitted_code_at_1p15_pct_is_recoded():
    meter = TableMeter(CASES / "trim_recode.txt")
    result = trim(meter)
    assert round(result.fitted) == 16
    assert meter.read(16) / TARGET - 1 == pytest.approx(0.0115, abs=1e-5)
    assert result.code == 15
    assert result.residual == pytest.approx(-0.00507, abs=5e-5)


def test_narrow_carry_does_not_narrow_the_acceptance_of_other_codes():
    meter = RecordingMeter("trim_narrow_carry.txt")
    result = trim(meter)
    assert round(result.fitted) == 17
    assert meter.asked == [8, 24, 15, 16, 17, 18, 19]
    assert result.code == 18
    assert result.residual == pytest.approx(0.00748, abs=1e-5)
    assert result.step == pytest.approx(0.01529, abs=1e-5)


def test_best_code_that_keeps_moving_is_rejected():
    # Codes 8 and 24 place the target at code 10, but every other code puts it at code 20.
    law = {8: 0.5 * TARGET, 24: 4.5 * TARGET}
    meter = LawMeter(1.0)
    meter.read = lambda code: meter.asked.append(code) or law.get(code, TARGET * (1 + 0.0165 * (code - 20)))
    with pytest.raises(TrimRejected, match="still moved after 3 further readings"):
        trim(meter)
    assert meter.asked == [8, 24, 9, 10, 11, 12, 13, 14]


def test_best_reading_1p15_pct_off_at_mid_code_is_rejected():
    with pytest.raises(TrimRejected, match=r"best code 15 reads -1\.15 %"):
        trim(TableMeter(CASES / "trim_wide_carry.txt"))


#------------------------------------------------------------------------------
# Rejected parts
#------------------------------------------------------------------------------
@pytest.mark.parametrize("name, fitted", [("trim_range_high.txt", "-4.67"), ("trim_range_low.txt", "41.43")])
def test_out_of_range_part_is_rejected(name, fitted):
    meter = RecordingMeter(name)
    with pytest.raises(TrimRejected, match=f"fitted code {re.escape(fitted)} is outside 0 to 31"):
        trim(meter)
    assert meter.asked == [8, 24]


@pytest.mark.parametrize("name", ["trim_range_high.txt", "trim_range_low.txt", "trim_wide_carry.txt"])
def test_rejected_part_writes_no_code(name):
    done = run_trim(["--readings", str(CASES / name)])
    assert done.returncode == 1
    assert done.stdout == ""
    assert "part rejected" in done.stderr and "no code written" in done.stderr


GARBLED = [
    ("", "input ended with no reading for code 8"),
    ("8 1.874711e-08\n", "input ended with no reading for code 24"),
    ("8 abc\n", "'abc' in the line '8 abc' is not a number"),
    ("8\n", "is not a reading"),
    ("8 1.874711e-08 A\n", "is not a reading"),
    ("8,1.874711e-08\n", "is not a reading"),
    ("x8 1.874711e-08\n", "does not start with a code"),
    ("40 1.874711e-08\n", "does not start with a code from 0 to 31"),
    ("9 1.874711e-08\n", "answers code 9, but code 8 was asked for"),
    ("8 nan\n", "is nan, not a finite current"),
    ("8 inf\n", "is inf, not a finite current"),
    ("8 -1.874711e-08\n", "outside 1e-09 A to 1e-07 A"),
    ("8 0\n", "outside 1e-09 A to 1e-07 A"),
    ("8 18.75\n", "outside 1e-09 A to 1e-07 A"),
    ("8 1.874711e-08\n24 2.440661e-08\n11 nan\n", "the reading for code 11 is nan"),
]


@pytest.mark.parametrize("replies, message", GARBLED)
def test_missing_or_garbled_reading_is_rejected(replies, message):
    requests = io.StringIO()
    with pytest.raises(TrimRejected, match=re.escape(message)):
        trim(StreamMeter(io.StringIO(replies), requests))
    assert "trim" not in requests.getvalue()


@pytest.mark.parametrize("replies, message", GARBLED[:4])
def test_garbled_tester_input_fails_on_the_command_line(replies, message):
    done = run_trim([], replies)
    assert done.returncode == 1
    assert message in done.stderr
    assert not re.search(r"(?m)^trim ", done.stdout)


def test_tester_protocol_in_both_orders():
    ahead = run_trim([], replies_for("trim_linear.txt", [8, 24, 11, 12, 13]))
    behind = run_trim(["--first", "24"], replies_for("trim_linear.txt", [24, 8, 11, 12, 13]))
    assert ahead.returncode == 0 and behind.returncode == 0
    assert ahead.stdout.split("\n")[:2] == ["code 8", "code 24"]
    assert behind.stdout.split("\n")[:2] == ["code 24", "code 8"]
    assert ahead.stdout.strip().split("\n")[-1] == behind.stdout.strip().split("\n")[-1] == "trim 12"


@pytest.mark.parametrize("edit, message", [
    (lambda lines: [line for line in lines if not line.startswith("12 ")], "has no reading for code 12"),
    (lambda lines: lines + ["12 2.0e-08"], "code 12 is read a second time"),
    (lambda lines: lines + ["12 twenty"], "'twenty' in the line '12 twenty' is not a number"),
])
def test_garbled_readings_file_fails(tmp_path, edit, message):
    path = tmp_path / "readings.txt"
    path.write_text("\n".join(edit((CASES / "trim_linear.txt").read_text().splitlines())) + "\n")
    done = run_trim(["--readings", str(path)])
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""


def test_missing_readings_file_fails(tmp_path):
    done = run_trim(["--readings", str(tmp_path / "absent.txt")])
    assert done.returncode == 1
    assert "there is no readings file" in done.stderr


#------------------------------------------------------------------------------
# Text meter parser
#------------------------------------------------------------------------------
@pytest.mark.parametrize("line, reading", [
    ("8 1.734e-08", (8, 1.734e-08)),
    ("  24\t2.5E-8  \n", (24, 2.5e-08)),
    ("0 0.00000002", (0, 2e-08)),
    ("31 3e-8", (31, 3e-08)),
])
def test_parser_reads_code_and_current(line, reading):
    assert parse_reading(line) == reading


@pytest.mark.parametrize("line", ["", "8", "8 2e-8 3", "32 2e-8", "-1 2e-8", "8.0 2e-8", "8 twenty", "8 20n"])
def test_parser_refuses_other_lines(line):
    with pytest.raises(MeterError):
        parse_reading(line)


@pytest.mark.parametrize("current, good", [(1e-9, True), (1e-7, True), (0.99e-9, False), (1.01e-7, False),
                                           (-2e-8, False), (float("nan"), False)])
def test_reading_range(current, good):
    if good:
        assert check_reading(8, current) == current
    else:
        with pytest.raises(MeterError):
            check_reading(8, current)


def test_tester_meter_skips_comments_and_writes_requests():
    requests = io.StringIO()
    meter = StreamMeter(io.StringIO("# tester ready\n\n8 1.9e-08\n"), requests)
    assert meter.read(8) == 1.9e-08
    assert requests.getvalue() == "code 8\n"


def test_table_meter_skips_comments():
    table = TableMeter(CASES / "trim_linear.txt")
    assert sorted(table.currents) == list(range(32))
    assert table.read(12) == pytest.approx(20e-9 * 1.07 * 57 / 60.5, rel=1e-6)


#------------------------------------------------------------------------------
# Command benches on the stand-in
#------------------------------------------------------------------------------
def corner(folder, process="tt", vdd=1.7, temp=27.0, name="tt"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp, vdd))
    (folder / "cells.spice").write_text("* the stand-in needs no leaf cells\n")
    return Corner(name, process, vdd, temp, "", folder / "header.spice", folder / "cells.spice", folder)


def figures(lines, name):
    found = [FIGURE.match(line) for line in lines if not line.startswith("#")]
    assert all(found), lines
    assert {match[1] for match in found} == {name}
    return [float(match[2]) for match in found]


def standin_current(code, gain=1.0, volts=0.5):
    return 0.35372e-9 * (45 + code) * gain * (1 + 0.005 * (volts - 0.5))


def test_trim_bench_on_standin(tmp_path):
    lines = trim_bench(corner(tmp_path), STANDIN)
    assert "# code = 12" in lines
    expected = [100 * (standin_current(12, gain, volts) / TARGET - 1)
                for volts in (0.2, 0.8) for gain in (1.0, 1.004, 0.996, 1.002)]
    assert figures(lines, "error_pct") == pytest.approx(expected, abs=0.005)


def test_trim_bench_uses_corner_supply(tmp_path):
    lines = trim_bench(corner(tmp_path, "ss", 1.5, 0.0, "ss_cold"), STANDIN)
    assert "# out0 at 0.60 V" in " ".join(lines)
    # 2.7 % low at 0 C, so code 13 reads -0.19 % and code 14 +1.53 %
    assert "# code = 13" in lines


def test_drift_bench_on_standin(tmp_path):
    drifts = figures(drift_bench(corner(tmp_path), STANDIN), "drift_pct")
    assert drifts == pytest.approx([-2.7] * 4 + [4.3] * 4, abs=0.005)


def test_ontime_bench_on_standin_at_cold_corner(tmp_path):
    lines = ontime_bench(corner(tmp_path, "ss", 1.5, 0.0, "ss_cold"), STANDIN)
    assert "# code = 12" in lines
    capacitor = next(line for line in lines if "on-time capacitor" in line)
    assert float(capacitor.split()[3]) == pytest.approx(2.23e3 * (31.47 + 0.245) ** 2 * 1e-6, rel=1e-3)
    errors = [float(match[2]) for match in map(FIGURE.match, lines) if match and match[1] == "error_pct"]
    after = [float(match[2]) for match in map(FIGURE.match, lines) if match and match[1] == "kstep_pct"]
    steps = [float(match[2]) for match in map(FIGURE.match, lines) if match and match[1] == "step_pct"]
    sink = standin_current(12) * 0.973 / TARGET
    assert errors == pytest.approx([100 * (1 / sink - 1)] * 15, abs=0.03)
    assert after == pytest.approx([100 * (1 / sink - 1)] * 15, abs=0.03)
    assert steps == pytest.approx([100 / (k + 1) for k in range(1, 15)], abs=0.03)


def test_kstep_bench_on_standin_times_the_ramps_after_each_change(tmp_path):
    lines = kstep_bench(corner(tmp_path), STANDIN)
    sink = standin_current(12) / TARGET
    assert figures(lines, "kstep_pct") == pytest.approx([100 * (1 / sink - 1)] * 15, abs=0.03)
    assert not any("sink on ton" in line for line in lines)


def test_ontime_bench_on_a_sample_leaves_out_the_sink_at_k_15(tmp_path):
    sample = corner(tmp_path)
    sample.seed = "3"
    lines = ontime_bench(sample, STANDIN)
    assert len([line for line in lines if line.startswith("error_pct")]) == 15
    assert not any(line.startswith(("# sink on ton", "# sink at k = 15")) for line in lines)


def test_mismatch_sample_holds_across_runs(tmp_path):
    values = []
    for seed in (None, 3, 4):
        (tmp_path / "header.spice").write_text(header("tt", 27.0, 1.7, seed))
        (tmp_path / "cells.spice").write_text("* the stand-in needs no leaf cells\n")
        place = Corner("tt", "tt", 1.7, 27.0, seed, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
        bench = Bench(place, "sample", STANDIN)
        programs, window, stop = capacitor_program({}, 20e-6)
        values.append([capacitor(bench.run(12, temp=27.0, vdd=1.7, mode="ontime", stop=stop, programs=programs),
                                 window) for _ in range(2)])
        bench.close()
    assert [first == second for first, second in values] == [True] * 3
    assert len({first for first, _ in values}) == 3


def test_capacitor_without_its_ramp_fails(tmp_path):
    bench = Bench(corner(tmp_path), "sample", STANDIN)
    programs, window, stop = capacitor_program({}, 20e-6)
    flat = {name: points for name, points in programs.items() if name != "vpre"}
    with pytest.raises(MeterError, match="on-time capacitor measures"):
        capacitor(bench.run(12, temp=27.0, vdd=1.7, mode="ontime", stop=stop, programs=flat), window)
    bench.close()


def test_bench_rejects_part_out_of_range(tmp_path):
    strong = tmp_path / "strong.spice"
    strong.write_text(STANDIN.read_text().replace("unit=0.35372n", "unit=0.5306n"))
    with pytest.raises(TrimRejected, match="outside 0 to 31"):
        trim_bench(corner(tmp_path / "run"), strong)


def test_bench_command_prints_figures_only_for_an_accepted_part(tmp_path):
    place = corner(tmp_path)
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.7",
                                "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "", "SIGNOFF_HEADER": str(place.header),
                                "SIGNOFF_NETLIST": str(place.netlist), "SIGNOFF_DIR": str(tmp_path)}
    command = [sys.executable, "-m", "nanobias.trim", "--bench", "--top"]
    done = subprocess.run([*command, str(STANDIN)], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert len(figures(done.stdout.strip().split("\n"), "error_pct")) == 8

    strong = tmp_path / "strong.spice"
    strong.write_text(STANDIN.read_text().replace("unit=0.35372n", "unit=0.5306n"))
    done = subprocess.run([*command, str(strong)], cwd=ROOT, env=environment, capture_output=True,
                          text=True)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "outside 0 to 31" in done.stderr


def test_bench_command_without_corner_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "nanobias.trim", "--bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_HEADER" in done.stderr
    assert done.stdout == ""


#------------------------------------------------------------------------------
# ngspice failures
#------------------------------------------------------------------------------
def test_missing_top_level_fails(tmp_path):
    with pytest.raises(MeterError, match="missing"):
        Bench(corner(tmp_path), "trim", tmp_path / "absent.spice")


def test_unknown_subcircuit_fails(tmp_path):
    broken = tmp_path / "broken.spice"
    broken.write_text(STANDIN.read_text().replace("Rsettle  nominal   ref  50k", "Xsettle  nominal ref no_such_cell"))
    with pytest.raises(MeterError, match="ngspice failed"):
        Bench(corner(tmp_path / "run"), "trim", broken)


def test_missing_vector_fails(tmp_path):
    bench = Bench(corner(tmp_path), "trim", STANDIN)
    run = bench.run(12, temp=27.0, vdd=1.7, stop=200e-6)
    with pytest.raises(MeterError, match="no vector no_such_node"):
        bench.session.vector("no_such_node")
    with pytest.raises(MeterError, match="never fell"):
        run.falling("ton", 0.3, 100e-6)
    with pytest.raises(MeterError, match="not inside the run"):
        run.mean("rep", window=300e-6)
    bench.close()


def test_failed_transient_fails(tmp_path):
    bench = Bench(corner(tmp_path), "trim", STANDIN)
    with pytest.raises(MeterError, match="ngspice failed"):
        bench.session.command("tran 1u 1m 2m")
    bench.close()


#------------------------------------------------------------------------------
# Powered runs
#------------------------------------------------------------------------------
def test_powered_run_follows_code_changes(tmp_path):
    bench = Bench(corner(tmp_path), "powered", STANDIN, settle=300e-6)
    powered = bench.power_up(0, temp=27.0, vdd=1.7, rep_en=1)
    assert powered.now == pytest.approx(300e-6, abs=2e-6)
    meter = ReplicaMeter(powered)
    readings = {code: meter.read(code) for code in (31, 0, 8)}
    assert powered.now == pytest.approx(300e-6 + 3 * CODE_SETTLE, abs=6e-6)
    for code, current in readings.items():
        assert current == pytest.approx(standin_current(code), rel=1e-4)
    bench.close()


def test_powered_run_reads_outputs_at_their_voltage(tmp_path):
    bench = Bench(corner(tmp_path), "powered", STANDIN, settle=300e-6)
    powered = bench.power_up(12, temp=27.0, vdd=1.7)
    low, high = (read_outputs(powered, 12, volts) for volts in (0.2, 0.8))
    assert low["out1"] == pytest.approx(standin_current(12, 1.004, 0.2), rel=1e-4)
    assert high["out1"] == pytest.approx(standin_current(12, 1.004, 0.8), rel=1e-4)
    bench.close()


def test_replaced_powered_run_fails(tmp_path):
    bench = Bench(corner(tmp_path), "powered", STANDIN, settle=100e-6)
    first = bench.power_up(12, temp=27.0, vdd=1.7)
    bench.run(12, temp=27.0, vdd=1.7, stop=50e-6)
    with pytest.raises(MeterError, match="replaced"):
        first.advance(10e-6)
    bench.close()


# A start-up latch that only the supply ramp sets
LATCH = ("Ckick    vdd       run  10p\n"
         "Rrun     run       vss  1meg\n"
         "Brun     vss       run  I={2e-6*u(v(run,vss)-0.5)}\n")


def latched(folder):
    """The stand-in with its reference held off until the latch is set, so its operating point is off."""
    text = STANDIN.read_text().replace("*u(v(vdd,vss)-1.2)}", "*u(v(vdd,vss)-1.2)*u(v(run,vss)-0.5)}")
    path = folder / "latched.spice"
    path.write_text(text.replace(".ends nanobias", LATCH + ".ends nanobias"))
    return path


def test_settled_start_reads_as_a_power_up(tmp_path):
    bench = Bench(corner(tmp_path), "settled", STANDIN, settle=300e-6)
    settled = bench.settle_up(12, temp=27.0, vdd=1.7, rep_en=1)
    assert settled.now == pytest.approx(OPERATING_SETTLE, abs=3e-6)
    assert settled.last.mean("rep") == pytest.approx(standin_current(12), rel=1e-4)
    assert ReplicaMeter(settled).read(20) == pytest.approx(standin_current(20), rel=1e-4)
    assert "powered up instead" not in Path(bench.session.log.name).read_text()
    bench.close()


def test_settled_start_of_a_part_that_needs_the_ramp_falls_back_to_a_power_up(tmp_path):
    bench = Bench(corner(tmp_path), "settled", latched(tmp_path), settle=300e-6)
    powered = bench.settle_up(12, temp=27.0, vdd=1.7, rep_en=1)
    assert powered.now == pytest.approx(300e-6, abs=3e-6)
    assert powered.last.mean("rep") == pytest.approx(standin_current(12), rel=1e-4)
    bench.close()
    log = Path(bench.session.log.name).read_text()
    assert "off or at a false state" in log
    assert "so the part is powered up instead" in log


def railed(folder):
    """The stand-in with an inner gate node below vss until the latch is set."""
    gate = "Bgate    gate      vss  V={1.4*u(v(run,vss)-0.5)-0.7}\n"
    path = folder / "railed.spice"
    path.write_text(STANDIN.read_text().replace(".ends nanobias", LATCH + gate + ".ends nanobias"))
    return path


def test_settled_start_with_an_inner_node_outside_the_rails_falls_back_to_a_power_up(tmp_path):
    bench = Bench(corner(tmp_path), "settled", railed(tmp_path), settle=300e-6, inner=("xdut.gate",))
    powered = bench.settle_up(12, temp=27.0, vdd=1.7, rep_en=1)
    assert powered.now == pytest.approx(300e-6, abs=3e-6)
    assert powered.last.waves["xdut.gate"][-1] == pytest.approx(0.7, abs=1e-6)
    assert powered.last.mean("rep") == pytest.approx(standin_current(12), rel=1e-4)
    bench.close()
    log = Path(bench.session.log.name).read_text()
    assert "xdut.gate spans -0.7 V to -0.7 V, outside the rails" in log
    assert "so the part is powered up instead" in log


def test_inner_nodes_are_the_gate_lines_of_the_macro_only(tmp_path):
    bench = Bench(corner(tmp_path), "settled", STANDIN)
    assert bench.inner == ()
    bench.close()


def test_check_rails_needs_every_inner_node_between_the_rails():
    time = np.linspace(0.0, 100e-6, 11)
    inside, below, above = np.full(11, 0.9), np.full(11, -0.76), np.full(11, 1.9)
    for waves in ({"vpc": inside, "vpp": below}, {"vpc": below, "vpp": inside}, {"vpc": above, "vpp": inside}):
        with pytest.raises(MeterError, match="outside the rails"):
            check_rails(Run(time, waves, "log"), ("vpc", "vpp"), 1.7)
    spike = inside.copy()
    spike[5] = -0.5
    with pytest.raises(MeterError, match="-0.5 V to 0.9 V"):
        check_rails(Run(time, {"vpc": spike}, "log"), ("vpc",), 1.7)
    check_rails(Run(time, {"vpc": np.full(11, -0.05), "vpp": np.full(11, 1.75)}, "log"), ("vpc", "vpp"), 1.7)


def test_check_rails_fails_on_a_missing_or_garbled_node():
    time = np.linspace(0.0, 100e-6, 11)
    with pytest.raises(MeterError, match="no vector vpp"):
        check_rails(Run(time, {"vpc": np.full(11, 0.9)}, "log"), ("vpc", "vpp"), 1.7)
    garbled = np.full(11, 0.9)
    garbled[3] = np.nan
    with pytest.raises(MeterError, match="no usable samples"):
        check_rails(Run(time, {"vpc": garbled}, "log"), ("vpc",), 1.7)


def test_check_on_needs_every_output_on():
    time = np.linspace(0.0, 100e-6, 11)
    on, off = np.full(11, 20e-9), np.full(11, 0.2e-9)
    for waves in ({"vout0": on, "vout1": off}, {"vout0": off, "vout1": on}):
        with pytest.raises(MeterError, match="false state"):
            check_on(Run(time, waves, "log"), ("out0", "out1"))
    check_on(Run(time, {"vout0": on, "vout1": on}, "log"), ("out0", "out1"))
    with pytest.raises(MeterError, match="false state"):
        check_on(Run(time, {"vout0": np.full(11, 150e-9)}, "log"), ("out0",))


def test_overlong_command_fails(tmp_path):
    bench = Bench(corner(tmp_path), "powered", STANDIN)
    with pytest.raises(MeterError, match="longer than libngspice takes"):
        bench.session.command("echo " + "x" * 1000)
    bench.close()


#------------------------------------------------------------------------------
# Programmed on-times
#------------------------------------------------------------------------------
def level(points, time):
    """Value of a PWL program at a time between its points."""
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def test_order_steps_across_the_whole_range_first():
    assert K_ORDER[:3] == (1, 15, 1)
    assert sorted(K_ORDER[1:]) == list(range(1, 16))


def released(programs, time):
    """Sum of the four release sources in series, 1 while the capacitor is held."""
    return sum(level(programs[name], time) for name in ("vpre_on", "vpre_on1", "vpre_on2", "vpre_on3"))


def test_program_sets_each_k_before_its_release_and_holds_between_ramps():
    farads, start = 2e-12, 1e-3
    programs, stepped, steady, stop = program(farads, start)
    assert set(programs) == {"vset_k0", "vset_k1", "vset_k2", "vset_k3", "vpre_on", "vpre_on1", "vpre_on2",
                             "vpre_on3"}
    assert all(len(" ".join(f"{t:.10g} {v:g}" for t, v in points)) < 900 for points in programs.values())
    for k in range(1, 16):
        ramp = 1.5 * farads * 0.5 / (k * 10e-9)
        assert steady[k] == pytest.approx(stepped[k] + ramp + 400e-6, abs=5e-9)
        for release in (stepped[k], steady[k]):
            code = sum(round(level(programs[f"vset_k{bit}"], release)) << bit for bit in range(4))
            assert code == k
            assert released(programs, release - 1e-9) == pytest.approx(1)
            assert released(programs, release + 2e-9) == pytest.approx(0)
            assert released(programs, release + ramp - 1e-9) == pytest.approx(0)
            assert released(programs, release + ramp + 3e-9) == pytest.approx(1)
    previous = {k: K_ORDER[index] for index, k in enumerate(K_ORDER[1:])}
    for k, release in stepped.items():
        change = release - 2e-6 - 1e-9
        before = sum(round(level(programs[f"vset_k{bit}"], change - 1e-9)) << bit for bit in range(4))
        assert before == previous[k]
    assert stepped[15] == pytest.approx(start + 2e-6 + 1e-9)
    assert stop > max(steady.values()) + 1.5 * farads * 0.5 / (8 * 10e-9)


def test_after_change_program_waits_before_each_change_instead():
    farads, start = 2e-12, 1e-3
    programs, stepped, steady, stop = program(farads, start, settled=False)
    assert steady == {} and sorted(stepped) == list(range(1, 16))
    window = lambda k: 1.5 * farads * 0.5 / (k * 10e-9)
    for previous, k in zip(K_ORDER[1:], K_ORDER[2:]):
        assert stepped[k] == pytest.approx(stepped[previous] + window(previous) + 400e-6 + 2e-6 + 2e-9, abs=5e-9)
        code = sum(round(level(programs[f"vset_k{bit}"], stepped[k])) << bit for bit in range(4))
        assert code == k
        assert released(programs, stepped[k] + window(k) / 2) == pytest.approx(0)
        assert released(programs, stepped[k] - 2e-6) == pytest.approx(1)
    assert stop == pytest.approx(stepped[K_ORDER[-1]] + window(K_ORDER[-1]) + 400e-6, abs=5e-9)


#------------------------------------------------------------------------------
# Sink at k = 15 on ton
#------------------------------------------------------------------------------
def triangle_run(farads, sink, drift=0.0, swap=False):
    """A held ton swept down, up and down between 0.8 V and 0.3 V, with a sink that drifts linearly."""
    time = np.arange(0.0, 90e-6, 0.25e-6)
    corners = ([0.0, 10e-6, 30e-6, 50e-6, 70e-6, 90e-6], [0.8, 0.8, 0.3, 0.8, 0.3, 0.3])
    if swap:
        corners = (corners[0], [0.3, 0.3, 0.8, 0.3, 0.8, 0.8])
    volts = np.interp(time, *corners)
    slope = np.gradient(volts, time)
    current = sink * (1 + drift * time / 10e-6) * (1 - np.exp(-volts / 0.1))
    return Run(time, {"ton": volts, "vpre": -(farads * slope + current)}, "synthetic")


SIDES = [(10e-6, 30e-6), (30e-6, 50e-6), (50e-6, 70e-6)]


@pytest.mark.parametrize("drift", [0.0, 2e-3, -2e-3])
def test_node_capacitance_from_a_triangle_cancels_sink_and_drift(drift):
    run = triangle_run(2.02e-12, 150e-9, drift)
    assert node_capacitance(run, SIDES) == pytest.approx(2.02e-12, rel=1e-4)


def test_node_capacitance_refuses_a_triangle_of_the_wrong_direction():
    with pytest.raises(MeterError, match="against the programmed side"):
        node_capacitance(triangle_run(2.02e-12, 150e-9, swap=True), SIDES)


def test_node_capacitance_refuses_a_short_or_garbled_sweep():
    run = triangle_run(2.02e-12, 150e-9)
    with pytest.raises(MeterError, match="does not sweep"):
        node_capacitance(run, [(10e-6, 20e-6), (30e-6, 50e-6), (50e-6, 70e-6)])
    with pytest.raises(MeterError, match="three sides"):
        node_capacitance(run, SIDES[:2])
    run.waves["vpre"][100] = np.nan
    with pytest.raises(MeterError, match="no usable samples"):
        node_capacitance(run, SIDES)
    with pytest.raises(MeterError, match="no usable samples"):
        node_capacitance(run, [(100e-6, 120e-6)] * 3)


def test_held_current_reads_the_sink_and_refuses_garbage():
    time = np.arange(0.0, 50e-6, 0.5e-6)
    run = Run(time, {"ton": np.full_like(time, 0.55), "vpre": np.full_like(time, -151e-9)}, "synthetic")
    assert held_current(run, (10e-6, 30e-6)) == pytest.approx(151e-9, rel=1e-9)
    run.waves["vpre"][:] = 151e-9
    with pytest.raises(MeterError, match="sink draws"):
        held_current(run, (10e-6, 30e-6))
    run.waves["vpre"][30] = np.inf
    with pytest.raises(MeterError, match="no usable samples"):
        held_current(run, (10e-6, 30e-6))


def test_tail_program_sets_k_15_and_sweeps_then_holds_ton():
    programs, _, _, start = program(2e-12, 1e-3)
    tail, windows, stop = tail_program(programs, start)
    assert set(tail) == set(programs) | {"vpre"}
    assert all(len(" ".join(f"{t:.10g} {v:g}" for t, v in points)) < 900 for points in tail.values())
    held = lambda time: released(tail, time)
    code = lambda time: sum(round(level(tail[f"vset_k{bit}"], time)) << bit for bit in range(4))
    assert code(start - 1e-9) == K_ORDER[-1] and code(windows["sides"][0][0]) == 15
    ends = [(0.8, 0.3), (0.3, 0.8), (0.8, 0.3)]
    for (begin, end), (high, low) in zip(windows["sides"], ends):
        assert begin > start and held(begin) == pytest.approx(1) and held(end) == pytest.approx(1)
        assert level(tail["vpre"], begin) == pytest.approx(high) and level(tail["vpre"], end) == pytest.approx(low)
    for (begin, end), volts in zip(windows["holds"], (0.55, 0.3, 0.55)):
        assert level(tail["vpre"], begin) == pytest.approx(volts) and level(tail["vpre"], end) == pytest.approx(volts)
    assert stop > windows["holds"][-1][1]


@pytest.fixture(scope="module")
def loaded_ontime(tmp_path_factory):
    """The on-time bench on a stand-in with 20 fF on ton and a sink knee of 0.1 V."""
    folder = tmp_path_factory.mktemp("loaded")
    loaded = folder / "loaded.spice"
    loaded.write_text(STANDIN.read_text().replace("knee=0.02 capacitance=0", "knee=0.1 capacitance=20f"))
    return ontime_bench(corner(folder / "run"), loaded)


def test_ontime_bench_reads_the_capacitance_on_ton(loaded_ontime):
    sink = next(line for line in loaded_ontime if line.startswith("# sink on ton"))
    assert float(sink.split(":")[1].split()[0]) == pytest.approx(20.0, abs=1.0)
    total = re.search(r"# ton at k = 15: (\S+) pF, the capacitor (\S+) pF and the sink (\S+) fF",
                      " ".join(loaded_ontime))
    assert float(total[1]) == pytest.approx(float(total[2]) + 0.020, abs=0.001)


def test_ontime_bench_reads_the_sink_at_the_low_end(loaded_ontime):
    line = next(line for line in loaded_ontime if line.startswith("# sink at k = 15"))
    change = float(re.search(r"change (\S+) %", line)[1])
    expected = 100 * ((1 - np.exp(-0.3 / 0.1)) / (1 - np.exp(-0.55 / 0.1)) - 1)
    assert change == pytest.approx(expected, abs=0.02)
    high = float(re.search(r"against (\S+) nA", line)[1])
    assert high == pytest.approx(0.5 * 15 * 1e9 * standin_current(12) * (1 - np.exp(-5.5)), rel=1e-3)
