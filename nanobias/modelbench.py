#------------------------------------------------------------------------------
# modelbench.py
# Block runs, model fit and comparison with the extracted core
#------------------------------------------------------------------------------
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from nanobias import kit, model
from nanobias.core import missing_cells
from nanobias.meter import CODE_SETTLE, TOP, Bench, MeterError
from nanobias.trim import TARGET, bench_command

TEMPS = (0.0, 10.0, 27.0, 40.0, 55.0, 70.0)
# The weights are fitted at the trim temperature and both ends; 10 C, 40 C
# and 55 C are compared only.
FIT_TEMPS = (0.0, 27.0, 70.0)
LINE_VDD = (1.5, 1.9)
DAC_CODES = (16, 0, 1, 2, 4, 8, 31)
SINK_K = 1
SAMPLES = 2000
SEED = 20
YIELD_CORNER = "tt"

PTAT = "xdut.xcore.r2"
CTAT = "xdut.xcore.va"
SINK = "vhold#branch"

NOISE_DECK = kit.ROOT / "benches" / "noise.sp"

# sw_mm_vth0 of each device in the kit's models_global.spice, V um
MISMATCH_PARAMETER = "sw_mm_vth0_sky130_fd_pr__{}"
MODELS_GLOBAL = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"

#------------------------------------------------------------------------------
# Matched groups
#------------------------------------------------------------------------------
# Groups in the schematic cells by instance name. Each output stack is read
# on its own output in one run, the sink groups on the sink current at k = 1.
OUTPUT_STACKS = {output: [f"xmirror.xmo{leg}_{index}" for index in range(1, 8)]
                 for output, leg in (("out0", "0"), ("out1", "1"), ("out2", "2"), ("out3", "3"), ("rep", "r"))}
SINK_GROUPS = {
    "sink_source": [f"xmirror.xms_{index}" for index in range(1, 15)],
    "sink_reference": [f"xmirror.xmr_{index}" for index in range(1, 9)],
    "sink_unit": [f"xontime.xu1_{index}" for index in range(1, 9)],
}
# Groups of the drawn core by gate and channel nets, read on the replica
CORE_GROUPS = {
    "M1": ("vn1", {"n1s", "vss"}),
    "M2": ("vn1", {"n2s", "r2"}),
    "M3": ("va", {"n3s", "vss"}),
    "MSC": ("va", {"scs", "vss"}),
    "MSPA": ("vn1", {"sps", "spm"}),
    "MSPB": ("vn1", {"spm", "vss"}),
    "MP1": ("vpp", {"p1s", "vdd"}),
    "MP2": ("vpp", {"p2s", "vdd"}),
    "MP3": ("vpc", {"p3s", "vdd"}),
    "MP4": ("vpc", {"p4s", "vdd"}),
}


class Device:
    """One MOS instance of a leaf cell: its path below xdut, kit model and size in um."""

    def __init__(self, path, name, width, length):
        self.path = path
        self.name = name
        self.width = width
        self.length = length

    def vector(self):
        return f"@m.xdut.{self.path}.msky130_fd_pr__{self.name}[delvto]"

    def sigma(self, coefficients):
        return coefficients[self.name] / math.sqrt(self.width * self.length)


def mismatch_coefficients(pdk_root=None):
    """The kit's threshold mismatch coefficient of each 1.8 V device, in V um."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / MODELS_GLOBAL
    if not path.is_file():
        raise MeterError(f"the kit file {path} is missing")
    text = path.read_text()
    coefficients = {}
    for name in ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8"):
        parameter = MISMATCH_PARAMETER.format(name)
        match = re.search(rf"^\+?\s*{parameter}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise MeterError(f"the kit states no {parameter}")
        coefficients[name] = float(match[1])
    return coefficients


def subcircuit_devices(netlist, cell):
    """(instance, terminals, model, parameters) of every MOS of one subcircuit in a netlist."""
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeterError(f"{netlist} does not define {cell}")
    devices = []
    for line in match[0].splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        model_name = fields[5].lower()
        if not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8(_lvt)?", model_name):
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[6:] if "=" in field)
        devices.append((fields[0].lower(), [net.lower() for net in fields[1:5]], model_name, parameters))
    return devices


def device(instance, model_name, parameters, cell):
    try:
        width, length = float(parameters["w"]), float(parameters["l"])
    except (KeyError, ValueError):
        raise MeterError(f"{cell} instance {instance} has no width and length") from None
    if parameters.get("m", "1") not in ("1", "1.0") or parameters.get("mult", "1") not in ("1", "1.0"):
        raise MeterError(f"{cell} instance {instance} is a multiple, whose copies share one mismatch draw")
    return Device(instance, model_name.removeprefix("sky130_fd_pr__"), width, length)


def named_group(netlist, names):
    """Devices of the schematic cells by their paths below xdut, such as xmirror.xmo0_1."""
    found = []
    for name in names:
        instance_path, instance = name.split(".")
        cell = {"xmirror": "nanobias_mirror", "xontime": "nanobias_ontime"}[instance_path]
        matches = [entry for entry in subcircuit_devices(netlist, cell) if entry[0] == instance]
        if len(matches) != 1:
            raise MeterError(f"{cell} has no single instance {instance}")
        _, _, model_name, parameters = matches[0]
        found.append(device(f"{instance_path}.{instance}", model_name, parameters, cell))
    return found


def core_group(netlist, gate, channel):
    """Devices of the core (drawn or schematic) with the gate net and the two channel nets given."""
    found = []
    for instance, (drain, gate_net, source, _), model_name, parameters in subcircuit_devices(netlist, "nanobias_core"):
        if gate_net == gate and {drain, source} == channel:
            found.append(device(f"xcore.{instance}", model_name, parameters, "nanobias_core"))
    if not found:
        raise MeterError(f"the core has no device with gate {gate} between {' and '.join(sorted(channel))}")
    return found


def shifted(devices, coefficients):
    """alter commands that move each device's threshold by its own sigma."""
    return [f"{item.vector()} = {item.sigma(coefficients):.6g}" for item in devices]


#------------------------------------------------------------------------------
# Block runs
#------------------------------------------------------------------------------
def sheet_resistance(header):
    """Sheet resistance of res_xhigh_po at the corner, from the parameter file that the header includes."""
    names = re.findall(r"parameters_res_(\w+)\.spice", Path(header).read_text())
    if len(names) != 1 or names[0] not in model.SHEET:
        raise MeterError(f"the header {header} includes no single resistor corner")
    return model.SHEET[names[0]]


def read(powered, names, settle=CODE_SETTLE):
    run = powered.advance(settle)
    values = {name: run.mean(name) for name in names}
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeterError(f"{name} reads {value} (log {run.log})")
    return values


def core_over_temperature(bench, vdd):
    """Replica at code 16 and the voltages on both loop resistors at each temperature."""
    readings = {}
    for temp in TEMPS:
        powered = bench.settle_up(model.MID_CODE, temp=temp, vdd=vdd, rep_en=1, k=SINK_K)
        readings[temp] = read(powered, ("rep", PTAT, CTAT, SINK))
        if temp == model.REFERENCE_TEMP:
            codes = {model.MID_CODE: readings[temp]["rep"]}
            for code in DAC_CODES[1:]:
                powered.set(code=code)
                codes[code] = read(powered, ("rep",))["rep"]
    return readings, codes


def line_step(bench):
    """Replica at code 16 and 27 C at both ends of the supply range."""
    ends = {}
    for vdd in LINE_VDD:
        powered = bench.settle_up(model.MID_CODE, temp=model.REFERENCE_TEMP, vdd=vdd, rep_en=1)
        ends[vdd] = read(powered, ("rep",))["rep"]
    return ends


def mismatch(bench, netlist, vdd, nominal):
    """One-sigma errors from runs with each matched group moved by its devices' own sigma.

    Each device of a group moves by its own sigma at once, and the change is
    divided by the square root of the group's size. That is the group's
    sigma when its devices weigh equally, as the units of a stack or an
    array do.
    """
    coefficients = mismatch_coefficients()
    lines = []

    def moved(devices):
        powered = bench.settle_up(model.MID_CODE, temp=model.REFERENCE_TEMP, vdd=vdd, rep_en=1, k=SINK_K,
                                  alters=shifted(devices, coefficients))
        return read(powered, ("rep", "out0", "out1", "out2", "out3", SINK))

    def share(values, name, devices):
        return abs(values[name] / nominal[name] - 1) / math.sqrt(len(devices))

    # output stacks and the sink's source together, each read on its own leg
    stacks = {output: named_group(netlist, names) for output, names in OUTPUT_STACKS.items()}
    source = named_group(netlist, SINK_GROUPS["sink_source"])
    values = moved([item for devices in stacks.values() for item in devices] + source)
    legs = {output: share(values, output, devices) for output, devices in stacks.items()}
    sigmas = {"replica": legs.pop("rep"), "output": max(legs.values()),
              "sink_source": share(values, SINK, source)}
    for name in ("sink_reference", "sink_unit"):
        devices = named_group(netlist, SINK_GROUPS[name])
        sigmas[name] = share(moved(devices), SINK, devices)

    core = {}
    for name, (gate, channel) in CORE_GROUPS.items():
        devices = core_group(netlist, gate, channel)
        core[name] = share(moved(devices), "rep", devices)
        lines.append(f"# mismatch {name}: {len(devices)} devices, {100 * core[name]:.3f} % of the replica")
    sigmas["core"] = math.sqrt(sum(value ** 2 for value in core.values()))
    for name, value in sigmas.items():
        lines.append(f"# mismatch sigma {name}: {100 * value:.3f} %")
    return model.Mismatch(**sigmas), lines


#------------------------------------------------------------------------------
# .noise of the whole circuit
#------------------------------------------------------------------------------
NOISE_LOOP = re.compile(r"^foreach out 0 1 2 3\n\s+noise v\(sense\$out\).*?^end\n(?=\.endc)", re.M | re.S)
NOISE_INCLUDE = re.compile(r"^\.include \$ROOT/ip/nanobias\.spice\n", re.M)


def noise_deck(corner, cells):
    """The noise bench's deck at the corner, writing out0's spectrum and current instead of its figures."""
    text = NOISE_DECK.read_text()
    title, body = text.split("\n", 1)
    if len(NOISE_LOOP.findall(body)) != 1 or len(NOISE_INCLUDE.findall(body)) != 1:
        raise MeterError(f"{NOISE_DECK} no longer has the expected noise loop and top-level include")
    spectrum = Path(corner.folder) / "spectrum.txt"
    replacement = ("noise v(sense0) vm0 dec 20 1 10k\n"
                   "setplot noise1\n"
                   f"wrdata {spectrum} onoise_spectrum\n"
                   "let output = current[0]\n"
                   "echo \"output_current = $&output\"\n")
    body = NOISE_INCLUDE.sub("", NOISE_LOOP.sub(replacement, body))
    includes = "".join(f".include {Path(path).resolve()}\n" for path in (corner.header, corner.netlist, *cells, TOP))
    return title + "\n" + includes + body, spectrum


def noise_spectrum(corner, cells):
    deck, spectrum = noise_deck(corner, cells)
    log = kit.run_ngspice(deck, corner.folder, name="noise.sp")
    currents = re.findall(r"^output_current = (\S+)$", log, re.M)
    if len(currents) != 1 or not spectrum.is_file():
        raise MeterError(f"the noise run printed no output current or wrote no spectrum (log {corner.folder}/noise.log)")
    frequencies, densities = parse_spectrum(spectrum.read_text(), spectrum)
    return frequencies, densities, float(currents[0])


def parse_spectrum(text, source="the spectrum"):
    """Frequencies and densities from wrdata's lines of two numbers."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if any(len(row) != 2 for row in rows):
        raise MeterError(f"{source} holds a line that is not two numbers")
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError:
        raise MeterError(f"{source} holds a line that is not two numbers") from None
    if len(data) < 4:
        raise MeterError(f"{source} has fewer than four points")
    return data[:, 0], data[:, 1]


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------
def spread(result):
    """Offset and spread of the model parts before and after trim, as comment lines."""
    untrimmed = np.array([part.untrimmed for part in result.parts])
    trimmed = np.concatenate([part.outputs for part in result.parts if part.code is not None])
    codes = [part.code for part in result.parts if part.code is not None]
    return [f"# {result.trimmed} of {result.samples} model parts trimmed, codes {min(codes)} to {max(codes)}",
            f"# model untrimmed mid code {100 * np.mean(untrimmed):+.3f} % mean, {100 * np.std(untrimmed):.3f} % sigma",
            f"# model trimmed outputs {100 * np.mean(trimmed):+.3f} % mean, {100 * np.std(trimmed):.3f} % sigma, "
            f"worst {100 * result.worst('outputs'):+.3f} %",
            f"# model on-times worst {100 * result.worst('ontimes'):+.3f} %"]


def write_parts(result, path):
    """Each model part as one line: untrimmed error, code, worst output and worst on-time, in %."""
    rows = ["untrimmed_pct,code,worst_output_pct,worst_ontime_pct"]
    for part in result.parts:
        if part.code is None:
            rows.append(f"{100 * part.untrimmed:.4f},rejected,,")
            continue
        worst_output = part.outputs[np.argmax(np.abs(part.outputs))]
        worst_ontime = part.ontimes[np.argmax(np.abs(part.ontimes))]
        rows.append(f"{100 * part.untrimmed:.4f},{part.code},{100 * worst_output:.4f},{100 * worst_ontime:.4f}")
    Path(path).write_text("\n".join(rows) + "\n")


def model_bench(corner, top=TOP, settle=None):
    """Fit the model to block runs at the corner and compare it with the extracted core over temperature."""
    cells = missing_cells(corner.netlist)
    sheet = sheet_resistance(corner.header)
    bench = Bench(corner, "model", top, cells=cells, probes=(PTAT, CTAT, SINK))
    lines = [f"# {bench.corner}"]

    readings, codes = core_over_temperature(bench, corner.vdd)
    temps = list(readings)
    core = model.fit_core(temps, [readings[temp][PTAT] for temp in temps], [readings[temp][CTAT] for temp in temps],
                          [readings[temp]["rep"] for temp in temps], sheet, FIT_TEMPS)
    lines += [f"# ln K {core.ln_k:.4f} (K = {math.exp(core.ln_k):.3f}), V_CTAT {1e3 * core.ctat_volts:.2f} mV "
              f"at 27 C, {1e3 * core.ctat_slope:.4f} mV/K",
              f"# resistor {sheet:g} Ohm/sq, tc1 {model.tc1(sheet):.4g}/K, tc2 {model.TC2:g}/K2",
              f"# PTAT share {100 * core.ptat_share():.2f} % at 27 C"]
    for temp in temps:
        simulated = readings[temp]["rep"]
        fitted = "fitted" if temp in FIT_TEMPS else "compared only"
        lines.append(f"# {temp:g} C: extracted {1e9 * simulated:.4f} nA, model {1e9 * core.current(temp):.4f} nA "
                     f"({fitted})")
        lines.append(f"error_pct = {100 * (core.current(temp) / simulated - 1):.3f}")
    lines.append(f"# model drift from 27 C: {100 * core.drift(0.0):+.3f} % at 0 C, {100 * core.drift(70.0):+.3f} % at 70 C")
    flat = model.Core(core.ln_k, core.ctat_volts, core.ctat_slope, core.ptat_weight, core.ctat_weight, sheet,
                      coefficient=False)
    for temp in range(0, 71, 5):
        lines.append(f"# curve {temp} C: {100 * core.drift(temp):+.4f} % with the resistor coefficient, "
                     f"{100 * flat.drift(temp):+.4f} % without")
    lines.append(f"slope_pct = {100 * core.drift(70.0):.3f}")

    dac = model.Dac.from_codes(codes)
    superposed = dac.current(31) / codes[31] - 1
    lines += [f"# DAC {1e9 * dac.base:.4f} nA at code 0, bits " + ", ".join(f"{1e9 * step:.4f}" for step in dac.bits)
              + " nA", f"# DAC step {100 * dac.step():.3f} % of code 16, code 31 from the bits "
              f"{100 * superposed:+.3f} % from its reading"]

    ends = line_step(bench)
    sensitivity = model.supply_sensitivity(ends[LINE_VDD[0]], ends[LINE_VDD[1]], *LINE_VDD,
                                           readings[model.REFERENCE_TEMP]["rep"])
    lines.append(f"# supply {100 * sensitivity:+.3f} %/V at 27 C, code 16")

    if corner.name == YIELD_CORNER and not corner.seed:
        nominal = readings[model.REFERENCE_TEMP]
        outputs = read(bench.settle_up(model.MID_CODE, temp=model.REFERENCE_TEMP, vdd=corner.vdd, rep_en=1,
                                       k=SINK_K), ("rep", "out0", "out1", "out2", "out3", SINK))
        sigmas, text = mismatch(bench, corner.netlist, corner.vdd, outputs)
        lines += text
        sink_ratio = -nominal[SINK] / (SINK_K * nominal["rep"] / 2)
        lines.append(f"# sink at k = {SINK_K}: {-1e9 * nominal[SINK]:.4f} nA, {100 * (sink_ratio - 1):+.3f} % "
                     "against half the replica")
        result = model.monte_carlo(dac, sigmas, sink_ratio, SAMPLES, SEED)
        lines += spread(result)
        write_parts(result, Path(corner.folder) / "model_parts.csv")
        lines += [f"yield_pct = {result.output_pct:.2f}",
                  f"ontime_yield_pct = {result.ontime_pct:.2f}"]
    bench.close()

    frequencies, densities, current = noise_spectrum(corner, cells)
    noise = model.Noise.fit(frequencies, densities)
    lines += [f"# out0 flicker {1e15 * math.sqrt(noise.flicker):.4g} fA/rtHz at 1 Hz, white "
              f"{1e15 * math.sqrt(noise.white):.4g} fA/rtHz, pole {noise.pole:.4g} Hz",
              f"# out0 {1e12 * noise.rms():.4g} pA rms from 1 Hz to 10 kHz in the model, "
              f"{1e12 * math.sqrt(np.trapezoid(densities ** 2, frequencies)):.4g} pA from the .noise points",
              f"noise_pct = {100 * noise.rms() / current:.4f}"]
    return lines


if __name__ == "__main__":
    sys.exit(bench_command(model_bench))
