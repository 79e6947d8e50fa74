#------------------------------------------------------------------------------
# test_core.py
# Mid-code drift bench of the core
#------------------------------------------------------------------------------
import re

import pytest

from nanobias.core import core_bench, missing_cells
from nanobias.kit import ROOT, header
from nanobias.meter import Corner, MeterError

STANDIN = ROOT / "tests" / "cases" / "nanobias_standin.spice"


def place(folder, netlist_text="* the stand-in needs no leaf cells\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header("tt", 27.0, 1.7))
    (folder / "cells.spice").write_text(netlist_text)
    return Corner("tt", "tt", 1.7, 27.0, "", folder / "header.spice", folder / "cells.spice", folder)


def test_extracted_core_alone_gets_the_other_schematics(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.SUBCKT nanobias_core vdd vss\n.ENDS\n")
    assert [path.stem for path in missing_cells(netlist)] == ["nanobias_startup", "nanobias_mirror",
                                                              "nanobias_ontime"]


def test_whole_netlist_needs_nothing_more(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in
                               ("nanobias_ontime", "nanobias_core", "nanobias_startup", "nanobias_mirror")))
    assert missing_cells(netlist) == []


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeterError, match="missing"):
        missing_cells(tmp_path / "absent.spice")


def test_drift_of_the_standin(tmp_path):
    # The stand-in's reference slope is 1e-3 per K about 27 C, so -2.7 % at 0 C and +4.3 % at 70 C.
    netlist = "".join(f".subckt {cell} a\n.ends\n" for cell in
                      ("nanobias_startup", "nanobias_core", "nanobias_mirror", "nanobias_ontime"))
    lines = core_bench(place(tmp_path, netlist), STANDIN)
    drifts = [float(match[1]) for line in lines if (match := re.fullmatch(r"drift_pct = (\S+)", line))]
    assert drifts == pytest.approx([-2.7, 4.3], abs=0.005)
