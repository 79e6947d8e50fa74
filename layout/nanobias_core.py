#------------------------------------------------------------------------------
# nanobias_core.py
# Layout of the core and trim DAC
#------------------------------------------------------------------------------

import sys
from collections import namedtuple
from pathlib import Path

import gdstk

LAYER = {
    "nwell":   (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44),
    "met1":    (68, 20), "via1":  (68, 44), "met2":  (69, 20), "via2":  (69, 44),
    "met3":    (70, 20), "via3":  (70, 44), "met4":  (71, 20), "pin3":  (70, 16),
    "urpm":    (79, 20), "capm":  (89, 44), "nsdm":  (93, 44), "psdm":  (94, 20),
    "npc":     (95, 20), "lvtn":  (125, 44),
}

# The loop nodes at the resistors keep a free track on each side, because kick coupled
# into r2 stops ngspice's transient at power-up (timestep too small).
QUIET = {"r2", "va"}

PORTS = "vdd vss trim0 trim1 trim2 trim3 trim4 itrim vpp vpc vcp vn1 vctat vcn vps kick".split()

Mos     = namedtuple("Mos", "kind lvt w l d g s")
Pin     = namedtuple("Pin", "x y net half", defaults=(0.145,))
Unit    = namedtuple("Unit", "array letter x y")
Segment = namedtuple("Segment", "kind lvt x0 x1 y height")
Channel = namedtuple("Channel", "pins y direction tracks spans")
Plan    = namedtuple("Plan", "devices segments channels trunks strips mims units")

#------------------------------------------------------------------------------
# Rules and pitches (um)
#------------------------------------------------------------------------------

GRID        = 0.005
SD          = 0.35    # diffusion past the gate, contact included
HEAD        = 0.32    # gate contact above the diffusion, 0.235 clear of it
DEVICE_GAP  = 0.4
SEGMENT_GAP = 3.0
TAP_LEFT    = 1.0     # tap strip reaches this far left of a segment
TAP_BOTTOM  = 0.3
TAP_HEIGHT  = 0.41
TAP_UNIT    = 0.5
DEVICE_BASE = 1.3     # device bottom above the row base
TRACK_PITCH = 0.6
TRUNK_PITCH = 0.8
STRIP_PITCH = 1.0
STRIP_END   = 2.08    # poly head of a resistor strip, contact included
STRIP_TOP   = 2 * STRIP_END + 250

def nmos(w, l, d, g, s, lvt=False):
    return Mos("n", lvt, w, l, d, g, s)

def pmos(w, l, d, g, s):
    return Mos("p", False, w, l, d, g, s)

#------------------------------------------------------------------------------
# Matched arrays
#------------------------------------------------------------------------------

def dac_array(rows=7, columns=15):
    """Point-symmetric array of the sum diode (s), fixed (f) and bit units, in a dummy ring."""
    pairs = {"s": 14, "f": 22, "1": 1, "2": 2, "3": 4, "4": 8}
    grid = [["d"] * columns for _ in range(rows)]
    middle = (rows // 2, columns // 2)

    def mirror(cell):
        return rows - 1 - cell[0], columns - 1 - cell[1]

    # The 45th fixed unit sits beside bit 0, so its mirror cell stays a dummy.
    grid[middle[0]][middle[1]] = "0"
    grid[middle[0]][middle[1] + 1] = "f"
    skip = {middle, (middle[0], middle[1] + 1), (middle[0], middle[1] - 1)}
    cells = [(r, c) for r in range(rows) for c in range(columns) if (r, c) < mirror((r, c)) and (r, c) not in skip]
    if len(cells) != sum(pairs.values()):
        raise ValueError(f"{len(cells)} pairs of cells for {sum(pairs.values())} pairs of units")

    # Pairs from the centre outwards go to the group that is furthest behind its share.
    cells.sort(key=lambda cell: ((cell[0] - middle[0]) ** 2 + (cell[1] - middle[1]) ** 2, cell))
    taken = dict.fromkeys(pairs, 0)
    for cell in cells:
        group = min((g for g in pairs if taken[g] < pairs[g]), key=lambda g: ((taken[g] + 0.5) / pairs[g], g))
        taken[group] += 1
        for r, c in (cell, mirror(cell)):
            grid[r][c] = group
    ring = "d" * (columns + 2)
    return [ring] + ["d" + "".join(row) + "d" for row in grid] + [ring]

def resistor_order(rp, rc):
    """Strips of RP (p) and RC (c) about one centroid, a dummy (d) at each end."""
    if rp % 2 and rc % 2:
        raise ValueError("RP and RC both odd have no common centroid in one row")
    half = ["c"] * (rp // 2 + rc // 2)
    for i in range(rp // 2):
        half[int((i + 0.5) * len(half) / (rp // 2))] = "p"
    middle = "p" if rp % 2 else "c" if rc % 2 else ""
    return "d" + "".join(half) + middle + "".join(reversed(half)) + "d"

PTAT_ARRAY  = ["ddddd", "d222d", "d212d", "d222d", "ddddd"]
DAC_ARRAY   = dac_array()
RP_SEGMENTS = 5
RC_SEGMENTS = 26
RES_ORDER   = resistor_order(RP_SEGMENTS, RC_SEGMENTS)

#------------------------------------------------------------------------------
# Unit legends, a letter to the devices of one cell
#------------------------------------------------------------------------------

PTAT = {"d": [nmos(4, 8, "vss", "vss", "vss", True)],
        "1": [nmos(4, 8, "n1s", "vn1", "vss", True)],        # XM1
        "2": [nmos(4, 8, "n2s", "vn1", "r2", True)]}         # XM2_0..7

NCASCODE = {"d": [nmos(4, 2, "vss", "vss", "vss", True)],
            "a": [nmos(4, 2, "vn1", "vcn", "n1s", True)],    # XMC1
            "b": [nmos(4, 2, "vpp", "vcn", "n2s", True)]}    # XMC2 in halves

NPLAIN = {"p": [nmos(0.42, 1, "r2", "kick", "vss")],          # XMKP
          "c": [nmos(0.42, 1, "va", "kick", "vss")],          # XMKC
          "b": [nmos(0.42, 8, "vcn", "vcn", "vss")]}          # XMB2

# CTAT loop, sum copies and cascode bias
CTAT = {"d": [nmos(4, 8, "vss", "vss", "vss")],
        "m": [nmos(4, 8, "n3s", "va", "vss")],               # XM3_0, XM3_1
        "s": [nmos(4, 8, "scs", "va", "vss")]}               # XMSC_0
CTAT_ROW = "dmsmd"

PTAT_COPY = {"d": [nmos(0.5, 11.8, "vss", "vss", "vss", True)],
             "a": [nmos(0.5, 11.8, "sps", "vn1", "spm", True)],   # XMSPA in halves
             "b": [nmos(0.5, 11.8, "spm", "vn1", "vss", True)]}   # XMSPB in halves
PTAT_COPY_ROW = "dabbad"

NSUM = {"3": [nmos(4, 2, "vctat", "vcn", "n3s", True)],      # XMC3 in halves
        "c": [nmos(4, 2, "vps", "vcn", "scs", True)],        # XMSCC
        "p": [nmos(1, 2, "vps", "vcn", "sps", True)],        # XMSPC
        "b": [nmos(2, 8, "vcp", "vn1", "vss", True)],        # XMB3
        "4": [nmos(2, 8, "vpc", "vctat", "va", True)]}       # XM4
NSUM_ROW = "33cpb4"

# DAC and sum diode units, each with its own cascode
def dac_unit(drain, cascode_drain):
    return [pmos(2, 8, drain, "vps", "vdd"), pmos(0.5, 2, cascode_drain, "vcp", drain)]

DAC = {"d": [pmos(2, 8, "vdd", "vdd", "vdd"), pmos(0.5, 2, "vdd", "vdd", "vdd")],
       "s": dac_unit("psc", "vps"),                          # XMSD, XMSDC
       "f": dac_unit("gf", "itrim"),                         # XMF, XMFC
       **{str(k): dac_unit(f"g{k}", f"h{k}") for k in range(5)}}

SWITCH = {str(k): [nmos(0.42, 0.5, f"h{k}", f"trim{k}", "itrim"),
                   nmos(0.42, 0.5, f"h{k}", f"trimb{k}", "vss"),
                   nmos(0.42, 0.5, f"trimb{k}", f"trim{k}", "vss")] for k in range(5)}
INVERTER = {str(k): [pmos(0.42, 0.5, f"trimb{k}", f"trim{k}", "vdd")] for k in range(5)}

# PMOS mirrors and cascodes, each device in halves
def pmos_pair(w, l, a, b, gate, source_a="vdd", source_b="vdd"):
    return {"d": [pmos(w, l, "vdd", "vdd", "vdd")],
            "a": [pmos(w, l, a, gate, source_a)], "b": [pmos(w, l, b, gate, source_b)]}

MIRROR_PTAT  = pmos_pair(2, 16, "p1s", "p2s", "vpp")                 # XMP1, XMP2
MIRROR_CTAT  = pmos_pair(2, 16, "p3s", "p4s", "vpc")                 # XMP3, XMP4
CASCODE_PTAT = pmos_pair(2, 2, "vn1", "vpp", "vcp", "p1s", "p2s")    # XMPC1, XMPC2
CASCODE_CTAT = pmos_pair(2, 2, "vctat", "vpc", "vcp", "p3s", "p4s")  # XMPC3, XMPC4
PAIR_ROW     = "dabbad"

PBIAS = {"1": [pmos(2, 16, "vcn", "vpp", "vdd")],             # XMB1
         "a": [pmos(0.5, 20, "vcp", "vcp", "mb4")],          # XMB4A
         "b": [pmos(0.5, 20, "mb4", "vcp", "vdd")]}          # XMB4B

#------------------------------------------------------------------------------
# Floor plan
#------------------------------------------------------------------------------

def core_rows(dac=DAC_ARRAY):
    """Rows bottom to top: a pitch group and (array, legend, pattern) segments."""
    return [
        ("ptat", [("ptat", PTAT, PTAT_ARRAY[0]), (None, NPLAIN, "pcb")]),
        ("ptat", [("ptat", PTAT, PTAT_ARRAY[1]), (None, NCASCODE, "dbabd")]),
        ("ptat", [("ptat", PTAT, PTAT_ARRAY[2]), ("ctat", CTAT, CTAT_ROW)]),
        ("ptat", [("ptat", PTAT, PTAT_ARRAY[3]), (None, NSUM, NSUM_ROW)]),
        ("ptat", [("ptat", PTAT, PTAT_ARRAY[4]), ("ptat_copy", PTAT_COPY, PTAT_COPY_ROW)]),
        (None,   [(None, SWITCH, "01234"), (None, INVERTER, "01234")]),
        *[("dac", [("dac", DAC, row)]) for row in dac],
        (None,   [("mirror_ptat", MIRROR_PTAT, PAIR_ROW), ("mirror_ctat", MIRROR_CTAT, PAIR_ROW)]),
        (None,   [("cascode_ptat", CASCODE_PTAT, PAIR_ROW), ("cascode_ctat", CASCODE_CTAT, PAIR_ROW),
                  (None, PBIAS, "1ab")]),
    ]

# Decaps: top plate, bottom plate, side, row they start on, array they sit over
MIMS = [
    ("vn1",   "vss", 15, 0,  "ptat"),
    ("vctat", "vss", 10, 2,  "ctat"),
    ("vctat", "va",  5,  3,  "ctat"),
    ("vps",   "vdd", 20, 8,  "dac"),
    ("vpc",   "vdd", 20, 11, "mirror_ctat"),
    ("vpp",   "vdd", 20, 14, "mirror_ptat"),
]

def width(mos):
    return mos.l + 2 * SD

def place_row(segments):
    """Devices of one row from x = 0: [(mos, x)], [(kind, lvt, x0, x1)], [(array, letter, x)]."""
    devices, taps, units, x = [], [], [], 0.0
    for array, legend, pattern in segments:
        x += TAP_LEFT
        start = x
        for letter in pattern:
            left = x
            for mos in legend[letter]:
                devices.append((mos, x))
                x += width(mos) + DEVICE_GAP
            units.append((array, letter, (left + x - DEVICE_GAP) / 2))
        first = legend[pattern[0]][0]
        taps.append((first.kind, first.lvt, start - TAP_LEFT, x - DEVICE_GAP))
        x += SEGMENT_GAP
    return devices, taps, units

def device_pins(mos, x, y):
    middle = y + mos.w / 2
    return [Pin(x + 0.165, middle, mos.s), Pin(x + width(mos) - 0.165, middle, mos.d),
            Pin(x + SD + mos.l / 2, y + mos.w + HEAD, mos.g, 0.13)]

def strip_nets(order):
    """(bottom, top) net of each strip: RP and RC each in series, dummies on vss."""
    ends = [("vss", "vss")] * len(order)
    for letter, first, prefix in (("p", "r2", "rp"), ("c", "va", "rc")):
        slots = [i for i, s in enumerate(order) if s == letter]
        low = first
        for k, i in enumerate(slots):
            high = "vss" if k == len(slots) - 1 else f"{prefix}{k + 1}"
            ends[i] = (low, high) if k % 2 == 0 else (high, low)
            low = high
    return ends

def trunk_rank(net):
    """Spine order, which every channel keeps: the switched DAC nodes, a vdd shield, then the rest."""
    switched = net[0] == "h" and net[1:].isdigit()
    return (0 if switched else 1 if net == "vdd" else 2, net)

def pack(spans):
    """Left-edge track assignment of {net: (x0, x1)}: {net: track}, quiet nets with empty neighbours."""
    used, track = {}, {}

    def clear(i, x0, x1, quiet):
        near = (i - 1, i, i + 1)
        return i >= 0 and not any(a <= x1 + TRACK_PITCH and x0 <= b + TRACK_PITCH and (j == i or quiet or q)
                                  for j in near for a, b, q in used.get(j, []))

    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        quiet = net in QUIET
        i = next(i for i in range(len(spans) * 3) if clear(i, x0, x1, quiet))
        used.setdefault(i, []).append((x0, x1, quiet))
        track[net] = i
    return track

def track_y(channel, index):
    return channel.y + channel.direction * (0.45 + index * TRACK_PITCH)

def floorplan(rows=None, order=RES_ORDER):
    """Every device, strip, track and decap in place, without drawing."""
    rows = [(group, *place_row(segments)) for group, segments in rows or core_rows()]
    strips = [(i * STRIP_PITCH, nets) for i, nets in enumerate(strip_nets(order))]
    spine = strips[-1][0] + 4.0

    # Pins of each channel, rows still at y = 0
    pins = {"bottom": [Pin(x, 1.0, nets[0]) for x, nets in strips],
            "top": [Pin(x, STRIP_TOP - 1.0, nets[1]) for x, nets in strips]}
    for i, (_, devices, taps, _) in enumerate(rows):
        pins[i] = [pin for mos, x in devices for pin in device_pins(mos, x, DEVICE_BASE)]
        pins[i] += [Pin(x0 + TAP_UNIT / 2, TAP_BOTTOM + TAP_HEIGHT / 2, "vss" if kind == "n" else "vdd")
                    for kind, _, x0, _ in taps]

    # One met3 trunk in the spine for each port and each net of more than one channel
    channels_of = {}
    for name, listed in pins.items():
        for pin in listed:
            channels_of.setdefault(pin.net, set()).add(name)
    shared = {net for net, names in channels_of.items() if len(names) > 1}
    trunks = {net: spine + 1.0 + i * TRUNK_PITCH for i, net in enumerate(sorted(set(PORTS) | shared, key=trunk_rank))}
    left = spine + 4.0 + len(trunks) * TRUNK_PITCH
    for i in range(len(rows)):
        pins[i] = [pin._replace(x=pin.x + left) for pin in pins[i]]

    # Tracks, the same count in every row of a pitch group
    assigned = {}
    for name, listed in pins.items():
        spans = {}
        for pin in listed:
            x0, x1 = spans.get(pin.net, (pin.x, pin.x))
            spans[pin.net] = (min(x0, pin.x), max(x1, pin.x))
        spans = {net: (min(x0, trunks.get(net, x0)) - 0.3, max(x1, trunks.get(net, x1)) + 0.3)
                 for net, (x0, x1) in spans.items()}
        assigned[name] = (pack(spans), spans)
    count = {}
    for i, (group, *_) in enumerate(rows):
        count[group or i] = max(count.get(group or i, 0), max(assigned[i][0].values()) + 1)

    # Rows in y
    y, devices, segments, units, channels, base_of = 0.0, [], [], [], [], []
    for i, (group, row_devices, taps, row_units) in enumerate(rows):
        height = max(mos.w for mos, _ in row_devices)
        base = y + DEVICE_BASE
        base_of.append(y)
        devices += [(mos, left + x, base) for mos, x in row_devices]
        segments += [Segment(kind, lvt, left + x0, left + x1, y, height) for kind, lvt, x0, x1 in taps]
        units += [Unit(array, letter, left + x, base + height / 2) for array, letter, x in row_units if array]
        channel_y = base + height + HEAD + 0.7
        channels.append(Channel([pin._replace(y=pin.y + y) for pin in pins[i]], channel_y, 1, *assigned[i]))
        y = channel_y + count[group or i] * TRACK_PITCH + 0.3
    channels.append(Channel(pins["bottom"], -0.3, -1, *assigned["bottom"]))
    channels.append(Channel(pins["top"], max(STRIP_TOP, y) + 0.3, 1, *assigned["top"]))

    # Decaps in bands of y of their own, since their straps run to the spine on met4
    mims = []
    for top, bottom, side, row, array in MIMS:
        xs = [unit.x for unit in units if unit.array == array]
        mims.append((top, bottom, side, (min(xs) + max(xs) - side) / 2, base_of[row] + 2.5))
    bands = sorted((y0 - 2.0, y0 + side + 0.2) for _, _, side, _, y0 in mims)
    if any(above[0] < below[1] + 1.2 for below, above in zip(bands, bands[1:])):
        raise ValueError("two decaps share a band of y")
    return Plan(devices, segments, channels, trunks, strips, mims, units)

#------------------------------------------------------------------------------
# Drawing
#------------------------------------------------------------------------------

def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    snap = lambda value: round(value / GRID) * GRID
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=number, datatype=datatype))

def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

def spread(low, high, pitch, size):
    """Centres of cuts of a size at a pitch that fit between low and high."""
    n = max(1, int((high - low - size) / pitch + 1e-9) + 1)
    first = (low + high) / 2 - (n - 1) * pitch / 2
    return [first + i * pitch for i in range(n)]

def draw_mos(cell, mos, x=0.0, y=0.0):
    right, top = x + width(mos), y + mos.w
    box(cell, "diff", x, y, right, top)
    box(cell, "poly", x + SD, y - 0.15, x + SD + mos.l, top + HEAD + 0.165)

    # Source and drain columns
    rows = spread(y + 0.08, top - 0.08, 0.36, 0.17)
    for xc in (x + 0.165, right - 0.165):
        for yc in rows:
            cut(cell, "licon", xc, yc, 0.17)
            cut(cell, "mcon", xc, yc, 0.17)
        box(cell, "li", xc - 0.085, rows[0] - 0.165, xc + 0.085, rows[-1] + 0.165)
        box(cell, "met1", xc - 0.145, rows[0] - 0.145, xc + 0.145, rows[-1] + 0.145)

    # Gate head, up to three contacts
    xg = x + SD + mos.l / 2
    n = min(3, int((mos.l - 0.33) / 0.36 + 1e-9) + 1)
    heads = [xg + (i - (n - 1) / 2) * 0.36 for i in range(n)]
    for xc in heads:
        cut(cell, "licon", xc, top + HEAD, 0.17)
    box(cell, "li", heads[0] - 0.165, top + HEAD - 0.085, heads[-1] + 0.165, top + HEAD + 0.085)
    box(cell, "npc", heads[0] - 0.185, top + HEAD - 0.185, heads[-1] + 0.185, top + HEAD + 0.185)
    cut(cell, "mcon", xg, top + HEAD, 0.17)

def draw_tap(cell, kind):
    box(cell, "tap", 0, 0, TAP_UNIT, TAP_HEIGHT)
    cut(cell, "licon", TAP_UNIT / 2, TAP_HEIGHT / 2, 0.17)
    box(cell, "li", 0, TAP_HEIGHT / 2 - 0.085, TAP_UNIT, TAP_HEIGHT / 2 + 0.085)

def draw_segment(cell, segment, tap):
    """Tap strip, implants, threshold and well of one segment."""
    kind, lvt, x0, x1, y, height = segment
    bottom, units = y + TAP_BOTTOM, int((x1 - x0) / TAP_UNIT)
    cell.add(gdstk.Reference(tap, (x0, bottom), columns=units, rows=1, spacing=(TAP_UNIT, 0)))
    cut(cell, "mcon", x0 + TAP_UNIT / 2, bottom + TAP_HEIGHT / 2, 0.17)
    box(cell, "psdm" if kind == "n" else "nsdm", x0 - 0.125, bottom - 0.125, x0 + units * TAP_UNIT + 0.125,
        bottom + TAP_HEIGHT + 0.125)

    left, base = x0 + TAP_LEFT, y + DEVICE_BASE
    box(cell, "nsdm" if kind == "n" else "psdm", left - 0.125, base - 0.125, x1 + 0.125, base + height + 0.125)
    if lvt:
        box(cell, "lvtn", left - 0.18, base - 0.18, x1 + 0.18, base + height + 0.18)
    if kind == "p":
        box(cell, "nwell", x0 - 0.3, y, x1 + 0.3, base + height + 0.3)

STRIP_ENDS = (0, STRIP_TOP - STRIP_END - 0.08)

def draw_strip(cell):
    box(cell, "poly", -0.175, 0, 0.175, STRIP_TOP)
    box(cell, "polyres", -0.175, STRIP_END, 0.175, STRIP_TOP - STRIP_END)
    for y0 in STRIP_ENDS:
        box(cell, "licon", -0.095, y0 + 0.08, 0.095, y0 + STRIP_END)
        box(cell, "li", -0.175, y0, 0.175, y0 + STRIP_END + 0.08)
        box(cell, "met1", -0.145, y0 + 0.03, 0.145, y0 + STRIP_END + 0.05)

def draw_strip_contact(cell):
    for yc in spread(0.08, STRIP_END, 0.36, 0.17):
        cut(cell, "mcon", 0, yc, 0.17)

def draw_strips(cell, strips, strip, contact):
    for i, (x, _) in enumerate(strips):
        cell.add(gdstk.Reference(strip, (x, 0)))
        for y0 in STRIP_ENDS:
            cell.add(gdstk.Reference(contact, (x, y0)))
    x0, x1 = strips[0][0], strips[-1][0]
    box(cell, "psdm", x0 - 0.285, -0.11, x1 + 0.285, STRIP_TOP + 0.11)
    box(cell, "npc", x0 - 0.27, -0.095, x1 + 0.27, STRIP_TOP + 0.095)
    box(cell, "urpm", x0 - 0.635, -0.2, x1 + 0.635, STRIP_TOP + 0.2)

def draw_mim(cell, side):
    """MIM with its bottom plate brought out below, both terminals on met4."""
    box(cell, "capm", 0, 0, side, side)
    box(cell, "met3", -0.2, -2.0, side + 0.2, side + 0.2)
    box(cell, "met4", 0.2, 0.2, side - 0.2, side - 0.2)
    box(cell, "met4", -0.2, -1.6, side, -1.0)
    for xc in spread(0.5, side - 0.5, 2.0, 0.2):
        for yc in spread(0.5, side - 0.5, 2.0, 0.2):
            cut(cell, "via3", xc, yc, 0.2)
        cut(cell, "via3", xc, -1.3, 0.2)

def draw_straps(cell, top_net, bottom_net, side, x, y, trunks, reach):
    """Straps on met4 from both plates to the spine."""
    for net, ys in ((top_net, y + side / 2), (bottom_net, y - 1.3)):
        box(cell, "met4", trunks[net] - 0.3, ys - 0.3, x + 0.5, ys + 0.3)
        cut(cell, "via3", trunks[net], ys, 0.2)
        reach.setdefault(net, []).append(ys)

def unit_cell(library, cells, name, draw, *args):
    """The one cell of a unit, drawn when first asked for."""
    if name not in cells:
        cells[name] = library.new_cell(name)
        draw(cells[name], *args)
    return cells[name]

def build(plan):
    library = gdstk.Library("nanobias", unit=1e-6, precision=5e-9)
    cell = library.new_cell("nanobias_core")
    cells = {}
    for mos, x, y in plan.devices:
        name = f"{mos.kind}fet{'_lvt' if mos.lvt else ''}_w{mos.w:g}_l{mos.l:g}".replace(".", "p")
        cell.add(gdstk.Reference(unit_cell(library, cells, name, draw_mos, mos), (x, y)))
    for segment in plan.segments:
        draw_segment(cell, segment, unit_cell(library, cells, f"{segment.kind}tap", draw_tap, segment.kind))
    draw_strips(cell, plan.strips, unit_cell(library, cells, "xhrpoly_strip", draw_strip),
                unit_cell(library, cells, "xhrpoly_contact", draw_strip_contact))

    # Stubs on met1, tracks on met2, vias to the spine
    reach = {}
    for channel in plan.channels:
        for net, index in channel.tracks.items():
            y = track_y(channel, index)
            box(cell, "met2", channel.spans[net][0], y - 0.15, channel.spans[net][1], y + 0.15)
            if net in plan.trunks:
                cut(cell, "via2", plan.trunks[net], y, 0.2)
                reach.setdefault(net, []).append(y)
        for pin in channel.pins:
            y = track_y(channel, channel.tracks[pin.net])
            low, high = sorted((pin.y - channel.direction * 0.145, y + channel.direction * 0.16))
            box(cell, "met1", pin.x - pin.half, low, pin.x + pin.half, high)
            cut(cell, "via1", pin.x, y, 0.15)

    for top_net, bottom_net, side, x, y in plan.mims:
        cell.add(gdstk.Reference(unit_cell(library, cells, f"mim_{side}", draw_mim, side), (x, y)))
        draw_straps(cell, top_net, bottom_net, side, x, y, plan.trunks, reach)

    # Trunks, ports labelled at their top end
    for net, x in plan.trunks.items():
        if net not in reach:
            raise ValueError(f"net {net} reaches no track")
        low, high = min(reach[net]) - 0.4, max(reach[net]) + 0.4
        if net in PORTS:
            high += 1.0
            box(cell, "pin3", x - 0.2, high - 0.8, x + 0.2, high)
            cell.add(gdstk.Label(net, (x, high - 0.4), layer=LAYER["pin3"][0], texttype=LAYER["pin3"][1]))
        box(cell, "met3", x - 0.2, low, x + 0.2, high)
    return library

def main():
    if len(sys.argv) != 2:
        sys.exit("usage: nanobias_core.py OUT.gds")
    Path(sys.argv[1]).parent.mkdir(parents=True, exist_ok=True)
    build(floorplan()).write_gds(sys.argv[1])

if __name__ == "__main__":
    main()
