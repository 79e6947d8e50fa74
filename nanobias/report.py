#------------------------------------------------------------------------------
# report.py
# Offset and spread before and after trim
#------------------------------------------------------------------------------
"""Reads the trim bench's logs of a sign-off run and tabulates, for each run,
the untrimmed mid-code replica error and the trimmed output errors, with a
last row for the model bench's mismatch parts at tt.

Usage: python3 -m nanobias.report [SPEC_FOLDER]   (default build/signoff/nanobias/spec)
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


MODEL_PARTS = re.compile(r"^# (\d+) of (\d+) model parts trimmed, codes (\d+) to (\d+)$", re.M)
MODEL_UNTRIMMED = re.compile(r"^# model untrimmed mid code ([-+0-9.]+) % mean, ([0-9.]+) % sigma$", re.M)
MODEL_TRIMMED = re.compile(r"^# model trimmed outputs ([-+0-9.]+) % mean, ([0-9.]+) % sigma, worst ([-+0-9.]+) %$", re.M)


def model_row(text, name="model log"):
    """The table's row for the model's mismatch parts, from the model bench's log at tt."""
    found = [pattern.findall(text) for pattern in (MODEL_PARTS, MODEL_UNTRIMMED, MODEL_TRIMMED)]
    if any(len(matches) != 1 for matches in found):
        raise ReportError(f"{name}: no single model parts, untrimmed and trimmed line")
    (trimmed, samples, low, high), (untrimmed_mean, untrimmed_sigma), (mean, sigma, worst) = (
        matches[0] for matches in found)
    return (f"| model parts at tt ({samples}, {trimmed} trimmed) | {float(untrimmed_mean):+.2f} | "
            f"{float(untrimmed_sigma):.2f} | {low} to {high} | {float(mean):+.2f} | {float(sigma):.2f} | "
            f"{float(worst):+.2f} |")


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
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nanobias" / "spec"
    log = spec / "model" / "tt" / "command.log"
    try:
        if not log.is_file():
            raise ReportError(f"no model log at {log}")
        print(table(collect(spec / "trim")) + "\n" + model_row(log.read_text(), str(log)))
    except ReportError as error:
        sys.exit(f"report: {error}")


if __name__ == "__main__":
    main()
