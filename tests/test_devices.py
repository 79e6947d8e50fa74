#------------------------------------------------------------------------------
# test_devices.py
# Transistor types of the shipped netlists
#------------------------------------------------------------------------------
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "nanobias_core.spice"

KIT = "sky130_fd_pr__"
TRANSISTORS = {KIT + "nfet_01v8", KIT + "pfet_01v8"}
CORE_ONLY = {KIT + "nfet_01v8_lvt"}
PASSIVES = {KIT + "cap_mim_m3_1", KIT + "res_xhigh_po_0p35"}
CORE = "nanobias_core"

# Devices that still break the rule, each listed in signoff/pending
LISTED = {f"ip/nanobias_ontime.spice: nanobias_ontime XL{finger} {KIT}nfet_01v8_lvt" for finger in range(1, 9)}


class NetlistFault(Exception):
    pass


# Netlist reading

def logical_lines(text, source):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistFault(f"{source}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def instances(text, source):
    """(cell, instance, model) of every X and M line, and the cells defined."""
    found, defined, cell = [], set(), None
    for number, line in logical_lines(text, source):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if cell is not None or len(tokens) < 2:
                raise NetlistFault(f"{source}:{number}: unexpected .subckt")
            cell = tokens[1].lower()
            defined.add(cell)
        elif head == ".ends":
            if cell is None:
                raise NetlistFault(f"{source}:{number}: .ends outside a cell")
            cell = None
        elif head[0] in "xm":
            if cell is None:
                raise NetlistFault(f"{source}:{number}: {tokens[0]} outside a cell")
            positional = [token for token in tokens[1:] if "=" not in token]
            if head[0] == "m":
                if len(positional) < 5:
                    raise NetlistFault(f"{source}:{number}: {tokens[0]} has no model")
                model = positional[4]
            else:
                if len(positional) < 2:
                    raise NetlistFault(f"{source}:{number}: {tokens[0]} has no model")
                model = positional[-1]
            found.append((cell, tokens[0], model.lower()))
    if cell is not None:
        raise NetlistFault(f"{source}: cell {cell} has no .ends")
    return found, defined


def device_faults(netlists):
    """Every transistor outside the device list, from {source: text}."""
    found, defined = [], set()
    for source, text in netlists.items():
        cells, names = instances(text, source)
        if not cells:
            raise NetlistFault(f"{source}: no devices")
        found += [(source,) + entry for entry in cells]
        defined |= names
    faults = []
    for source, cell, name, model in found:
        if model in defined or model in TRANSISTORS or model in PASSIVES:
            continue
        if model in CORE_ONLY and cell == CORE:
            continue
        faults.append(f"{source}: {cell} {name} {model}")
    return faults


def shipped(extracted=EXTRACTED):
    paths = sorted((ROOT / "ip").glob("*.spice"))
    if not extracted.is_file():
        raise NetlistFault(f"{extracted} is missing, make extracted writes it")
    return {str(path.relative_to(ROOT)): path.read_text() for path in paths + [extracted]}


# Reader

def cell(name, *lines):
    return f"* test\n.subckt {name} vdd vss a b\n" + "".join(line + "\n" for line in lines) + f".ends {name}\n"


def test_regular_devices_pass_in_every_cell():
    text = cell("nanobias_mirror", f"XM1 a b vss vss {KIT}nfet_01v8 w=1 l=1",
                f"XM2 a b vdd vdd {KIT}pfet_01v8 w=1 l=1",
                f"XC1 a vss {KIT}cap_mim_m3_1 w=4 l=4",
                f"XR1 a b vss {KIT}res_xhigh_po_0p35 l=250")
    assert device_faults({"mirror": text}) == []


def test_lvt_nfet_passes_in_the_core_alone():
    line = f"XM1 a b vss vss {KIT}nfet_01v8_lvt w=0.42 l=0.5"
    assert device_faults({"core": cell("nanobias_core", line)}) == []
    assert device_faults({"ontime": cell("nanobias_ontime", line)}) == \
        [f"ontime: nanobias_ontime XM1 {KIT}nfet_01v8_lvt"]


@pytest.mark.parametrize("model", ["pfet_01v8_lvt", "pfet_01v8_hvt", "nfet_03v3_nvt",
                                   "nfet_g5v0d10v5", "special_nfet_latch"])
def test_other_kit_transistors_fail_even_in_the_core(model):
    text = cell("nanobias_core", f"XM1 a b vdd vdd {KIT}{model} w=1 l=1")
    assert device_faults({"core": text}) == [f"core: nanobias_core XM1 {KIT}{model}"]


def test_model_of_another_kit_fails():
    text = cell("nanobias_startup", "XM1 a b vss vss nokit_nfet w=1 l=1")
    assert device_faults({"startup": text}) == ["startup: nanobias_startup XM1 nokit_nfet"]


def test_model_on_a_continuation_line_is_read():
    text = cell("nanobias_startup", "XMI1 a b", f"+ vdd vdd {KIT}pfet_01v8_lvt", "+ w=0.42 l=0.5")
    assert device_faults({"startup": text}) == [f"startup: nanobias_startup XMI1 {KIT}pfet_01v8_lvt"]


def test_m_element_and_upper_case_are_read():
    text = f".SUBCKT NANOBIAS_ONTIME a b vss\nM1 a b vss vss {KIT.upper()}NFET_01V8_LVT W=1 L=1\n.ENDS\n"
    assert device_faults({"ontime": text}) == [f"ontime: nanobias_ontime M1 {KIT}nfet_01v8_lvt"]


def test_instance_of_a_project_cell_is_hierarchy():
    top = cell("nanobias", "Xcore vdd vss a b nanobias_core")
    core = cell("nanobias_core", f"XM1 a b vss vss {KIT}nfet_01v8_lvt w=1 l=1")
    assert device_faults({"top": top, "core": core}) == []


def test_instance_of_a_cell_not_read_fails():
    top = cell("nanobias", "Xcore vdd vss a b nanobias_core")
    assert device_faults({"top": top}) == ["top: nanobias Xcore nanobias_core"]


def test_faults_are_found_in_both_orders_of_files():
    bad = cell("nanobias_startup", f"XMI1 a b vdd vdd {KIT}pfet_01v8_lvt w=1 l=1")
    good = cell("nanobias_core", f"XM1 a b vss vss {KIT}nfet_01v8 w=1 l=1")
    assert device_faults({"bad": bad, "good": good}) == device_faults({"good": good, "bad": bad})
    assert len(device_faults({"good": good, "bad": bad})) == 1


@pytest.mark.parametrize("text", [
    "",                                                     # empty
    "* comment only\n",                                     # no devices
    f"XM1 a b vss vss {KIT}nfet_01v8 w=1 l=1\n",             # outside a cell
    ".subckt c a b\nXM1 w=1 l=1\n.ends\n",                  # no model
    ".subckt c a b\nM1 a b vss\n.ends\n",                   # short M line
    f".subckt c a b\nXM1 a b vss vss {KIT}nfet_01v8\n",     # no .ends
    "+ w=1\n",                                              # continuation first
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistFault):
        device_faults({"garbled": text})


def test_missing_extracted_core_fails(tmp_path):
    with pytest.raises(NetlistFault, match="missing"):
        shipped(tmp_path / "nanobias_core.spice")


# Shipped netlists

def test_shipped_netlists_hold_every_cell_of_the_macro():
    netlists = shipped()
    defined = set()
    for source, text in netlists.items():
        defined |= instances(text, source)[1]
    assert {"nanobias", "nanobias_startup", "nanobias_core", "nanobias_mirror",
            "nanobias_ontime"} <= defined
    assert "build/extracted/nanobias_core.spice" in netlists


def test_shipped_netlists_break_the_rule_only_where_listed():
    assert set(device_faults(shipped())) <= LISTED


@pytest.mark.xfail(strict=True, reason="the on-time sink's common stack is lvt, signoff/pending device_rule")
def test_shipped_netlists_use_only_the_listed_transistors():
    assert device_faults(shipped()) == []
