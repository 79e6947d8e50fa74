#------------------------------------------------------------------------------
# test_report.py
# Offset and spread table from trim logs
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

from nanobias.report import ReportError, collect, parse, table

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
