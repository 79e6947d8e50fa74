#------------------------------------------------------------------------------
# drift.py
# Output drift over temperature after trim
#------------------------------------------------------------------------------
import sys

from nanobias.meter import OUTPUTS, SETTLE, TOP, Bench
from nanobias.trim import TRIM_TEMP, TRIM_VDD, bench_command, describe, read_outputs, trim_replica

TEMPS = (0.0, 70.0)


def drift_bench(corner, top=TOP, settle=SETTLE):
    """Trim at 27 C and 1.7 V, then read every output at 0 C and 70 C against 27 C."""
    bench = Bench(corner, "drift", top, settle)
    result, powered = trim_replica(bench)
    lines = [f"# {bench.corner}"] + describe(result)

    # One run for each temperature, because ngspice cannot change the
    # temperature inside a transient.
    base = read_outputs(powered, result.code)
    for temp in TEMPS:
        run = bench.settle_up(result.code, temp=temp, vdd=TRIM_VDD).last
        for output in OUTPUTS:
            current = run.mean(output)
            lines.append(f"# {output} at {temp:g} C reads {1e9 * current:.4f} nA, "
                         f"{1e9 * base[output]:.4f} nA at {TRIM_TEMP:g} C")
            lines.append(f"drift_pct = {100 * (current / base[output] - 1):.3f}")
    bench.close()
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(drift_bench))
