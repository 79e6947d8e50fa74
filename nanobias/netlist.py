#------------------------------------------------------------------------------
# netlist.py
# Parallel units merged in the extracted netlist
#------------------------------------------------------------------------------
# A merged line carries m = N and mult = N. ngspice's m multiplies the
# current, and the kit's FET cells use mult only in their mismatch sigma,
# over sqrt(l w mult), so with m alone N units would share one unit's draw.
import re
import sys
from pathlib import Path

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.I)
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd", "nrd": "nrs", "nrs": "nrd"}


class NetlistError(RuntimeError):
    """A netlist line that this merge can't read."""


def _mos(fields):
    """(terminals, model, parameters) of a MOS subcircuit line, or None for any other line."""
    models = [index for index, field in enumerate(fields) if MOS.fullmatch(field)]
    if not fields or not fields[0][0] in "xX" or not models:
        return None
    at = models[0]
    if at != 5:
        raise NetlistError(f"the MOS line '{' '.join(fields)}' does not have four terminals")
    parameters = {}
    for field in fields[6:]:
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"the MOS line '{' '.join(fields)}' has the field '{field}', not name=value")
        parameters[name.lower()] = value
    if {"m", "mult"} & set(parameters):
        raise NetlistError(f"the MOS line '{' '.join(fields)}' is already a multiple")
    return fields[1:5], fields[5], parameters


def _oriented(terminals, parameters):
    """Terminals and parameters with the drain on the lesser net name, so that a device turned round matches.

    The first device of a group is written as Magic wrote it.
    """
    drain, gate, source, body = terminals
    if drain <= source:
        return (drain, gate, source, body), parameters
    turned = {SWAPPED.get(name, name): value for name, value in parameters.items()}
    return (source, gate, drain, body), turned


def merge(text):
    """The netlist text with parallel identical MOS merged and shorted MOS left out, and the counts.

    Returns (text, kept, merged, dropped): the MOS lines written, the MOS
    folded into another line, and the shorted MOS left out.
    """
    out, groups, order = [], {}, []
    inside = False
    kept = merged = dropped = 0

    def flush():
        for key in order:
            (instance, terminals, model, parameters), count = groups[key]
            sizes = " ".join(f"{name}={value}" for name, value in parameters.items())
            multiple = f" m={count} mult={count}" if count > 1 else ""
            out.append(f"{instance} {' '.join(terminals)} {model} {sizes}{multiple}")
        groups.clear()
        order.clear()

    for line in text.splitlines():
        fields = line.split(";")[0].split()
        head = fields[0].lower() if fields else ""
        if head == ".subckt":
            if inside:
                raise NetlistError(f"a .subckt opens inside another: '{line}'")
            inside = True
            out.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise NetlistError(f"an .ends closes no .subckt: '{line}'")
            flush()
            inside = False
            out.append(line)
            continue
        if head.startswith("+"):
            raise NetlistError(f"a continued line is not read by this merge: '{line}'")
        device = _mos(fields) if inside else None
        if device is None:
            out.append(line)
            continue
        terminals, model, parameters = device
        if len({net.lower() for net in terminals}) == 1:
            dropped += 1
            continue
        turned, turned_parameters = _oriented([net.lower() for net in terminals], parameters)
        key = (model.lower(), tuple(turned), tuple(sorted(turned_parameters.items())))
        if key in groups:
            entry, count = groups[key]
            groups[key] = (entry, count + 1)
            merged += 1
        else:
            groups[key] = ((fields[0], terminals, model, parameters), 1)
            order.append(key)
            kept += 1
    if inside:
        raise NetlistError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n", kept, merged, dropped


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m nanobias.netlist EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    source, target = map(Path, argv)
    if not source.is_file():
        print(f"netlist: there is no file {source}", file=sys.stderr)
        return 1
    try:
        text, kept, merged, dropped = merge(source.read_text())
    except NetlistError as error:
        print(f"netlist: {source}: {error}", file=sys.stderr)
        return 1
    if kept == 0:
        print(f"netlist: {source} holds no MOS inside a .subckt", file=sys.stderr)
        return 1
    header = (f"* written by nanobias/netlist.py from {source.name}: {kept} MOS lines, "
              f"{merged} parallel units merged into them, {dropped} shorted dummies left out\n")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(header + text)
    print(header.strip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
