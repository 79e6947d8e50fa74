#------------------------------------------------------------------------------
# test_logic.py
# Icarus bench of nanobias_ctrl and its count parser
#------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nanobias.logic import LogicError, main, parse_counts, simulate

CASES = ROOT / "tests" / "cases" / "logic"
FAULT = ROOT / "tests" / "faults" / "ctrl_load_during_ontime.patch"
BENCH_COUNTS = ("checks", "failures")
RESET_COUNTS = ("samples", "unknown_outputs")


def copy_project(destination, testbench=None):
    """Copy of the register and its testbenches, with the main testbench replaced if given."""
    shutil.copytree(ROOT / "rtl", destination / "rtl")
    shutil.copytree(ROOT / "tb", destination / "tb")
    if testbench:
        shutil.copy(CASES / testbench, destination / "tb" / "nanobias_ctrl_tb.sv")
    return destination


#------------------------------------------------------------------------------
# Parser
#------------------------------------------------------------------------------
def test_counts_with_known_answers():
    assert parse_counts((CASES / "three_failures.txt").read_text(), BENCH_COUNTS) == {"checks": 8159, "failures": 3}
    assert parse_counts((CASES / "twelve_unknown.txt").read_text(), RESET_COUNTS) == {"samples": 128,
                                                                                     "unknown_outputs": 12}


def test_lines_of_other_counts_are_ignored():
    assert parse_counts("unknown k[0] = x at 5 ns\nsamples 4\nunknown_outputs 0\n", RESET_COUNTS)["samples"] == 4


@pytest.mark.parametrize("line", ["failures three", "failures = 3", "failures -1", "failures 3 4", "failures",
                                  "failures 2.0"])
def test_garbled_line_fails(line):
    with pytest.raises(LogicError, match="cannot read"):
        parse_counts(f"checks 100\n{line}\n", BENCH_COUNTS)


def test_missing_line_fails():
    with pytest.raises(LogicError, match="no line checks or failures"):
        parse_counts((CASES / "cut_short.txt").read_text(), BENCH_COUNTS)
    with pytest.raises(LogicError, match="no line"):
        parse_counts("", RESET_COUNTS)


def test_count_printed_twice_fails():
    with pytest.raises(LogicError, match="twice"):
        parse_counts("checks 10\nfailures 0\nfailures 2\n", BENCH_COUNTS)


#------------------------------------------------------------------------------
# Bench on the register
#------------------------------------------------------------------------------
def test_bench_passes_on_the_register(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "nanobias.logic", "--bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "failures = 0\nunknown_outputs = 0\n"
    assert (tmp_path / "nanobias_ctrl_tb.log").is_file()


def test_planted_fault_fails_the_bench(tmp_path):
    project = copy_project(tmp_path / "project")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=project, check=True, capture_output=True)
    assert "assign load = adc_valid;" in (project / "rtl" / "nanobias_ctrl.sv").read_text()
    failures, _ = simulate(project, tmp_path / "run")
    assert failures > 0


#------------------------------------------------------------------------------
# Runs that must not pass
#------------------------------------------------------------------------------
def test_zero_checks_fail(tmp_path):
    project = copy_project(tmp_path / "project", "zero_checks_tb.sv")
    with pytest.raises(LogicError, match="no checks"):
        simulate(project, tmp_path / "run")


def test_simulator_stop_fails(tmp_path):
    project = copy_project(tmp_path / "project", "fatal_tb.sv")
    with pytest.raises(LogicError, match="vvp of nanobias_ctrl_tb ended with status"):
        simulate(project, tmp_path / "run")


def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    source = project / "rtl" / "nanobias_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    with pytest.raises(LogicError, match="iverilog of"):
        simulate(project, tmp_path / "run")


def test_missing_testbench_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "tb" / "nanobias_ctrl_reset_tb.sv").unlink()
    with pytest.raises(LogicError, match="missing file"):
        simulate(project, tmp_path / "run")


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert main(["--bench"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "missing tool iverilog" in captured.err
