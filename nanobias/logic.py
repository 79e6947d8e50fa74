#------------------------------------------------------------------------------
# logic.py
# Icarus bench and reset test of nanobias_ctrl
#------------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from nanobias.kit import ROOT

RTL = Path("rtl") / "nanobias_ctrl.sv"

# top module, source, counts it prints, and the count that must not be zero
BENCHES = (
    ("nanobias_ctrl_tb",       Path("tb") / "nanobias_ctrl_tb.sv",       ("checks", "failures"),         "checks"),
    ("nanobias_ctrl_reset_tb", Path("tb") / "nanobias_ctrl_reset_tb.sv", ("samples", "unknown_outputs"), "samples"),
)

# Both runs take well under a second. A run that hangs is stopped here and
# fails the bench.
TIME_LIMIT = 120

COUNT = re.compile(r"[0-9]+")


class LogicError(Exception):
    """The bench could not run, or its output cannot be read."""


def parse_counts(text, names):
    """Counts printed as lines 'name N', exactly one for each name."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 2 or not COUNT.fullmatch(words[1]):
            raise LogicError(f"cannot read the line {line!r}")
        if words[0] in counts:
            raise LogicError(f"{words[0]} is printed twice")
        counts[words[0]] = int(words[1])
    missing = [name for name in names if name not in counts]
    if missing:
        raise LogicError(f"no line {' or '.join(missing)}")
    return counts


def run(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{what} did not end within {TIME_LIMIT} s")
    if result.returncode != 0:
        raise LogicError(f"{what} ended with status {result.returncode}: {(result.stdout + result.stderr).strip()}")
    return result


def simulate(root, folder):
    """Failures of the self-checking bench and unknown outputs of the reset test."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"missing tool {tool}")
    root = Path(root).resolve()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for top, source, names, count in BENCHES:
        for path in (root / source, root / RTL):
            if not path.is_file():
                raise LogicError(f"missing file {path}")

        image = folder / f"{top}.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-s", top, "-o", str(image), str(root / source), str(root / RTL)],
            folder, f"iverilog of {source}")

        result = run(["vvp", "-n", str(image)], folder, f"vvp of {top}")
        (folder / f"{top}.log").write_text(result.stdout + result.stderr)
        try:
            counts = parse_counts(result.stdout, names)
        except LogicError as error:
            raise LogicError(f"{top}: {error}")
        if counts[count] == 0:
            raise LogicError(f"{top} made no {count}")
        figures.update(counts)

    return figures["failures"], figures["unknown_outputs"]


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m nanobias.logic")
    parser.add_argument("--bench", action="store_true", help="run both testbenches (the only mode)")
    args = parser.parse_args(argv)
    if not args.bench:
        parser.error("--bench is the only mode")

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        failures, unknown_outputs = simulate(ROOT, folder)
    except LogicError as error:
        print(f"# logic bench failed: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
