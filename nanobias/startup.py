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
from nanobias.meter import SETTLE, TOP, MeterError, Ngspice, Run, check_rails, check_temperature, write_deck
from nanobias.trim import bench_command

FIXTURE = ROOT / "benches" / "startup_fixture.sp"

SUPPLY_MIN = 1.5
BAND = 0.02
FINAL_WINDOW = 100e-6
CORE_ON = 1e-3
LOWEST = 1e-9
RP = "v(x1.xcore.r2)"
AMMETERS = (("out0", "vm0"), ("out1", "vm1"), ("out2", "vm2"), ("out3", "vm3"), ("sink", "vm4"))


# A running part loses its supply: it falls to 0 V over FALL, stays there
# for hold and comes back over back. Each return is followed by TAIL before
# the next outage or the end. The part runs for RUNNING after its first
# power-up, past its settling at every corner, before the first fall.
FALL = 1e-3
TAIL = 2.5e-3
RUNNING = 1e-3
# Outage times beyond every run's end
UNUSED = 1.0
EDGE = 1e-9


@dataclass
class Outage:
    hold: float
    back: float


OUTAGES = (Outage(50e-6, 10e-6), Outage(500e-6, 10e-6), Outage(50e-6, 1e-3), Outage(500e-6, 1e-3))
SLOTS = 4


@dataclass
class Window:
    label: str
    start: float
    bottom: float
    end: float


@dataclass
class Case:
    number: int
    ramp: float
    preset: int
    stop: float
    label: str
    outages: tuple = ()

    def windows(self):
        """The first power-up, then each outage, from the fall to the next fall or the end."""
        found = [Window(self.label, 0.0, 0.0, self.stop)]
        for outage in self.outages:
            start = found[-1].end
            bottom = start + FALL + outage.hold
            label = (f"outage of {1e6 * outage.hold:g} us at 0 V after a {1e6 * FALL:g} us fall, "
                     f"back over {1e6 * outage.back:g} us")
            found.append(Window(label, start, bottom, bottom + outage.back + TAIL))
        return found

    def parameters(self):
        """alterparam settings of the fixture's supply for this run."""
        values = {"ramp": self.ramp, "preset": self.preset, "fall": FALL}
        windows = self.windows()[1:]
        if len(windows) > SLOTS:
            raise MeterError(f"run {self.number} has {len(windows)} outages, and the fixture takes {SLOTS}")
        for slot in range(1, SLOTS + 1):
            if slot <= len(windows):
                outage = self.outages[slot - 1]
                values |= {f"down{slot}": windows[slot - 1].start, f"hold{slot}": outage.hold,
                           f"back{slot}": outage.back}
            else:
                values |= {f"down{slot}": UNUSED + slot, f"hold{slot}": OUTAGES[0].hold,
                           f"back{slot}": OUTAGES[0].back}
        return values


# The third run starts with the supply up and the decapped gates at the
# levels that a fast ramp leaves on them (the fixture's .ic). The fourth
# powers up a discharged part, which runs and then loses its supply four
# times; its readings are those of the four returns.
CASES = (
    Case(1, 10e-6, 0, 2.5e-3, "10 us ramp"),
    Case(2, 1e-3, 0, 3.5e-3, "1 ms ramp"),
    Case(3, 10e-6, 1, 2.5e-3, "supply up, decapped gates at their rails"),
    Case(4, 10e-6, 0, RUNNING, "running part", OUTAGES),
)


#------------------------------------------------------------------------------
# Measurement
#------------------------------------------------------------------------------
def supply_crossing(time, supply, level=SUPPLY_MIN, after=0.0):
    """First time from after on at which the supply reaches level, less 1 mV."""
    above = np.flatnonzero((supply >= level - 1e-3) & (time >= after))
    if len(above) == 0:
        raise MeterError(f"the supply never reaches {level:g} V after {1e6 * after:g} us")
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


def read_window(number, window, time, supply, core, currents):
    """Lines for one power-up: settle_us of each current, lower bounds where the part never ran.

    currents maps each name to its waveform. A window whose PTAT loop is
    off at its end reads, for every current, the time from the supply's
    crossing to the end of the window, a lower bound of a part that has
    not started; so does a current that ends the window at LOWEST or less.
    """
    # The breakpoints of the supply fall on the window's edges to within
    # the 12 digits that alterparam takes.
    inside = (time >= window.start - EDGE) & (time <= window.end + EDGE)
    if not np.any(inside) or time[inside][-1] < window.end - 1e-6:
        raise MeterError(f"run {number} has no samples up to {1e6 * window.end:g} us")
    time = time[inside]
    crossing = supply_crossing(time, supply[inside], after=window.bottom)
    lines = [f"# run {number}, {window.label}, supply at {SUPPLY_MIN:g} V from {1e6 * crossing:.3f} us"]
    last = core[inside][-1]
    if not last > CORE_ON:
        lines.append(f"# run {number}: the PTAT loop is off at {1e6 * time[-1]:.1f} us ({last:.4g} V across RP), "
                     "so each settle_us below is a lower bound")
        return lines + [f"settle_us = {1e6 * (time[-1] - crossing):.3f}" for _ in currents]
    for name, current in currents.items():
        current = current[inside]
        final = final_current(time, current)
        if not final > LOWEST:
            lines.append(f"# run {number} {name} ends at {1e9 * final:.4g} nA, off, settle_us is a lower bound")
            lines.append(f"settle_us = {1e6 * (time[-1] - crossing):.3f}")
            continue
        seconds, settled = settle_time(time, current, crossing)
        if not settled:
            lines.append(f"# run {number} {name} has not settled by {1e6 * time[-1]:.1f} us, settle_us is a lower bound")
        lines.append(f"# run {number} {name} final {1e9 * final_current(time, current):.4f} nA")
        lines.append(f"settle_us = {1e6 * seconds:.3f}")
    return lines


def check_core(time, core, supply, log):
    """Raise unless RP's top node stays between the rails over the run.

    The resistor model's false state takes it to kilovolts while the PTAT
    check at the end of a window still passes.
    """
    check_rails(Run(time, {RP: core}, log), (RP,), float(np.max(supply)))


def run_case(session, case, corner):
    session.command("destroy all")
    for name, value in case.parameters().items():
        session.command(f"alterparam {name}={value:.12g}")
    session.command("reset")
    session.command(f"option temp={corner.temp:.12g}")
    session.command("save " + " ".join(f"i({ammeter})" for _, ammeter in AMMETERS) + f" v(supply) {RP}")
    end = case.windows()[-1].end
    printed = session.command(f"tran 1u {end:.12g} 0 2u")
    check_temperature(printed, corner.temp, session.log.name)
    time = session.vector("time")
    if time[-1] < end - 1e-6:
        raise MeterError(f"run {case.number} stopped at {time[-1]:g} s, short of {end:g} s")
    supply = session.vector("v(supply)")
    core = session.vector(RP)
    check_core(time, core, supply, session.log.name)
    currents = {name: session.vector(f"i({ammeter})") for name, ammeter in AMMETERS}
    windows = case.windows()
    if case.outages:
        # The power-up before the first outage only brings the part up.
        windows = windows[1:]
    lines = []
    for window in windows:
        lines += read_window(case.number, window, time, supply, core, currents)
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
