#------------------------------------------------------------------------------
# test_netlist.py
# Merge of parallel units in the extracted netlist
#------------------------------------------------------------------------------
import subprocess
import sys

import numpy as np
import pytest

from nanobias import kit, modelbench
from nanobias.meter import MeterError
from nanobias.netlist import NetlistError, main, merge

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def cell(*lines):
    return "* cell\n.subckt c vdd vss a b\n" + "".join(line + "\n" for line in lines) + ".ends c\n"


def mos_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_become_one_line_with_their_count():
    text, kept, merged, dropped = merge(cell(*(f"X{index} a b vss vss {NFET} w=2 l=8 ad=0.5 as=0.5"
                                               for index in range(5))))
    assert (kept, merged, dropped) == (1, 4, 0)
    assert mos_lines(text) == [f"X0 a b vss vss {NFET} w=2 l=8 ad=0.5 as=0.5 m=5 mult=5"]


def test_unit_turned_round_is_the_same_unit():
    text, kept, merged, _ = merge(cell(f"X1 a b vss vss {NFET} w=2 l=8 ad=0.5 as=0.6",
                                       f"X2 vss b a vss {NFET} w=2 l=8 ad=0.6 as=0.5"))
    assert (kept, merged) == (1, 1)
    assert mos_lines(text) == [f"X1 a b vss vss {NFET} w=2 l=8 ad=0.5 as=0.6 m=2 mult=2"]


def test_turned_round_with_its_areas_unswapped_is_another_device():
    _, kept, merged, _ = merge(cell(f"X1 a b vss vss {NFET} w=2 l=8 ad=0.5 as=0.6",
                                    f"X2 vss b a vss {NFET} w=2 l=8 ad=0.5 as=0.6"))
    assert (kept, merged) == (2, 0)


@pytest.mark.parametrize("other", [
    f"X2 a b vss vss {NFET} w=2 l=4",           # another length
    f"X2 a vdd vss vss {NFET} w=2 l=8",         # another gate
    f"X2 a b vss vdd {NFET} w=2 l=8",           # another body
    f"X2 a b vss vss {NFET}_lvt w=2 l=8",       # another model
    f"X2 a b b vss {NFET} w=2 l=8",             # in series, not in parallel
])
def test_devices_that_differ_stay_apart(other):
    text, kept, merged, _ = merge(cell(f"X1 a b vss vss {NFET} w=2 l=8", other))
    assert (kept, merged) == (2, 0)
    assert "m=" not in text


def test_shorted_dummies_are_left_out_and_a_half_shorted_one_stays():
    text, kept, merged, dropped = merge(cell(f"X1 vdd vdd vdd vdd {PFET} w=2 l=8",
                                             f"X2 vss vss vss vss {NFET} w=2 l=8",
                                             f"X3 vdd vdd vdd a {PFET} w=2 l=8"))
    assert (kept, merged, dropped) == (1, 0, 2)
    assert mos_lines(text) == [f"X3 vdd vdd vdd a {PFET} w=2 l=8"]


def test_other_lines_are_kept_in_order():
    source = cell("Cw0 a b 1e-16", f"X1 a b vss vss {NFET} w=2 l=8",
                  "X2 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=250", f"X3 a b vss vss {NFET} w=2 l=8", "Cw1 a vss 2e-16")
    text, *_ = merge(source)
    assert [line for line in text.splitlines() if not line.startswith("X1")] == \
        [line for line in source.splitlines() if not line.startswith(("X1", "X3"))]


def test_units_of_two_cells_are_not_merged_across_them():
    text, kept, merged, _ = merge(cell(f"X1 a b vss vss {NFET} w=2 l=8") + cell(f"X1 a b vss vss {NFET} w=2 l=8"))
    assert (kept, merged) == (2, 0)


@pytest.mark.parametrize("bad, message", [
    (cell(f"X1 a b vss {NFET} w=2 l=8"), "four terminals"),
    (cell(f"X1 a b vss vss {NFET} w=2 l"), "not name=value"),
    (cell(f"X1 a b vss vss {NFET} w=2 l=8 m=2"), "already a multiple"),
    (cell(f"X1 a b vss vss {NFET} w=2", "+ l=8"), "continued line"),
    (".subckt c a\n" + f"X1 a a vss vss {NFET} w=2 l=8\n", "ends inside"),
    (".ends c\n", "closes no"),
])
def test_garbled_netlists_fail(bad, message):
    with pytest.raises(NetlistError, match=message):
        merge(bad)


def test_command_writes_the_merged_netlist(tmp_path):
    source, target = tmp_path / "core.spice", tmp_path / "out" / "core.merged.spice"
    source.write_text(cell(*(f"X{index} a b vss vss {NFET} w=2 l=8" for index in range(3)),
                           f"X9 vdd vdd vdd vdd {PFET} w=2 l=8"))
    assert main([str(source), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* written by nanobias/netlist.py from core.spice: 1 MOS lines, 2 parallel units")
    assert "1 shorted dummies" in text.splitlines()[0]
    assert mos_lines(text) == [f"X0 a b vss vss {NFET} w=2 l=8 m=3 mult=3"]


def test_command_fails_on_a_missing_or_empty_netlist(tmp_path):
    assert main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    assert main([str(empty), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
    assert main([str(empty)]) == 2


#------------------------------------------------------------------------------
# Merged lines in the model bench
#------------------------------------------------------------------------------
def test_model_bench_counts_a_merged_line_as_one_member_of_its_units():
    units = [modelbench.Device(f"xcore.x{index}", "pfet_01v8", 2.0, 8.0) for index in range(16)]
    line = [modelbench.Device("xcore.x0", "pfet_01v8", 2.0, 8.0, 16.0)]
    assert modelbench.group_size(units) == pytest.approx(16)
    assert modelbench.group_size(line) == pytest.approx(1)
    assert modelbench.group_size(line + units[:1]) == pytest.approx(25 / 17)
    assert modelbench.unit_count(line + units[:1]) == 17
    coefficients = {"pfet_01v8": 4.0}
    assert line[0].sigma(coefficients) == pytest.approx(units[0].sigma(coefficients) / 4)


def test_model_bench_takes_m_with_mult_and_refuses_m_alone():
    merged = modelbench.device("x1", "sky130_fd_pr__nfet_01v8", {"w": "2", "l": "8", "m": "4", "mult": "4"}, "c")
    assert merged.mult == 4
    with pytest.raises(MeterError, match="m = 4 and mult = 1"):
        modelbench.device("x1", "sky130_fd_pr__nfet_01v8", {"w": "2", "l": "8", "m": "4"}, "c")
    with pytest.raises(MeterError, match="not a number"):
        modelbench.device("x1", "sky130_fd_pr__nfet_01v8", {"w": "2", "l": "8", "m": "x", "mult": "x"}, "c")


#------------------------------------------------------------------------------
# The kit's mismatch of a merged line, in ngspice
#------------------------------------------------------------------------------
COPIES = 40


def test_merged_line_draws_the_mismatch_of_its_units_sum(tmp_path):
    """Four units in parallel and their merged line spread alike; one unit times four spreads twice as far."""
    lines = ["* mismatch of a merged line", kit.header("tt", 27.0, 1.7, seed=7), "vg g 0 0.6", "vd d 0 0.9"]
    for copy in range(COPIES):
        lines += [f"Xu{copy}_{unit} d g su{copy} 0 {NFET} w=2 l=8" for unit in range(4)]
        lines += [f"Vu{copy} su{copy} 0 0", f"Xm{copy} d g sm{copy} 0 {NFET} w=2 l=8 m=4 mult=4",
                  f"Vm{copy} sm{copy} 0 0", f"Xo{copy} d g so{copy} 0 {NFET} w=2 l=8", f"Vo{copy} so{copy} 0 0"]
    names = [f"i(v{kind}{copy})" for copy in range(COPIES) for kind in "umo"]
    lines += [".control", "set num_threads=1", "op"] + [f"print {name}" for name in names] + [".endc", ".end"]
    deck = tmp_path / "mismatch.sp"
    deck.write_text("\n".join(lines) + "\n")
    printed = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=300).stdout
    values = {}
    for line in printed.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in names:
            values[name.strip()] = float(value)
    assert len(values) == len(names), printed[-2000:]

    def spread(kind, scale=1.0):
        currents = scale * np.array([values[f"i(v{kind}{copy})"] for copy in range(COPIES)])
        return currents.std() / abs(currents.mean())

    units, line, one = spread("u"), spread("m"), spread("o", 4.0)
    assert 0.7 < line / units < 1.4
    assert 1.4 < one / units < 2.9
