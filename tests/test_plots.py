#------------------------------------------------------------------------------
# test_plots.py
# DAC steps read for the datasheet plot
#------------------------------------------------------------------------------
import shutil
from pathlib import Path

import pytest

from nanobias.plots import dac_steps, model_parts, temperature_curves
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


def test_temperature_curves_against_27_c():
    curves = temperature_curves(CASES)
    assert sorted(curves) == ["ff_hot", "ss_cold", "tt"]
    assert curves["tt"]["curve"][0] == (0.0, 0.0, -5.4)
    assert curves["tt"]["curve"][-1] == (70.0, -0.7, 8.6)
    assert dict(curves["tt"]["extracted"])[70.0] == pytest.approx(-2.0)
    assert dict(curves["tt"]["extracted"])[27.0] == 0.0
    assert dict(curves["ss_cold"]["extracted"])[0.0] == pytest.approx(100 * (19.85 / 20.1 - 1))


def test_temperature_curve_without_the_27_c_point_fails(tmp_path):
    shutil.copytree(CASES, tmp_path / "spec")
    log = tmp_path / "spec" / "model" / "ff_hot" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith("# 27 C")))
    with pytest.raises(ReportError, match="extracted points"):
        temperature_curves(tmp_path / "spec")


def test_model_parts():
    untrimmed, trimmed = model_parts(CASES)
    assert untrimmed == [-1.5, 30.0, 2.5]
    assert trimmed == [0.6, -0.9]


@pytest.mark.parametrize("text", ["", "untrimmed_pct,code\n1,2\n",
                                  "untrimmed_pct,code,worst_output_pct,worst_ontime_pct\n1.0,17,x,1\n",
                                  "untrimmed_pct,code,worst_output_pct,worst_ontime_pct\n1.0,rejected,,\n"])
def test_garbled_model_parts_fail(tmp_path, text):
    shutil.copytree(CASES, tmp_path / "spec")
    (tmp_path / "spec" / "model" / "tt" / "model_parts.csv").write_text(text)
    with pytest.raises(ReportError):
        model_parts(tmp_path / "spec")
