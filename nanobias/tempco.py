#------------------------------------------------------------------------------
# tempco.py
# res_xhigh_po copy with its temperature coefficient restored
#------------------------------------------------------------------------------
"""ngspice drops the model card's tc1 and tc2 on res_xhigh_po's behavioural
body. This writes a copy of the kit's body under another name with the card's
coefficients folded into its expression and its voltage coefficient held
within the supply's range (VOLTCO_LIMIT), and copies of the kit's
fixed-width cells that call it. Included ahead of the kit's models, the
copies take precedence, because ngspice keeps the first definition of a
subcircuit.

Usage: python3 -m nanobias.tempco FILE
"""
import os
import re
import sys
from pathlib import Path

BODY = "sky130_fd_pr__res_xhigh_po"
# The kit fits the body's voltage coefficient as 1 - bp2 + bp2 sqrt(1 +
# (bq2 |V| Efac)^2) with bp2 < 0, which turns negative above about 1.7 kV
# across an l = 250 strip. Newton can land on that branch, with the strip
# at kilovolts and the rest of the circuit in a false state. The copy holds
# |V| in that term at VOLTCO_LIMIT, where the factor differs from its value
# at 0 V by 1e-4 for the core's strips; the macro never puts more than its
# supply across one.
VOLTCO_LIMIT = 10.0
COPY = "sky130_fd_pr__res_xhigh_po_tc"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")

MODELS = Path("sky130A") / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
CELLS = Path("sky130A") / "libs.tech" / "combined" / "rescap" / "sky130_fd_pr__model__res.model.spice"


class TempcoError(RuntimeError):
    """The kit's resistor files are missing or no longer have the expected form."""


def kit_files(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise TempcoError("PDK_ROOT is not set")
    root = Path(root)
    files = (root / MODELS, root / CELLS)
    for path in files:
        if not path.is_file():
            raise TempcoError(f"the kit file {path} is missing")
    return files


def subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\s+{name}\b.*?$", text, re.M | re.S | re.I)
    if not match:
        raise TempcoError(f"no subcircuit {name} in the kit's file")
    return match.group(0)


def card(body, model):
    """tc1, tc2 and tnom of one .model line, as the kit writes them."""
    match = re.search(rf"^\.model\s+{model}\s+r\s+(.*)$", body, re.M | re.I)
    if not match:
        raise TempcoError(f"no .model {model} in {BODY}")
    values = dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match[1]))
    missing = [key for key in ("tc1", "tc2", "tnom") if key not in values]
    if missing:
        raise TempcoError(f"the card {model} has no {', '.join(missing)}")
    return {key: values[key].strip("{}") for key in ("tc1", "tc2", "tnom")}


def restored_body(body):
    """The kit's body under COPY, with resbody's coefficients in rbody's expression
    and the voltage in its voltage coefficient held at VOLTCO_LIMIT."""
    coefficients = card(body, "resbody")
    factor = ("(1+({tc1})*(TEMPER-{tnom})+({tc2})*(TEMPER-{tnom})**2)").format(**coefficients)
    line = re.compile(r"^(rbody\s+t1\s+t2\s+)resbody(\s+r\s*=\s*\{)", re.M | re.I)
    if len(line.findall(body)) != 1:
        raise TempcoError(f"{BODY} has no single rbody element of the expected form")
    body = line.sub(rf"\g<1>resbody\g<2>{factor}*", body)
    across = "abs(v(t1,t2))"
    if body.count(across) != 1:
        raise TempcoError(f"{BODY} has no single voltage coefficient term in {across}")
    body = body.replace(across, f"min({across},{VOLTCO_LIMIT:g})")

    # A card without coefficients, so that an ngspice that did apply them
    # would not apply them twice.
    body = re.sub(r"^\.model\s+resbody\s+r\s+.*$", f".model resbody r tnom = {coefficients['tnom']}",
                  body, count=1, flags=re.M | re.I)
    body = re.sub(rf"^(\.subckt\s+){BODY}\b", rf"\g<1>{COPY}", body, count=1, flags=re.M | re.I)
    return re.sub(rf"^(\.ends\s+){BODY}\b", rf"\g<1>{COPY}", body, count=1, flags=re.M | re.I)


def restored_cells(text):
    cells = []
    for width in WIDTHS:
        cell = subckt(text, f"{BODY}_{width}")
        calls = re.compile(rf"(\s){BODY}(\s)")
        if len(calls.findall(cell)) != 1:
            raise TempcoError(f"{BODY}_{width} does not call {BODY} once")
        cells.append(calls.sub(rf"\g<1>{COPY}\g<2>", cell))
    return cells


def text(pdk_root=None):
    models, cells = kit_files(pdk_root)
    body = restored_body(subckt(models.read_text(), BODY))
    head = (f"* {BODY} with its temperature coefficient in the expression and the voltage\n"
            f"* in its voltage coefficient held at {VOLTCO_LIMIT:g} V\n"
            "* written by nanobias/tempco.py from the kit's files; do not edit")
    return "\n\n".join([head, body, *restored_cells(cells.read_text())]) + "\n"


def write(path, pdk_root=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(pdk_root))
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m nanobias.tempco FILE")
    try:
        write(argv[0])
    except TempcoError as error:
        sys.exit(f"tempco: {error}")


if __name__ == "__main__":
    main()
