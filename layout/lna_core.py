# Hemla LNA core layout
import os
import shutil
import sys

import klayout.db as db
import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.kit import Drawing, microns, picture, spread

GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
PNG = os.path.join(ROOT, "build", "gds", "lna_core.png")
README_PNG = os.path.join(ROOT, "doc", "lna_core.png")
PAIR_PNG = os.path.join(ROOT, "doc", "lna_core_pair.png")

# Device sizes (um)
FINGER = 5.0
LENGTH = "0.13u"
PAIR_FINGERS = 60
M2_FINGERS = 80
M2_FINGER = 2.0
MB_FINGERS = 4
MBC_FINGERS = 4
REPLICA_FINGER = 3.8
CASCODE_FINGER = 3.75
DIODE_WIDTH = 0.8
WEAK_FINGERS = 4
RCAS_LENGTH = 20.0
RFEED_LENGTH = 43.0
RSNUB_WIDTH = 20.0
CIN_SIDE = 36.5
CCAS_SIDE = 51.6
RDAMP = (8.0, 0.5)
CBIAS_SIDE = 25.8
DECAP_SIDE = 57.7
UNDAMPED_UNITS = 2
SNUB_UNITS = 6

# Highest core current that the straps must carry (mA): M1's 10.58 mA at ff_hot on the schematic, with the supply
# current's worst of 20 mismatch samples there 3.5 % above nominal
CORE_CURRENT = 11.0

# Kit geometry (um)
PITCH = 0.51
STRIP = 0.16
PAD = 0.21
STRAP = 0.28
RING = 0.78
TIE = 1.0
CUTS = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29),
        "TopVia1": (0.42, 0.42)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0)}

# Sheet and cut resistances at the high-resistance corner (ohm/sq, ohm a cut), and average current limits
# (mA/um, mA a cut), from the kit's Magic extraction file and tech LEF
SHEET = {"Metal1": 0.135, "Metal2": 0.103, "Metal3": 0.103, "Metal4": 0.103, "Metal5": 0.103}
CUT = {"Cont": 20.0, "Diffusion contact": 22.0, "Via1": 20.0, "Via2": 20.0, "Via3": 20.0, "Via4": 20.0}
LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Metal3": 2.0, "Metal4": 2.0, "Metal5": 2.0, "Via": 0.4}

# Floorplan (um), with M1's lower left corner of diffusion at the origin
M2_X = PITCH * PAIR_FINGERS + 2.0
GATE_BUS = 1.2
LINK = 1.0
FEED = 2.5
VCAS_BUS = 2.0
LOWER = (0.05, 2.1)
UPPER = (2.75, 4.6)
SPLIT = FINGER / 2
M2_BASE = FINGER - M2_FINGER
DRAIN_BAND = (M2_BASE + 0.05, M2_BASE + 0.75)
MID_BAND = (FINGER - 0.75, FINGER - 0.05)
PLATE_TOP = DRAIN_BAND[1] + 0.05
MID_TOP = 7.5
SOURCE_EXIT = (0.6, 0.82)
PORT_Y = -8.0
GATE_Y = -5.5
RING_BOTTOM = -2.4
RING_TOP = FINGER + 2.4
VCAS_Y = (8.6, 9.6)
RFEED_X = 11.0
RCAS_X = 70.5
CIN_AT = (-50.0, -53.4)
CBIAS_AT = (-38.0, -4.5)
CCAS_AT = (89.0, -25.0)
RDAMP_AT = (60.5, 10.7)
ARRAY = (-50.0, 37.0)
ARRAY_PITCH = 68.0
LINK_M5 = 6.0
DECAP_VSS_X = (ARRAY[0] + 2 * ARRAY_PITCH - 2.1, ARRAY[0] + 2 * ARRAY_PITCH + 0.2)

drawing = Drawing("lna_core", LAYERS, CUTS)
top = drawing.top
box, label, place, cuts, column, ptap = drawing.box, drawing.label, drawing.place, drawing.cuts, drawing.column, drawing.ptap
paths = {}


def stack(x1, y1, x2, y2, low="Metal1", high="Metal5"):
    names = STACK[STACK.index(low):STACK.index(high) + 1]
    for name in names:
        if name in CUTS:
            cuts(name, x1, y1, x2, y2, 0.1 if name == "TopVia1" else 0.05)
        else:
            box(name, x1, y1, x2, y2)


def rppd(x, y, width, length):
    place("rppd", x, y, w=microns(width), l=microns(length), b="0")

    # Cover the body with EXTBlock here too, since a GDS that Magic writes drops it
    box("EXTBlock", x - 0.2, y, x + width + 0.2, y + length)


def nmos(x, fingers, width=FINGER, base=0.0):
    place("nmos", x, base, w=microns(fingers * width), l=LENGTH, ng=str(fingers))
    strips = [x + 0.15 + PITCH * k for k in range(fingers + 1)]
    gates = [x + 0.405 + PITCH * k for k in range(fingers)]
    return strips, gates


def strap(gates, end, contacted=True, height=FINGER, base=0.0):
    """Poly bar across the finger ends; returns the Metal1 bar's y range when contacted."""
    poly = (height + 0.18, height + 0.53) if end == "top" else (base - 0.53, base - 0.18)
    box("GatPoly", gates[0] - 0.155, poly[0], gates[-1] + 0.155, poly[1])
    if not contacted:
        return None
    contact = height + 0.3 if end == "top" else base - 0.46
    for x in gates:
        box("Cont", x - 0.08, contact, x + 0.08, contact + 0.16)
    bar = (contact - 0.07, contact + 0.23)
    box("Metal1", gates[0] - 0.13, bar[0], gates[-1] + 0.13, bar[1])
    return bar


def bar(strips, rows, x1=None, x2=None):
    """Metal2 bar over some strips, with a Metal1 pad and a Via1 column on each."""
    x1 = min(strips) - 0.2 if x1 is None else x1
    x2 = max(strips) + 0.2 if x2 is None else x2
    box("Metal2", x1, rows[0], x2, rows[1])
    for x in strips:
        box("Metal1", x - PAD / 2, rows[0], x + PAD / 2, rows[1])
        column("Via1", x, *rows)


def straps(strips, span, rows):
    """Metal2 strap over part of each strip, a Via1 column on it, and Via2 up to a plate in some rows.

    Returns the Via1 and Via2 cuts on one strap."""
    for x in strips:
        box("Metal1", x - PAD / 2, 0.0, x + PAD / 2, FINGER)
        box("Metal2", x - STRAP / 2, span[0], x + STRAP / 2, span[1])
        counts = column("Via1", x, *span), column("Via2", x, *rows)
    return counts


def pair():
    print("placing M1 with strapped strips and M2 with short fingers")
    m1, m1_gates = nmos(0.0, PAIR_FINGERS)
    m2, m2_gates = nmos(M2_X, M2_FINGERS, M2_FINGER, M2_BASE)
    source, mid1 = m1[1::2], m1[0::2]
    mid2, drain = m2[0::2], m2[1::2]

    # Strap M1's source strips on their lower half and its drains on their upper half, so that no source strap
    # runs beside a mid strap, with the source plate below the middle and the mid bar above it
    cut1, cut2 = straps(source, (0.0, SPLIT), LOWER)
    mid_cut1, mid_cut2 = straps(mid1, (SPLIT, UPPER[1]), UPPER)
    # Leave the plate through a window right of the gate feed, since a plate across the whole bottom gate bus
    # adds its overlap to Cgs
    x1, x2 = source[0] - 0.3, source[-1] + 0.3
    exit = (x1 + (x2 - x1) * SOURCE_EXIT[0], x1 + (x2 - x1) * SOURCE_EXIT[1])
    for name in ("Metal3", "Metal4"):
        box(name, x1, LOWER[0], x2, LOWER[1])
        box(name, exit[0], PORT_Y, exit[1], LOWER[1])
    cuts("Via3", x1, LOWER[0], x2, LOWER[1])
    cuts("Via3", exit[0], PORT_Y, exit[1], LOWER[0] - 0.1)
    label("Metal3", "source", sum(exit) / 2, PORT_Y + 0.5)
    paths["source"] = {"strips": len(source), "via1": cut1, "via2": cut2, "plate": (x2 - x1, LOWER[1] - LOWER[0]),
                       "exit": (exit[1] - exit[0], LOWER[0] - PORT_Y), "collected": SOURCE_EXIT[0]}

    # Leave M2's strips unstrapped, since a strap beside every drain strip couples the drain to the mid node and
    # the cascode then oscillates; short fingers keep each strip's current within Metal1's limit instead. Take
    # each strip up through its own pad, since a Metal2 bar across the other net's strips couples them too.
    mid_bottom = PLATE_TOP + 0.6
    counts = {}
    for name, strips, band, via2 in (("drain", drain, DRAIN_BAND, DRAIN_BAND),
                                     ("mid", mid2, MID_BAND, (mid_bottom, MID_BAND[1]))):
        for x in strips:
            box("Metal1", x - PAD / 2, M2_BASE, x + PAD / 2, FINGER)
            box("Metal2", x - STRAP / 2, band[0], x + STRAP / 2, band[1])
            counts[name] = column("Via1", x, *band), column("Via2", x, *via2)
    x1, x2 = drain[0] - 0.3, drain[-1] + 0.3
    box("Metal3", x1, PORT_Y, x2, PLATE_TOP)
    box("Metal4", x1, PORT_Y, x2, PLATE_TOP)
    cuts("Via3", x1, PORT_Y, x2, PLATE_TOP)
    label("Metal3", "drain", (x1 + x2) / 2, PORT_Y + 0.5)
    paths["drain"] = {"strips": len(drain), "plate": (x2 - x1, PLATE_TOP - PORT_Y), "cuts": counts}

    # Mid bar over M1's upper half, rising over M2 above its drain plate
    joint = M2_X - 0.3
    m1_part = (mid1[0] - 0.3, UPPER[0], joint, UPPER[1])
    m2_part = (m1[-1] + 0.6, mid_bottom, mid2[-1] + 0.3, MID_TOP)
    box("Metal3", *m1_part)
    box("Metal3", *m2_part)
    box("Metal4", *m1_part)
    box("Metal5", m1_part[0], m1_part[1], m1_part[2], MID_TOP)
    for name in ("Metal4", "Metal5"):
        box(name, *m2_part)
    for name in ("Via3", "Via4"):
        cuts(name, *m1_part)
        cuts(name, m2_part[0], UPPER[1] + 0.3, m2_part[2], MID_TOP)
    paths["mid"] = {"strips": (len(mid1) - 1, len(mid2) - 1), "via1": mid_cut1, "via2": mid_cut2,
                    "bar": (M2_X - mid1[-1], {"Metal3": UPPER[1] - UPPER[0], "Metal4": UPPER[1] - UPPER[0],
                                              "Metal5": MID_TOP - UPPER[0]})}

    # Gate bars on both ends of M1, a Via1 at every finger, and a Metal2 bus on each
    left = (m1[0] - 0.3 - 0.25 - LINK, m1[0] - 0.3 - 0.25)
    right = (m1[-1] + 0.3 + 0.25, m1[-1] + 0.3 + 0.25 + LINK)
    buses = {}
    for end in ("top", "bottom"):
        y1, y2 = strap(m1_gates, end)
        for x in m1_gates:
            box("Via1", x - 0.095, (y1 + y2) / 2 - 0.095, x + 0.095, (y1 + y2) / 2 + 0.095)
        bus = (y1, y1 + GATE_BUS) if end == "top" else (y2 - GATE_BUS, y2)
        box("Metal2", left[0], bus[0], right[1], bus[1])
        buses[end] = bus

    # Join the buses at both ends of M1, and feed them from the middle of the bottom one
    for x1, x2 in (left, right):
        box("Metal2", x1, buses["bottom"][0], x2, buses["top"][1])
    middle = m1_gates[PAIR_FINGERS // 2]
    box("Metal2", middle - FEED / 2, GATE_Y, middle + FEED / 2, buses["bottom"][1])
    label("Metal2", "gate", middle, GATE_Y + 0.5)
    paths["gate"] = {"gates": m1_gates, "middle": middle, "left": sum(left) / 2, "right": sum(right) / 2,
                     "bus": GATE_BUS, "link": LINK, "height": buses["top"][1] - buses["bottom"][0],
                     "feed": buses["bottom"][0] - GATE_Y}

    # M2's gate, contacted at both ends and joined on its far side, with its lower bar widened into a Metal1 bus
    # and a riser to the vcas line, since wiring resistance in M2's gate adds to Rdamp's noise. Metal1 keeps the
    # bus two levels below the drain plate.
    link2 = m2[-1] + 0.4
    low, high = 0.0, FINGER + 0.53
    for end in ("top", "bottom"):
        y1, y2 = strap(m2_gates, end, base=M2_BASE)
        box("Metal1", m2_gates[0] - 0.13, y1, link2 + 0.4, y2)
    box("Metal1", link2, low, link2 + 0.4, high)
    y2 = M2_BASE - 0.23
    box("Metal1", m2_gates[0] - 0.13, y2 - VCAS_BUS, link2 + 0.4, y2)
    box("Metal2", link2, low + 0.7, link2 + 0.85, VCAS_Y[1])
    cuts("Via1", link2, low + 0.8, link2 + 0.4, high - 0.1)

    # Rise to the vcas line from M2's top gate bar
    box("Metal2", m2[-1] - 2.0, FINGER + 0.23, m2[-1] - 0.5, VCAS_Y[1])
    cuts("Via1", m2[-1] - 2.0, FINGER + 0.23, m2[-1] - 0.5, high)
    return left[0], link2


def mirror(left):
    print("placing the replica Mb between dummies, its cascode Mbc and the feed")
    height = REPLICA_FINGER

    # Mb with a shorted dummy finger at M1's pitch on each side, so its fingers see an array as M1's do
    mb_x = left - 0.6 - (0.3 + PITCH * (MB_FINGERS + 2))
    mbc_x = mb_x - 1.2 - (0.3 + PITCH * MBC_FINGERS)
    place("nmos", mb_x, 0, w=microns((MB_FINGERS + 2) * height), l=LENGTH, ng=str(MB_FINGERS + 2))
    mb = [mb_x + 0.15 + PITCH * k for k in range(MB_FINGERS + 3)]
    gates = [mb_x + 0.405 + PITCH * k for k in range(MB_FINGERS + 2)]
    dummies, mb_gates = (gates[0], gates[-1]), gates[1:-1]
    mbc, mbc_gates = nmos(mbc_x, MBC_FINGERS, CASCODE_FINGER)

    # Sort the strips by net; an even finger count runs half the current each way, as in M1
    tail = mb[2:-2:2] + mbc[0::2]
    ibias = mbc[1::2]
    vss = mb[0:2] + mb[3:-2:2] + mb[-2:]

    # Mb's gate from below, Mbc's gate from above, the dummies' gates up to vss
    strap(mb_gates, "top", contacted=False, height=height)
    y1, y2 = strap(mb_gates, "bottom", height=height)
    top_bar = strap(mbc_gates, "top", height=CASCODE_FINGER)
    strap(mbc_gates, "bottom", contacted=False, height=CASCODE_FINGER)
    for x in dummies:
        strap([x], "top", height=height)

    # Tail across both islands, ibias from Mbc's drains down and under Mb's gate
    bar(tail, (CASCODE_FINGER - 1.25, CASCODE_FINGER - 0.1))
    bar(ibias, (0.1, 1.25))
    x1, x2 = min(ibias) - 0.2, max(ibias) + 0.2
    box("Metal2", x1, -1.3, x2, 1.25)
    box("Metal2", x1, -1.3, mb_gates[-1] + 0.13, -0.23)
    cuts("Via1", mb_gates[0] - 0.13, y1, mb_gates[-1] + 0.13, y2)
    ibias_line = (x1 - 0.2, x1 + 0.8)
    box("Metal2", ibias_line[0], GATE_Y - 0.86 - RFEED_LENGTH - 0.5, ibias_line[1], -1.0)

    # Mb's sources and the dummies up to the ring
    for x in vss:
        box("Metal1", x - STRIP / 2, height - 0.1, x + STRIP / 2, RING_TOP + 0.1)
    box("Metal1", mb[0] - 0.08, height + 0.23, mb[1] + 0.08, height + 0.53)
    box("Metal1", mb[-2] - 0.08, height + 0.23, mb[-1] + 0.08, height + 0.53)

    # vcas down to Mbc's gate
    centre = sum(mbc_gates) / len(mbc_gates)
    box("Metal2", centre - 0.5, top_bar[0], centre + 0.5, VCAS_Y[1])
    cuts("Via1", centre - 0.5, top_bar[0], centre + 0.5, top_bar[1])
    box("Metal2", centre - 0.5, VCAS_Y[0], M2_X, VCAS_Y[1])

    # Feed from ibias up into the gate line below M1's source plate
    print("placing Rfeed and Cbias")
    feed_y = GATE_Y - 0.43 - RFEED_LENGTH
    rppd(RFEED_X, feed_y, 0.5, RFEED_LENGTH)
    box("Metal1", RFEED_X + 0.02, GATE_Y - 0.3, RFEED_X + 0.48, GATE_Y + 0.6)
    box("Metal2", RFEED_X, GATE_Y, paths["gate"]["middle"], GATE_Y + 1.0)
    cuts("Via1", RFEED_X + 0.02, GATE_Y + 0.1, RFEED_X + 0.48, GATE_Y + 0.6, margin=0.0)
    box("Metal1", ibias_line[0], feed_y - 0.43, RFEED_X + 0.48, feed_y - 0.13)
    cuts("Via1", ibias_line[0], feed_y - 0.43, ibias_line[1], feed_y - 0.13, margin=0.0)
    label("Metal2", "ibias", sum(ibias_line) / 2, -40.0)

    # Cbias: bottom plate to the ring, top plate to ibias
    ring_left = mbc_x - 1.2
    place("cmim", *CBIAS_AT, w=microns(CBIAS_SIDE), l=microns(CBIAS_SIDE))
    stack(CBIAS_AT[0] + CBIAS_SIDE + 0.2, 0.0, ring_left, 4.0)
    box("TopMetal1", CBIAS_AT[0] + CBIAS_SIDE - 4.5, -10.3, CBIAS_AT[0] + CBIAS_SIDE, -4.0)
    stack(CBIAS_AT[0] + CBIAS_SIDE - 4.0, -10.0, CBIAS_AT[0] + CBIAS_SIDE - 0.5, -8.0, "Metal2", "TopMetal1")
    box("Metal2", CBIAS_AT[0] + CBIAS_SIDE - 4.0, -9.8, ibias_line[1], -8.2)
    return ring_left, feed_y


def vcas_stack(link2):
    print("placing the vcas stack, Rcas and Ccas")
    diode_x = link2 + 0.9
    weak_x = diode_x + 0.3 + PITCH + 0.5
    diode, diode_gate = nmos(diode_x, 1, DIODE_WIDTH)
    weak, weak_gates = nmos(weak_x, WEAK_FINGERS)

    # Mdiode: drain and gate on vcas, source on low
    y1, y2 = strap(diode_gate, "top", height=DIODE_WIDTH)
    box("Metal1", diode[0] - 0.08, DIODE_WIDTH - 0.1, diode[0] + 0.08, y2)
    box("Metal1", diode[0] - 0.08, y1, diode_gate[0] + 0.13, y2)
    box("Metal1", link2, 0.2, diode[0] + 0.08, DIODE_WIDTH - 0.2)
    box("Metal1", diode[1] - 0.08, 0.2, weak[0] + 0.08, DIODE_WIDTH - 0.2)

    # Mweak: drain and gate on low, sources down to the ring
    y1, y2 = strap(weak_gates, "top")
    box("Metal1", weak[0] - 0.08, y1, weak[-1] + 0.08, y2)
    for x in weak[0::2]:
        box("Metal1", x - 0.08, FINGER - 0.1, x + 0.08, FINGER + 0.3)
    for x in weak[1::2]:
        box("Metal1", x - 0.08, RING_BOTTOM - 0.1, x + 0.08, 0.1)
    ring_right = weak_x + 0.3 + PITCH * WEAK_FINGERS + 1.0

    # Rcas from vdd down to the vcas line
    rcas_y = VCAS_Y[0] + 0.9
    rppd(RCAS_X, rcas_y, 0.5, RCAS_LENGTH)
    cuts("Via1", RCAS_X + 0.02, rcas_y - 0.43, RCAS_X + 0.48, rcas_y - 0.13, margin=0.01)

    # Rdamp from the vcas line up to Ccas's top plate
    x, y = RDAMP_AT
    width, length = RDAMP
    rppd(x, y, width, length)
    box("Metal2", M2_X - 1.0, VCAS_Y[0], max(RCAS_X + 1.0, link2), VCAS_Y[1])
    box("Metal1", x + 0.02, VCAS_Y[0], x + width - 0.02, y - 0.13)
    cuts("Via1", x + 0.02, VCAS_Y[0], x + width - 0.02, VCAS_Y[1])
    box("Metal1", x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 2.5)
    stack(x + 0.02, y + length + 0.9, x + width - 0.02, y + length + 2.5, "Metal1", "TopMetal1")

    # Ccas: top plate to Rdamp, bottom plate up to the decap array's top plates on vdd
    top_plate = (y + length + 0.5, y + length + 2.9)
    x, y = CCAS_AT
    place("cmim", x, y, w=microns(CCAS_SIDE), l=microns(CCAS_SIDE))
    box("TopMetal1", RDAMP_AT[0] - 0.4, top_plate[0], x + 1.0, top_plate[1])
    return_x = (x + 18.0, x + CCAS_SIDE - 18.0)
    box("Metal5", return_x[0], y + CCAS_SIDE, return_x[1], y + CCAS_SIDE + 6.5)
    cuts("TopVia1", return_x[0] + 0.4, y + CCAS_SIDE + 3.4, return_x[1] - 0.4, y + CCAS_SIDE + 6.1, margin=0.1)
    box("TopMetal1", return_x[0], y + CCAS_SIDE + 2.9, return_x[1], ARRAY[1] + 8.0)

    # Undamped decap's bottom plates down to the ring, right of Rdamp
    stack(ring_right, -1.5, DECAP_VSS_X[1], 3.0)
    box("Metal5", DECAP_VSS_X[0], -1.5, DECAP_VSS_X[1], ARRAY[1] - 0.2)

    # Label vss where the undamped decap returns, since the supply's RF current flows there and not in the ring
    label("Metal5", "vss", sum(DECAP_VSS_X) / 2, ARRAY[1] - 2.0)

    # vdd from the decap array down to Rcas
    box("TopMetal1", RCAS_X - 6.5, rcas_y + 17.8, RCAS_X - 2.1, ARRAY[1] + 0.5)
    stack(RCAS_X - 6.0, rcas_y + 18.2, RCAS_X - 2.5, rcas_y + 21.2, "Metal1", "TopMetal1")
    box("Metal1", RCAS_X - 2.5, rcas_y + RCAS_LENGTH + 0.13, RCAS_X + 0.48, rcas_y + RCAS_LENGTH + 0.43)
    return ring_right


def capacitors():
    print("placing Cin, the vdd decap array and Rsnub")
    x, y = CIN_AT
    place("cmim", x, y, w=microns(CIN_SIDE), l=microns(CIN_SIDE))
    box("Metal5", x - 4.0, y + 16.0, x, y + 20.0)
    label("Metal5", "rfin", x - 2.0, y + 18.0)
    label("TopMetal1", "lg_in", x + CIN_SIDE / 2, y + CIN_SIDE / 2)

    # Decap units: the bottom row's right half is the undamped 10 pF, the rest is the snubbed 30 pF
    kinds = [["snub", "snub", "vss", "vss"], ["snub"] * 4]
    if sum(row.count("vss") for row in kinds) != UNDAMPED_UNITS or sum(row.count("snub") for row in kinds) != SNUB_UNITS:
        raise ValueError("the decap array does not hold the schematic's unit count")
    corner = {}
    for row, names in enumerate(kinds):
        for column, kind in enumerate(names):
            x = ARRAY[0] + column * ARRAY_PITCH
            y = ARRAY[1] + row * ARRAY_PITCH
            place("cmim", x, y, w=microns(DECAP_SIDE), l=microns(DECAP_SIDE))
            corner[row, column] = (x, y)

    # Top plates all on vdd, bottom plates joined by kind through narrow links that keep Metal5 under its density
    # maximum
    side, reach = DECAP_SIDE, ARRAY_PITCH
    middle = side / 2
    for (row, column), (x, y) in corner.items():
        if (row, column + 1) in corner:
            box("TopMetal1", x + side - 0.7, y + 10.0, x + reach + 0.7, y + side - 10.0)
            if kinds[row][column] == kinds[row][column + 1]:
                box("Metal5", x + side + 0.3, y + middle - LINK_M5 / 2, x + reach - 0.3, y + middle + LINK_M5 / 2)
        if (row + 1, column) in corner:
            box("TopMetal1", x + 10.0, y + side - 0.7, x + side - 10.0, y + reach + 0.7)
            if kinds[row][column] == kinds[row + 1][column]:
                box("Metal5", x + middle - LINK_M5 / 2, y + side + 0.3, x + middle + LINK_M5 / 2, y + reach - 0.3)
    x, y = corner[0, 0]
    label("TopMetal1", "vdd", x + side / 2, y + side / 2)

    # Rsnub low in the gap between the rows of the last column, snub above and vss below
    x, y = corner[0, 3]
    snub = (x + 19.0, y + DECAP_SIDE + 1.4)
    rppd(*snub, RSNUB_WIDTH, 0.5)
    low = (snub[1] - 0.43, snub[1] - 0.13)
    high = (snub[1] + 0.63, snub[1] + 0.93)
    stack(snub[0] + 0.02, low[0], snub[0] + RSNUB_WIDTH - 0.02, low[1])
    stack(snub[0] + 0.02, high[0], snub[0] + RSNUB_WIDTH - 0.02, high[1])
    box("Metal5", snub[0], y + DECAP_SIDE, snub[0] + RSNUB_WIDTH, low[1])
    box("Metal5", snub[0], high[0], snub[0] + RSNUB_WIDTH, y + ARRAY_PITCH)

    # Tie the substrate in every gap of the array, since the plates couple the supply into it
    print("placing substrate ties along the decap array")
    gap = (side + reach) / 2
    x1, x2 = ARRAY[0], ARRAY[0] + 3 * reach + side
    y1, y2 = ARRAY[1], ARRAY[1] + reach + side
    row = (ARRAY[1] + gap + 2.0, ARRAY[1] + gap + 2.0 + TIE)
    ptap(x1, row[0], x2, row[1])
    for column in range(3):
        x = ARRAY[0] + column * reach + gap
        ptap(x - TIE / 2, y1, x + TIE / 2, row[0] - 0.5)
        ptap(x - TIE / 2, row[1] + 0.5, x + TIE / 2, y2)
        box("Metal1", x - TIE / 2, y1, x + TIE / 2, y2)

    # Reach vss at the top of the decap's vss line, below the array
    x = ARRAY[0] + reach + gap
    box("Metal1", x - TIE / 2, ARRAY[1] - 2.0, DECAP_VSS_X[1], ARRAY[1] - 0.8)
    box("Metal1", x - TIE / 2, ARRAY[1] - 2.0, x + TIE / 2, y1)
    stack(DECAP_VSS_X[0], ARRAY[1] - 2.0, DECAP_VSS_X[1], ARRAY[1] - 0.8)


def ties(left, right, feed_y):
    print("placing the substrate ring and the ties around Cin and Rfeed")
    x1, x2 = left - RING, right + RING
    y1, y2 = RING_BOTTOM - RING, RING_TOP + RING
    drawing.ptap_ring(x1, y1, x2, y2, RING)
    ring_bottom = y1

    # Ring around Cin
    x, y = CIN_AT
    cx1, cy1 = x - 2.5, y - 2.5
    cx2, cy2 = x + CIN_SIDE + 1.5, y + CIN_SIDE + 1.5
    drawing.ptap_ring(cx1, cy1, cx2, cy2, TIE)

    # Ties on both sides of Rfeed, up to the ring and across to Cin's
    low, high = feed_y + 0.5, GATE_Y - 1.2
    for x in (RFEED_X - 1.5 - TIE, RFEED_X + 0.5 + 1.5):
        ptap(x, low, x + TIE, high)
        box("Metal1", x, high, x + TIE, ring_bottom + 0.1)
    box("Metal1", cx2 - 0.1, cy2 - 6.0, RFEED_X - 1.5, cy2 - 6.0 + TIE)


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


def gate_resistance(gate):
    """Port to fingers through the feed, the two buses, their links and each finger's contact and Via1.

    Every finger sinks an equal share of the current, and the figure is the dissipated power over the current
    squared, the resistance that adds to Lg's loss."""
    xs = np.array(gate["gates"])
    count = len(xs)
    sheet = SHEET["Metal2"]
    finger = CUT["Cont"] + CUT["Via1"]

    # Nodes: top bus, bottom bus and the finger gates at each x
    nodes = 3 * count
    conductance = np.zeros((nodes, nodes))

    def join(a, b, resistance):
        g = 1.0 / resistance
        conductance[a, a] += g
        conductance[b, b] += g
        conductance[a, b] -= g
        conductance[b, a] -= g

    for k in range(count):
        join(k, 2 * count + k, finger)
        join(count + k, 2 * count + k, finger)
        if k + 1 < count:
            step = xs[k + 1] - xs[k]
            join(k, k + 1, sheet * step / gate["bus"])
            join(count + k, count + k + 1, sheet * step / gate["bus"])
    link = sheet * gate["height"] / gate["link"]
    join(0, count, link + sheet * (xs[0] - gate["left"]) / gate["bus"])
    join(count - 1, 2 * count - 1, link + sheet * (gate["right"] - xs[-1]) / gate["bus"])

    # Feed the bottom bus's middle node with 1 A and sink it equally at the fingers
    port = count + int(np.argmin(abs(xs - gate["middle"])))
    current = np.zeros(nodes)
    current[2 * count:] = -1.0 / count
    current[port] += 1.0
    keep = [k for k in range(nodes) if k != port]
    voltage = np.zeros(nodes)
    voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
    return sheet * gate["feed"] / FEED - float(voltage[2 * count:].mean())


def report():
    print(f"paths and current densities at the high-resistance corner, {CORE_CURRENT:g} mA in the pair")
    failures = []

    def check(name, value, limit, unit):
        verdict = "ok" if value <= limit else "OVER"
        print(f"  {name:<46} {value:7.3f} {unit:<6} limit {limit:g} {verdict}")
        if value > limit:
            failures.append(name)

    # Gate
    check("M1 gate, port to fingers (power-weighted)", gate_resistance(paths["gate"]), 1.5, "ohm")

    # M1's strips: Metal1 alone carries the half beyond the strap, and the strap at most the whole strip
    strip = CORE_CURRENT / (PAIR_FINGERS // 2)
    for name, path in (("M1 source", paths["source"]), ("M1 drain to mid", paths["mid"])):
        check(f"{name} strap, Metal2", strip / STRAP, LIMIT["Metal2"], "mA/um")
        check(f"{name} strip, Metal1", strip * (1 - SPLIT / FINGER) / PAD, LIMIT["Metal1"], "mA/um")
        check(f"{name}, Via1 cut", strip / path["via1"], LIMIT["Via"], "mA")
        check(f"{name}, Via2 cut", strip / path["via2"], LIMIT["Via"], "mA")

    # M2's strips on Metal1 alone, from the strip's far end to its band
    strip = CORE_CURRENT / (M2_FINGERS // 2)
    m2_cuts = paths["drain"]["cuts"]
    for name, band, (via1, via2) in (("M2 drain", DRAIN_BAND, m2_cuts["drain"]),
                                     ("M2 source from mid", MID_BAND, m2_cuts["mid"])):
        beyond = (M2_FINGER - (band[1] - band[0]) - 0.05) / M2_FINGER
        check(f"{name} strip, Metal1", strip * beyond / PAD, LIMIT["Metal1"], "mA/um")
        check(f"{name}, Via1 cut", strip / via1, LIMIT["Via"], "mA")
        check(f"{name}, Via2 cut", strip / via2, LIMIT["Via"], "mA")

    # Plates and the mid bar, where the whole current crosses from M1 to M2
    width, length = paths["source"]["plate"]
    check("source plate, Metal3 and Metal4 each",
          CORE_CURRENT * paths["source"]["collected"] / 2 / length, LIMIT["Metal3"], "mA/um")
    check("source exit, Metal3 and Metal4 each", CORE_CURRENT / 2 / paths["source"]["exit"][0], LIMIT["Metal3"], "mA/um")
    width, length = paths["drain"]["plate"]
    check("drain plate, Metal3 and Metal4 each", CORE_CURRENT / 2 / width, LIMIT["Metal3"], "mA/um")
    run, heights = paths["mid"]["bar"]
    check("mid bar at M1's end, Metal3 to 5", CORE_CURRENT / sum(heights.values()), LIMIT["Metal3"], "mA/um")

    # Series resistance of the source, mid and drain paths
    contacts = len(spread(0.0, FINGER, 0.16, 0.18, 0.07))
    short = len(spread(0.0, M2_FINGER, 0.16, 0.18, 0.07))

    def m1_strip(path):
        return (CUT["Diffusion contact"] / contacts + CUT["Via1"] / path["via1"] + CUT["Via2"] / path["via2"]
                + SHEET["Metal2"] * (FINGER / 2) / STRAP / 2)

    def m2_strip(via1, via2):
        return (CUT["Diffusion contact"] / short + CUT["Via1"] / via1 + CUT["Via2"] / via2
                + SHEET["Metal1"] * (M2_FINGER / 2) / PAD / 2)

    width, length = paths["source"]["exit"]
    plate = parallel(SHEET["Metal3"], SHEET["Metal4"]) * (length / width + (paths["source"]["plate"][0] / 4) / 4.0)
    source = m1_strip(paths["source"]) / paths["source"]["strips"] + plate
    width, length = paths["drain"]["plate"]
    plate = parallel(SHEET["Metal3"], SHEET["Metal4"]) * (length / 2) / width
    drain = m2_strip(*m2_cuts["drain"]) / paths["drain"]["strips"] + plate
    strips1, strips2 = paths["mid"]["strips"]
    bar_ohm = SHEET["Metal3"] / len(heights) * (run + PITCH * PAIR_FINGERS / 3) / min(heights.values())
    mid = m1_strip(paths["mid"]) / strips1 + m2_strip(*m2_cuts["mid"]) / strips2 + bar_ohm
    for name, value in (("source path, strips to port", source), ("drain path, strips to port", drain),
                        ("mid path, M1 drains to M2 sources", mid)):
        print(f"  {name:<46} {value:7.3f} ohm")
    if failures:
        raise RuntimeError(f"over the limit: {', '.join(failures)}")


left, link2 = pair()
left, feed_y = mirror(left)
right = vcas_stack(link2)
capacitors()
ties(left, right, feed_y)
report()

# Write the flat cell
drawing.write(GDS, ROOT)
picture(GDS, PNG, 800)
picture(GDS, PAIR_PNG, 1000, db.DBox(left - 1.5, GATE_Y - 1.0, M2_X + 8.0, VCAS_Y[1] + 1.0))
shutil.copyfile(PNG, README_PNG)
print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.relpath(README_PNG, ROOT)} and {os.path.relpath(PAIR_PNG, ROOT)}")
