#------------------------------------------------------------------------------
# core.py
# Mid-code reference drift of the core over temperature
#------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

from nanobias.drift import TEMPS
from nanobias.kit import ROOT
from nanobias.meter import SETTLE, TOP, Bench, MeterError, ReplicaMeter
from nanobias.trim import CARRY, TRIM_TEMP, TRIM_VDD, bench_command

LEAVES = ("nanobias_startup", "nanobias_core", "nanobias_mirror", "nanobias_ontime")


def missing_cells(netlist):
    """Schematics of the leaf cells that a sign-off netlist does not define."""
    if not Path(netlist).is_file():
        raise MeterError(f"{netlist} is missing")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(netlist).read_text())}
    return [ROOT / "ip" / f"{cell}.spice" for cell in LEAVES if cell not in defined]


def mid_code(bench, temp, vdd):
    """Mean replica current of the two carry codes in one run."""
    powered = bench.settle_up(CARRY[0], temp=temp, vdd=vdd, rep_en=1)
    meter = ReplicaMeter(powered)
    return sum(meter.read(code) for code in CARRY) / len(CARRY)


def core_bench(corner, top=TOP, settle=SETTLE):
    """Untrimmed mid-code current at 0 C and 70 C against 27 C, at the corner's process and 1.7 V."""
    bench = Bench(corner, "core", top, settle, missing_cells(corner.netlist))
    base = mid_code(bench, TRIM_TEMP, TRIM_VDD)
    lines = [f"# {bench.corner}", f"# mid-code replica {1e9 * base:.4f} nA at {TRIM_TEMP:g} C"]
    for temp in TEMPS:
        current = mid_code(bench, temp, TRIM_VDD)
        lines.append(f"# mid-code replica {1e9 * current:.4f} nA at {temp:g} C")
        lines.append(f"drift_pct = {100 * (current / base - 1):.3f}")
    bench.close()
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(core_bench))
