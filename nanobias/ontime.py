#------------------------------------------------------------------------------
# ontime.py
# On-time at codes 1 to 15 after trim
#------------------------------------------------------------------------------
import sys

from nanobias.meter import CAP_RAMP, CAP_RELEASE, PRECHARGE, SETTLE, STEP, SWING, TOP, Bench, MeterError
from nanobias.trim import bench_command, describe, trim_replica

UNIT = 10e-9
SINK_SETTLE = 4e-3
K_CODES = range(1, 16)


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


def ontime_bench(corner, top=TOP, settle=SETTLE):
    """Trim at 27 C and 1.7 V, then time the ramp on ton at k = 1 to 15 at the corner."""
    bench = Bench(corner, "ontime", top, settle)
    result = trim_replica(bench)
    lines = [f"# {bench.corner}"] + describe(result)

    farads = capacitance(bench, result.code, corner.temp, corner.vdd)
    lines.append(f"# on-time capacitor {1e12 * farads:.4f} pF at {corner.name}")
    # The sink's gate line carries about 60 pF of unit gates on a 10 nA diode
    # and settles about 2 ms after power-up, so the ramps start later than the
    # trim reads.
    bench.settle = SINK_SETTLE
    times = {}
    for k in K_CODES:
        expected = farads * SWING / (k * UNIT)
        run = bench.run(result.code, temp=corner.temp, vdd=corner.vdd, k=k, mode="ontime",
                        stop=SINK_SETTLE + 2 * expected + 5e-6, step=min(STEP, expected / 20))
        times[k] = run.falling("ton", PRECHARGE - SWING, SINK_SETTLE) - SINK_SETTLE
        lines.append(f"# k = {k}: {1e6 * times[k]:.4f} us against {1e6 * expected:.4f} us")
        lines.append(f"error_pct = {100 * (times[k] / expected - 1):.3f}")
    for k in K_CODES[:-1]:
        lines.append(f"# k = {k} to {k + 1}")
        lines.append(f"step_pct = {100 * (times[k] - times[k + 1]) / times[k]:.3f}")
    bench.close()
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(ontime_bench))
