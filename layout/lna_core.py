# Hemla LNA core layout
import os
import shutil

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "lna_core.gds")
PNG = os.path.join(ROOT, "build", "gds", "lna_core.png")
README_PNG = os.path.join(ROOT, "doc", "lna_core.png")

# Device sizes (um)
FINGER = 5.0
LENGTH = "0.13u"
PAIR_FINGERS = 60
M2_FINGERS = 32
MB_FINGERS = 3
MBC_FINGERS = 3
DIODE_WIDTH = 1.2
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

# Kit geometry (um)
PITCH = 0.51
STRIP = 0.16
PAD = 0.21
GRID = 0.005
LOWER = (0.3, 1.45)
UPPER = (3.55, 4.7)
RING = 0.78
CUTS = {"Via1": (0.19, 0.29), "Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29), "TopVia1": (0.42, 0.42)}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "EXTBlock": (111, 0)}

# Floorplan (um), with M1's lower left corner of diffusion at the origin
PORT_Y = -8.0
RING_BOTTOM = -1.5
RING_TOP = FINGER + 1.5
VCAS_Y = (8.4, 9.4)
RFEED_X = -2.6
RCAS_X = 70.5
CIN_AT = (-48.0, -51.4)
CBIAS_AT = (-34.9, -4.0)
CCAS_AT = (77.0, -25.0)
RDAMP_AT = (60.5, 10.5)
DECAP_VSS_X = (69.9, 72.2)
ARRAY = (-50.0, 37.0)
ARRAY_PITCH = 61.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
layers = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x1, y1, x2, y2):
    top.shapes(layers[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))


def place(name, x, y, **parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"the kit's PCell {name} did not load; set KLAYOUT_PATH to the kit's klayout folder")
    if cell.bbox().empty():
        raise RuntimeError(f"the kit's PCell {name} drew nothing for {parameters}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))
    return cell


def microns(value):
    return f"{value:g}u"


def spread(low, high, size, space, margin):
    count = int((high - low - 2 * margin + space + 1e-6) // (size + space))
    if count < 1:
        raise ValueError(f"no room for a {size} um cut between {low:.3f} and {high:.3f}")
    start = snap((low + high - count * size - (count - 1) * space) / 2)
    return [start + k * (size + space) for k in range(count)]


def cuts(layer, x1, y1, x2, y2, margin=0.05):
    size, space = CUTS[layer]
    for x in spread(x1, x2, size, space, margin):
        for y in spread(y1, y2, size, space, margin):
            box(layer, x, y, x + size, y + size)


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


def nmos(x, fingers, width=FINGER):
    place("nmos", x, 0, w=microns(fingers * width), l=LENGTH, ng=str(fingers))
    strips = [x + 0.15 + PITCH * k for k in range(fingers + 1)]
    gates = [x + 0.405 + PITCH * k for k in range(fingers)]
    return strips, gates


def strap(gates, end, contacted=True, height=FINGER):
    """Poly bar across the finger ends; returns the Metal1 bar's y range when contacted."""
    poly = (height + 0.18, height + 0.53) if end == "top" else (-0.53, -0.18)
    box("GatPoly", gates[0] - 0.155, poly[0], gates[-1] + 0.155, poly[1])
    if not contacted:
        return None
    contact = height + 0.3 if end == "top" else -0.46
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
        for y in spread(rows[0], rows[1], 0.19, 0.22, 0.05):
            box("Via1", x - 0.095, y, x + 0.095, y + 0.19)


def pair():
    print("placing M1 and M2")
    m1, m1_gates = nmos(0.0, PAIR_FINGERS)
    m2, m2_gates = nmos(PITCH * PAIR_FINGERS, M2_FINGERS)

    # Gates contacted at both ends, joined by a link on each side
    link = m1[0] - 0.8
    link2 = m2[-1] + 0.4
    for end in ("top", "bottom"):
        y1, y2 = strap(m1_gates, end)
        box("Metal1", link, y1, m1_gates[-1] + 0.13, y2)
        y1, y2 = strap(m2_gates, end)
        box("Metal1", m2_gates[0] - 0.13, y1, link2 + 0.4, y2)
    low, high = -0.53, FINGER + 0.53
    box("Metal1", link, low, link + 0.4, high)
    box("Metal1", link2, low, link2 + 0.4, high)

    # Mid strapped across both devices, source and drain below it
    mid = sorted(set(m1[0::2] + m2[0::2]))
    bar(mid, UPPER)
    bar(m1[1::2], LOWER)
    bar(m2[1::2], LOWER)

    # Double the bars on upper metal, since the whole core current crosses the middle of the mid bar
    stack(mid[0] - 0.2, UPPER[0], mid[-1] + 0.2, UPPER[1], "Metal2", "Metal4")
    for strips in (m1[1::2], m2[1::2]):
        stack(strips[0] - 0.2, LOWER[0], strips[-1] + 0.2, LOWER[1], "Metal2", "Metal3")

    # Source, drain and gate exits through the ring
    source = (m1[0] + m1[-1]) / 2
    drain = (m2[0] + m2[-1]) / 2
    stack(source - 4.0, PORT_Y, source + 4.0, LOWER[0], "Metal2", "Metal3")
    stack(drain - 4.0, PORT_Y, drain + 4.0, LOWER[0], "Metal2", "Metal3")
    box("Metal2", link, -4.0, link + 1.2, -0.23)
    cuts("Via1", link, low, link + 1.2, -0.23)
    label("Metal2", "source", source, PORT_Y + 0.5)
    label("Metal2", "drain", drain, PORT_Y + 0.5)
    label("Metal2", "gate", link + 0.6, -3.5)

    # Rise to the vcas line from M2's top gate bar
    box("Metal2", m2[-1] - 2.0, FINGER + 0.23, m2[-1] - 0.5, VCAS_Y[1])
    cuts("Via1", m2[-1] - 2.0, FINGER + 0.23, m2[-1] - 0.5, high)
    return link, link2


def mirror(link):
    print("placing the replica Mb, its cascode Mbc and the dummy")
    mb_x = link - 0.35 - (0.3 + PITCH * MB_FINGERS)
    mbc_x = mb_x - PITCH * MBC_FINGERS
    dummy_x = mbc_x - 0.4 - (0.3 + PITCH)
    mb, mb_gates = nmos(mb_x, MB_FINGERS)
    mbc, mbc_gates = nmos(mbc_x, MBC_FINGERS)

    # Sort the strips by net; Mbc and Mb share the tail strip
    tail = [x for k, x in enumerate(mbc) if (MBC_FINGERS - k) % 2 == 0] + mb[2::2]
    ibias = [x for k, x in enumerate(mbc) if (MBC_FINGERS - k) % 2 == 1]
    vss = mb[1::2]

    # Mb's gate from below, Mbc's gate from above
    strap(mb_gates, "top", contacted=False)
    y1, y2 = strap(mb_gates, "bottom")
    top_bar = strap(mbc_gates, "top")
    strap(mbc_gates, "bottom", contacted=False)

    # Tail, and ibias from Mbc's drain down and under Mb's gate
    bar(tail, UPPER)
    bar(ibias, LOWER)
    x1, x2 = min(ibias) - 0.2, max(ibias) + 0.2
    box("Metal2", x1, -1.0, x2, LOWER[0])
    box("Metal2", x1, -1.0, mb_gates[-1] + 0.18, -0.2)
    cuts("Via1", mb_gates[0] - 0.13, y1, mb_gates[-1] + 0.13, y2)
    ibias_line = (x1, x1 + 1.0)
    box("Metal2", ibias_line[0], -47.5, ibias_line[1], -1.0)

    # Mb's sources up to the ring
    for x in vss:
        box("Metal1", x - STRIP / 2, FINGER - 0.1, x + STRIP / 2, RING_TOP + 0.1)

    # Dummy finger tied to vss on the free side
    dummy, dummy_gate = nmos(dummy_x, 1)
    strap(dummy_gate, "top")
    box("Metal1", dummy[0] - 0.08, FINGER, dummy[1] + 0.08, RING_TOP + 0.1)

    # vcas down to Mbc's gate
    middle = sum(mbc_gates) / len(mbc_gates)
    box("Metal2", middle - 0.5, top_bar[0], middle + 0.5, VCAS_Y[1])
    cuts("Via1", middle - 0.5, top_bar[0], middle + 0.5, top_bar[1])

    # Feed into M1's gate port, its top end beside the gate exit
    print("placing Rfeed and Cbias")
    feed_y = -3.3 - 0.43 - RFEED_LENGTH
    rppd(RFEED_X, feed_y, 0.5, RFEED_LENGTH)
    box("Metal1", RFEED_X + 0.02, -3.6, link + 1.1, -3.3)
    cuts("Via1", link, -3.6, link + 1.1, -3.3, margin=0.0)
    box("Metal1", ibias_line[0], feed_y - 0.43, RFEED_X + 0.48, feed_y - 0.13)
    cuts("Via1", ibias_line[0], feed_y - 0.43, ibias_line[1], feed_y - 0.13, margin=0.0)
    label("Metal2", "ibias", sum(ibias_line) / 2, -40.0)

    # Cbias: bottom plate to the ring, top plate to ibias
    place("cmim", *CBIAS_AT, w=microns(CBIAS_SIDE), l=microns(CBIAS_SIDE))
    ring_left = dummy_x - 1.0
    stack(CBIAS_AT[0] + CBIAS_SIDE + 0.2, 0.0, ring_left, 5.0)
    box("TopMetal1", -16.0, -9.8, -11.5, -3.5)
    stack(-15.3, -9.5, -12.3, -7.5, "Metal2", "TopMetal1")
    box("Metal2", -15.3, -9.3, ibias_line[1], -7.7)
    return ring_left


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
    box("Metal2", -5.0, VCAS_Y[0], RCAS_X + 1.0, VCAS_Y[1])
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

    # Top plates all on vdd, bottom plates joined by kind
    side, reach = DECAP_SIDE, ARRAY_PITCH
    for (row, column), (x, y) in corner.items():
        if (row, column + 1) in corner:
            box("TopMetal1", x + side - 0.7, y + 10.0, x + reach + 0.7, y + side - 10.0)
            if kinds[row][column] == kinds[row][column + 1]:
                box("Metal5", x + side + 0.3, y + 10.0, x + reach - 0.3, y + side - 10.0)
        if (row + 1, column) in corner:
            box("TopMetal1", x + 10.0, y + side - 0.7, x + side - 10.0, y + reach + 0.7)
            if kinds[row][column] == kinds[row + 1][column]:
                box("Metal5", x + 10.0, y + side + 0.3, x + side - 10.0, y + reach - 0.3)
    x, y = corner[0, 0]
    label("TopMetal1", "vdd", x + side / 2, y + side / 2)

    # Rsnub in the gap between the rows of the last column, snub above and vss below
    x, y = corner[0, 3]
    snub = (x + 19.0, y + DECAP_SIDE + 1.4)
    rppd(*snub, RSNUB_WIDTH, 0.5)
    low = (snub[1] - 0.43, snub[1] - 0.13)
    high = (snub[1] + 0.63, snub[1] + 0.93)
    stack(snub[0] + 0.02, low[0], snub[0] + RSNUB_WIDTH - 0.02, low[1])
    stack(snub[0] + 0.02, high[0], snub[0] + RSNUB_WIDTH - 0.02, high[1])
    box("Metal5", snub[0], y + DECAP_SIDE, snub[0] + RSNUB_WIDTH, low[1])
    box("Metal5", snub[0], high[0], snub[0] + RSNUB_WIDTH, y + ARRAY_PITCH)


def ties(left, right):
    print("placing the substrate ring")
    x1, x2 = left - RING, right + RING
    y1, y2 = RING_BOTTOM - RING, RING_TOP + RING
    height = y2 - y1 - 2 * RING
    place("ptap1", x1, y1, w=microns(round(x2 - x1, 3)), l=microns(RING))
    place("ptap1", x1, y2 - RING, w=microns(round(x2 - x1, 3)), l=microns(RING))
    place("ptap1", x1, y1 + RING, w=microns(RING), l=microns(round(height, 3)))
    place("ptap1", x2 - RING, y1 + RING, w=microns(RING), l=microns(round(height, 3)))
    box("Metal1", x1, y1, x2, y1 + RING)
    box("Metal1", x1, y2 - RING, x2, y2)
    box("Metal1", x1, y1, x1 + RING, y2)
    box("Metal1", x2 - RING, y1, x2, y2)
    label("Metal1", "vss", 25.0, y1 + RING / 2)


def picture():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(GDS, "sg13g2", True)
    view.load_layer_props(db.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    view.zoom_fit()
    area = top.dbbox()
    view.save_image(PNG, 800, round(800 * area.height() / area.width()))
    os.makedirs(os.path.dirname(README_PNG), exist_ok=True)
    shutil.copyfile(PNG, README_PNG)


link, link2 = pair()
left = mirror(link)
right = vcas_stack(link2)
capacitors()
ties(left, right)

# Write the flat cell
top.flatten(True)
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"wrote {os.path.relpath(GDS, ROOT)} ({top.dbbox().width():.1f} x {top.dbbox().height():.1f} um)")
picture()
print(f"wrote {os.path.relpath(PNG, ROOT)} and {os.path.relpath(README_PNG, ROOT)}")
