#------------------------------------------------------------------------------
# test_report.py
# Offset and spread table from trim logs
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

from nanobias.report import ReportError, collect, model_row, parse, table

CASES = Path(__file__).resolve().parent / "cases" / "report"


def test_mid_code_from_the_fit():
    untrimmed, code, errors = parse((CASES / "tt" / "command.log").read_text())
    # 16 nA at code 8 and 24 nA at code 24 put code 15.5 at 19.75 nA
    assert untrimmed == pytest.approx(-1.25)
    assert code == 16
    assert errors == [1.0, -0.5]


def test_readings_in_either_order():
    untrimmed, code, _ = parse((CASES / "tt_sample_1" / "command.log").read_text())
    # 18 nA at code 8 and 26 nA at code 24 put code 15.5 at 21.75 nA
    assert untrimmed == pytest.approx(8.75)
    assert code == 12


def test_table_keeps_the_worst_sign():
    text = table(collect(CASES))
    assert "| tt (1) | -1.25 |" in text
    assert "| mismatch samples at tt (1) | +8.75 |" in text
    row = next(line for line in text.splitlines() if line.startswith("| tt "))
    assert row.endswith("| +1.00 |")


def test_worst_is_the_largest_magnitude_in_either_order():
    for order in ("error_pct = 1.0\nerror_pct = -1.5\n", "error_pct = -1.5\nerror_pct = 1.0\n"):
        run = parse("# code 8 reads 16 nA\n# code 24 reads 24 nA\n# code = 3\n" + order)
        assert max(run[2], key=abs) == -1.5


def test_garbled_line_fails():
    with pytest.raises(ReportError, match="cannot read"):
        parse("# code 8 reads 16 nA\n# code 24 reads twenty nA\n# code = 3\nerror_pct = 1\n")


def test_missing_fit_fails():
    with pytest.raises(ReportError, match="no fit readings"):
        parse("# code 8 reads 16.0 nA\n# code = 3\nerror_pct = 1\n")


def test_empty_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="no trim logs"):
        collect(tmp_path)


MODEL_LOG = """# tt (tt, 1.7 V, 27 C)
# 1998 of 2000 model parts trimmed, codes 12 to 22
# model untrimmed mid code -0.229 % mean, 2.576 % sigma
# model trimmed outputs -0.022 % mean, 0.656 % sigma, worst -2.305 %
"""


def test_model_row():
    assert model_row(MODEL_LOG) == "| model parts at tt (2000, 1998 trimmed) | -0.23 | 2.58 | 12 to 22 | -0.02 | 0.66 | -2.31 |"


@pytest.mark.parametrize("drop", [1, 2, 3])
def test_model_row_without_a_line_fails(drop):
    lines = MODEL_LOG.splitlines()
    with pytest.raises(ReportError):
        model_row("\n".join(lines[:drop] + lines[drop + 1:]))


def test_model_row_with_a_garbled_line_fails():
    with pytest.raises(ReportError):
        model_row(MODEL_LOG.replace("0.656 % sigma", "0.6x6 % sigma"))
