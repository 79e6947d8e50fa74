#------------------------------------------------------------------------------
# startup.py
# Output and sink settling after power-up
#------------------------------------------------------------------------------
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nanobias.core import missing_cells
from nanobias.kit import ROOT
from nanobias.meter import SETTLE, TOP, MeterError, Ngspice, check_temperature, write_deck
from nanobias.trim import bench_command

FIXTURE = ROOT / "benches" / "startup_fixture.sp"

SUPPLY_MIN = 1.5
BAND = 0.02
FINAL_WINDOW = 100e-6
CORE_ON = 1e-3
LOWEST = 1e-9
AMMETERS = (("out0", "vm0"), ("out1", "vm1"), ("out2", "vm2"), ("out3", "vm3"), ("sink", "vm4"))


@dataclass
class Case:
    number: int
    ramp: float
    preset: int
    stop: float
    label: str


# The third run starts with the supply up and the decapped gates at the
# levels that a fast ramp leaves on them (the fixture's .ic).
CASES = (
    Case(1, 10e-6, 0, 2.5e-3, "10 us ramp"),
    Case(2, 1e-3, 0, 3.5e-3, "1 ms ramp"),
    Case(3, 10e-6, 1, 2.5e-3, "supply up, decapped gates at their rails"),
)


#------------------------------------------------------------------------------
# Measurement
#------------------------------------------------------------------------------
def supply_crossing(time, supply, level=SUPPLY_MIN):
    """First time at which the supply reaches level, less 1 mV."""
    above = np.flatnonzero(supply >= level - 1e-3)
    if len(above) == 0:
        raise MeterError(f"the supply never reaches {level:g} V")
    return float(time[above[0]])


def final_current(time, current, window=FINAL_WINDOW):
    """Mean current over the last window of the run."""
    start = time[-1] - window
    if start <= time[0]:
        raise MeterError(f"the run is shorter than its final window of {window:g} s")
    inside = time >= start
    return float(np.trapezoid(current[inside], time[inside]) / (time[-1] - time[inside][0]))


def settle_time(time, current, crossing, band=BAND):
    """Time from the supply crossing until the current stays within band of its final value.

    Returns (seconds, settled). A current still outside the band at the end
    gives the time of its last point with settled False, a lower bound.
    """
    if len(time) != len(current) or len(time) < 3 or not np.all(np.isfinite(current)):
        raise MeterError("the current has no usable samples")
    final = final_current(time, current)
    if not final > LOWEST:
        raise MeterError(f"the current ends at {final:.4g} A, so the part carries nothing")
    outside = np.flatnonzero(np.abs(current - final) > band * final)
    if len(outside) == 0:
        return 0.0, True
    leave = outside[-1]
    settled = leave < len(time) - 1
    end = time[leave + 1] if settled else time[-1]
    return max(float(end - crossing), 0.0), settled


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
def deck(corner, top=TOP):
    """The start-up deck: restored resistor first, then the corner's models, the cells and the fixture."""
    files = (corner.header, corner.netlist, *missing_cells(corner.netlist), top, FIXTURE)
    return write_deck(corner, "startup", files)


def run_case(session, case, corner):
    session.command("destroy all")
    session.command(f"alterparam ramp={case.ramp:.12g}")
    session.command(f"alterparam preset={case.preset}")
    session.command("reset")
    session.command(f"option temp={corner.temp:.12g}")
    session.command("save " + " ".join(f"i({ammeter})" for _, ammeter in AMMETERS) + " v(supply) v(x1.xcore.r2)")
    printed = session.command(f"tran 1u {case.stop:.12g} 0 2u")
    check_temperature(printed, corner.temp, session.log.name)
    time = session.vector("time")
    if time[-1] < case.stop - 1e-6:
        raise MeterError(f"run {case.number} stopped at {time[-1]:g} s, short of {case.stop:g} s")
    core = session.vector("v(x1.xcore.r2)")[-1]
    if not core > CORE_ON:
        raise MeterError(f"the PTAT loop is off at the end of run {case.number} ({core:.4g} V across RP)")
    crossing = supply_crossing(time, session.vector("v(supply)"))
    lines = [f"# run {case.number}, {case.label}, supply at {SUPPLY_MIN:g} V from {1e6 * crossing:.3f} us"]
    for name, ammeter in AMMETERS:
        current = session.vector(f"i({ammeter})")
        seconds, settled = settle_time(time, current, crossing)
        if not settled:
            lines.append(f"# run {case.number} {name} has not settled by the end, settle_us is a lower bound")
        lines.append(f"# run {case.number} {name} final {1e9 * final_current(time, current):.4f} nA")
        lines.append(f"settle_us = {1e6 * seconds:.3f}")
    return lines


def startup_bench(corner, top=TOP, settle=SETTLE):
    """Settling of each output and of the sink at k = 15 after each power-up case, at the corner."""
    folder = Path(corner.folder)
    session = Ngspice(deck(corner, top), folder / "startup.log")
    lines = [f"# {corner}"]
    try:
        for case in CASES:
            lines += run_case(session, case, corner)
    finally:
        session.close()
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(startup_bench))
