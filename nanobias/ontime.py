#------------------------------------------------------------------------------
# ontime.py
# On-time at codes 1 to 15 after trim
#------------------------------------------------------------------------------
import sys

from nanobias.meter import CAP_RAMP, CAP_RELEASE, PRECHARGE, SETTLE, SWING, TOP, Bench, MeterError
from nanobias.trim import bench_command, describe, trim_replica

UNIT = 10e-9
SINK_SETTLE = 4e-3
K_CODES = range(1, 16)
K_SETTLE = 2e-6
RAMP_LIMIT = 1.5
RECHARGE = 2e-6
EDGE = 2e-9

# Each on-time follows a change of k, the widest ones first: from 1 to 15
# and from 15 to 1, then inwards in alternating steps.
K_ORDER = (1, 15, 1, 14, 2, 13, 3, 12, 4, 11, 5, 10, 6, 9, 7, 8)


def capacitance(bench, code, temp, vdd):
    """Value of the on-time capacitor alone, from the charge it gives up on a linear ramp."""
    stop = CAP_RELEASE + CAP_RAMP + 2e-6
    run = bench.run(code, temp=temp, vdd=vdd, mode="capacitor", stop=stop, step=CAP_RAMP / 100)

    # Integrate over the middle 60 % of the ramp, because the integrator rings
    # for a few steps at each corner of the ramp.
    start, end = CAP_RELEASE + 0.2 * CAP_RAMP, CAP_RELEASE + 0.8 * CAP_RAMP
    value = run.integral("vpre", start, end) / (0.6 * SWING)
    if not 0.5e-12 < value < 8e-12:
        raise MeterError(f"the on-time capacitor measures {value:.4g} F (log {run.log})")
    return value


def program(farads, start):
    """Release and k pin programs for every on-time in K_ORDER, and each release time.

    The first k of K_ORDER is set from power-up. Every later k is set
    K_SETTLE before its release, and each ramp gets RAMP_LIMIT times its
    expected length before the capacitor is charged again. The first half
    of the releases goes to Vpre_on (1 while held) and the rest to
    Vpre_more (-1 while released), which are in series.
    """
    releases = {}
    bits = {bit: [(0.0, K_ORDER[0] >> bit & 1)] for bit in range(4)}
    held = [[(0.0, 1)], [(0.0, 0)]]
    now = start
    for index, (previous, k) in enumerate(zip(K_ORDER, K_ORDER[1:])):
        for bit in range(4):
            bits[bit] += [(now, previous >> bit & 1), (now + EDGE, k >> bit & 1)]
        release = now + K_SETTLE
        end = release + RAMP_LIMIT * farads * SWING / (k * UNIT)
        source = int(index >= len(K_CODES) // 2)
        on, off = (1, 0) if source == 0 else (0, -1)
        held[source] += [(release, on), (release + EDGE, off), (end, off), (end + EDGE, on)]
        releases[k] = release + EDGE / 2
        now = end + EDGE + RECHARGE
    programs = {f"vset_k{bit}": points for bit, points in bits.items()}
    return programs | {"vpre_on": held[0], "vpre_more": held[1]}, releases, now


def ontime_bench(corner, top=TOP, settle=SETTLE):
    """Trim at 27 C and 1.7 V, then time the ramp on ton at every k in one run at the corner."""
    bench = Bench(corner, "ontime", top, settle)
    result, _ = trim_replica(bench)
    lines = [f"# {bench.corner}"] + describe(result)

    farads = capacitance(bench, result.code, corner.temp, corner.vdd)
    lines.append(f"# on-time capacitor {1e12 * farads:.4f} pF at {corner.name}")

    # The sink's gate line carries about 60 pF of unit gates on a 10 nA diode
    # and settles about 2 ms after power-up, so the ramps start later than the
    # trim reads.
    programs, releases, stop = program(farads, SINK_SETTLE)
    run = bench.run(result.code, temp=corner.temp, vdd=corner.vdd, k=K_ORDER[0], mode="ontime",
                    stop=stop, programs=programs)
    times = {}
    for previous, k in zip(K_ORDER, K_ORDER[1:]):
        expected = farads * SWING / (k * UNIT)
        times[k] = run.falling("ton", PRECHARGE - SWING, releases[k]) - releases[k]
        if times[k] > RAMP_LIMIT * expected:
            raise MeterError(f"the ramp at k = {k} did not end within {RAMP_LIMIT:g} times its expected length")
        lines.append(f"# k = {previous} to {k}: {1e6 * times[k]:.4f} us against {1e6 * expected:.4f} us")
        lines.append(f"error_pct = {100 * (times[k] / expected - 1):.3f}")
    for k in K_CODES[:-1]:
        lines.append(f"# k = {k} to {k + 1}")
        lines.append(f"step_pct = {100 * (times[k] - times[k + 1]) / times[k]:.3f}")
    bench.close()
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(ontime_bench))
