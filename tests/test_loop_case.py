#------------------------------------------------------------------------------
# test_loop_case.py
# Loop bench from the zero state must fail
#------------------------------------------------------------------------------
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "loop_zero_state.sp"


def test_zero_state_operating_point_is_rejected(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "nanobias.kit", str(CASE), "--process", "tt", "--temp", "27",
         "--vdd", "1.7", "--folder", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True, timeout=900)
    log = (tmp_path / "run.log").read_text()

    # the run must reach the check and stop there, not fail for another reason
    assert result.returncode != 0
    assert "ERROR operating point misses the transient's" in log
    assert "margin_db =" not in log
