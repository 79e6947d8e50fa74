#------------------------------------------------------------------------------
# ontime.py
# On-time at codes 1 to 15 after trim
#------------------------------------------------------------------------------
import sys

import numpy as np

from nanobias.meter import PRECHARGE, SETTLE, SWING, TOP, Bench, MeterError
from nanobias.trim import bench_command, describe, trim_replica

UNIT = 10e-9
SINK_SETTLE = 1.5e-3
# The fixture's pacing source holds the time step near 1 us while a ramp or
# the sink's measurements at k = 15 run, so the run's own limit only bounds
# the waits. A 2.5 us limit throughout moved the first on-time at ff_hot by
# 0.6 %, and 1.5 us or 2 us throughout cost more Newton iterations than they
# saved time points.
RAMP_STEP = 1e-6
WAIT_STEP = 10e-6
K_CODES = range(1, 16)
K_SETTLE = 2e-6
STEADY_SETTLE = 400e-6
RAMP_LIMIT = 1.5
RELEASE_SOURCES = ("vpre_on", "vpre_on1", "vpre_on2", "vpre_on3")
RECHARGE = 2e-6
EDGE = 2e-9

# Capacitor alone, measured at the end of the run; the ramps are scheduled
# for its typical value
CAP_TYPICAL = 2e-12
CAP_SETTLE = 5e-6
CAP_RAMP = 10e-6

# Sink at k = 15 after the on-times, held through the precharge path
K_FULL = 15
TAIL_SETTLE = 300e-6
TRIANGLE_SIDE = 20e-6
HOLD_HIGH = 0.55
HOLD_LOW = PRECHARGE - SWING
LEVEL_EDGE = 5e-6
DWELL = 40e-6
GUARD = 0.05

# Each on-time follows a change of k, the widest ones first: from 1 to 15
# and from 15 to 1, then inwards in alternating steps.
K_ORDER = (1, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)


def capacitor_program(programs, start):
    """Programs that add the capacitor's own measurement from start, its window and the stop time.

    ton goes over to the hold source and leaves the capacitor, whose top
    plate the precharge source then ramps down by SWING over CAP_RAMP.
    """
    extended = dict(programs)
    extended["vcap_on"] = programs.get("vcap_on", [(0.0, 1)]) + [(start, 1), (start + EDGE, 0)]
    extended["vhold_on"] = programs.get("vhold_on", [(0.0, 0)]) + [(start, 0), (start + EDGE, 1)]
    ramp = start + CAP_SETTLE
    extended["vpre"] = programs.get("vpre", [(0.0, PRECHARGE)]) + [(ramp, PRECHARGE),
                                                                   (ramp + CAP_RAMP, PRECHARGE - SWING)]
    return extended, (ramp + 0.2 * CAP_RAMP, ramp + 0.8 * CAP_RAMP), ramp + CAP_RAMP + CAP_SETTLE


def capacitor(run, window):
    """Value of the on-time capacitor alone, from the charge it gives up on the programmed ramp.

    The window is the middle 60 % of the ramp, because the integrator rings
    for a few steps at each corner of the ramp.
    """
    start, end = window
    value = run.integral("vpre", start, end) / (SWING * (end - start) / CAP_RAMP)
    if not 0.5e-12 < value < 8e-12:
        raise MeterError(f"the on-time capacitor measures {value:.4g} F (log {run.log})")
    return value


def program(farads, start, settled=True):
    """Release and k pin programs for the on-times at every k in K_ORDER, and their release times.

    The first k of K_ORDER is set from power-up. Every later k is set
    K_SETTLE before its first release. With settled=True a second ramp at
    the same k starts STEADY_SETTLE after the first has ended. Without it,
    the next change of k waits STEADY_SETTLE instead, so that every change
    still starts from a settled sink. Each ramp gets RAMP_LIMIT times its
    expected length before the capacitor is charged again. The releases go
    in turn to the four release sources in series, each 0 while idle, the
    first 1 while held and the others -1 while released.
    """
    stepped, steady = {}, {}
    kinds = (stepped, steady) if settled else (stepped,)
    bits = {bit: [(0.0, K_ORDER[0] >> bit & 1)] for bit in range(4)}
    held = [[(0.0, 1 if source == 0 else 0)] for source in range(len(RELEASE_SOURCES))]
    now = start
    ramps = 0
    for previous, k in zip(K_ORDER, K_ORDER[1:]):
        for bit in range(4):
            bits[bit] += [(now, previous >> bit & 1), (now + EDGE, k >> bit & 1)]
        release = now + K_SETTLE
        for releases in kinds:
            end = release + RAMP_LIMIT * farads * SWING / (k * UNIT)
            source = ramps * len(RELEASE_SOURCES) // (len(kinds) * len(K_CODES))
            on, off = (1, 0) if source == 0 else (0, -1)
            held[source] += [(release, on), (release + EDGE, off), (end, off), (end + EDGE, on)]
            releases[k] = release + EDGE / 2
            ramps += 1
            release = end + EDGE + STEADY_SETTLE
        now = end + EDGE + (RECHARGE if settled else STEADY_SETTLE)
    programs = {f"vset_k{bit}": points for bit, points in bits.items()}
    return programs | dict(zip(RELEASE_SOURCES, held)), stepped, steady, now


def tail_program(programs, start):
    """Programs that add the k = 15 measurements after the on-times, their windows and the stop time.

    k steps to 15 at start. After TAIL_SETTLE the precharge source drives
    ton down, up and down again between PRECHARGE and HOLD_LOW, each side
    TRIANGLE_SIDE long, then holds it at HOLD_HIGH, HOLD_LOW and HOLD_HIGH
    for DWELL each. The precharge path stays closed throughout.
    """
    last = K_ORDER[-1]
    extended = dict(programs)
    for bit in range(4):
        name = f"vset_k{bit}"
        extended[name] = programs[name] + [(start, last >> bit & 1), (start + EDGE, K_FULL >> bit & 1)]

    corner = start + TAIL_SETTLE
    turns = [corner + side * TRIANGLE_SIDE for side in range(4)]
    sides = list(zip(turns, turns[1:]))
    levels = [(turns[0], PRECHARGE), (turns[1], HOLD_LOW), (turns[2], PRECHARGE), (turns[3], HOLD_LOW)]
    now = turns[3]
    holds = []
    for level in (HOLD_HIGH, HOLD_LOW, HOLD_HIGH):
        levels += [(now + LEVEL_EDGE, level), (now + LEVEL_EDGE + DWELL, level)]
        holds.append((now + LEVEL_EDGE + DWELL / 2, now + LEVEL_EDGE + DWELL))
        now += LEVEL_EDGE + DWELL
    levels.append((now + LEVEL_EDGE, PRECHARGE))
    extended["vpre"] = [(0.0, PRECHARGE)] + levels
    return extended, {"sides": sides, "holds": holds}, now + 2 * LEVEL_EDGE


def _samples(run, name, start, end):
    inside = (run.time >= start) & (run.time <= end)
    time, wave = run.time[inside], run.wave(name)[inside]
    if len(time) < 5 or not np.all(np.isfinite(wave)):
        raise MeterError(f"{name} has no usable samples from {start:g} s to {end:g} s (log {run.log})")
    return time, wave


def node_capacitance(run, sides, low=HOLD_LOW + GUARD, high=PRECHARGE - GUARD):
    """Capacitance on ton from a falling, a rising and a falling side driven through the precharge path.

    At one voltage, the current that the source takes on a falling side less
    the current on the rising side is C (|dV/dt| falling + |dV/dt| rising),
    because the sink current cancels. The two falling sides are averaged,
    and the result is averaged over low to high, which cancels a linear drift
    of the sink current over the three sides.
    """
    if len(sides) != 3:
        raise MeterError(f"the capacitance needs three sides, not {len(sides)}")
    grid = np.linspace(low, high, 41)
    currents, slopes = [], []
    for (start, end), falling in zip(sides, (True, False, True)):
        time, volts = _samples(run, "ton", start, end)
        _, current = _samples(run, "vpre", start, end)
        middle = (volts > low) & (volts < high)
        if volts.min() > low or volts.max() < high or middle.sum() < 3:
            raise MeterError(f"ton does not sweep {low:g} V to {high:g} V from {start:g} s to {end:g} s "
                             f"(log {run.log})")
        slope = np.polyfit(time[middle], volts[middle], 1)[0]
        if (slope < 0) != falling:
            raise MeterError(f"ton {'rises' if slope > 0 else 'falls'} from {start:g} s to {end:g} s, "
                             f"against the programmed side (log {run.log})")
        order = np.argsort(volts)
        currents.append(np.interp(grid, volts[order], current[order]))
        slopes.append(abs(slope))
    difference = (currents[0] + currents[2]) / 2 - currents[1]
    farads = float(np.mean(difference)) / ((slopes[0] + slopes[2]) / 2 + slopes[1])
    if not 0.5e-12 < farads < 8e-12:
        raise MeterError(f"ton measures {farads:.4g} F (log {run.log})")
    return farads


def held_current(run, window):
    """Mean sink current while the precharge source holds ton in a window."""
    start, end = window
    _samples(run, "vpre", start, end)
    sink = -run.integral("vpre", start, end) / (end - start)
    if not 1e-9 < sink < 1e-6:
        raise MeterError(f"the sink draws {sink:.4g} A from {start:g} s to {end:g} s (log {run.log})")
    return sink


def ramp_time(run, release, k):
    """Time from a release until ton falls through the end of the swing, within the ramp's window."""
    time = run.falling("ton", PRECHARGE - SWING, release) - release
    if time > RAMP_LIMIT * CAP_TYPICAL * SWING / (k * UNIT):
        raise MeterError(f"the ramp at k = {k} from {release:g} s did not end within its window of "
                         f"{RAMP_LIMIT:g} times the typical on-time (log {run.log})")
    return time


def ontime_bench(corner, top=TOP, settle=SETTLE, settled=True):
    """Trim at 27 C and 1.7 V, then time the ramp on ton at every k in one run at the corner.

    settled=False times only the ramps right after each change of k. The
    sink's capacitance and output impedance at k = 15 are read at the
    corners, not on the mismatch samples, whose rows need the on-times only.
    """
    bench = Bench(corner, "ontime" if settled else "kstep", top, settle)
    result, _ = trim_replica(bench)
    lines = [f"# {bench.corner}"] + describe(result)

    # The sink's boost holds until about 1 ms after power-up at ss_cold, and
    # vnr takes a few hundred microseconds to lose the step at its end, so the
    # ramps start later than the trim reads.
    programs, stepped, steady, now = program(CAP_TYPICAL, SINK_SETTLE, settled)
    paced = now
    tail = settled and not corner.seed
    if tail:
        programs, windows, now = tail_program(programs, now)
    programs, window, stop = capacitor_program(programs, now)
    programs["vpace_on"] = [(0.0, 0), (paced, 0), (paced + EDGE, 1)]
    run = bench.run(result.code, temp=corner.temp, vdd=corner.vdd, k=K_ORDER[0], mode="ontime",
                    stop=stop, programs=programs, step=WAIT_STEP)
    farads = capacitor(run, window)
    lines.append(f"# on-time capacitor {1e12 * farads:.4f} pF at {corner.name}")

    # The on-time row is judged on the ramps that start after the sink has
    # settled at its k. The ramps that start right after a change of k are
    # printed as kstep_pct for a row of their own.
    times = {}
    for previous, k in zip(K_ORDER, K_ORDER[1:]):
        expected = farads * SWING / (k * UNIT)
        after = ramp_time(run, stepped[k], k)
        settled_text = ""
        if settled:
            times[k] = ramp_time(run, steady[k], k)
            settled_text = f"{1e6 * times[k]:.4f} us settled, "
        lines.append(f"# k = {previous} to {k}: {1e6 * after:.4f} us right after the change, "
                     f"{settled_text}against {1e6 * expected:.4f} us")
        lines.append(f"kstep_pct = {100 * (after / expected - 1):.3f}")
        if settled:
            lines.append(f"error_pct = {100 * (times[k] / expected - 1):.3f}")
    if settled:
        for k in K_CODES[:-1]:
            lines.append(f"# k = {k} to {k + 1}")
            lines.append(f"step_pct = {100 * (times[k] - times[k + 1]) / times[k]:.3f}")

    if tail:
        total = node_capacitance(run, windows["sides"])
        lines.append(f"# sink on ton at k = {K_FULL}: {1e15 * (total - farads):.2f} fF")
        lines.append(f"# ton at k = {K_FULL}: {1e12 * total:.4f} pF, the capacitor {1e12 * farads:.4f} pF "
                     f"and the sink {1e15 * (total - farads):.2f} fF")
        high = [held_current(run, window) for window in windows["holds"][::2]]
        low = held_current(run, windows["holds"][1])
        lines.append(f"# sink at k = {K_FULL}: {1e9 * low:.4f} nA at {HOLD_LOW:g} V against "
                     f"{1e9 * np.mean(high):.4f} nA at {HOLD_HIGH:g} V, "
                     f"change {100 * (low / np.mean(high) - 1):+.3f} %")
    bench.close()
    return lines


def kstep_bench(corner, top=TOP, settle=SETTLE):
    """The on-times right after each change of k alone, for the crossed corners."""
    return ontime_bench(corner, top, settle, settled=False)


if __name__ == "__main__":
    sys.exit(bench_command(kstep_bench if "--after-change" in sys.argv else ontime_bench,
                           [argument for argument in sys.argv[1:] if argument != "--after-change"]))
