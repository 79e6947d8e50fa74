#------------------------------------------------------------------------------
# report.py
# Offset and spread before and after trim
#------------------------------------------------------------------------------
"""Reads the trim bench's logs of a sign-off run and tabulates, for each run,
the untrimmed mid-code replica error and the trimmed output errors.

Usage: python3 -m nanobias.report [FOLDER]   (default build/signoff/nanobias/spec/trim)
"""
import re
import statistics
import sys
from pathlib import Path

from nanobias.kit import ROOT

TARGET = 20e-9
MID_CODE = 15.5
READ = re.compile(r"^# code (\d+) reads ([-+0-9.eE]+) nA$")
CODE = re.compile(r"^# code = (\d+)$")
ERROR = re.compile(r"^error_pct = ([-+0-9.eE]+)$")


class ReportError(Exception):
    """A log is missing or cannot be read."""


def parse(text, name="log"):
    """Untrimmed mid-code error, trim code and trimmed output errors of one run, in %."""
    readings, code, errors = {}, None, []
    for line in text.splitlines():
        if match := READ.match(line):
            readings[int(match[1])] = float(match[2]) * 1e-9
        elif match := CODE.match(line):
            code = int(match[1])
        elif match := ERROR.match(line):
            errors.append(float(match[1]))
        elif line.startswith(("error_pct", "# code")):
            raise ReportError(f"{name}: cannot read the line {line!r}")
    if 8 not in readings or 24 not in readings or code is None or not errors:
        raise ReportError(f"{name}: no fit readings, trim code or output errors")
    mid = readings[8] + (readings[24] - readings[8]) * (MID_CODE - 8) / 16
    return 100 * (mid / TARGET - 1), code, errors


def collect(folder):
    logs = sorted(Path(folder).glob("*/command.log"))
    if not logs:
        raise ReportError(f"no trim logs under {folder}")
    return {log.parent.name: parse(log.read_text(), str(log)) for log in logs}


def table(runs):
    lines = ["| runs | untrimmed mean % | untrimmed sigma % | codes | trimmed mean % | trimmed sigma % | trimmed worst % |",
             "|---|---|---|---|---|---|---|"]
    groups = {}
    for name, run in runs.items():
        groups.setdefault("mismatch samples at tt" if "_sample_" in name else name, []).append(run)
    for group, members in sorted(groups.items()):
        untrimmed = [member[0] for member in members]
        trimmed = [error for member in members for error in member[2]]
        codes = sorted({member[1] for member in members})
        spread = statistics.stdev(untrimmed) if len(untrimmed) > 1 else 0.0
        lines.append(f"| {group} ({len(members)}) | {statistics.mean(untrimmed):+.2f} | {spread:.2f} | "
                     f"{codes[0]} to {codes[-1]} | {statistics.mean(trimmed):+.2f} | "
                     f"{statistics.pstdev(trimmed):.2f} | {max(trimmed, key=abs):+.2f} |")
    return "\n".join(lines)


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nanobias" / "spec" / "trim"
    try:
        print(table(collect(folder)))
    except ReportError as error:
        sys.exit(f"report: {error}")


if __name__ == "__main__":
    main()
