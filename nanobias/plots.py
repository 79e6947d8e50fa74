#------------------------------------------------------------------------------
# plots.py
# Datasheet plots from a sign-off run
#------------------------------------------------------------------------------
"""Draws doc/dac_steps.png and doc/trim_spread.png from the dac and trim logs of
`signoff run signoff/nanobias.toml` (build/signoff/nanobias/spec).

Usage: python3 -m nanobias.plots [SPEC_FOLDER]
"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from nanobias.kit import ROOT
from nanobias.report import ReportError, collect

CORNERS = ("tt", "ss_cold", "ff_hot")
STEP = re.compile(r"^step_pct = ([-+0-9.eE]+)$", re.M)


def dac_steps(spec):
    steps = {}
    for corner in CORNERS:
        log = spec / "dac" / corner / "run.log"
        if not log.is_file():
            raise ReportError(f"no dac log at {log}")
        values = [float(value) for value in STEP.findall(log.read_text())]
        if len(values) != 31:
            raise ReportError(f"{log}: {len(values)} steps, expected 31")
        steps[corner] = values
    return steps


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nanobias" / "spec"
    try:
        steps = dac_steps(spec)
        runs = collect(spec / "trim")
    except ReportError as error:
        sys.exit(f"plots: {error}")

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, values in steps.items():
        axes.plot(range(31), values, marker=".", label=corner)
    axes.axhline(1.7, color="black", linewidth=0.8, linestyle="--", label="limit")
    axes.set_xlabel("code n, step from n to n + 1")
    axes.set_ylabel("step, % of mid code")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "dac_steps.png")

    samples = [run for name, run in runs.items() if "_sample_" in name]
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist([run[0] for run in samples], bins=10, alpha=0.6, label="untrimmed, mid code")
    axes.hist([error for run in samples for error in run[2]], bins=10, alpha=0.6, label="trimmed outputs")
    axes.set_xlabel("error against 20 nA, %")
    axes.set_ylabel("count")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "trim_spread.png")


if __name__ == "__main__":
    main()
