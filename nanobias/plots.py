#------------------------------------------------------------------------------
# plots.py
# Datasheet plots from a sign-off run
#------------------------------------------------------------------------------
"""Draws doc/dac_steps.png, doc/trim_spread.png, doc/temperature.png and
doc/model_spread.png from the dac, trim and model logs of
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
CURVE = re.compile(r"^# curve (\S+) C: ([-+0-9.eE]+) % with the resistor coefficient, ([-+0-9.eE]+) % without$", re.M)
POINT = re.compile(r"^# (\S+) C: extracted ([-+0-9.eE]+) nA, model ([-+0-9.eE]+) nA", re.M)
YIELD_CORNER = "tt"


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


def temperature_curves(spec):
    """Model drift with and without the resistor coefficient, and the extracted core's drift, per corner."""
    curves = {}
    for corner in CORNERS:
        log = spec / "model" / corner / "command.log"
        if not log.is_file():
            raise ReportError(f"no model log at {log}")
        text = log.read_text()
        curve = [tuple(float(value) for value in match) for match in CURVE.findall(text)]
        points = {float(temp): float(extracted) for temp, extracted, _ in POINT.findall(text)}
        if len(curve) < 5 or 27.0 not in points or len(points) < 5:
            raise ReportError(f"{log}: {len(curve)} curve points and {len(points)} extracted points")
        reference = points[27.0]
        curves[corner] = {"curve": curve,
                          "extracted": sorted((temp, 100 * (value / reference - 1)) for temp, value in points.items())}
    return curves


def model_parts(spec):
    """Untrimmed error and worst trimmed output error of each model part, in %."""
    path = spec / "model" / YIELD_CORNER / "model_parts.csv"
    if not path.is_file():
        raise ReportError(f"no model parts at {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "untrimmed_pct,code,worst_output_pct,worst_ontime_pct":
        raise ReportError(f"{path} has no header")
    untrimmed, trimmed = [], []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split(",")
        try:
            untrimmed.append(float(fields[0]))
            if fields[1] != "rejected":
                trimmed.append(float(fields[2]))
        except (ValueError, IndexError):
            raise ReportError(f"{path}, line {number}: cannot read {line!r}") from None
    if not trimmed:
        raise ReportError(f"{path} holds no trimmed part")
    return untrimmed, trimmed


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "nanobias" / "spec"
    try:
        steps = dac_steps(spec)
        runs = collect(spec / "trim")
        curves = temperature_curves(spec)
        untrimmed, trimmed = model_parts(spec)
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

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    for corner, data in curves.items():
        temps, with_coefficient, without = zip(*data["curve"])
        line, = axes.plot(temps, with_coefficient, label=f"{corner}, model")
        axes.plot(temps, without, color=line.get_color(), linestyle="--", linewidth=0.8)
        axes.plot(*zip(*data["extracted"]), color=line.get_color(), marker="o", linestyle="none", markersize=3)
    axes.set_xlabel("temperature, C")
    axes.set_ylabel("change from 27 C, %")
    axes.set_title("dashed: model without the resistor coefficient, dots: extracted", fontsize=7)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "temperature.png")

    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    axes.hist(untrimmed, bins=40, alpha=0.6, density=True, label=f"model, {len(untrimmed)} parts, untrimmed")
    axes.hist(trimmed, bins=40, alpha=0.6, density=True, label="model, worst output after trim")
    axes.hist([run[0] for run in samples], bins=10, histtype="step", density=True, color="black",
              label=f"simulated, {len(samples)} samples, untrimmed")
    axes.set_xlabel("error against 20 nA, %")
    axes.set_ylabel("density")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "model_spread.png")


if __name__ == "__main__":
    main()
