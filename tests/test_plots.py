#------------------------------------------------------------------------------
# test_plots.py
# DAC steps read for the datasheet plot
#------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from nanobias.plots import dac_steps
from nanobias.report import ReportError

CASES = Path(__file__).resolve().parent / "cases" / "plots"


def test_steps_in_code_order():
    steps = dac_steps(CASES)
    assert sorted(steps) == ["ff_hot", "ss_cold", "tt"]
    assert steps["tt"][0] == pytest.approx(1.600)
    assert steps["tt"][30] == pytest.approx(1.630)


def test_missing_step_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    log = tmp_path / "spec" / "dac" / "ss_cold" / "run.log"
    log.write_text("\n".join(log.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(ReportError, match="30 steps"):
        dac_steps(tmp_path / "spec")


def test_missing_corner_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    shutil.rmtree(tmp_path / "spec" / "dac" / "ff_hot")
    with pytest.raises(ReportError, match="no dac log"):
        dac_steps(tmp_path / "spec")
