#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sustz_core.py    hand-placed layout of the transimpedance core
# ------------------------------------------------------------------------------
# Units are um. Every coordinate is snapped to the 5 nm grid.

import math
import sys

import gdstk

# ---- Device table -------------------------------------------------------------
# Sizes and connections follow circuits/sustz_core.sp, whose nf is the finger
# count drawn here. A MOS entry is w and l of one unit, the unit count, the
# finger width and the drain, gate and source nets. In an island given as a
# list, each unit pair of fingers is drawn around its own centre strip, so the
# fingers of a device (w * units / finger) must come out even. An island given
# as a tuple is written out strip by strip, for odd finger counts and for
# devices that share no strip net with a neighbour.

MOS = {
    #           w     l     units  finger  drain    gate     source
    "xmf":    (40,   2,    1,     5,      "VDD",   "IN",    "A"),
    "xmg":    (40,   2,    1,     5,      "B",     "A",     "VSS"),
    "xml":    (25,   0.2,  1,     5,      "B",     "G",     "Y"),
    "xmd":    (10,   0.2,  1,     5,      "G",     "G",     "Y"),
    "xm3":    (10,   0.2,  1,     5,      "VSS",   "B",     "Y"),
    "xms":    (60,   0.2,  1,     6,      "VSS",   "B",     "OUT"),
    "xm4":    (4,    2,    8,     2,      "Y",     "VBP",   "VDD"),
    "xmss":   (4,    2,    6,     2,      "OUT",   "VBP",   "VDD"),
    "xmpr":   (4,    2,    2,     2,      "VBNN",  "VBPR",  "VDD"),
    "xmpb":   (2,    2,    1,     2,      "IBIAS", "IBIAS", "VDD"),
    "xmpn":   (2,    2,    1,     2,      "VBND",  "VBP",   "VDD"),
    "xmk1":   (4,    20,   1,     4,      "G",     "VBN",   "KS1"),
    "xmk2":   (4,    20,   1,     4,      "G",     "VBN",   "KS2"),
    "xmnb1":  (4,    20,   1,     4,      "VBND",  "VBND",  "VBNM"),
    "xmnb2":  (4,    20,   1,     4,      "VBNM",  "VBND",  "NS1"),
    "xmnr1":  (4,    20,   1,     4,      "VBNN",  "VBNN",  "NR1"),
    "xmnr2":  (4,    20,   1,     4,      "VBNN",  "VBNN",  "NR2"),
    "xmdn":   (4,    20,   1,     4,      "DEAD",  "VBND",  "DS"),
    "xmkp1":  (0.42, 16,   1,     0.42,   "VBP",   "DEAD",  "KPM"),
    "xmkp2":  (0.42, 16,   1,     0.42,   "KPM",   "DEAD",  "VSS"),
    "xmkq":   (0.42, 4,    1,     0.42,   "KPM",   "T",     "VSS"),
    "xmkk":   (0.42, 8,    1,     0.42,   "KP",    "KP",    "VSS"),
    "xmks":   (0.42, 8,    1,     0.42,   "KP",    "VBND",  "VSS"),
    "xmkx":   (0.42, 0.5,  1,     0.42,   "T",     "KP",    "VSS"),
    "xmke":   (1,    0.5,  1,     1,      "VBP",   "KP",    "VSS"),
    "xmkt":   (0.42, 4,    1,     0.42,   "KP",    "T",     "VSS"),
    "xmtd":   (0.42, 4,    1,     0.42,   "T",     "DEAD",  "VSS"),
    "xmtc":   (0.5,  8,    1,     0.5,    "T",     "VBP",   "VDD"),
    "xmtip":  (2,    0.5,  1,     2,      "FAST",  "T",     "VDD"),
    "xmtin":  (0.42, 1,    1,     0.42,   "FAST",  "T",     "VSS"),
    "xmrp":   (0.42, 4,    1,     0.42,   "READY", "FAST",  "VDD"),
    "xmrn":   (0.42, 1,    1,     0.42,   "READY", "FAST",  "VSS"),
    "xmby":   (0.42, 0.5,  1,     0.42,   "VBND",  "FAST",  "VBN"),
    "xmbp":   (0.42, 0.5,  1,     0.42,   "IBIAS", "FAST",  "VBP"),
    "xmjn":   (0.42, 0.5,  1,     0.42,   "VBNN",  "FAST",  "VBND"),
    "xmjg":   (0.42, 0.5,  1,     0.42,   "VBP",   "FAST",  "VBPR"),
    "xmju":   (0.42, 4,    1,     0.42,   "VBPR",  "FAST",  "VDD"),
    "xmtl":   (0.42, 0.5,  1,     0.42,   "T",     "LOW",   "VSS"),
    "xmrl":   (1,    0.5,  1,     1,      "READY", "LOW",   "VSS"),
    "xmdp1":  (0.42, 10,   1,     0.42,   "DEAD",  "VBND",  "DP1"),
    "xmdp2":  (0.42, 10,   1,     0.42,   "DP1",   "VBND",  "DP2"),
    "xmdp3":  (0.42, 10,   1,     0.42,   "DP2",   "VBND",  "DP3"),
    "xmdp4":  (0.42, 10,   1,     0.42,   "DP3",   "VBND",  "VDD"),
    "xmsf":   (0.42, 4,    1,     0.42,   "SD",    "VBP",   "VDD"),
    "xmsr1":  (0.42, 16,   1,     0.42,   "SD",    "SD",    "SM"),
    "xmsr1b": (0.42, 8,    1,     0.42,   "SM",    "SD",    "SE"),
    "xmsr2":  (0.42, 4,    1,     0.42,   "SE",    "SE",    "VSS"),
    "xmsm":   (0.42, 4,    1,     0.42,   "LOW",   "SE",    "VSS"),
    "xmsq1":  (0.42, 4.5,  1,     0.42,   "LOW",   "VBP",   "SQ1"),
    "xmsq2":  (0.42, 4.5,  1,     0.42,   "SQ1",   "VBP",   "VDD"),
}

# Resistors are cut into an even number of equal straight segments of at most
# SEGMENT long, so both ends of each come out at the bottom of the bank. Each
# filter resistor is 50 segments of 43 um, as wide as its MIM above it.
RES = {
    #          w      l      ends
    "xrbp":  (0.35,  2150,  "IBIAS", "VBP"),
    "xrbn":  (0.35,  2150,  "VBND", "VBN"),
    "xrn":   (0.35,  148,   "NS1",  "VSS"),
    "xrr1":  (0.35,  80,    "NR1",  "VSS"),
    "xrr2":  (0.35,  80,    "NR2",  "VSS"),
    "xrd":   (0.35,  80,    "DS",   "VSS"),
    "xrk1":  (0.35,  80,    "KS1",  "VSS"),
    "xrk2":  (0.35,  80,    "KS2",  "VSS"),
    "xr1":   (0.35,  550,   "A",    "VSS"),
    "xrf":   (0.69,  425,   "OUT",  "FB"),
    "xrc":   (0.35,  160,   "B",    "C"),
}
SEGMENT = 43

# MIM capacitors, left to right over the resistors. The top plate comes first.
# Each filter MIM lies over its own resistor's segments.
CAP = {
    #         w    l    top     bottom  over
    "xcbp": (43,  43,  "VBP",  "VDD",  "xrbp"),
    "xcbn": (43,  43,  "VBN",  "VSS",  "xrbn"),
    "xcc":  (20,  20,  "C",    "VSS",  None),
    "xct":  (10,  19,  "T",    "VSS",  None),
    "xckp": (7,   7,   "FAST", "KP",   None),
    "xcf":  (8,   8,   "OUT",  "FB",   None),
    "xcsd": (5,   20,  "SD",   "VDD",  None),
    "xcdd": (7,   7,   "DEAD", "VDD",  None),
}

# ---- Placement ----------------------------------------------------------------
# MOS rows from bottom to top: name, place, kind, body net and islands. A row
# is placed in the column right of the channel or above the passives, where it
# ends at the channel. An island is one diffusion, with a shorted dummy at each
# end. The input row is closed by a guard ring. The two sink rows lie on the
# load row, so that G stays short. Each sink and VBN diode unit has a
# degeneration resistor of its own, so no two of them share a strip. The units
# lie as islands in two rows, the diode units on a diagonal and the sink units
# on the other, which also halves the width of the column. The replica leg's
# diode lies above them, and the bias detector's long PMOS chain at the foot
# of the column, where no row above the passives needs the channel. The mirror
# units of VBP lie in one common-centroid island, with the one-finger VBP diode
# and VBN leg beside it, because a single finger cannot pair around a strip.
# The replica leg has an island of its own, because its gates switch.

ROWS = [
    ("chain",  "column", "p", "VDD", [("DEAD", "xmdp1", "DP1", "xmdp2", "DP2", "xmdp3", "DP3", "xmdp4", "VDD")]),
    ("input",  "column", "n", "VSS", [["xmf"]]),
    ("gain",   "column", "n", "VSS", [["xmg"]]),
    ("shift",  "column", "p", "OUT", [["xms"]]),
    ("load",   "column", "p", "Y",   [("Y", "xml", "B", "xml", "Y", "xmd", "G", "xmd", "Y",
                                       "xml", "B", "xml", "Y", "xm3", "VSS", "xm3", "Y", "xml", "B")]),
    ("sink",   "column", "n", "VSS", [("VBND", "xmnb1", "VBNM"), ("KS1", "xmk1", "G")]),
    ("sink2",  "column", "n", "VSS", [("G", "xmk2", "KS2"), ("VBNM", "xmnb2", "NS1")]),
    ("replica", "column", "n", "VSS", [("NR1", "xmnr1", "VBNN", "xmnr2", "NR2")]),
    ("timer",  "above",  "n", "VSS", [("VBP", "xmkp1", "KPM", "xmkp2", "VSS", "xmkk", "KP", "xmkt", "VSS", "xmtd", "T",
                                       "xmkx", "VSS", "xmks", "KP"),
                                      ("VBP", "xmke", "VSS"), ("IBIAS", "xmbp", "VBP", "xmjg", "VBPR"),
                                      ("VBN", "xmby", "VBND", "xmjn", "VBNN"),
                                      ("DS", "xmdn", "DEAD"), ("FAST", "xmtin", "VSS", "xmrn", "READY"),
                                      ("SD", "xmsr1", "SM", "xmsr1b", "SE"),
                                      ("SE", "xmsr2", "VSS", "xmsm", "LOW"), ("T", "xmtl", "VSS", "xmkq", "KPM"),
                                      ("VSS", "xmrl", "READY")]),
    ("source", "above",  "p", "VDD", [["xm4", "xmss"], ["xmpr"], ("IBIAS", "xmpb", "VDD", "xmpn", "VBND"),
                                      ("FAST", "xmtip", "VDD"), ("VDD", "xmrp", "READY"), ("T", "xmtc", "VDD"),
                                      ("VBPR", "xmju", "VDD"),
                                      ("SD", "xmsf", "VDD"), ("LOW", "xmsq1", "SQ1", "xmsq2", "VDD")]),
]
GUARDED = {"input"}

# Low-Vt devices, each an island of its own under lvtn.
LOW_VT = {"xmrl"}

# Vertical spines in the channel between the passives and the MOS rows, left
# to right, and the tracks under the passives, bottom up. Every net with more
# than one track needs a spine, and an empty name leaves a slot free. B lies
# only near nets that follow it, one slot away, because its coupling to A acts
# as a Miller capacitance of MG and its capacitance to the rails adds peaking.
# The first band track lies next to the outer guard ring, which closes a ring
# of its own around it. The timer row lies beside the top of the column, so the
# nets of the timer row alone come first and those of the column alone last.
# Their tracks then never run past each other, and only the tracks of the
# nets that both use need the lift of the floor plan.

SPINES = ["VBPR", "FAST", "KP", "READY", "T", "LOW", "DS", "IBIAS", "VBP",
          "DEAD", "SD", "SE", "VSS", "VBND", "VBNN", "VBN", "VDD", "Y",
          "NR1", "NR2", "VBNM", "NS1", "KS1", "KS2", "A", "G", "", "B", "", "OUT"]
BAND = ["FB", "VSS", "FAST", "KP", "T", "NR1", "NR2", "DS", "NS1", "KS1", "KS2", "A", "IBIAS", "VBP", "VBND",
        "VBN", "VDD", "C", "B", "OUT"]

# Nets whose tracks lie next to the diffusion of each row, away from the rails.
NEAR = ["B"]

# Bias nets take the tracks next to NEAR, so the switching nets of the timer
# lie outermost. A FAST track beside VBND coupled its falling edge into CBN
# while the bypass switch was still closing, and OUT stepped by 2 to 3 mV.
QUIET = ["VBND", "VBN", "VBNN", "VBP", "IBIAS"]

# The replica's gate line swings by a volt when the bypass ends, so its tracks
# lie outermost, away from IBIAS, whose small node carries the step into the
# bias.
OUTER = ["VBPR"]

PORTS = ["VDD", "VSS", "IN", "FB", "OUT", "IBIAS", "READY"]

# Inner nets labelled as well. The two sink units are alike, and so are the two
# VBN diode units, so without a label the extraction cannot tell their sources
# apart and leaves them unnamed.
NAMED = ["KS1", "KS2", "VBNM", "NS1"]

# ---- Layers -------------------------------------------------------------------

NWELL = (64, 20)
LVTN  = (125, 44)
DIFF  = (65, 20)
TAP   = (65, 44)
POLY  = (66, 20)
RBODY = (66, 13)
LICON = (66, 44)
LI    = (67, 20)
MCON  = (67, 44)
MET1  = (68, 20)
VIA1  = (68, 44)
MET2  = (69, 20)
VIA2  = (69, 44)
MET3  = (70, 20)
VIA3  = (70, 44)
MET4  = (71, 20)
CAPM  = (89, 44)
RPM   = (86, 20)
NSDM  = (93, 44)
PSDM  = (94, 20)
NPC   = (95, 20)
TEXT  = {LI: 5, MET1: 5, MET2: 5, MET3: 5, MET4: 5}

# ---- Rules and pitches --------------------------------------------------------

STRIP = 0.29           # source and drain strip between gates
CONTACT = 0.17         # licon and mcon
TRACK = 0.3            # met2 track width
PITCH = 0.8            # met2 track pitch
SPINE = 0.4            # met3 spine width
TAP_GAP = 0.4          # diff to tap
WELL_MARGIN = 0.2      # n-well around pdiff and n-tap
IMPLANT = 0.125        # select implant around diff and tap
RES_GAP = 0.5          # poly between resistor segments
HEAD = 2.1             # resistor poly past its body
SLOT = 2.0             # licon slot in each head
PLATE = 0.2            # met3 around capm
ROW_GAP = 1.6          # between the tracks of adjacent rows
LATCHUP = 14.0         # farthest diffusion from an end tap
DUMMY = 1.0            # longest dummy gate
LVT_MARGIN = 0.18      # lvtn around the diffusion of a low-Vt island

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


# ---- Drawing helpers ----------------------------------------------------------

cell = gdstk.Cell("sustz_core")


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT[layer]))


def column(y0, y1, pitch):
    """Centres of contacts of one pitch that fit in [y0, y1]."""
    count = max(1, int((y1 - y0 - CONTACT) / pitch + 1e-9) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    return [start + i * pitch for i in range(count)]


def via1(x, y):
    square(VIA1, x, y, 0.15)


def via2(x, y):
    square(VIA2, x, y, 0.2)


def via3(x, y):
    square(VIA3, x, y, 0.2)


def contacted_strip(x, y0, y1, metal=True):
    """licon and li along a vertical strip of diff or tap at x, and two mcons
    at its foot unless the strip takes no metal. Metal stays off the rest of
    the strip to keep the coupling between drains and gates low."""
    for y in column(y0 + 0.12, y1 - 0.12, 0.34):
        square(LICON, x, y, CONTACT)
    box(LI, x - 0.085, y0 + 0.04, x + 0.085, y1 - 0.04)
    mcons = column(y0 + 0.12, y1 - 0.12, 0.36)[:2]
    for y in mcons if metal else []:
        square(MCON, x, y, CONTACT)
    return mcons


# ---- Tracks and spines --------------------------------------------------------
# A track is a horizontal met2 line of one net. Every track of a net with a
# spine is stretched to that spine and dropped onto it with a via2.

tracks = []


def add_track(net, y, x0, x1):
    tracks.append([net, snap(y), min(x0, x1), max(x0, x1)])


def stub(x, y_from, y_track):
    """met1 from a contact column down or up to a track, with its via1."""
    if y_track < y_from:
        box(MET1, x - 0.13, y_track - 0.16, x + 0.13, y_from)
    else:
        box(MET1, x - 0.13, y_from, x + 0.13, y_track + 0.16)
    via1(x, y_track)


# ---- MOS row ------------------------------------------------------------------

def unit_order(counts):
    """Common-centroid order of units: halves mirrored, odd units centred."""
    half, middle = [], []
    pools = {name: count // 2 for name, count in counts.items()}
    for name, count in counts.items():
        if count % 2:
            middle.append(name)
    while any(pools.values()):
        for name in sorted(pools, key=lambda n: -pools[n]):
            if pools[name]:
                half.append(name)
                pools[name] -= 1
    return half + middle + half[::-1]


def sequence_plan(sequence):
    """Plan of an island written out as strip, device, strip, ... Each end
    strip gets a shorted dummy on its own net, so an odd finger count or an
    interleave of devices with different drains can be drawn."""
    strips, names = list(sequence[::2]), list(sequence[1::2])
    fingers = {MOS[d][3] for d in names}
    if len(fingers) != 1:
        sys.exit(f"island {sequence}: devices differ in finger width")
    finger = fingers.pop()
    for left, device, right in zip(strips, names, strips[1:]):
        _, _, _, _, drain, _, source = MOS[device]
        if {left, right} != {drain, source}:
            sys.exit(f"island {sequence}: {device} lies between {left} and {right}")
    for device in set(names):
        width, _, units, _, *_ = MOS[device]
        if abs(width * units / finger - names.count(device)) > 1e-6:
            sys.exit(f"island {sequence}: {device} needs {width * units / finger:g} fingers")
    gates = [None] + [MOS[d][5] for d in names] + [None]
    strips = [strips[0]] + strips + [strips[-1]]
    lengths = [MOS[d][1] for d in names]
    lengths = [min(lengths[0], DUMMY)] + lengths + [min(lengths[-1], DUMMY)]
    return finger, lengths, strips, gates


def island_plan(devices):
    """Finger width, gate lengths, strip nets and gate nets of one island.
    A shorted dummy closes each end, except on a lone finger."""
    if isinstance(devices, tuple):
        return sequence_plan(devices)
    fingers = {MOS[d][3] for d in devices}
    lengths = {MOS[d][1] for d in devices}
    if len(fingers) != 1 or len(lengths) != 1:
        sys.exit(f"island {devices}: devices differ in l or finger width")
    finger, length = fingers.pop(), lengths.pop()
    first = MOS[devices[0]]
    width, _, units, _, drain, gate, source = first
    if len(devices) == 1 and abs(width * units - finger) < 1e-6:
        return finger, [length], [source, drain], [gate]

    shared = first[6] if all(first[6] in (MOS[d][4], MOS[d][6]) for d in devices) else first[4]
    pairs = {}
    for device in devices:
        width, _, units, _, drain, gate, source = MOS[device]
        if shared not in (drain, source):
            sys.exit(f"island {devices}: {device} does not touch {shared}")
        count = width * units / finger / 2
        if abs(count - round(count)) > 1e-6:
            sys.exit(f"{device}: w * units / finger must be even")
        pairs[device] = int(round(count))

    strips, gates = [shared, shared], [None]
    for device in unit_order(pairs):
        _, _, _, _, drain, gate, source = MOS[device]
        gates += [gate, gate]
        strips += [source if drain == shared else drain, shared]
    gates.append(None)
    strips.append(shared)
    dummy = min(length, DUMMY)
    lengths = [dummy] + [length] * (len(gates) - 2) + [dummy]
    return finger, lengths, strips, gates


def inner_nets():
    """Nets of a single strip inside a series stack, which the shared
    diffusion joins and no track needs to reach."""
    strips, gates = [], set()
    for *_, islands in ROWS:
        for devices in islands:
            _, _, island_strips, island_gates = island_plan(devices)
            strips += island_strips
            gates.update(island_gates)
    ends = {net for entry in list(RES.values()) + list(CAP.values()) for net in entry[2:4]}
    kept = gates | ends | set(PORTS) | set(NAMED)
    return {net for net in strips if strips.count(net) == 1 and net not in kept}


def row_width(islands):
    """Width of a row from the outer edge of one tap to the other."""
    width = 2 * (TAP_GAP + STRIP) + (len(islands) - 1) * 1.0
    for devices in islands:
        _, lengths, strips, _ = island_plan(devices)
        width += len(strips) * STRIP + sum(lengths)
    return width


def mos_row(name, kind, body, islands, x0, y_base):
    """Draws one row and returns its top and right edge. y_base is the
    bottom of its lowest track."""
    plans = [island_plan(devices) for devices in islands]
    below, above = [], []
    for _, _, strips, gates in plans:
        below += [net for net in strips if net not in INNER]
        above += [g for g in gates if g]
    below = list(dict.fromkeys(below + [body]))
    below.sort(key=lambda net: (net not in NEAR, net not in QUIET, net in OUTER))
    above = list(dict.fromkeys(above))
    above.sort(key=lambda net: (net not in NEAR, net not in QUIET, net in OUTER))

    y0 = y_base + (len(below) - 1) * PITCH + 1.08
    y_top = y0 + max(plan[0] for plan in plans)
    track_below = {net: y0 - 0.93 - i * PITCH for i, net in enumerate(below)}
    track_above = {net: y_top + 1.305 + i * PITCH for i, net in enumerate(above)}
    y_guard = max(track_above.values()) + 0.6
    implant, other = (NSDM, PSDM) if kind == "n" else (PSDM, NSDM)
    reach = {}

    x = x0
    for devices, (finger, lengths, strips, gates) in zip(islands, plans):
        y1 = y0 + finger
        xs = [x + STRIP / 2]
        for length in lengths:
            xs.append(xs[-1] + STRIP + length)
        x_end = xs[-1] + STRIP / 2
        y_licon = y1 + 0.235
        box(DIFF, x, y0, x_end, y1)
        box(implant, x - IMPLANT, y0 - IMPLANT, x_end + IMPLANT, y1 + IMPLANT)
        if set(devices) & LOW_VT:
            box(LVTN, x - LVT_MARGIN, y0 - LVT_MARGIN, x_end + LVT_MARGIN, y1 + LVT_MARGIN)

        # source and drain strips
        for xc, net in zip(xs, strips):
            mcons = contacted_strip(xc, y0, y1, metal=net not in INNER)
            if net in INNER:
                continue
            stub(xc, mcons[-1] + 0.145, track_below[net])
            reach.setdefault(("below", net), []).append(xc)

        # gates
        for i, (net, length) in enumerate(zip(gates, lengths)):
            xg = xs[i] + STRIP / 2 + length / 2
            head = max(length, 0.27)
            box(POLY, xg - length / 2, y0 - 0.13, xg + length / 2, y1 + 0.08)
            box(POLY, xg - head / 2, y1 + 0.08, xg + head / 2, y_licon + 0.25)
            square(LICON, xg, y_licon + 0.085, CONTACT)
            box(LI, xg - 0.085, y_licon - 0.08, xg + 0.085, y_licon + 0.28)
            if net is None:
                # dummy gate joined in li to the outer strip beside it
                xo = xs[i] if i == 0 else xs[i + 1]
                box(LI, min(xo, xg) - 0.085, y_licon - 0.08, max(xo, xg) + 0.085, y_licon + 0.25)
                box(LI, xo - 0.085, y1 - 0.2, xo + 0.085, y_licon + 0.25)
                continue
            square(MCON, xg, y_licon + 0.085, CONTACT)
            stub(xg, y_licon + 0.085 - 0.145, track_above[net])
            reach.setdefault(("above", net), []).append(xg)
        box(NPC, x, y_licon - 0.1, x_end, y_licon + 0.27)
        x = x_end + 1.0
    x_end = x - 1.0

    # body taps at the channel end, at the far end too where the far diffusion
    # would lie beyond the 15 um latch-up distance, and along the bottom where
    # it still would. Each tap is as tall as the island beside it. A guarded
    # row closes a ring above its gate tracks. The n-wells stay small, because
    # their capacitance loads Y and OUT.
    taps = [x0 - TAP_GAP - STRIP / 2, x_end + TAP_GAP + STRIP / 2]
    heights = [plans[0][0], plans[-1][0]]
    if math.hypot(x_end - x0, y_top - y0) <= LATCHUP and name not in GUARDED:
        taps, heights = taps[:1], heights[:1]
    across = math.hypot((x_end - x0) / 2, y_top - y0) > LATCHUP
    y_tap = y0 - TAP_GAP - STRIP if across or name in GUARDED else y0
    strips_across = [y_tap] if across else []
    strips_across += [y_guard] if name in GUARDED else []
    for y in strips_across:
        box(TAP, taps[0] - STRIP / 2, y, taps[1] + STRIP / 2, y + STRIP)
        box(other, taps[0] - STRIP / 2 - IMPLANT, y - IMPLANT,
            taps[1] + STRIP / 2 + IMPLANT, y + STRIP + IMPLANT)
        box(LI, taps[0], y + 0.06, taps[1], y + STRIP - 0.06)
        for xc in column(taps[0], taps[1], 1.0):
            square(LICON, xc, y + STRIP / 2, CONTACT)
    for xc, height in zip(taps, heights):
        y_cap = y_guard + STRIP if name in GUARDED else y0 + height
        box(TAP, xc - STRIP / 2, y_tap, xc + STRIP / 2, y_cap)
        box(other, xc - STRIP / 2 - IMPLANT, y_tap - IMPLANT, xc + STRIP / 2 + IMPLANT, y_cap + IMPLANT)
        box(LI, xc - 0.085, y_tap + 0.06, xc + 0.085, y_cap - 0.06)
        mcons = contacted_strip(xc, y0, y0 + height)
        stub(xc, mcons[-1] + 0.145, track_below[body])
        reach.setdefault(("below", body), []).append(xc)
    edge = taps[1] + STRIP / 2 if len(taps) > 1 else x_end
    if kind == "p":
        box(NWELL, taps[0] - STRIP / 2 - WELL_MARGIN, y_tap - WELL_MARGIN,
            edge + WELL_MARGIN, y_top + WELL_MARGIN)

    # tracks run only as far as their own stubs
    for side, levels in (("below", track_below), ("above", track_above)):
        for net, y in levels.items():
            xs_net = reach[(side, net)]
            add_track(net, y, min(xs_net) - 0.3, max(xs_net) + 0.3)
    if name in GUARDED:
        return y_guard + STRIP, edge + 0.15
    return max(track_above.values()) + TRACK / 2, edge + 0.15


# ---- Resistor bank ------------------------------------------------------------

def resistor_bank(x0, y_body):
    """Draws every resistor as a group of segments with a dummy at each end.

    Returns the terminals as (net, x, y of the bottom contact top), the left
    and right edge of each resistor, and the bank's right edge and top."""
    terminals, spans = [], {}
    x = x0
    top = y_body
    poly_lo, poly_hi = y_body - HEAD, y_body
    for name, (width, length, first, last) in RES.items():
        count = 2 * math.ceil(length / SEGMENT / 2)
        segment = snap(length / count)
        if abs(segment * count - length) > 0.002 * length:
            sys.exit(f"{name}: {count} segments of {segment} miss l={length}")
        pitch = width + RES_GAP
        centres = [x + width / 2 + i * pitch for i in range(count + 2)]
        y_top = y_body + segment
        top = max(top, y_top + HEAD)
        poly_hi = max(poly_hi, y_top + HEAD)
        for i, xc in enumerate(centres):
            box(POLY, xc - width / 2, y_body - HEAD, xc + width / 2, y_top + HEAD)
            box(RBODY, xc - width / 2, y_body, xc + width / 2, y_top)
            for y in (y_body - SLOT, y_top):
                box(LICON, xc - 0.095, y, xc + 0.095, y + SLOT)
                box(LI, xc - 0.175, y, xc + 0.175, y + SLOT)
        # series joints, alternately at the top and the bottom
        for i in range(1, count):
            y = y_top + SLOT - 0.6 if i % 2 else y_body - SLOT
            box(LI, centres[i] - 0.175, y, centres[i + 1] + 0.175, y + 0.6)
        # terminals, then the dummies shorted in met1 and tied to VSS
        ends = [(first, centres[1]), (last, centres[count])]
        dummies = [("VSS", centres[0]), ("VSS", centres[-1])]
        for net, xc in ends + dummies:
            for y in column(y_body - SLOT + 0.1, y_body - 0.1, 0.36):
                square(MCON, xc, y, CONTACT)
            terminals.append((net, xc, y_body - SLOT))
        for _, xc in dummies:
            for y in column(y_top + 0.1, y_top + SLOT - 0.1, 0.36):
                square(MCON, xc, y, CONTACT)
            box(MET1, xc - 0.15, y_body - SLOT + 0.1, xc + 0.15, y_top + SLOT - 0.1)
        spans[name] = (centres[0] - width / 2, centres[-1] + width / 2)
        x = centres[-1] + width / 2 + 1.0
    x_end = x - 1.0
    for layer, margin in ((RPM, 0.3), (PSDM, 0.3), (NPC, 0.3)):
        box(layer, x0 - margin, poly_lo - margin, x_end + margin, poly_hi + margin)
    return terminals, spans, x_end, top


# ---- MIM capacitors -----------------------------------------------------------

def capacitors(x0, y0, y_band_top, spans):
    """Draws the MIMs in one row from (x0, y0) and their straps down to the
    band of tracks. A MIM that names a resistor starts over that resistor's
    first segment. Returns (net, x, layer) for each strap."""
    straps = []
    x = x0
    for name, (width, length, top_net, bottom_net, over) in CAP.items():
        if over:
            x = max(x, spans[over][0] + PLATE)
        box(CAPM, x, y0, x + width, y0 + length)
        box(MET4, x, y0, x + width, y0 + length)
        box(MET3, x - PLATE, y0 - PLATE, x + width + PLATE, y0 + length + PLATE)
        step = 2.0
        for i in range(int((width - 1.0) / step) + 1):
            for j in range(int((length - 1.0) / step) + 1):
                via3(x + 0.6 + i * step, y0 + 0.6 + j * step)
        # bottom plate strap in met3, top plate strap in met4
        xb = x + 0.5
        xt = x + width - 0.5
        box(MET3, xb - 0.3, y_band_top, xb + 0.3, y0)
        box(MET4, xt - 0.3, y_band_top, xt + 0.3, y0 + 1.0)
        straps.append((bottom_net, xb, "met3"))
        straps.append((top_net, xt, "met4"))
        x += width + 2 * PLATE + 1.5
    return straps, x


# ---- Floor plan ---------------------------------------------------------------
# The rows above the passives and the top of the column share the channel, and
# their tracks run towards their spines from opposite sides. The rows above
# are raised in small steps until no two met2 tracks there come too close.

INNER = inner_nets()


def floor_plan(lift):
    """Draws the band, bank, MIMs and rows into a new cell, the rows above the
    passives raised by lift, and returns what the spines and ring need."""
    global cell
    cell = gdstk.Cell("sustz_core")
    tracks.clear()

    ends = [net for entry in list(RES.values()) + list(CAP.values()) for net in entry[2:4]]
    band_nets = list(dict.fromkeys(BAND + ends))
    band_y0 = 1.5
    band = {net: band_y0 + i * PITCH for i, net in enumerate(band_nets)}
    band_top = band_y0 + (len(band_nets) - 1) * PITCH + 1.0

    y_body = band_top + HEAD + 0.5
    terminals, spans, bank_right, bank_top = resistor_bank(1.5, y_body)
    reach_left = {"VSS": 0.4}
    for net, xc, y_contact in terminals:
        stub(xc, y_contact + SLOT - 0.02, band[net])
        reach_left[net] = min(reach_left.get(net, xc), xc)

    straps, caps_right = capacitors(1.5 + PLATE, y_body + 1.0, band[band_nets[-1]] + 0.6, spans)
    for net, xc, kind in straps:
        y = band[net]
        if kind == "met4":
            box(MET4, xc - 0.3, y + 0.4, xc + 0.3, band_top + 0.4)
            box(MET3, xc - 0.3, y - 0.3, xc + 0.3, y + 1.0)
            via3(xc, y + 0.7)
        else:
            box(MET3, xc - 0.3, y - 0.3, xc + 0.3, band_top + 0.4)
        via2(xc, y)
        reach_left[net] = min(reach_left.get(net, xc), xc)

    above = [row for row in ROWS if row[1] == "above"]
    left_right = max([bank_right, caps_right] + [1.5 + row_width(row[4]) for row in above])
    for net, y in band.items():
        add_track(net, y, reach_left[net] - 0.3, left_right)

    channel = left_right + 1.5
    spine_x = {net: channel + i * PITCH for i, net in enumerate(SPINES) if net}
    rows_x = channel + len(SPINES) * PITCH + 2.0

    y = band_top + 1.0
    right = rows_x
    for name, place, kind, body, islands in ROWS:
        if place == "column":
            y, x_hi = mos_row(name, kind, body, islands, rows_x, y)
            right = max(right, x_hi)
            y += ROW_GAP
    caps_top = y_body + 1.0 + max(entry[1] for entry in CAP.values()) + PLATE
    column_top = y
    y = max(bank_top, caps_top) + ROW_GAP + lift
    for name, place, kind, body, islands in above:
        x0 = left_right - row_width(islands) + TAP_GAP + STRIP
        y, _ = mos_row(name, kind, body, islands, x0, y)
        y += ROW_GAP
    top = max(y, column_top) - ROW_GAP


    counts = {}
    for net, *_ in tracks:
        counts[net] = counts.get(net, 0) + 1
    for net, count in counts.items():
        if count > 1 and net not in spine_x:
            sys.exit(f"net {net} has {count} tracks and no spine")
        if count == 1 and net in spine_x:
            del spine_x[net]

    return band, band_nets, spine_x, channel, right, top


def crowded(spine_x):
    """Pairs of met2 tracks of two nets closer than the met2 spacing, with
    each track stretched to its spine."""
    spans = []
    for net, y, x0, x1 in tracks:
        if net in spine_x:
            x0, x1 = min(x0, spine_x[net] - 0.3), max(x1, spine_x[net] + 0.3)
        spans.append((net, y, x0, x1))
    count = 0
    for i, (net, y, x0, x1) in enumerate(spans):
        for other, y2, u0, u1 in spans[i + 1:]:
            if other != net and abs(y - y2) < TRACK + 0.14 and x0 < u1 + 0.14 and u0 < x1 + 0.14:
                count += 1
    return count


for step in range(60):
    band, band_nets, spine_x, channel, right, top = floor_plan(0.2 * step)
    if not crowded(spine_x):
        break
else:
    sys.exit("met2 tracks in the channel stay crowded")

# ---- Spines -------------------------------------------------------------------

# Two tracks of one net that reach its spine within a track width of each
# other overlap in met2 there, and share the first one's via2.
reach = {}
for net, y, x0, x1 in tracks:
    if net in spine_x:
        x = spine_x[net]
        x0, x1 = min(x0, x - 0.3), max(x1, x + 0.3)
        near = [y2 for y2 in reach.get(net, []) if abs(y2 - y) < 0.4]
        if near and abs(near[0] - y) >= TRACK:
            sys.exit(f"net {net}: two tracks {abs(near[0] - y):.2f} um apart at its spine")
        if not near:
            via2(x, y)
        reach.setdefault(net, []).append(y)
    box(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)
for net, ys in reach.items():
    x = spine_x[net]
    box(MET3, x - SPINE / 2, min(ys) - 0.3, x + SPINE / 2, max(ys) + 0.3)

# ---- Substrate guard ----------------------------------------------------------
# A p-tap ring in li and met1 around the whole core, tied to the VSS band track.

ring = (0.0, -0.5, right + 1.0, top + 1.0)
x0, y0, x1, y1 = ring
for a, b in (((x0, y0), (x1, y0 + 0.29)), ((x0, y1 - 0.29), (x1, y1)),
             ((x0, y0), (x0 + 0.29, y1)), ((x1 - 0.29, y0), (x1, y1))):
    box(TAP, a[0], a[1], b[0], b[1])
    box(PSDM, a[0] - IMPLANT, a[1] - IMPLANT, b[0] + IMPLANT, b[1] + IMPLANT)
    box(LI, a[0], a[1], b[0], b[1])
    box(MET1, a[0], a[1], b[0], b[1])
for x in [x0 + 0.5 + i * 2.0 for i in range(int((x1 - x0 - 1.0) / 2.0) + 1)]:
    for yc in (y0 + 0.145, y1 - 0.145):
        square(LICON, x, yc, CONTACT)
        square(MCON, x, yc, CONTACT)
for y in [y0 + 0.5 + i * 2.0 for i in range(int((y1 - y0 - 1.0) / 2.0) + 1)]:
    for xc in (x0 + 0.145, x1 - 0.145):
        square(LICON, xc, y, CONTACT)
        square(MCON, xc, y, CONTACT)
# ring around the first band track, closed on the outer ring
first = band_nets[0]
xs_first = [t[2:] for t in tracks if t[0] == first and abs(t[1] - band[first]) < 1e-6][0]
g0, g1 = xs_first[0] - 0.6 - STRIP, xs_first[1] + 0.6
g_top = band[first] + TRACK / 2 + 0.2
for a, b in (((g0, y0), (g0 + STRIP, g_top + STRIP)), ((g1, y0), (g1 + STRIP, g_top + STRIP)),
             ((g0, g_top), (g1 + STRIP, g_top + STRIP))):
    box(TAP, a[0], a[1], b[0], b[1])
    box(PSDM, a[0] - IMPLANT, a[1] - IMPLANT, b[0] + IMPLANT, b[1] + IMPLANT)
    box(LI, a[0], a[1], b[0], b[1])
for xc in column(g0 + 0.3, g1 + STRIP - 0.3, 1.0):
    square(LICON, xc, g_top + STRIP / 2, CONTACT)
for xc in (g0 + STRIP / 2, g1 + STRIP / 2):
    for yc in column(y0 + STRIP + 0.3, g_top - 0.1, 0.5):
        square(LICON, xc, yc, CONTACT)

# outer ring onto the VSS band track
box(MET1, 0.5, y0, 0.8, band["VSS"] + 0.16)
via1(0.65, band["VSS"])

# ---- Ports --------------------------------------------------------------------

for net in PORTS + NAMED:
    if net in reach:
        label(MET3, net, spine_x[net], (min(reach[net]) + max(reach[net])) / 2)
    else:
        candidates = [t for t in tracks if t[0] == net]
        if not candidates:
            sys.exit(f"port {net} has no metal")
        _, y, x0, x1 = candidates[0]
        label(MET2, net, x1 - 0.2 if x1 < channel else x0 + 0.2, y)

# ---- Output -------------------------------------------------------------------

library = gdstk.Library("sustz_core", unit=1e-6, precision=1e-9)
library.add(cell)
out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sustz_core.gds"
library.write_gds(out)
x_min, y_min = cell.bounding_box()[0]
x_max, y_max = cell.bounding_box()[1]
width, height = x_max - x_min, y_max - y_min
print(f"{out}: {width:.1f} x {height:.1f} um, {width * height:,.0f} um2")
