#------------------------------------------------------------------------------
# cosim.py
# On-times with the code register in the loop
#------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nanobias.kit import ROOT
from nanobias.meter import SETTLE, SWING, TOP, Bench, MeterError
from nanobias.ontime import (CAP_TYPICAL, EDGE, RAMP_LIMIT, RAMP_STEP, RECHARGE, SINK_SETTLE, STEADY_SETTLE,
                             UNIT, capacitor, capacitor_program, ramp_time)
from nanobias.trim import bench_command, describe, trim_replica

RTL = ROOT / "rtl" / "nanobias_ctrl.sv"
WRAPPER = ROOT / "tb" / "nanobias_ctrl_cosim.sv"
FIXTURE = ROOT / "benches" / "cosim_fixture.sp"
IMAGE = "nanobias_ctrl_cosim.vvp"
COMPILE_LIMIT = 120

# Clock of the fixture's d_pwm, rising half a cycle after time 0
CLOCK_PERIOD = 1e-6
FIRST_EDGE = CLOCK_PERIOD / 2

RESET_CODE = 15
FIRST_CODE = 3
SECOND_CODE = 12
RESET_RELEASE = 20e-6
FIRST_CONVERSION = 40e-6
NEXT_CONVERSION = 2 * CLOCK_PERIOD
# The ADC flags the second code at these shares of the first ramp's typical
# length, and once more in the last cycle before busy falls.
PULSE_SHARES = (0.2, 0.5, 0.8)

LEVELS = tuple(f"set_k{bit}" for bit in range(4))
LOW_LEVEL = 0.2
HIGH_LEVEL = 0.8
# Clock, bridges and register delay a load by about 5 ns. A bit between
# levels for longer than a transition is a fault.
LOAD_DELAY = 50e-9
TRANSITION = 20e-9

# Messages of d_cosim and its Icarus shim that mean the register did not
# run, or lost an input
COSIM_FAILURE = re.compile(r"mismatched XSPICE/co-simulator|d_cosim failed|no entry function|Icarus shim failed|"
                           r"can not be reused|event is in the past|queue overflow")


#------------------------------------------------------------------------------
# Stimulus schedule
#------------------------------------------------------------------------------
def mid_cycle(time):
    """First time at or after time that lies half a cycle from the rising clock edges."""
    return math.ceil(time / CLOCK_PERIOD - 1e-6) * CLOCK_PERIOD


def next_edge(time):
    """First rising clock edge after time."""
    return FIRST_EDGE + math.floor((time - FIRST_EDGE) / CLOCK_PERIOD + 1 + 1e-6) * CLOCK_PERIOD


def pwl(initial, changes):
    """PWL points of a level that starts at initial and steps at each (time, level) with EDGE edges."""
    points = [(0.0, initial)]
    level = initial
    for time, new in sorted(changes):
        if time <= points[-1][0]:
            raise ValueError(f"a change at {time:g} s comes before the end of the last one")
        points += [(time, level), (time + EDGE, new)]
        level = new
    return points


@dataclass
class Schedule:
    programs: dict
    releases: dict
    windows: dict
    loads: list
    pulses: list
    end: float


def schedule(first=FIRST_CODE, second=SECOND_CODE, farads=CAP_TYPICAL, start=SINK_SETTLE):
    """Register inputs and releases for an on-time at first, then at second, loaded in between.

    Reset holds until RESET_RELEASE and the first conversion loads first.
    The first ramp starts at start with busy high to the end of its window,
    while the ADC presents second with valid flags. After busy falls the
    next conversion loads second, and its ramp starts STEADY_SETTLE after
    that load. Every input changes half a cycle from the rising clock edges.
    loads lists the (rising edge, code) of each load after the reset.
    """
    if first == second or {first, second} - set(range(1, 15)):
        raise ValueError(f"the codes {first} and {second} must differ and lie in 1 to 14, below the reset code")
    releases, windows = {}, {}
    busy, held, valid = [], [], []

    def on_time(code, release):
        end = mid_cycle(release + RAMP_LIMIT * farads * SWING / (code * UNIT))
        busy.extend([(release, 1), (end, 0)])
        held.extend([(release, 0), (end, 1)])
        releases[code] = release + EDGE / 2
        windows[code] = (release, end)
        return end

    def conversion(time):
        valid.extend([(time, 1), (time + CLOCK_PERIOD, 0)])
        return next_edge(time)

    first_load = conversion(mid_cycle(FIRST_CONVERSION))
    first_end = on_time(first, mid_cycle(start))

    release = windows[first][0]
    typical = farads * SWING / (first * UNIT)
    pulses = sorted({mid_cycle(release + share * typical) for share in PULSE_SHARES} | {first_end - CLOCK_PERIOD})
    for pulse in pulses:
        conversion(pulse)

    second_load = conversion(first_end + NEXT_CONVERSION)
    second_end = on_time(second, mid_cycle(second_load + STEADY_SETTLE))

    presented = [(mid_cycle(FIRST_CONVERSION), first), (pulses[0], second)]
    programs = {"vset_rst_n": pwl(0, [(mid_cycle(RESET_RELEASE), 1)]),
                "vset_busy": pwl(0, busy),
                "vset_adc_valid": pwl(0, valid),
                "vpre_on": pwl(1, held)}
    for bit in range(4):
        programs[f"vset_adc{bit}"] = pwl(0, [(time, code >> bit & 1) for time, code in presented])
    loads = [(first_load, first), (second_load, second)]
    return Schedule(programs, releases, windows, loads, pulses, second_end + RECHARGE)


#------------------------------------------------------------------------------
# Register readings
#------------------------------------------------------------------------------
def codes(run, start, end):
    """Codes that the register holds from start to end, as (time first read, code) in order.

    A bit between its levels for longer than a transition, a missing or
    garbled wave, and an interval outside the run all fail.
    """
    if start < run.time[0] or end > run.time[-1] or start >= end:
        raise MeterError(f"{start:g} s to {end:g} s is not inside the run (log {run.log})")
    inside = (run.time > start) & (run.time < end)
    time = np.concatenate(([start], run.time[inside], [end]))
    bits = []
    for name in LEVELS:
        if name not in run.waves:
            raise MeterError(f"the run has no wave {name} of the register (log {run.log})")
        wave = np.interp(time, run.time, run.waves[name])
        if not np.all(np.isfinite(wave)):
            raise MeterError(f"{name} is not finite from {start:g} s to {end:g} s (log {run.log})")
        bits.append(np.where(wave >= HIGH_LEVEL, 1, np.where(wave <= LOW_LEVEL, 0, -1)))
    bits = np.array(bits)
    defined = np.all(bits >= 0, axis=0)
    values = (bits * (1 << np.arange(4))[:, None]).sum(axis=0)

    found = []
    between = None
    for moment, good, value in zip(time, defined, values):
        if not good:
            between = moment if between is None else between
            if moment - between > TRANSITION:
                raise MeterError(f"a bit of k stays between its levels from {between:g} s (log {run.log})")
            continue
        between = None
        if not found or found[-1][1] != value:
            found.append((float(moment), int(value)))
    if not found or between is not None:
        raise MeterError(f"k is between levels at {end if found else start:g} s (log {run.log})")
    return found


def code_at(run, time):
    """The code that the register holds at one time."""
    window = min(TRANSITION / 2, time - run.time[0])
    return codes(run, time - window, time)[-1][1]


def describe_codes(found):
    return ", ".join(f"{code} from {1e6 * time:.3f} us" for time, code in found)


def check_loads(found, loads):
    """Raise unless the codes read from the reset on are the reset code and then each scheduled load.

    Each load must show within LOAD_DELAY after its clock edge.
    """
    expected = ", ".join([str(RESET_CODE)] + [f"{code} on the edge at {1e6 * edge:.3f} us" for edge, code in loads])
    if [code for _, code in found] != [RESET_CODE] + [code for _, code in loads]:
        raise MeterError(f"the register read {describe_codes(found)}, where the schedule loads {expected}")
    for (time, code), (edge, _) in zip(found[1:], loads):
        if not edge <= time <= edge + LOAD_DELAY:
            raise MeterError(f"the register took {code} at {1e6 * time:.3f} us, not on the clock edge at "
                             f"{1e6 * edge:.3f} us")


def check_cosim(log):
    """Raise if the log shows that Icarus did not run the register."""
    if not Path(log).is_file():
        raise MeterError(f"there is no log {log} to show that the register ran")
    text = Path(log).read_text(errors="replace")
    failure = COSIM_FAILURE.search(text)
    if failure:
        line = next(line for line in text.splitlines() if failure.group(0) in line)
        raise MeterError(f"the register did not run in Icarus: {line.strip()} (log {log})")


def on_time(run, release, k, farads):
    """Measured and expected on-time from a release at k, and the code read at its end.

    The ramp must end within its window and run at k throughout.
    """
    time = ramp_time(run, release, k)
    held = codes(run, release, release + time)
    if [code for _, code in held] != [k]:
        raise MeterError(f"the on-time at k = {k} from {1e6 * release:.3f} us ran at k = {describe_codes(held)} "
                         f"(log {run.log})")
    return time, farads * SWING / (k * UNIT), code_at(run, release + time)


#------------------------------------------------------------------------------
# Register image
#------------------------------------------------------------------------------
def compile_register(folder, sources=(WRAPPER, RTL)):
    """Compile the wrapper and the register into folder with iverilog, and return the image."""
    if shutil.which("iverilog") is None:
        raise MeterError("iverilog is not on the path, so the register cannot be compiled")
    for source in sources:
        if not Path(source).is_file():
            raise MeterError(f"{source} is missing")
    image = Path(folder) / IMAGE
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", "nanobias_ctrl_cosim", "-o", str(image), *map(str, sources)]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=COMPILE_LIMIT)
    except subprocess.TimeoutExpired:
        raise MeterError(f"iverilog did not end within {COMPILE_LIMIT} s") from None
    if done.returncode != 0 or not image.is_file():
        raise MeterError(f"iverilog failed with status {done.returncode}: {(done.stdout + done.stderr).strip()}")
    return image


#------------------------------------------------------------------------------
# Command bench
#------------------------------------------------------------------------------
def cosim_bench(corner, top=TOP, settle=SETTLE):
    """Trim at 27 C and 1.7 V, then two on-times at the corner with k from the register."""
    folder = Path(corner.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compile_register(folder)

    bench = Bench(corner, "trim", top, settle)
    result, _ = trim_replica(bench)
    bench.close()
    lines = [f"# {corner}"] + describe(result)

    # Icarus runs once in a process and opens the image by the name that the
    # fixture gives, so the register's one transient runs from the run folder.
    plan = schedule()
    programs, window, stop = capacitor_program(plan.programs, plan.end)
    bench = Bench(corner, "cosim", top, settle, probes=LEVELS, fixture=FIXTURE)
    start = os.getcwd()
    os.chdir(folder)
    try:
        run = bench.run(result.code, temp=corner.temp, vdd=corner.vdd, mode="ontime", stop=stop,
                        programs=programs, step=RAMP_STEP)
    finally:
        os.chdir(start)
    bench.close()
    check_cosim(run.log)

    farads = capacitor(run, window)
    lines.append(f"# on-time capacitor {1e12 * farads:.4f} pF at {corner.name}")

    for k, release in plan.releases.items():
        time, expected, last = on_time(run, release, k, farads)
        lines.append(f"# k = {k}: {1e6 * time:.4f} us against {1e6 * expected:.4f} us, "
                     f"k read {last} from the register at the end")
        lines.append(f"error_pct = {100 * (time / expected - 1):.3f}")

    found = codes(run, RESET_RELEASE / 2, plan.windows[SECOND_CODE][1])
    check_loads(found, plan.loads)
    lines.append(f"# register read {describe_codes(found)}, with adc_valid at "
                 + ", ".join(f"{1e6 * pulse:.0f}" for pulse in plan.pulses) + f" us during the on-time at "
                 f"k = {FIRST_CODE}")
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(cosim_bench))
