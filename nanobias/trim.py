#------------------------------------------------------------------------------
# trim.py
# Production trim of the replica output
#------------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass

from nanobias.meter import (CODE_SETTLE, CODES, OUTPUTS, SETTLE, TOP, Bench, Corner, MeterError,
                            ReplicaMeter, StreamMeter, TableMeter, check_reading)

TARGET = 20e-9
FIT_CODES = (8, 24)
CARRY = (15, 16)
TOLERANCE = 0.0015
FURTHER_READS = 3

TRIM_TEMP = 27.0
TRIM_VDD = 1.7
LOW_END = 0.2
HEADROOM = 0.9


class TrimRejected(Exception):
    """The part is rejected and no code is written."""


@dataclass
class TrimResult:
    code: int
    fitted: float
    residual: float
    step: float
    limit: float
    readings: dict


#------------------------------------------------------------------------------
# Procedure
#------------------------------------------------------------------------------
def trim(meter, first=FIT_CODES[0]):
    """Find the trim code of one part from readings of its replica.

    meter.read(code) returns the replica current in amperes at a code. The
    result holds the accepted code, the best residual and the local step as
    shares of 20 nA, and every reading. A rejected part raises TrimRejected.
    """
    if first not in FIT_CODES:
        raise ValueError(f"the first code read must be one of {FIT_CODES}")
    readings = {}

    def read(code):
        if code not in readings:
            try:
                readings[code] = check_reading(code, meter.read(code))
            except MeterError as error:
                raise TrimRejected(f"part rejected: {error}") from error
        return readings[code]

    # Line through codes 8 and 24
    low, high = FIT_CODES
    for code in sorted(FIT_CODES, key=lambda code: code != first):
        read(code)
    slope = (readings[high] - readings[low]) / (high - low)
    if slope <= 0:
        raise TrimRejected(f"part rejected: the replica reads {readings[low]:.4g} A at code {low} "
                           f"and {readings[high]:.4g} A at code {high}, so it does not rise with the code")
    fitted = low + (TARGET - readings[low]) / slope
    nearest = math.floor(fitted + 0.5)
    if nearest not in CODES:
        raise TrimRejected(f"part rejected: the fitted code {fitted:.2f} is outside 0 to 31")

    # Fitted code, neighbours and carry
    candidates = {code for code in (nearest - 1, nearest, nearest + 1) if code in CODES}
    if candidates & set(CARRY):
        candidates |= set(CARRY)
    for code in sorted(candidates):
        read(code)

    # Both neighbours of the best code, so that no unread code beside it is better
    for _ in range(FURTHER_READS):
        best = min(readings, key=lambda code: abs(readings[code] - TARGET))
        missing = [code for code in (best - 1, best + 1) if code in CODES and code not in readings]
        if not missing:
            break
        for code in missing:
            read(code)
    else:
        raise TrimRejected(f"part rejected: the best code still moved after {FURTHER_READS} further readings")

    # Acceptance
    # The smaller step beside the best code is taken as the local step, so that
    # a wide step (a carry) on one side cannot widen the acceptance.
    steps = {code: (readings[code + 1] - readings[code]) / TARGET for code in readings if code + 1 in readings}
    falling = sorted(code for code, step in steps.items() if step <= 0)
    if falling:
        raise TrimRejected(f"part rejected: the replica does not rise from code {falling[0]} to code {falling[0] + 1}")
    step = min(steps[code] for code in (best - 1, best) if code in steps)
    residual = readings[best] / TARGET - 1
    limit = step / 2 + TOLERANCE
    if abs(residual) > limit:
        raise TrimRejected(f"part rejected: the best code {best} reads {100 * residual:+.2f} % from 20 nA, "
                           f"beyond half the local step plus {100 * TOLERANCE:g} % ({100 * limit:.2f} %)")
    return TrimResult(best, fitted, residual, step, limit, readings)


def describe(result):
    """Informative lines of a trim, which signoff does not read as figures."""
    lines = [f"# code {code} reads {1e9 * current:.4f} nA" for code, current in sorted(result.readings.items())]
    return lines + [f"# fitted code {result.fitted:.2f}",
                    f"# code = {result.code}",
                    f"# residual {100 * result.residual:+.3f} %, local step {100 * result.step:.3f} %, "
                    f"limit {100 * result.limit:.3f} %"]


#------------------------------------------------------------------------------
# Command benches
#------------------------------------------------------------------------------
def trim_replica(bench, temp=TRIM_TEMP, vdd=TRIM_VDD):
    """Trim a simulated part on its replica in one powered run, with ngspice as the meter.

    Returns the result and the powered run, which holds the part at the
    trim's temperature and supply for further readings.
    """
    powered = bench.settle_up(FIT_CODES[0], temp=temp, vdd=vdd, rep_en=1)
    return trim(ReplicaMeter(powered)), powered


def read_outputs(powered, code, volts=None):
    """Every output's mean current after the code, replica off, has settled."""
    powered.set(code=code, rep_en=0, volts=volts)
    run = powered.advance(CODE_SETTLE)
    return {output: run.mean(output) for output in OUTPUTS}


def trim_bench(corner, top=TOP, settle=SETTLE):
    """Trim at the corner's temperature and supply, then read every output at both ends of its range."""
    bench = Bench(corner, "trim", top, settle)
    result, powered = trim_replica(bench, corner.temp, corner.vdd)
    lines = [f"# {bench.corner}"] + describe(result)
    for volts in (LOW_END, corner.vdd - HEADROOM):
        for output, current in read_outputs(powered, result.code, volts).items():
            lines.append(f"# {output} at {volts:.2f} V reads {1e9 * current:.4f} nA")
            lines.append(f"error_pct = {100 * (current / TARGET - 1):.3f}")
    bench.close()
    return lines


def bench_command(measure, argv=None):
    """Run one command bench at the corner that signoff sets, printing its lines."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--bench", action="store_true", help="run at the signoff corner (the only mode)")
    parser.add_argument("--top", default=str(TOP), help="nanobias top level (default: ip/nanobias.spice)")
    parser.add_argument("--settle", type=float, default=SETTLE, help="settle time from power-up, in s")
    args = parser.parse_args(argv)
    try:
        lines = measure(Corner.from_environment(), args.top, args.settle)
    except TrimRejected as error:
        print(f"# {error}", file=sys.stderr)
        return 1
    except MeterError as error:
        print(f"# simulation failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m nanobias.trim",
        description="Production trim of the nanobias replica. With no option the readings come from a tester "
                    "on standard input: the trim writes 'code N' and reads back 'N I', I in amperes. "
                    "An accepted part ends with the line 'trim N'. A rejected part writes no code, "
                    "gives the reason on standard error and exits with status 1.")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--readings", metavar="FILE", help="take the readings from a file of lines 'N I'")
    mode.add_argument("--bench", action="store_true",
                      help="simulate the part at the signoff corner (with --top FILE and --settle SECONDS)")
    parser.add_argument("--first", type=int, choices=FIT_CODES, default=FIT_CODES[0],
                        help="code read first (default 8)")
    args, rest = parser.parse_known_args(argv)
    if args.bench:
        return bench_command(trim_bench, rest)
    if rest:
        parser.error(f"unrecognised arguments: {' '.join(rest)}")
    try:
        meter = TableMeter(args.readings) if args.readings else StreamMeter(sys.stdin, sys.stdout)
        result = trim(meter, args.first)
    except (TrimRejected, MeterError) as error:
        reason = str(error) if isinstance(error, TrimRejected) else f"part rejected: {error}"
        print(f"trim: {reason}, no code written", file=sys.stderr)
        return 1
    print(f"trim {result.code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
