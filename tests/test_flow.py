#------------------------------------------------------------------------------
# test_flow.py
# Report parsing and figures of the flow script
#------------------------------------------------------------------------------
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
HOOK = ROOT / "flow" / "nanobias_ctrl" / "corner_slack.tcl"
CASES = ROOT / "tests" / "cases" / "flow"
TAIL = Path("sky130hd") / "nanobias_ctrl" / "base"

# flow/ is no package, so the script is loaded from its path
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def slacks_of(name):
    return flow.parse_corner_slack((CASES / name).read_text())


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    return run


#------------------------------------------------------------------------------
# Corner slack report
#------------------------------------------------------------------------------

def test_each_corner_read():
    slacks = slacks_of("slow_worst.rpt")
    assert slacks == {("slow", "setup"): 12.3456, ("slow", "hold"): 0.4321,
                      ("fast", "setup"): 45.6789, ("fast", "hold"): 0.1234}


@pytest.mark.parametrize("name", ["slow_worst.rpt", "fast_worst.rpt"])
def test_worst_corner_in_either_order(name):
    slacks = slacks_of(name)
    assert flow.worst_slack(slacks, "setup") == 12.3456
    assert flow.worst_slack(slacks, "hold") == 0.1234


def test_negative_slack_stays_negative():
    slacks = slacks_of("negative.rpt")
    assert flow.worst_slack(slacks, "setup") == -0.25
    assert flow.worst_slack(slacks, "hold") == -0.07


def test_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="lacks fast setup, fast hold"):
        slacks_of("missing_fast.rpt")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="not a number"):
        slacks_of("garbled.rpt")


def test_unconstrained_corner_fails():
    with pytest.raises(flow.FlowError, match="no path is constrained"):
        slacks_of("unconstrained.rpt")


def test_repeated_corner_fails():
    text = (CASES / "slow_worst.rpt").read_text() + "slow     setup  1.0000\n"
    with pytest.raises(flow.FlowError, match="twice"):
        flow.parse_corner_slack(text)


def test_unknown_corner_fails():
    text = (CASES / "slow_worst.rpt").read_text().replace("fast     hold", "typ      hold")
    with pytest.raises(flow.FlowError, match="names typ hold"):
        flow.parse_corner_slack(text)


def test_report_without_header_fails():
    text = "".join((CASES / "slow_worst.rpt").read_text().splitlines(keepends=True)[1:])
    with pytest.raises(flow.FlowError, match="no header"):
        flow.parse_corner_slack(text)


#------------------------------------------------------------------------------
# Figures of a run folder
#------------------------------------------------------------------------------

def test_figures_of_a_run():
    values = flow.figures(CASES / "run")
    assert values == {"setup_slack_ns": 12.3456, "hold_slack_ns": 0.1234, "violations": 31}
    assert flow.format_figures(values).splitlines() == [
        "setup_slack_ns = 12.3456", "hold_slack_ns = 0.1234", "violations = 31"]


def test_corners_that_disagree_with_the_flow_fail(tmp_path):
    run = copy_run(tmp_path)
    path = run / "logs" / TAIL / "6_report.json"
    metrics = json.loads(path.read_text())
    metrics["finish__timing__hold__ws"] = 0.4321
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match="differs from the flow"):
        flow.figures(run)


@pytest.mark.parametrize("part", [Path("reports") / TAIL / "6_corner_slack.rpt",
                                  Path("logs") / TAIL / "5_2_route.json",
                                  Path("logs") / TAIL / "6_report.json"])
def test_missing_report_fails(tmp_path, part):
    run = copy_run(tmp_path)
    (run / part).unlink()
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(run)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
def test_missing_count_fails(tmp_path, key):
    run = copy_run(tmp_path)
    path = run / "logs" / TAIL / "5_2_route.json"
    metrics = json.loads(path.read_text())
    del metrics[key]
    path.write_text(json.dumps(metrics))
    with pytest.raises(flow.FlowError, match=f"{key} is missing"):
        flow.figures(run)


@pytest.mark.parametrize("value", ["3", 1.5, -1, None, True])
def test_garbled_count_fails(value):
    with pytest.raises(flow.FlowError, match="finish__timing__drv__max_slew"):
        flow.count({"finish__timing__drv__max_slew": value}, "finish__timing__drv__max_slew")


def test_garbled_metrics_fail(tmp_path):
    run = copy_run(tmp_path)
    (run / "logs" / TAIL / "6_report.json").write_text('{"finish__timing__setup__ws": 12.3456,')
    with pytest.raises(flow.FlowError, match="not JSON"):
        flow.figures(run)


#------------------------------------------------------------------------------
# Script around a stand-in flow
#------------------------------------------------------------------------------

def run_script(tmp_path, makefile):
    home = tmp_path / "flow_home"
    home.mkdir()
    (home / "Makefile").write_text(makefile)
    environment = dict(os.environ, FLOW_HOME=str(home), SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_three_figures(tmp_path):
    result = run_script(tmp_path, f"all:\n\tcp -r {CASES / 'run'}/. $(WORK_HOME)\n")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 12.3456", "hold_slack_ns = 0.1234", "violations = 31"]


def test_failed_flow_prints_no_figure(tmp_path):
    result = run_script(tmp_path, "all:\n\t@echo routing stopped\n\t@false\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow exited" in result.stderr and "routing stopped" in result.stderr


def test_flow_without_reports_prints_no_figure(tmp_path):
    result = run_script(tmp_path, "all:\n\t@true\n")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr


def test_missing_flow_prints_no_figure(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nothing"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "holds no flow Makefile" in result.stderr


#------------------------------------------------------------------------------
# Corner slack hook in OpenROAD
#------------------------------------------------------------------------------

def test_hook_times_each_corner(tmp_path):
    # A lone buffer between ports budgeted 30 + 20 ns of 100 ns leaves 50 ns
    # of setup slack less the buffer, and 3 + 2 ns of hold slack plus it.
    libs = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    lefs = Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hd" / "lef"
    script = tmp_path / "hook.tcl"
    script.write_text("\n".join([
        "define_corners slow fast",
        f"read_liberty -corner slow {libs / 'sky130_fd_sc_hd__ss_n40C_1v40.lib'}",
        f"read_liberty -corner fast {libs / 'sky130_fd_sc_hd__ff_n40C_1v95.lib'}",
        f"read_lef {lefs / 'sky130_fd_sc_hd.tlef'}",
        f"read_lef {lefs / 'sky130_fd_sc_hd_merged.lef'}",
        f"read_verilog {CASES / 'buffer.v'}",
        "link_design buffer",
        f"read_sdc {CASES / 'buffer.sdc'}",
        f"source {HOOK}",
    ]) + "\n")
    environment = dict(os.environ, REPORTS_DIR=str(tmp_path), CORNERS="slow fast")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], cwd=tmp_path,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    slacks = flow.parse_corner_slack((tmp_path / "6_corner_slack.rpt").read_text())
    for corner in flow.CORNERS:
        assert 49.0 < slacks[corner, "setup"] < 50.0
        assert 5.0 < slacks[corner, "hold"] < 6.0
    assert slacks["slow", "setup"] < slacks["fast", "setup"]
    assert slacks["fast", "hold"] < slacks["slow", "hold"]
