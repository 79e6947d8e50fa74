#------------------------------------------------------------------------------
# model.py
# Error and noise model of the reference and outputs
#------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from nanobias.meter import MeterError
from nanobias.trim import TARGET, TrimRejected, trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# res_xhigh_po body card: tc1 = -1.47e-3 - 5e-7 Rs, tc2 = 2.7e-6, about tnom
TC1_FIXED = -1.47e-3
TC1_SHEET = -5e-7
TC2 = 2.7e-6
TNOM = 25.0
SHEET = {"nom": 2000.0, "high": 2300.0, "low": 1700.0}

REFERENCE_TEMP = 27.0
REFERENCE_VDD = 1.7
MID_CODE = 16
BITS = 5
OUTPUT_COUNT = 4
UNIT = 10e-9
K_CODES = range(1, 16)
LEGS = (1, 2, 4, 8)
LIMIT = 0.03


def thermal_voltage(temp):
    return BOLTZMANN * (temp + KELVIN) / CHARGE


def tc1(sheet):
    return TC1_FIXED + TC1_SHEET * sheet


def resistance(temp, sheet):
    """R(T) / R(tnom) of a res_xhigh_po body at a sheet resistance in Ohm/sq."""
    rise = temp - TNOM
    return 1 + tc1(sheet) * rise + TC2 * rise ** 2


#------------------------------------------------------------------------------
# Core: I = a VT ln K / R(T) + b V_CTAT(T) / R(T)
#------------------------------------------------------------------------------
@dataclass
class Core:
    ln_k: float
    ctat_volts: float
    ctat_slope: float
    ptat_weight: float
    ctat_weight: float
    sheet: float
    coefficient: bool = True

    def resistance(self, temp):
        """R(T) / R(tnom), or 1 for a resistor without its temperature coefficient."""
        return resistance(temp, self.sheet) if self.coefficient else 1.0

    def ptat(self, temp):
        return thermal_voltage(temp) * self.ln_k / self.resistance(temp)

    def ctat(self, temp):
        volts = self.ctat_volts + self.ctat_slope * (temp - REFERENCE_TEMP)
        return volts / self.resistance(temp)

    def current(self, temp):
        return self.ptat_weight * self.ptat(temp) + self.ctat_weight * self.ctat(temp)

    def ptat_share(self, temp=REFERENCE_TEMP):
        return self.ptat_weight * self.ptat(temp) / self.current(temp)

    def drift(self, temp):
        """Change of the current from 27 C to temp, as a share."""
        return self.current(temp) / self.current(REFERENCE_TEMP) - 1


def fit_core(temps, ptat_volts, ctat_volts, currents, sheet, fit_temps):
    """Core model from the voltages on the two loop resistors and the output current over temperature.

    ln K comes from the PTAT voltage at 27 C, V_CTAT(T) is the straight line
    through the CTAT voltages, and the two weights are the least-squares fit
    of the current at fit_temps alone.
    """
    temps = np.asarray(temps, float)
    arrays = [np.asarray(values, float) for values in (ptat_volts, ctat_volts, currents)]
    if any(len(values) != len(temps) for values in arrays) or len(temps) < 3:
        raise MeterError("the core needs the two loop voltages and the current at three temperatures or more")
    ptat_volts, ctat_volts, currents = arrays
    if not (np.all(np.isfinite(arrays)) and np.all(ptat_volts > 0) and np.all(ctat_volts > 0)
            and np.all(currents > 0)):
        raise MeterError("a loop voltage or current of the core is not a positive number")
    reference = np.flatnonzero(np.isclose(temps, REFERENCE_TEMP))
    if len(reference) != 1:
        raise MeterError(f"the core is not read once at {REFERENCE_TEMP:g} C")
    chosen = np.isin(temps, fit_temps)
    if chosen.sum() < 2:
        raise MeterError(f"the core is read at fewer than two of the fit temperatures {fit_temps}")

    ln_k = float(ptat_volts[reference[0]] / thermal_voltage(REFERENCE_TEMP))
    ctat_slope, ctat_volts_27 = np.polyfit(temps - REFERENCE_TEMP, ctat_volts, 1)
    shape = Core(ln_k, float(ctat_volts_27), float(ctat_slope), 1.0, 1.0, sheet)
    columns = np.column_stack([[shape.ptat(temp) for temp in temps], [shape.ctat(temp) for temp in temps]])
    (ptat_weight, ctat_weight), *_ = np.linalg.lstsq(columns[chosen], currents[chosen], rcond=None)
    return Core(ln_k, float(ctat_volts_27), float(ctat_slope), float(ptat_weight), float(ctat_weight), sheet)


#------------------------------------------------------------------------------
# Trim DAC, supply and noise
#------------------------------------------------------------------------------
@dataclass
class Dac:
    """Current at each code as the sum of code 0 and each bit's own step."""

    base: float
    bits: tuple

    @classmethod
    def from_codes(cls, readings):
        """DAC from readings at code 0 and at each single-bit code."""
        needed = [0] + [1 << bit for bit in range(BITS)]
        missing = [code for code in needed if code not in readings]
        if missing:
            raise MeterError(f"the DAC has no reading at codes {missing}")
        bits = tuple(readings[1 << bit] - readings[0] for bit in range(BITS))
        if readings[0] <= 0 or any(step <= 0 for step in bits):
            raise MeterError("a DAC bit does not add current")
        return cls(readings[0], bits)

    def current(self, code):
        return self.base + sum(step for bit, step in enumerate(self.bits) if code >> bit & 1)

    def gain(self, code):
        return self.current(code) / self.current(MID_CODE)

    def mid_code(self):
        """Current at code 15.5 on the line through codes 8 and 24, as the trim's report takes it."""
        return self.current(8) + (self.current(24) - self.current(8)) * (15.5 - 8) / 16

    def step(self):
        """Mean step from code to code, as a share of the mid-code current."""
        return (self.current(31) - self.current(0)) / 31 / self.current(MID_CODE)

    def steps(self):
        """Each step from code to code, as a share of the mid-code current."""
        currents = np.array([self.current(code) for code in range(1 << BITS)])
        return np.diff(currents) / self.current(MID_CODE)

    def moved(self, fixed, bits):
        """The same DAC with the fixed group's current and each binary group's moved by a share."""
        return Dac(self.base * (1 + fixed), tuple(step * (1 + error) for step, error in zip(self.bits, bits)))


def supply_sensitivity(low, high, low_vdd, high_vdd, middle):
    """Change of the current per volt of supply, as a share of the current at the middle."""
    if high_vdd <= low_vdd or middle <= 0:
        raise MeterError("the line step needs two supplies and a positive current")
    return (high - low) / (high_vdd - low_vdd) / middle


@dataclass
class Noise:
    """Output current noise density S(f) = (flicker / f + white) / (1 + (f / pole)^2), in A^2/Hz."""

    flicker: float
    white: float
    pole: float

    @classmethod
    def fit(cls, frequencies, densities):
        """Fit to a current noise spectrum in A/rtHz, on a log scale so that every decade counts alike."""
        frequencies = np.asarray(frequencies, float)
        densities = np.asarray(densities, float)
        if len(frequencies) < 4 or len(densities) != len(frequencies) or not np.all(np.isfinite(densities)):
            raise MeterError("the noise spectrum has fewer than four usable points")
        if np.any(frequencies <= 0) or np.any(densities <= 0):
            raise MeterError("the noise spectrum has a frequency or density that is not positive")
        order = np.argsort(frequencies)
        frequencies, power = frequencies[order], densities[order] ** 2

        def residual(logs):
            flicker, white, pole = np.exp(logs)
            return np.log((flicker / frequencies + white) / (1 + (frequencies / pole) ** 2)) - np.log(power)

        start = np.log([power[0] * frequencies[0], np.min(power), frequencies[-1]])
        logs = least_squares(residual, start, method="lm").x
        return cls(*(float(value) for value in np.exp(logs)))

    def density(self, frequency):
        return math.sqrt((self.flicker / frequency + self.white) / (1 + (frequency / self.pole) ** 2))

    def power(self, low=1.0, high=10e3):
        """Integral of S(f) from low to high, in A^2."""
        def flicker(frequency):
            return math.log(frequency) - 0.5 * math.log(1 + (frequency / self.pole) ** 2)

        def white(frequency):
            return self.pole * math.atan(frequency / self.pole)

        return self.flicker * (flicker(high) - flicker(low)) + self.white * (white(high) - white(low))

    def rms(self, low=1.0, high=10e3):
        return math.sqrt(self.power(low, high))


#------------------------------------------------------------------------------
# Mismatch and yield
#------------------------------------------------------------------------------
@dataclass
class Mismatch:
    """One-sigma current errors of the matched groups, as shares.

    shared maps each group that scales the replica, the outputs and the sink
    together (the core's loops and resistor segments, the sum diode and the
    mirror's references) to its error on the replica at code 16. dac_fixed is
    the error of the fixed group's current and dac_bits that of each binary
    group's, bit 0 first. replica and output are one output stack each
    against its nominal. sink_source is the sink's PMOS source,
    sink_reference its NMOS reference and sink_legs the legs of 1, 2, 4 and 8
    units, each against its own nominal current.
    """

    shared: dict
    replica: float
    output: float
    sink_source: float
    sink_reference: float
    sink_legs: tuple
    dac_fixed: float = 0.0
    dac_bits: tuple = (0.0,) * BITS

    def __post_init__(self):
        if len(self.sink_legs) != len(LEGS) or len(self.dac_bits) != BITS:
            raise ValueError(f"the sink has {len(LEGS)} legs and the DAC {BITS} bits")

    def shared_sigma(self):
        """Untrimmed error of the groups that move every output together."""
        return math.sqrt(sum(sigma ** 2 for sigma in self.shared.values()))


class ModelMeter:
    """Replica readings of one model part, for the production trim."""

    def __init__(self, dac, scale):
        self.dac = dac
        self.scale = scale

    def read(self, code):
        return self.dac.current(code) * self.scale


@dataclass
class Part:
    """One model part: untrimmed mid-code replica error, DAC steps, code, and errors after trim (None if rejected).

    The mid code is 15.5 on the line through codes 8 and 24. The steps are
    shares of the part's own code 16 replica current.
    """

    untrimmed: float
    code: int = None
    outputs: np.ndarray = None
    ontimes: np.ndarray = None
    steps: np.ndarray = None

    def within(self, errors, limit):
        return errors is not None and bool(np.all(np.abs(errors) <= limit))


@dataclass
class Yield:
    parts: list
    limit: float = LIMIT

    @property
    def samples(self):
        return len(self.parts)

    @property
    def trimmed(self):
        return sum(part.code is not None for part in self.parts)

    @property
    def output_pct(self):
        return 100 * sum(part.within(part.outputs, self.limit) for part in self.parts) / self.samples

    @property
    def ontime_pct(self):
        return 100 * sum(part.within(part.ontimes, self.limit) for part in self.parts) / self.samples

    def worst(self, name):
        """Largest error magnitude of the trimmed parts, with its sign."""
        errors = np.concatenate([getattr(part, name) for part in self.parts if part.code is not None])
        return float(errors[np.argmax(np.abs(errors))])

    def step_spread(self):
        """Mean and sigma of each code step over every part, as shares of the mid-code current."""
        steps = np.array([part.steps for part in self.parts])
        return steps.mean(axis=0), steps.std(axis=0)


def leg_units(k):
    """Units that each leg adds at k, for the legs of 1, 2, 4 and 8 units."""
    return np.array([units if k & units else 0 for units in LEGS], float)


def monte_carlo(dac, mismatch, sink_ratio, samples=2000, seed=1, limit=LIMIT):
    """Trim each sample part with the production trim and count the parts within the limit.

    dac holds the nominal replica current at each code. A part draws every
    group on its own. Its DAC has the fixed group and each binary group
    moved by their errors, and its replica is that DAC times every shared
    error and the replica stack's error. Each output is the same with its
    own stack's error instead. The sink at k is k times half the part's
    reference, times sink_ratio (the nominal sink against half the replica),
    its source and reference errors, and the errors of the legs that k
    turns on, each weighted by its units. An on-time is C dV / I, so its
    error is k 10 nA / I - 1.
    """
    if samples < 1:
        raise ValueError("at least one sample")
    random = np.random.default_rng(seed)
    k = np.array(K_CODES, float)
    units = np.array([leg_units(code) for code in K_CODES])
    parts = []
    for _ in range(samples):
        shared = np.prod([1 + sigma * random.standard_normal() for sigma in mismatch.shared.values()])
        part_dac = dac.moved(mismatch.dac_fixed * random.standard_normal(),
                             np.array(mismatch.dac_bits) * random.standard_normal(BITS))
        replica = 1 + mismatch.replica * random.standard_normal()
        outputs = 1 + mismatch.output * random.standard_normal(OUTPUT_COUNT)
        source = 1 + mismatch.sink_source * random.standard_normal()
        reference = 1 + mismatch.sink_reference * random.standard_normal()
        legs = 1 + np.array(mismatch.sink_legs) * random.standard_normal(len(LEGS))
        part = Part(part_dac.mid_code() * shared * replica / TARGET - 1, steps=part_dac.steps())
        parts.append(part)
        try:
            part.code = trim(ModelMeter(part_dac, shared * replica)).code
        except TrimRejected:
            continue
        nominal = part_dac.current(part.code) * shared
        part.outputs = nominal * outputs / TARGET - 1
        sink = nominal / 2 * sink_ratio * source / reference * (units @ legs)
        part.ontimes = k * UNIT / sink - 1
    return Yield(parts, limit)
