#------------------------------------------------------------------------------
# meter.py
# Tester and ngspice meters for the trim benches
#------------------------------------------------------------------------------
import ctypes
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from nanobias import tempco
from nanobias.kit import ROOT

CODES = range(32)
LOWEST = 1e-9
HIGHEST = 100e-9

TOP = ROOT / "ip" / "nanobias.spice"
FIXTURE = ROOT / "benches" / "fixture.sp"
LIBRARY = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")

OUTPUTS = ("out0", "out1", "out2", "out3")
# Gate lines of the macro, which stay between the rails in every running
# state. res_xhigh_po's false state drives them outside.
INNER = ("xdut.vpp", "xdut.vpc", "xdut.vps", "xdut.vn1")
RAIL_MARGIN = 0.1
AMMETERS = {"out0": "vout0", "out1": "vout1", "out2": "vout2", "out3": "vout3", "rep": "vrep"}
SETTLE = 1.5e-3
OPERATING_SETTLE = 0.2e-3
LONGEST = 1.0
# The replica settles with a time constant near 65 us after a code step at
# tt, so 0.6 ms leaves it within 0.01 %.
CODE_SETTLE = 0.6e-3
WINDOW = 100e-6
# Readings of settled currents come out the same to 0.01 % with a 1 us step
# limit (trim and drift benches at tt, ss_cold and ff_hot), at half the cost.
STEP = 2.5e-6
HOLD = 0.5

PRECHARGE = 0.8
SWING = 0.5


class MeterError(RuntimeError):
    """A reading that is missing or garbled, or a simulation that failed."""


def check_reading(code, current):
    """Return a replica reading that is a plausible current, or raise."""
    if not math.isfinite(current):
        raise MeterError(f"the reading for code {code} is {current}, not a finite current")
    if not LOWEST <= current <= HIGHEST:
        raise MeterError(f"the reading for code {code} is {current:.4g} A, outside {LOWEST:g} A to {HIGHEST:g} A")
    return current


#------------------------------------------------------------------------------
# Tester readings as text
#------------------------------------------------------------------------------
def parse_reading(line):
    """Split a reading line 'N I' into the code N (0 to 31) and the current I in amperes."""
    fields = line.split()
    if len(fields) != 2:
        raise MeterError(f"the line {line.strip()!r} is not a reading '<code> <current in A>'")
    code_text, current_text = fields
    if not re.fullmatch(r"\d+", code_text) or int(code_text) not in CODES:
        raise MeterError(f"the line {line.strip()!r} does not start with a code from 0 to 31")
    try:
        current = float(current_text)
    except ValueError:
        raise MeterError(f"the current {current_text!r} in the line {line.strip()!r} is not a number") from None
    return int(code_text), current


def _reading_lines(lines):
    for number, line in enumerate(lines, 1):
        if line.strip() and not line.lstrip().startswith("#"):
            yield number, line


class StreamMeter:
    """Readings from a tester over two text streams.

    For each reading the trim writes the request 'code N' and reads back one
    line 'N I', with N the code asked for and I the replica current in amperes
    (for example '8 1.734e-08'). Blank lines and lines starting with '#' are
    skipped. A reply for another code, a line of another form, a current that
    is not a number and the end of the input all fail.
    """

    def __init__(self, replies, requests):
        self.replies = _reading_lines(replies)
        self.requests = requests

    def read(self, code):
        self.requests.write(f"code {code}\n")
        self.requests.flush()
        for _, line in self.replies:
            answered, current = parse_reading(line)
            if answered != code:
                raise MeterError(f"the line {line.strip()!r} answers code {answered}, but code {code} was asked for")
            return current
        raise MeterError(f"the input ended with no reading for code {code}")


class TableMeter:
    """Readings from a file of lines 'N I', at most one for each code, in any order."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeterError(f"there is no readings file {self.path}")
        self.currents = {}
        for number, line in _reading_lines(self.path.read_text().splitlines()):
            try:
                code, current = parse_reading(line)
            except MeterError as error:
                raise MeterError(f"{self.path}, line {number}: {error}") from None
            if code in self.currents:
                raise MeterError(f"{self.path}, line {number}: code {code} is read a second time")
            self.currents[code] = current

    def read(self, code):
        if code not in self.currents:
            raise MeterError(f"{self.path} has no reading for code {code}")
        return self.currents[code]


#------------------------------------------------------------------------------
# libngspice session
#------------------------------------------------------------------------------
class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
_Running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_FAILURE = re.compile(r"\berror\b|abort|interrupted|no such command|too small|fatal|cannot|can't|"
                      r"could not|not found|unknown|undefined|aren't any", re.I)


LONGEST_COMMAND = 1000
_HALT = re.compile(r"^stderr (tran )?simulation interrupted$")


class _Library:
    """The process's one copy of libngspice, with the text it has printed."""

    handle = None
    printed = []
    exits = []

    @classmethod
    def load(cls):
        if cls.handle is None:
            try:
                handle = ctypes.CDLL(LIBRARY)
            except OSError as error:
                raise MeterError(f"libngspice can't be loaded from {LIBRARY}: {error}") from None
            handle.ngSpice_Command.argtypes = [ctypes.c_char_p]
            handle.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            handle.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
            cls.callbacks = (_SendChar(cls._print), _SendStat(cls._status),
                             _ControlledExit(cls._exit), _Running(cls._running))
            printed, status, exited, running = cls.callbacks
            if handle.ngSpice_Init(printed, status, exited, None, None, running, None) != 0:
                raise MeterError("libngspice failed to start")
            cls.handle = handle
        return cls.handle

    @staticmethod
    def _print(text, ident, user):
        _Library.printed.append(text.decode(errors="replace"))
        return 0

    @staticmethod
    def _status(text, ident, user):
        return 0

    @staticmethod
    def _exit(status, unload, quit, ident, user):
        _Library.exits.append(status)
        return 0

    @staticmethod
    def _running(running, ident, user):
        return 0


class Ngspice:
    """One circuit in libngspice, driven command by command, with every line logged."""

    def __init__(self, deck, log):
        self.library = _Library.load()
        self.log = open(log, "w")
        for setting in ("set num_threads=1", "set ngbehavior=hsa", "destroy all"):
            self.command(setting)
        self.command("remcirc", check=False)
        self.command(f"source {deck}")

    def command(self, text, check=True, halts=False):
        """Run one command and return what it printed; any error raises MeterError.

        A command that halts at a breakpoint (halts=True) prints that the
        simulation was interrupted, which is then no failure.
        """
        if len(text) > LONGEST_COMMAND:
            raise MeterError(f"the command '{text[:60]} ...' is longer than libngspice takes")
        _Library.printed.clear()
        exits = len(_Library.exits)
        status = self.library.ngSpice_Command(text.encode())
        printed = list(_Library.printed)
        self.log.write(f"> {text}\n" + "".join(line + "\n" for line in printed))
        self.log.flush()
        if not check:
            return printed
        failures = [line for line in printed
                    if (line.startswith("stderr") or line.lower().startswith("stdout error")) and _FAILURE.search(line)
                    and not (halts and _HALT.search(line))]
        if status != 0 or failures or len(_Library.exits) > exits:
            reason = failures[0].removeprefix("stderr ").strip() if failures else f"status {status}"
            raise MeterError(f"ngspice failed on '{text}': {reason} (log {self.log.name})")
        return printed

    def vector(self, name):
        pointer = self.library.ngGet_Vec_Info(name.encode())
        if not pointer or pointer.contents.length <= 0 or not pointer.contents.real:
            raise MeterError(f"ngspice has no vector {name} (log {self.log.name})")
        found = pointer.contents
        return np.ctypeslib.as_array(found.real, shape=(found.length,)).copy()

    def close(self):
        self.command("remcirc", check=False)
        self.log.close()


#------------------------------------------------------------------------------
# Corner and run folder
#------------------------------------------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_environment(cls):
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "HEADER", "NETLIST", "DIR")
        missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise MeterError(f"{', '.join(missing)} not set, so there is no corner to simulate")
        get = lambda name: os.environ[f"SIGNOFF_{name}"]
        return cls(get("CORNER"), get("PROCESS"), float(get("VDD")), float(get("TEMP")),
                   os.environ.get("SIGNOFF_SEED", ""), Path(get("HEADER")), Path(get("NETLIST")), Path(get("DIR")))

    def __str__(self):
        sample = f", mismatch seed {self.seed}" if self.seed else ""
        return f"{self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C{sample})"


#------------------------------------------------------------------------------
# Bench on the fixture
#------------------------------------------------------------------------------
def write_deck(corner, name, files):
    """The deck NAME.sp in the corner's folder: the restored resistor, then files in order."""
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in files:
        if not Path(path).is_file():
            raise MeterError(f"{path} is missing")
    # The restored resistor goes first, so that its fixed-width cells
    # take the place of the kit's.
    try:
        restored = tempco.write(folder / "res_xhigh_po_tc.spice")
    except tempco.TempcoError as error:
        raise MeterError(f"no resistor copy with its temperature coefficient: {error}") from None
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} bench at {corner.name}\n"
                    + "".join(f".include {Path(path).resolve()}\n" for path in (restored, *files)) + ".end\n")
    return deck


class Run:
    """Waveforms of one transient."""

    def __init__(self, time, waves, log):
        self.time = time
        self.waves = waves
        self.log = log

    def wave(self, name):
        return self.waves[AMMETERS.get(name, name)]

    def mean(self, name, window=WINDOW):
        """Mean of a wave over the last window of the run."""
        end = self.time[-1]
        return self.integral(name, end - window, end) / window

    def integral(self, name, start, end):
        if start < self.time[0] or end > self.time[-1] or start >= end:
            raise MeterError(f"{start:g} s to {end:g} s is not inside the run (log {self.log})")
        inside = (self.time > start) & (self.time < end)
        time = np.concatenate(([start], self.time[inside], [end]))
        wave = np.interp(time, self.time, self.wave(name))
        return float(np.trapezoid(wave, time))

    def falling(self, name, level, after):
        """Time at which a wave first falls through level after a given time."""
        wave = self.wave(name)
        later = np.flatnonzero((self.time >= after) & (wave <= level))
        if len(later) == 0 or later[0] == 0:
            raise MeterError(f"{name} never fell to {level:g} V after {after:g} s (log {self.log})")
        index = later[0]
        before, at = wave[index - 1], wave[index]
        if before <= level:
            raise MeterError(f"{name} was already below {level:g} V at {after:g} s (log {self.log})")
        share = (before - level) / (before - at)
        return float(self.time[index - 1] + share * (self.time[index] - self.time[index - 1]))


class Bench:
    """The fixture around a nanobias top level in one ngspice session."""

    def __init__(self, corner, name, top=TOP, settle=SETTLE, cells=(), probes=(), fixture=FIXTURE, inner=None):
        """cells are schematics of leaf cells that the netlist lacks, included after it.

        probes are further vectors that every run saves, such as inner node
        voltages (xdut.xcore.va) or source currents (vhold#branch). inner are
        the nodes that a start from the operating point must keep between the
        rails, by default the macro's gate lines (none for another top level).
        """
        self.corner = corner
        self.settle = settle
        self.inner = tuple(INNER if Path(top) == TOP else ()) if inner is None else tuple(inner)
        self.probes = tuple(dict.fromkeys((*probes, *self.inner)))
        folder = Path(corner.folder)
        deck = write_deck(corner, name, (corner.header, corner.netlist, *cells, top, fixture))
        self.session = Ngspice(deck, folder / f"{name}.log")
        self.powered = None

    def start(self, code, *, temp, vdd, rep_en=0, k=0, volts=HOLD, mode="hold", stop, step, halt=None,
              programs=None, settled=False, alters=()):
        """Set up one transient from power-up and run it to stop, or to a halt at time halt.

        programs maps a fixture source to the (time, value) points of its PWL
        for this run. settled=True starts from the operating point at full
        supply instead of the supply ramp.
        """
        if code not in CODES or k not in range(16):
            raise ValueError(f"code {code} or k {k} out of range")
        parameters = {f"trim{bit}": code >> bit & 1 for bit in range(5)}
        parameters |= {f"k{bit}": k >> bit & 1 for bit in range(4)}
        parameters |= {f"vout{index}": volts for index in range(4)}
        parameters |= {"rep_en": rep_en, "vrep": HOLD, "vdd": vdd,
                       "ontime": int(mode == "ontime"), "release": stop, "precharge": PRECHARGE}

        session = self.session
        self.powered = None
        session.command("destroy all")
        for name, value in parameters.items():
            session.command(f"alterparam {name}={value:.12g}")
        session.command("reset")

        for source, points in (programs or {}).items():
            values = " ".join(f"{time:.10g} {value:g}" for time, value in points)
            session.command(f"alter @{source}[pwl] = [ {values} ]")
        if settled:
            session.command(f"alter @vsupply[pwl] = [ 0 {vdd:.12g} {LONGEST:g} {vdd:.12g} ]")
        for command in alters:
            session.command(f"alter {command}")

        # Set the temperature after the reset, because the reset restores the deck's .temp.
        session.command(f"option temp={temp:.12g}")
        session.command("delete all")
        session.command("save " + " ".join(f"{ammeter}#branch" for ammeter in (*AMMETERS.values(), "vpre"))
                        + " ton" + "".join(f" {probe}" for probe in self.probes))
        if halt is not None:
            session.command(f"stop when time > {halt:.12g}")
        initial = "" if settled else " uic"
        return session.command(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}{initial}", halts=halt is not None)

    def waves(self, temp, start=0.0):
        """Waveforms of the transient so far, from start on."""
        session = self.session
        time = session.vector("time")
        waves = {ammeter: session.vector(f"{ammeter}#branch") for ammeter in (*AMMETERS.values(), "vpre")}
        waves["ton"] = session.vector("ton")
        for probe in self.probes:
            waves[probe] = session.vector(probe)
        keep = time >= start
        if start > 0:
            keep[max(np.flatnonzero(keep)[0] - 1, 0)] = True
        return Run(time[keep], {name: wave[keep] for name, wave in waves.items()}, session.log.name)

    def run(self, code, *, temp, vdd, rep_en=0, k=0, volts=HOLD, mode="hold", stop=None, step=STEP,
            programs=None):
        """One transient from power-up at one code, with every output held at volts.

        mode is 'hold' (ton at 0.55 V) or 'ontime' (the capacitor on ton, let
        go at the stop time or as programmed).
        """
        stop = self.settle if stop is None else stop
        # Start from 0 V node voltages (uic) rather than an operating point,
        # because the Newton solve at t = 0 sent res_xhigh_po's behavioural
        # expression out of range in mismatch sample 18 at tt.
        printed = self.start(code, temp=temp, vdd=vdd, rep_en=rep_en, k=k, volts=volts, mode=mode,
                             stop=stop, step=step, programs=programs)
        check_temperature(printed, temp, self.session.log.name)
        run = self.waves(temp)
        if abs(run.time[-1] - stop) > 1e-6 * stop:
            raise MeterError(f"the transient ended at {run.time[-1]:g} s, short of {stop:g} s (log {run.log})")
        return run

    def power_up(self, code, *, temp, vdd, rep_en=0, k=0, volts=HOLD, mode="hold", step=STEP, alters=()):
        """Power the part up at one temperature and keep it powered, as a tester does.

        The transient halts at the settle time. Powered.set changes pins and
        output voltages, and Powered.advance runs on from where the last
        segment ended. Only one powered run lives in a bench at a time.
        alters are alter commands (without the word) applied before the run.
        """
        printed = self.start(code, temp=temp, vdd=vdd, rep_en=rep_en, k=k, volts=volts, mode=mode,
                             stop=LONGEST, step=step, halt=self.settle, alters=alters)
        check_temperature(printed, temp, self.session.log.name)
        self.powered = Powered(self, temp, step)
        self.powered.segment(0.0, self.settle)
        return self.powered

    def settle_up(self, code, *, temp, vdd, rep_en=0, k=0, step=STEP, alters=()):
        """Start the part from its operating point at full supply, as it stands long after power-up.

        The readings match those after a power-up and cost a fraction of it,
        because most of a power-up goes into the first microseconds of the
        supply ramp. An operating point that fails, that leaves an output
        outside 1 nA to 100 nA, or that puts an inner node outside the rails,
        is replaced by a power-up. The startup bench judges the ramp itself.
        """
        try:
            printed = self.start(code, temp=temp, vdd=vdd, rep_en=rep_en, k=k, stop=LONGEST, step=step,
                                 halt=OPERATING_SETTLE, settled=True, alters=alters)
            check_temperature(printed, temp, self.session.log.name)
            powered = Powered(self, temp, step)
            settled = powered.segment(0.0, OPERATING_SETTLE)
            check_on(settled, OUTPUTS + (("rep",) if rep_en else ()))
            check_rails(settled, self.inner, vdd)
        except MeterError as error:
            self.session.log.write(f"* {error}\n* so the part is powered up instead\n")
            return self.power_up(code, temp=temp, vdd=vdd, rep_en=rep_en, k=k, step=step, alters=alters)
        self.powered = powered
        return powered

    def close(self):
        self.session.close()


def check_on(run, outputs):
    """Raise unless each output's mean current over the run lies within 1 nA to 100 nA."""
    start, end = run.time[0], run.time[-1]
    for output in outputs:
        current = run.integral(output, start, end) / (end - start)
        if not LOWEST <= current <= HIGHEST:
            raise MeterError(f"{output} carries {current:.4g} A from {start:g} s to {end:g} s, so the core is "
                             f"off or at a false state (log {run.log})")


def check_rails(run, nodes, vdd, margin=RAIL_MARGIN):
    """Raise unless each node stays within margin of vss and vdd over the run."""
    for node in nodes:
        if node not in run.waves:
            raise MeterError(f"the run has no vector {node} (log {run.log})")
        wave = run.waves[node]
        if len(wave) == 0 or not np.all(np.isfinite(wave)):
            raise MeterError(f"{node} has no usable samples (log {run.log})")
        low, high = float(np.min(wave)), float(np.max(wave))
        if low < -margin or high > vdd + margin:
            raise MeterError(f"{node} spans {low:.4g} V to {high:.4g} V, outside the rails, so the core is "
                             f"at a false state (log {run.log})")


def check_temperature(printed, temp, log):
    analysed = [float(match[1]) for line in printed if (match := re.search(r"analysis at TEMP = (\S+)", line))]
    if not analysed or abs(analysed[-1] - temp) > 1e-6:
        raise MeterError(f"the run was not at {temp:g} C: {analysed} (log {log})")


class Powered:
    """A transient halted between segments, with its pins and loads changed by alter."""

    def __init__(self, bench, temp, step):
        self.bench = bench
        self.temp = temp
        self.step = step
        self.now = 0.0
        self.last = None

    def segment(self, start, end):
        run = self.bench.waves(self.temp, start)
        if run.time[-1] < end or run.time[-1] > end + 2 * self.step:
            raise MeterError(f"the transient halted at {run.time[-1]:g} s, not at {end:g} s (log {run.log})")
        self.now = float(run.time[-1])
        self.last = run
        return run

    def set(self, *, code=None, rep_en=None, volts=None):
        """Change trim pins, the replica's enable or the output voltages from now on."""
        if self.bench.powered is not self:
            raise MeterError("this powered run has been replaced by another run of its bench")
        levels = {}
        if code is not None:
            if code not in CODES:
                raise ValueError(f"code {code} out of range")
            levels |= {f"trim{bit}": code >> bit & 1 for bit in range(5)}
        if rep_en is not None:
            levels["rep_en"] = int(bool(rep_en))
        session = self.bench.session
        for pin, level in levels.items():
            session.command(f"alter vset_{pin} dc={level}")
        if volts is not None:
            for index in range(4):
                session.command(f"alter vout{index} dc={volts:.12g}")

    def advance(self, duration):
        """Run on for duration and return that segment of the waveforms."""
        if self.bench.powered is not self:
            raise MeterError("this powered run has been replaced by another run of its bench")
        start, end = self.now, self.now + duration
        session = self.bench.session
        session.command("delete all")
        session.command(f"stop when time > {end:.12g}")
        session.command("resume", halts=True)
        return self.segment(start, end)


class ReplicaMeter:
    """The replica current read by ngspice in a powered run, settled after each change of code."""

    def __init__(self, powered, settle=CODE_SETTLE):
        self.powered = powered
        self.settle = settle

    def read(self, code):
        self.powered.set(code=code, rep_en=1)
        return self.powered.advance(self.settle).mean("rep")
