#------------------------------------------------------------------------------
# test_cosim.py
# Schedule and readings of the register-in-the-loop bench
#------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

# The project is not installed, so its root goes on the path
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nanobias.cosim import (CLOCK_PERIOD, FIRST_EDGE, FIXTURE, LEVELS, RESET_CODE, check_cosim, check_loads,
                            code_at, codes, compile_register, mid_cycle, next_edge, on_time, schedule)
from nanobias.kit import header
from nanobias.meter import MeterError, Run
from nanobias.ontime import CAP_TYPICAL, EDGE, RAMP_LIMIT, SWING, UNIT

STANDIN = ROOT / "tests" / "cases" / "nanobias_standin.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def level(points, time):
    times, values = zip(*points)
    return float(np.interp(time, times, values))


def changes(points):
    """Times at which a PWL program starts to move."""
    return [start for (start, before), (_, after) in zip(points, points[1:]) if before != after]


def adc_code(plan, time):
    return sum(round(level(plan.programs[f"vset_adc{bit}"], time)) << bit for bit in range(4))


def typical_ramp(k):
    return CAP_TYPICAL * SWING / (k * UNIT)


#------------------------------------------------------------------------------
# Clock and schedule
#------------------------------------------------------------------------------
def test_clock_times_with_known_answers():
    assert FIRST_EDGE == pytest.approx(0.5e-6)
    assert mid_cycle(1.2e-6) == pytest.approx(2e-6)
    assert mid_cycle(2e-6) == pytest.approx(2e-6)
    assert next_edge(40e-6) == pytest.approx(40.5e-6)
    assert next_edge(40.5e-6) == pytest.approx(41.5e-6)


def test_clock_matches_the_fixture():
    text = FIXTURE.read_text()
    assert re.search(r"^\.param .*\bclock=1meg\b", text, re.M)
    assert 1 / CLOCK_PERIOD == pytest.approx(1e6)
    assert re.search(r"d_pwm\(.*frequency=\{clock\} init_phase=0\)", text)


def test_busy_covers_each_ramp_window():
    plan = schedule()
    busy, held = plan.programs["vset_busy"], plan.programs["vpre_on"]
    assert sorted(plan.windows) == [3, 12]
    for k, (release, end) in plan.windows.items():
        assert RAMP_LIMIT * typical_ramp(k) - 1e-12 <= end - release < RAMP_LIMIT * typical_ramp(k) + CLOCK_PERIOD
        assert plan.releases[k] == pytest.approx(release + EDGE / 2)
        inside = np.linspace(release + EDGE, end, 101)
        assert [level(busy, time) for time in inside] == [1] * 101
        assert [level(held, time) for time in inside] == [0] * 101
        for outside in (release - CLOCK_PERIOD, end + EDGE + CLOCK_PERIOD):
            assert (level(busy, outside), level(held, outside)) == (0, 1)


def test_code_change_falls_inside_the_first_on_time():
    plan = schedule()
    release, end = plan.windows[3]
    ramp = typical_ramp(3)
    assert adc_code(plan, release) == 3
    assert adc_code(plan, plan.pulses[0] + EDGE) == 12
    assert release < plan.pulses[0] < release + ramp
    assert sum(release < pulse < release + 0.9 * ramp for pulse in plan.pulses) == 3
    assert plan.pulses[-1] == pytest.approx(end - CLOCK_PERIOD)
    valid = plan.programs["vset_adc_valid"]
    for pulse in plan.pulses:
        edge = next_edge(pulse)
        assert level(valid, edge) == 1
        assert level(plan.programs["vset_busy"], edge) == 1


def test_every_input_changes_half_a_cycle_from_the_clock():
    plan = schedule()
    for source in ("vset_rst_n", "vset_busy", "vset_adc_valid", "vpre_on", *(f"vset_adc{bit}" for bit in range(4))):
        for time in changes(plan.programs[source]):
            phase = (time - FIRST_EDGE) / CLOCK_PERIOD % 1
            assert phase == pytest.approx(0.5, abs=1e-6), (source, time)


def register_model(plan):
    """Codes that a register of the specified behaviour takes on the schedule, as (edge, code)."""
    taken = [(0.0, RESET_CODE)]
    k = RESET_CODE
    edge = FIRST_EDGE
    while edge < plan.end:
        if level(plan.programs["vset_rst_n"], edge) < 0.5:
            new = RESET_CODE
        elif level(plan.programs["vset_adc_valid"], edge) > 0.5 and level(plan.programs["vset_busy"], edge) < 0.5:
            new = adc_code(plan, edge) or 1
        else:
            new = k
        if new != k:
            taken.append((edge, new))
            k = new
        edge += CLOCK_PERIOD
    return taken


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3), (1, 14)])
def test_register_model_loads_as_the_schedule_plans(first, second):
    plan = schedule(first, second)
    taken = register_model(plan)
    assert [code for _, code in taken] == [RESET_CODE, first, second]
    assert taken[1:] == [(pytest.approx(edge, abs=1e-12), code) for edge, code in plan.loads]
    first_load, second_load = taken[1][0], taken[2][0]
    assert first_load < plan.windows[first][0]
    assert plan.windows[first][1] < second_load < plan.windows[second][0]
    assert plan.windows[second][0] - second_load >= 400e-6


@pytest.mark.parametrize("first, second", [(3, 3), (0, 12), (3, 15), (16, 3), (15, 3)])
def test_schedule_refuses_codes_it_cannot_tell_apart(first, second):
    with pytest.raises(ValueError):
        schedule(first, second)


#------------------------------------------------------------------------------
# Register readings
#------------------------------------------------------------------------------
def register_run(steps, end=200e-6, ton=None, log="synthetic.log"):
    """A run whose register levels step to each (time, code) with 2 ns edges, on a 1 us grid."""
    grid = set(np.linspace(0, end, round(end / 1e-6) + 1))
    for time, _ in steps:
        grid |= {time, time + 2e-9}
    time = np.array(sorted(grid))
    waves = {}
    for bit, name in enumerate(LEVELS):
        points = [(0.0, steps[0][1] >> bit & 1)]
        for moment, code in steps[1:]:
            points += [(moment, points[-1][1]), (moment + 2e-9, code >> bit & 1)]
        waves[name] = np.interp(time, *zip(*points))
    if ton is not None:
        waves["ton"] = ton(time)
    return Run(time, waves, log)


def test_codes_read_each_load_in_order():
    run = register_run([(0.0, 15), (40.503e-6, 3), (120.503e-6, 12)])
    found = codes(run, 10e-6, 200e-6)
    assert [code for _, code in found] == [15, 3, 12]
    assert [time for time, _ in found] == pytest.approx([10e-6, 40.505e-6, 120.505e-6], abs=1e-12)
    assert code_at(run, 100e-6) == 3
    assert code_at(run, 199e-6) == 12


def test_bit_between_levels_fails():
    run = register_run([(0.0, 3)])
    run.waves["set_k2"] = np.where((run.time > 50e-6) & (run.time < 60e-6), 0.5, run.waves["set_k2"])
    with pytest.raises(MeterError, match="between its levels"):
        codes(run, 10e-6, 100e-6)
    assert codes(run, 70e-6, 100e-6) == [(70e-6, 3)]


@pytest.mark.parametrize("edit, message", [
    (lambda waves: waves.pop("set_k1"), "no wave set_k1"),
    (lambda waves: waves["set_k3"].__setitem__(20, np.nan), "not finite"),
])
def test_missing_or_garbled_level_fails(edit, message):
    run = register_run([(0.0, 3)])
    edit(run.waves)
    with pytest.raises(MeterError, match=message):
        codes(run, 10e-6, 100e-6)


def test_interval_outside_the_run_fails():
    run = register_run([(0.0, 3)])
    with pytest.raises(MeterError, match="not inside the run"):
        codes(run, 150e-6, 250e-6)


def test_loads_on_their_edges_pass_and_others_fail():
    loads = [(40.5e-6, 3), (120.5e-6, 12)]
    check_loads([(10e-6, 15), (40.505e-6, 3), (120.505e-6, 12)], loads)
    with pytest.raises(MeterError, match="where the schedule loads"):
        check_loads([(10e-6, 15), (40.505e-6, 12), (120.505e-6, 3)], loads)
    with pytest.raises(MeterError, match="where the schedule loads"):
        check_loads([(10e-6, 0), (40.505e-6, 3), (120.505e-6, 12)], loads)
    with pytest.raises(MeterError, match="where the schedule loads"):
        check_loads([(10e-6, 15), (40.505e-6, 3), (60.505e-6, 12), (120.505e-6, 12)], loads)
    with pytest.raises(MeterError, match="not on the clock edge"):
        check_loads([(10e-6, 15), (41.505e-6, 3), (120.505e-6, 12)], loads)
    with pytest.raises(MeterError, match="not on the clock edge"):
        check_loads([(10e-6, 15), (39.505e-6, 3), (120.505e-6, 12)], loads)


def test_log_of_a_register_that_did_not_run_fails(tmp_path):
    log = tmp_path / "cosim.log"
    log.write_text("stdout Instance: actrl   Message: WARNING: output scheduled with impossible delay "
                   "(-9.0099e-09) at 1.00099e-08/0.\n")
    check_cosim(log)
    log.write_text(log.read_text() + "stdout Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator "
                   "output counts: 4/0.\n")
    with pytest.raises(MeterError, match="output counts: 4/0"):
        check_cosim(log)
    with pytest.raises(MeterError, match="no log"):
        check_cosim(tmp_path / "absent.log")


#------------------------------------------------------------------------------
# On-time
#------------------------------------------------------------------------------
def falling_ton(release, duration):
    """ton held at 0.8 V until release, then down by 0.5 V in duration, then on to 0 V."""
    return lambda time: np.clip(0.8 - 0.5 * np.maximum(time - release, 0) / duration, 0.0, 0.8)


def test_on_time_with_known_answer():
    release = 100e-6
    run = register_run([(0.0, 3)], ton=falling_ton(release, 30e-6))
    measured, expected, last = on_time(run, release, 3, 2e-12)
    assert measured == pytest.approx(30e-6, rel=1e-6)
    assert expected == pytest.approx(2e-12 * 0.5 / 30e-9, rel=1e-9)
    assert measured / expected - 1 == pytest.approx(-0.1, abs=1e-5)
    assert last == 3

    run = register_run([(0.0, 12)], ton=falling_ton(release, 7.5e-6))
    measured, expected, last = on_time(run, release, 12, 2e-12)
    assert (measured / expected - 1, last) == (pytest.approx(-0.1, abs=1e-4), 12)


def test_on_time_that_changes_k_fails():
    release = 100e-6
    run = register_run([(0.0, 3), (110.503e-6, 12)], ton=falling_ton(release, 30e-6))
    with pytest.raises(MeterError, match="ran at k = 3 from .*, 12 from 110.505 us"):
        on_time(run, release, 3, 2e-12)


def test_on_time_that_never_ends_fails():
    release = 100e-6
    run = register_run([(0.0, 3)], ton=falling_ton(release, 60e-6))
    with pytest.raises(MeterError, match="did not end within its window"):
        on_time(run, release, 3, 2e-12)
    run = register_run([(0.0, 3)], ton=lambda time: np.full_like(time, 0.8))
    with pytest.raises(MeterError, match="never fell"):
        on_time(run, release, 3, 2e-12)


#------------------------------------------------------------------------------
# Register image
#------------------------------------------------------------------------------
def test_register_compiles_and_a_garbled_or_missing_source_fails(tmp_path):
    assert compile_register(tmp_path).is_file()
    garbled = tmp_path / "garbled.sv"
    garbled.write_text((ROOT / "rtl" / "nanobias_ctrl.sv").read_text().replace("endmodule", ""))
    with pytest.raises(MeterError, match="iverilog failed"):
        compile_register(tmp_path, (ROOT / "tb" / "nanobias_ctrl_cosim.sv", garbled))
    assert not (tmp_path / "nanobias_ctrl_cosim.vvp").exists()
    with pytest.raises(MeterError, match="missing"):
        compile_register(tmp_path, (ROOT / "tb" / "nanobias_ctrl_cosim.sv", tmp_path / "absent.sv"))


#------------------------------------------------------------------------------
# Whole bench on the ideal stand-in
#------------------------------------------------------------------------------
# Icarus runs once in a process, so each bench runs in a process of its own.
def run_bench(tmp_path, root=ROOT):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "header.spice").write_text(header("tt", 27.0, 1.7))
    (folder / "cells.spice").write_text("* the stand-in needs no leaf cells\n")
    environment = os.environ | {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.7",
                                "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "",
                                "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder)}
    return subprocess.run([sys.executable, "-m", "nanobias.cosim", "--bench", "--top", str(STANDIN)], cwd=root,
                          env=environment, capture_output=True, text=True)


def test_bench_on_standin_times_both_codes(tmp_path):
    done = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    errors = [float(match[2]) for match in map(FIGURE.match, lines) if match]
    assert {match[1] for match in map(FIGURE.match, lines) if match} == {"error_pct"}
    # code 12 gives 20.162 nA, so each unit of the stand-in's sink is 0.81 % strong
    assert errors == pytest.approx([100 * (1 / 1.0081 - 1)] * 2, abs=0.03)
    assert any(line.startswith("# k = 3:") and line.endswith("k read 3 from the register at the end")
               for line in lines)
    assert any("register read 15 from 10.000 us, 3 from 40.50" in line for line in lines)


def test_bench_fails_when_the_register_loads_during_an_on_time(tmp_path):
    copy = tmp_path / "project"
    for folder in ("nanobias", "rtl", "tb", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    register = copy / "rtl" / "nanobias_ctrl.sv"
    text = register.read_text()
    assert "assign load = adc_valid && !busy;" in text
    register.write_text(text.replace("assign load = adc_valid && !busy;", "assign load = adc_valid;"))
    done = run_bench(tmp_path, copy)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "the on-time at k = 3 from 1500.001 us ran at k = 3 from 1500.001 us, 12 from 1507.50" in done.stderr
