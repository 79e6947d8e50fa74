#------------------------------------------------------------------------------
# modelbench.py
# Block runs, model fit and comparison with the extracted core
#------------------------------------------------------------------------------
import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from nanobias import kit, model, tempco
from nanobias.core import missing_cells
from nanobias.meter import CODE_SETTLE, OUTPUTS, TOP, Bench, MeterError
from nanobias.trim import TARGET, bench_command

TEMPS = (0.0, 10.0, 27.0, 40.0, 55.0, 70.0)
# The weights are fitted at the trim temperature and both ends; 10 C, 40 C
# and 55 C are compared only.
FIT_TEMPS = (0.0, 27.0, 70.0)
LINE_VDD = (1.5, 1.9)
# Each code and each k is read from its own start at the operating point.
# Stepped in one powered run, the codes took 5 s to 95 s each at tt against
# about 8 s a start, and code 31 read 0.1 % off the sum of the single bits.
DAC_CODES = (16, 0, 1, 2, 4, 8, 31)
SINK_K = 1
SAMPLES = 2000
STEP_REPORT = (15, 7, 0)
SEED = 20
YIELD_CORNER = "tt"

PTAT = "xdut.xcore.r2"
CTAT = "xdut.xcore.va"
SINK = "vhold#branch"
READINGS = ("rep", *OUTPUTS, SINK)
# The moved DAC runs read the fixed group at code 0 and each bit alone
MOVED_CODES = (0, 1, 2, 4, 8, 16)

NOISE_DECK = kit.ROOT / "benches" / "noise.sp"

# Mismatch coefficients in the kit's models_global.spice, V um for the
# thresholds and share um for the resistor body
MISMATCH_PARAMETERS = {
    "nfet_01v8":     "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8":     "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "res_xhigh_po":  "sw_mm_sky130_fd_pr__res_xhigh_po",
}
MODELS_GLOBAL = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_global.spice"

#------------------------------------------------------------------------------
# Matched groups
#------------------------------------------------------------------------------
# Groups in the schematic cells by instance name. Each output stack is read
# on its own output in one run, the sink's source and reference on the sink
# current at k = 1, and each leg at k equal to its units.
OUTPUT_STACKS = {output: [f"xmirror.xmo{leg}_{index}" for index in range(1, 8)]
                 for output, leg in (("out0", "0"), ("out1", "1"), ("out2", "2"), ("out3", "3"), ("rep", "r"))}
SINK_GROUPS = {
    "sink_source":    [f"xmirror.xms_{index}" for index in range(1, 15)],
    "sink_reference": [f"xmirror.xmr_{index}" for index in range(1, 9)],
}
SINK_LEGS = {
    1: [f"xontime.xu1_{index}" for index in range(1, 9)],
    2: [f"xontime.xu2{string}_{index}" for string in "ab" for index in range(1, 9)],
    4: [f"xontime.xu4{string}_{index}" for string in "ab" for index in range(1, 5)],
    8: [f"xontime.xu8{string}_{index}" for string in "abc" for index in range(1, 4)],
}
# Mirror references, read on the replica
MIRROR_GROUPS = {
    "MN1": ["xmirror.xmn1"],
    "MN2": ["xmirror.xmn2", "xmirror.xmn3"],
    "MP":  [f"xmirror.xmp_{index}" for index in range(1, 8)],
}
# Groups of the drawn core by gate and channel nets, read on the replica
CORE_GROUPS = {
    "M1":   ("vn1", {"n1s", "vss"}),
    "M2":   ("vn1", {"n2s", "r2"}),
    "M3":   ("va",  {"n3s", "vss"}),
    "MSC":  ("va",  {"scs", "vss"}),
    "MSPA": ("vn1", {"sps", "spm"}),
    "MSPB": ("vn1", {"spm", "vss"}),
    "MP1":  ("vpp", {"p1s", "vdd"}),
    "MP2":  ("vpp", {"p2s", "vdd"}),
    "MP3":  ("vpc", {"p3s", "vdd"}),
    "MP4":  ("vpc", {"p4s", "vdd"}),
    "MSD":  ("vps", {"psc", "vdd"}),
    "MSDC": ("vcp", {"vps", "psc"}),
}
# Trim DAC groups, the fixed group first, read on the replica at its codes
DAC_UNITS = {
    "fixed": ("vps", {"gf", "vdd"}),
    **{bit: ("vps", {f"g{bit}", "vdd"}) for bit in range(model.BITS)},
}
DAC_CASCODES = {
    "fixed": ("vcp", {"itrim", "gf"}),
    **{bit: ("vcp", {f"h{bit}", f"g{bit}"}) for bit in range(model.BITS)},
}
# Resistor segments by the net at the top of each chain down to vss
RESISTOR_CHAINS = {"RP": "r2", "RC": "va"}


class Device:
    """One MOS instance of a leaf cell: its path below xdut, kit model and size in um."""

    def __init__(self, path, name, width, length, mult=1.0):
        self.path = path
        self.name = name
        self.width = width
        self.length = length
        self.mult = mult

    def vector(self):
        return f"@m.xdut.{self.path}.msky130_fd_pr__{self.name}[delvto]"

    def sigma(self, coefficients):
        """The threshold sigma of the line, which for m = mult = N is that of N units moving as their mean."""
        return coefficients[self.name] / math.sqrt(self.width * self.length * self.mult)


def mismatch_coefficients(pdk_root=None):
    """The kit's mismatch coefficient of each 1.8 V device's threshold, in V um, and of res_xhigh_po's body."""
    path = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / MODELS_GLOBAL
    if not path.is_file():
        raise MeterError(f"the kit file {path} is missing")
    text = path.read_text()
    coefficients = {}
    for name, parameter in MISMATCH_PARAMETERS.items():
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
    # A line of N merged units (nanobias/netlist.py) carries m = mult = N: its
    # one draw has the sigma of the N units' mean. With m alone the N copies
    # would share one unit's draw.
    try:
        multiple, mult = float(parameters.get("m", "1")), float(parameters.get("mult", "1"))
    except ValueError:
        raise MeterError(f"{cell} instance {instance} has a multiple that is not a number") from None
    if multiple != mult or multiple < 1:
        raise MeterError(f"{cell} instance {instance} has m = {multiple:g} and mult = {mult:g}, "
                         f"so its copies do not draw the mismatch of their mean")
    return Device(instance, model_name.removeprefix("sky130_fd_pr__"), width, length, mult)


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


def unit_count(devices):
    """Units of a group, each merged line counting its multiple."""
    return round(sum(item.mult for item in devices))


def group_size(devices):
    """The number of equal members whose moved sum a group's change stands for.

    A line of N merged units moves by its own sigma, a unit's over sqrt(N),
    so N units on one line count as one member and N unit lines as N. Lines
    of unequal multiples count as (sum of sqrt(mult))^2 over their units.
    """
    return sum(math.sqrt(item.mult) for item in devices) ** 2 / unit_count(devices)


def shifted(devices, coefficients):
    """alter commands that move each device's threshold by its own sigma."""
    return [f"{item.vector()} = {item.sigma(coefficients):.6g}" for item in devices]


#------------------------------------------------------------------------------
# Resistor segments
#------------------------------------------------------------------------------
# The kit's res_xhigh_po body is rbody0 (1 + sw_mm mismatch_factor
# MC_MM_SWITCH AGAUSS(0, 1, 1) / sqrt(w l mult)). The moved copy adds the
# parameter sigmas to that draw, so a segment moves by that many of its own
# sigmas exactly as a mismatch sample would move it. Its heads keep their
# own draw, about 110 Ohm against 1.84 MOhm of body.
RESISTOR = "sky130_fd_pr__res_xhigh_po"
MOVED = "_moved"
DRAW = "mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult)"
MOVED_DRAW = "mismatch_factor*(MC_MM_SWITCH*AGAUSS(0,1.0,1)+sigmas)/sqrt(w*l*mult)"


class Segment:
    """One res_xhigh_po segment of the core: its instance and size in um."""

    def __init__(self, instance, width, length, mult=1.0):
        self.instance = instance
        self.width = width
        self.length = length
        self.mult = mult

    def sigma(self, coefficients):
        return coefficients["res_xhigh_po"] / math.sqrt(self.width * self.length * self.mult)


def core_block(text, netlist):
    match = re.search(r"^\.subckt\s+nanobias_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise MeterError(f"{netlist} does not define nanobias_core")
    return match


def core_segments(netlist):
    """(segment, first net, second net) of every res_xhigh_po segment of the core."""
    found = []
    for line in core_block(Path(netlist).read_text(), netlist)[0].splitlines():
        fields = line.split(";")[0].split()
        if len(fields) < 5 or not fields[0].lower().startswith("x"):
            continue
        cell = re.fullmatch(rf"{RESISTOR}_(\d+)p(\d+)", fields[4].lower())
        if not cell:
            continue
        parameters = dict(field.lower().split("=", 1) for field in fields[5:] if "=" in field)
        try:
            length, mult = float(parameters["l"]), float(parameters.get("mult", "1"))
        except (KeyError, ValueError):
            raise MeterError(f"the core's segment {fields[0]} has no length") from None
        width = float(f"{cell[1]}.{cell[2]}")
        found.append((Segment(fields[0].lower(), width, length, mult), fields[1].lower(), fields[2].lower()))
    return found


def resistor_chain(netlist, top):
    """The core's segments in series from the net top down to vss, in order."""
    remaining = [entry for entry in core_segments(netlist) if {entry[1], entry[2]} != {"vss"}]
    chain, node = [], top
    while node != "vss":
        touching = [entry for entry in remaining if node in entry[1:]]
        if len(touching) != 1:
            raise MeterError(f"{len(touching)} segments of the core meet {node} on the chain from {top}, not one")
        segment, first, second = touching[0]
        remaining.remove(touching[0])
        chain.append(segment)
        node = second if node == first else first
    return chain


def moved_resistor(chains, pdk_root=None):
    """The kit's res_xhigh_po with its temperature coefficient and a parameter sigmas, and one parameter a chain."""
    try:
        models, cells = tempco.kit_files(pdk_root)
        body = tempco.restored_body(tempco.subckt(models.read_text(), tempco.BODY))
        restored = tempco.restored_cells(cells.read_text())
    except tempco.TempcoError as error:
        raise MeterError(f"no moved resistor copy: {error}") from None
    if body.count(DRAW) != 1:
        raise MeterError(f"{tempco.BODY} no longer draws its body's mismatch as {DRAW}")
    body = body.replace(DRAW, MOVED_DRAW).replace(tempco.COPY, tempco.COPY + MOVED)
    body, count = re.subn(rf"^(\.subckt\s+{tempco.COPY}{MOVED}\s.*?mult=1)", r"\g<1> sigmas=0", body, count=1,
                          flags=re.M | re.I)
    if count != 1:
        raise MeterError(f"{tempco.BODY} no longer takes mult on its .subckt line")

    moved = []
    for width, cell in zip(tempco.WIDTHS, restored):
        name = f"{tempco.BODY}_{width}"
        cell = re.sub(rf"^(\.subckt\s+{name})(\s.*)$", rf"\g<1>{MOVED}\g<2> sigmas=0", cell, flags=re.M | re.I)
        cell = re.sub(rf"^(\.ends\s+{name})\b", rf"\g<1>{MOVED}", cell, flags=re.M | re.I)
        cell, count = re.subn(rf"^(.*\s{tempco.COPY})(\s.*)$", rf"\g<1>{MOVED}\g<2> sigmas=sigmas", cell, flags=re.M)
        if count != 1 or f"{name}{MOVED}" not in cell:
            raise MeterError(f"the kit's cell {name} no longer has the expected form")
        moved.append(cell)
    parameters = "".join(f".param {chain_parameter(name)}=0\n" for name in chains)
    head = f"* {tempco.BODY} moved by a number of its own sigmas, written by nanobias/modelbench.py; do not edit"
    return "\n\n".join([head + "\n" + parameters, body, *moved]) + "\n"


def chain_parameter(name):
    return f"sigmas_{name.lower()}"


def moved_netlist(netlist, chains):
    """The netlist with each chain's segments calling the moved cells, moved by the chain's parameter."""
    text = Path(netlist).read_text()
    block = core_block(text, netlist)
    owner = {segment.instance: name for name, chain in chains.items() for segment in chain}
    lines = []
    for line in block[0].splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower() in owner:
            cell = fields[4]
            code = line.split(";")[0].rstrip().replace(f" {cell}", f" {cell}{MOVED}", 1)
            line = f"{code} sigmas={{{chain_parameter(owner[fields[0].lower()])}}}"
            del owner[fields[0].lower()]
        lines.append(line)
    if owner:
        raise MeterError(f"the segments {sorted(owner)} are not in {netlist}")
    return text[:block.start()] + "\n".join(lines) + text[block.end():]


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


def settled(bench, vdd, code=model.MID_CODE, k=SINK_K, alters=(), temp=model.REFERENCE_TEMP, names=READINGS):
    """Readings of one start at the operating point, replica on."""
    return read(bench.settle_up(code, temp=temp, vdd=vdd, rep_en=1, k=k, alters=alters), names)


def dac_codes(bench, vdd, codes, alters=()):
    """Replica at each code, each from its own start."""
    return {code: settled(bench, vdd, code, alters=alters, names=("rep",))["rep"] for code in codes}


def sink_legs(bench, vdd, legs, alters=()):
    """Sink current at k equal to each leg's units, each from its own start."""
    return {units: settled(bench, vdd, k=units, alters=alters, names=(SINK,))[SINK] for units in legs}


def core_over_temperature(bench, vdd):
    """Outputs and sink at code 16 and the voltages on both loop resistors at each temperature."""
    readings = {temp: settled(bench, vdd, temp=temp, names=(*READINGS, PTAT, CTAT)) for temp in TEMPS}
    codes = {model.MID_CODE: readings[model.REFERENCE_TEMP]["rep"]}
    return readings, codes | dac_codes(bench, vdd, DAC_CODES[1:])


def line_step(bench):
    """Replica at code 16 and 27 C at both ends of the supply range."""
    ends = {}
    for vdd in LINE_VDD:
        powered = bench.settle_up(model.MID_CODE, temp=model.REFERENCE_TEMP, vdd=vdd, rep_en=1)
        ends[vdd] = read(powered, ("rep",))["rep"]
    return ends


def mismatch(bench, netlist, vdd, nominal, codes, chains):
    """One-sigma errors from runs with each matched group moved by its own sigma.

    Each device or segment of a group moves by its own sigma at once, and the
    change is divided by the square root of the group's size (group_size,
    which counts a line of merged units as one member). That is the
    group's sigma when its members weigh equally, as the units of a stack,
    an array or a resistor chain do. nominal holds the readings at code 16
    and k = 1, codes the replica at DAC_CODES, both from the same schedule.
    """
    coefficients = mismatch_coefficients()
    lines = []

    def moved(devices):
        return settled(bench, vdd, alters=shifted(devices, coefficients))

    def share(change, reference, size):
        return abs(change / reference) / math.sqrt(size)

    # Output stacks and the sink's source together, each read on its own leg
    stacks = {output: named_group(netlist, names) for output, names in OUTPUT_STACKS.items()}
    source = named_group(netlist, SINK_GROUPS["sink_source"])
    values = moved([item for devices in stacks.values() for item in devices] + source)
    outputs = {output: share(values[output] - nominal[output], nominal[output], group_size(devices))
               for output, devices in stacks.items()}
    sink = {"sink_source": share(values[SINK] - nominal[SINK], nominal[SINK], group_size(source))}
    reference = named_group(netlist, SINK_GROUPS["sink_reference"])
    sink["sink_reference"] = share(moved(reference)[SINK] - nominal[SINK], nominal[SINK], group_size(reference))

    # Sink legs, each read at k equal to its units
    legs = {units: named_group(netlist, names) for units, names in SINK_LEGS.items()}
    plain = {SINK_K: nominal[SINK]} | sink_legs(bench, vdd, [units for units in model.LEGS if units != SINK_K])
    shifted_legs = sink_legs(bench, vdd, model.LEGS,
                             shifted([item for devices in legs.values() for item in devices], coefficients))
    sink["sink_legs"] = tuple(share(shifted_legs[units] - plain[units], plain[units], group_size(legs[units]))
                              for units in model.LEGS)
    for units, sigma in zip(model.LEGS, sink["sink_legs"]):
        lines.append(f"# mismatch sink leg of {units}: {unit_count(legs[units])} devices, {100 * sigma:.3f} % of its "
                     f"{-1e9 * plain[units]:.4f} nA")

    # DAC units and cascodes, each group read at its own code
    dac = {}
    for kind, groups in (("units", DAC_UNITS), ("cascodes", DAC_CASCODES)):
        members = {group: core_group(netlist, gate, channel) for group, (gate, channel) in groups.items()}
        currents = dac_codes(bench, vdd, MOVED_CODES,
                             shifted([item for devices in members.values() for item in devices], coefficients))
        base = currents[0] - codes[0]
        dac[kind] = {"fixed": (unit_count(members["fixed"]), share(base, codes[0], group_size(members["fixed"])))}
        for bit in range(model.BITS):
            code = 1 << bit
            dac[kind][bit] = (unit_count(members[bit]), share(currents[code] - codes[code] - base,
                                                         codes[code] - codes[0], group_size(members[bit])))
    for group in DAC_UNITS:
        (units, unit), (cascodes, cascode) = dac["units"][group], dac["cascodes"][group]
        name = "fixed group" if group == "fixed" else f"bit {group}"
        lines.append(f"# mismatch DAC {name}: {units} units {100 * unit:.3f} % ({100 * unit * math.sqrt(units):.3f} "
                     f"% a unit), {cascodes} cascodes {100 * cascode:.3f} % of its current")
    combined = {group: math.hypot(dac["units"][group][1], dac["cascodes"][group][1]) for group in DAC_UNITS}

    # Groups that scale every output, each read on the replica
    shared = {}
    for name, (gate, channel) in CORE_GROUPS.items():
        devices = core_group(netlist, gate, channel)
        shared[name] = share(moved(devices)["rep"] - nominal["rep"], nominal["rep"], group_size(devices))
        lines.append(f"# mismatch {name}: {unit_count(devices)} devices, {100 * shared[name]:.3f} % of the replica")
    for name, names in MIRROR_GROUPS.items():
        devices = named_group(netlist, names)
        shared[name] = share(moved(devices)["rep"] - nominal["rep"], nominal["rep"], group_size(devices))
        lines.append(f"# mismatch {name}: {unit_count(devices)} devices, {100 * shared[name]:.3f} % of the replica")
    for name, chain in chains.items():
        parameter = chain_parameter(name)
        bench.session.command(f"alterparam {parameter}=1")
        try:
            values = settled(bench, vdd)
        finally:
            bench.session.command(f"alterparam {parameter}=0")
        shared[name] = share(values["rep"] - nominal["rep"], nominal["rep"], len(chain))
        lines.append(f"# mismatch {name}: {len(chain)} segments of {100 * chain[0].sigma(coefficients):.3f} % each, "
                     f"{100 * shared[name]:.3f} % of the replica")

    sigmas = model.Mismatch(shared, outputs.pop("rep"), max(outputs.values()), sink["sink_source"],
                            sink["sink_reference"], sink["sink_legs"], combined["fixed"],
                            tuple(combined[bit] for bit in range(model.BITS)))
    lines += [f"# mismatch sigma shared: {100 * sigmas.shared_sigma():.3f} %",
              f"# mismatch sigma replica: {100 * sigmas.replica:.3f} %",
              f"# mismatch sigma output: {100 * sigmas.output:.3f} %",
              f"# mismatch sigma sink_source: {100 * sigmas.sink_source:.3f} %",
              f"# mismatch sigma sink_reference: {100 * sigmas.sink_reference:.3f} %"]
    return sigmas, lines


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


def step_spread(result):
    """Spread of the model parts' DAC steps, the carry from 15 to 16 first, as comment lines."""
    mean, sigma = result.step_spread()
    largest = max(np.max(part.steps) for part in result.parts)
    steps = ", ".join(f"{100 * mean[code]:.3f} % and {100 * sigma[code]:.3f} % from {code} to {code + 1}"
                      for code in STEP_REPORT)
    return [f"# model DAC steps, mean and sigma of the mid-code current: {steps}",
            f"# model DAC step sigma largest {100 * np.max(sigma):.3f} % from {np.argmax(sigma)} to "
            f"{np.argmax(sigma) + 1}, largest step of any part {100 * largest:.3f} %"]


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

    # Copy of the netlist whose resistor chains can be moved
    chains = {name: resistor_chain(corner.netlist, net) for name, net in RESISTOR_CHAINS.items()}
    folder = Path(corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "model_cells.spice"
    netlist.write_text(moved_netlist(corner.netlist, chains))
    resistor = folder / "res_xhigh_po_moved.spice"
    resistor.write_text(moved_resistor(chains))
    bench = Bench(replace(corner, netlist=netlist), "model", top, cells=[*cells, resistor],
                  probes=(PTAT, CTAT, SINK))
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
        sigmas, text = mismatch(bench, corner.netlist, corner.vdd, nominal, codes, chains)
        lines += text
        sink_ratio = -nominal[SINK] / (SINK_K * nominal["rep"] / 2)
        lines.append(f"# sink at k = {SINK_K}: {-1e9 * nominal[SINK]:.4f} nA, {100 * (sink_ratio - 1):+.3f} % "
                     "against half the replica")
        result = model.monte_carlo(dac, sigmas, sink_ratio, SAMPLES, SEED)
        lines += spread(result) + step_spread(result)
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
