# Hemla constant-gm reference layout
import os
import shutil
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.kit import Drawing, microns, picture, spread

GDS = os.path.join(ROOT, "build", "gds", "cgm_ref.gds")
PNG = os.path.join(ROOT, "build", "gds", "cgm_ref.png")
README_PNG = os.path.join(ROOT, "doc", "cgm_ref.png")

# Device sizes (um)
PAIR_LENGTH = 1.04
PAIR_FINGER = 2.5
UNIT_FINGERS = 8
MULTIPLIED_FINGERS = 64
MIRROR_LENGTH = 1.0
MIRROR_FINGER = 5.0
BRANCH_FINGERS = 4
OUTPUT_WIDTH = 150.0
OUTPUT_FINGERS = 30
R1 = (2.0, 16.4)
KICK = (0.5, 2.0)       # XMS1, width and length
HOLD = (1.0, 0.5)       # XMS2
PULL_UP = (0.5, 10.0)   # XMS3

# Kit geometry (um)
PAD = 0.21
RING = 0.78
NTAP = 1.0
CUTS = {"Via1": (0.19, 0.22), "Via2": (0.19, 0.22)}
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "EXTBlock": (111, 0)}

# Kit wiring figures: sheet in ohm/sq and Via1 in ohm a cut, nominal and at the high-resistance corner
SHEET = {"Metal1": (0.110, 0.135), "Metal2": (0.088, 0.103), "Via1": (9.0, 20.0)}
DENSITY_LIMIT = {"Metal1": 1.0, "Metal2": 2.0, "Via1": 0.4}

# XMP3's current at ff_hot (1.32 V, 105 C), the highest of the five corners, from the startup testbench on the
# extracted reference
OUTPUT_MA = 0.598
BRANCH_MA = OUTPUT_MA * BRANCH_FINGERS * MIRROR_FINGER / OUTPUT_WIDTH

# Floorplan (um): the NMOS pair's first row starts at the origin
ROW_GAP = 0.9
SEGMENT_GAP = 1.0
ROW1_DRAIN = (1.5, 2.3)
ROW2_DRAIN = (0.2, 1.0)
NSRC_REACH = 1.27
NSRC_X = (-2.0, -1.0)
R1_AT = (-20.0, 2.0)
R1_SPACE = 0.9
HOLD_AT = (66.0, 0.5)
KICK_AT = (68.5, 0.5)
KICK_Y = (-0.9, -0.5)
KICK_X = (71.8, 72.3)
PTAP = (-22.0, -3.0, 74.0, 8.78)
MIRROR_AT = (3.52, 12.5)
TRACKS = {"pbias": (0.3, 1.1), "nbias": (1.5, 2.3), "ibias": (2.7, 4.7)}
RAIL_TOP = 19.3
PULL_UP_AT = (61.5, 13.0)
PULL_UP_GATE = 5.64
NTAP_BOX = (1.5, 10.54, 74.5, 20.0)
IBIAS_END = 77.0

drawing = Drawing("cgm_ref", LAYERS, CUTS)
box, label, place, cuts = drawing.box, drawing.label, drawing.place, drawing.cuts


def mos(kind, x, y, fingers, width, length):
    """Place one PCell; returns its strip centres and its gates as (left, right)."""
    place(kind, x, y, w=microns(fingers * width), l=microns(length), ng=str(fingers))
    pitch = 0.38 + length
    strips = [x + 0.15 + pitch * k for k in range(fingers + 1)]
    gates = [(x + 0.34 + pitch * k, x + 0.34 + pitch * k + length) for k in range(fingers)]
    return strips, gates


def pads(strips, rows):
    """Metal1 pads with a Via1 column on each strip; returns the cut count of one strip."""
    count = 0
    for x in strips:
        box("Metal1", x - PAD / 2, rows[0], x + PAD / 2, rows[1])
        count = cuts("Via1", x - 0.095, rows[0], x + 0.095, rows[1], margin=0.0)
    return count


def extend(strips, y1, y2):
    for x in strips:
        box("Metal1", x - 0.08, y1, x + 0.08, y2)


def gate_contacts(left, right, y):
    for x in spread(left, right, 0.16, 0.18, 0.07):
        box("Cont", x, y, x + 0.16, y + 0.16)


def dummy_gate(gate, y, end):
    """Poly pad and contact past the diffusion end of a dummy finger."""
    left, right = gate
    if end == "bottom":
        box("GatPoly", left, y - 0.53, right, y - 0.18)
        gate_contacts(left, right, y - 0.46)
    else:
        box("GatPoly", left, y + 0.18, right, y + 0.53)
        gate_contacts(left, right, y + 0.30)


def segment(x, y, fingers, end, width=PAIR_FINGER):
    """A run of the pair between two dummy fingers tied to the run's source.

    Sources sit on the even strips, so both ends are sources and each dummy is shorted to the source bar that
    runs along the outer end. Returns the device's strips and gates.
    """
    pitch = 0.38 + PAIR_LENGTH
    outer_left, left_gate = mos("nmos", x, y, 1, width, PAIR_LENGTH)
    strips, gates = mos("nmos", x + pitch, y, fingers, width, PAIR_LENGTH)
    outer_right, right_gate = mos("nmos", x + pitch * (fingers + 1), y, 1, width, PAIR_LENGTH)
    for gate in (left_gate[0], right_gate[0]):
        dummy_gate(gate, y if end == "bottom" else y + width, end)

    # Source bar along the outer end, under the dummies' gate contacts
    sources = [outer_left[0]] + strips[0::2] + [outer_right[-1]]
    if end == "bottom":
        bar = (y - 0.53, y - 0.23)
        extend(sources, bar[0], y + 0.1)
    else:
        bar = (y + width + 0.23, y + width + 0.53)
        extend(sources, y + width - 0.1, bar[1])
    box("Metal1", sources[0] - 0.08, bar[0], sources[-1] + 0.08, bar[1])
    return strips, gates, bar


def pair():
    print("placing XMN1 and XMN2 in a common centroid")
    # Each row is XMN2, XMN1, XMN2 with XMN2 split in halves, and both rows alike, so both devices share one
    # centroid in x and y. XMN1 sources on vss and XMN2 on nsrc, so the runs are separate diffusions, each between
    # dummies, and every active finger has a gate at the same pitch on both sides.
    pitch = 0.38 + PAIR_LENGTH
    half = MULTIPLIED_FINGERS // 4
    unit = UNIT_FINGERS // 2
    row2 = PAIR_FINGER + ROW_GAP
    starts = {}
    x = 0.0
    for name, fingers in (("left", half), ("unit", unit), ("right", half)):
        starts[name] = (x, fingers)
        x += pitch * (fingers + 2) + 0.3 + SEGMENT_GAP
    runs = {}
    for name, (x, fingers) in starts.items():
        runs[name, 1] = segment(x, 0.0, fingers, "bottom")
        runs[name, 2] = segment(x, row2, fingers, "top")

    # One poly bar a run joins both rows' gates across the gap, and one Metal1 bar carries nbias along the pair
    gate_y = PAIR_FINGER + ROW_GAP / 2
    for name in starts:
        gates = runs[name, 1][1]
        box("GatPoly", gates[0][0], PAIR_FINGER + 0.18, gates[-1][1], row2 - 0.18)
        for gate in gates:
            gate_contacts(*gate, gate_y - 0.08)
    first = runs["left", 1][1][0][0]
    gate_bar = (gate_y - 0.15, gate_y + 0.15)
    box("Metal1", first - 0.1, gate_bar[0], HOLD_AT[0] + 0.74, gate_bar[1])

    # Drains of both rows on one Metal2 block a run; XMN1's block takes the gate bar too
    blocks = {}
    for name in starts:
        drains1 = runs[name, 1][0][1::2]
        drains2 = runs[name, 2][0][1::2]
        pads(drains1, ROW1_DRAIN)
        pads(drains2, (row2 + ROW2_DRAIN[0], row2 + ROW2_DRAIN[1]))
        block = (drains1[0] - 0.2, ROW1_DRAIN[0], drains1[-1] + 0.2, row2 + ROW2_DRAIN[1])
        box("Metal2", *block)
        blocks[name] = block
    x1, _, x2, _ = blocks["unit"]
    cuts("Via1", x1, gate_bar[0], x2, gate_bar[1])

    # XMN1's source bars straight to the ring, XMN2's onto an nsrc loop on Metal2 that closes at the left
    bottom = runs["unit", 1][2]
    top_bar = runs["unit", 2][2]
    x1 = starts["unit"][0] + 0.07
    x2 = x1 + pitch * (unit + 2) + 0.16
    box("Metal1", x1, PTAP[1] + RING - 0.1, x2, bottom[1])
    box("Metal1", x1, top_bar[0], x2, PTAP[3] - RING + 0.1)
    nsrc_bottom = (runs["left", 1][2][0] - NSRC_REACH + 0.3, runs["left", 1][2][1])
    nsrc_top = (runs["left", 2][2][0], runs["left", 2][2][1] + NSRC_REACH - 0.3)
    right_end = starts["right"][0] + pitch * (half + 2) + 0.3
    box("Metal2", NSRC_X[0], nsrc_bottom[0], right_end, nsrc_bottom[1])
    box("Metal2", NSRC_X[0], nsrc_top[0], right_end, nsrc_top[1])
    box("Metal2", NSRC_X[0], nsrc_bottom[0], NSRC_X[1], nsrc_top[1])
    for name in ("left", "right"):
        x1 = starts[name][0]
        x2 = x1 + pitch * (half + 2) + 0.3
        cuts("Via1", x1 + 0.1, runs[name, 1][2][0], x2 - 0.1, runs[name, 1][2][1])
        cuts("Via1", x1 + 0.1, runs[name, 2][2][0], x2 - 0.1, runs[name, 2][2][1])
    return blocks, gate_bar


def resistor(x, y, width, length):
    """rppd turned to run along x, body from (x, y) to (x + length, y + width); returns its end pads."""
    place("rppd", x + length, y, rotation=1, w=microns(width), l=microns(length), b="0")

    # Cover the body with EXTBlock here too, since a GDS that Magic writes drops it
    box("EXTBlock", x, y - 0.2, x + length, y + width + 0.2)
    return (x - 0.43, x - 0.13), (x + length + 0.13, x + length + 0.43)


def reference_resistor():
    print("placing R1 between two dummies")
    # R1 sits between two dummy strips of its own size, so its edges etch like its middle; the dummies have both
    # ends on vss.
    width, length = R1
    x, y = R1_AT
    ring_left = PTAP[0] + RING
    for row in (-1, 0, 1):
        bottom = y + row * (width + R1_SPACE)
        left, right = resistor(x, bottom, width, length)
        box("Metal1", ring_left - 0.1, bottom + 0.02, left[1], bottom + width - 0.02)
        if row == 0:
            box("Metal1", right[0], bottom + 0.5, NSRC_X[1], bottom + width - 0.5)
            cuts("Via1", NSRC_X[0], bottom + 0.5, NSRC_X[1], bottom + width - 0.5)
        elif row < 0:
            box("Metal1", right[0], PTAP[1] + RING - 0.1, right[1], bottom + 0.02)
        else:
            box("Metal1", right[0], bottom + width - 0.02, right[1], PTAP[3] - RING + 0.1)


def start_up(blocks, gate_bar):
    print("placing the start-up XMS1 and XMS2")
    ring_inner = PTAP[1] + RING

    # XMS2: source to the ring, drain to kick, gate up to the nbias bar
    x, y = HOLD_AT
    width, length = HOLD
    strips, gates = mos("nmos", x, y, 1, width, length)
    extend(strips[:1], ring_inner - 0.1, y + 0.1)
    left, right = gates[0]
    box("GatPoly", left, y + width + 0.18, right, y + width + 0.53)
    gate_contacts(left, right, y + width + 0.30)
    middle = (left + right) / 2
    box("Metal1", middle - 0.15, y + width + 0.23, middle + 0.15, gate_bar[1])
    extend(strips[1:], KICK_Y[0], y + 0.1)
    box("Metal1", strips[1] - PAD / 2, KICK_Y[0], strips[1] + PAD / 2, KICK_Y[1])
    cuts("Via1", strips[1] - 0.095, KICK_Y[0], strips[1] + 0.095, KICK_Y[1], margin=0.0)

    # XMS1: source to the ring, drain up to pbias
    x, y = KICK_AT
    width, length = KICK
    strips, gates = mos("nmos", x, y, 1, width, length)
    extend(strips[:1], ring_inner - 0.1, y + 0.1)
    extend(strips[1:], y + width - 0.1, ROW1_DRAIN[1])
    pads(strips[1:], ROW1_DRAIN)
    box("Metal2", blocks["right"][2] - 0.1, ROW1_DRAIN[0], strips[1] + 0.3, ROW1_DRAIN[1])

    # XMS1's gate from below, down to kick
    left, right = gates[0]
    box("GatPoly", left, y - 0.53, right, y - 0.18)
    middle = (left + right) / 2
    gate_contacts(middle - 0.15, middle + 0.15, y - 0.46)
    box("Metal1", middle - 0.15, KICK_Y[0], middle + 0.15, y - 0.23)
    cuts("Via1", middle - 0.15, KICK_Y[0], middle + 0.15, KICK_Y[1])

    # kick along Metal2, then up to XMS3
    box("Metal2", HOLD_AT[0] + 0.8, KICK_Y[0], KICK_X[1], KICK_Y[1])
    box("Metal2", KICK_X[0], KICK_Y[0], KICK_X[1], PULL_UP_AT[1] + PULL_UP[0])


def mirror():
    print("placing XMP1, XMP2 and XMP3 interdigitated")
    # Nineteen units of two fingers share one diffusion with vdd on every other strip. XMP1 and XMP2 take two
    # units each, placed symmetrically about the middle unit, so all three devices share one centroid; a dummy
    # finger on vdd closes each end.
    x, y = MIRROR_AT
    pitch = 0.38 + MIRROR_LENGTH
    output = OUTPUT_WIDTH / OUTPUT_FINGERS
    units = ["XMP3"] * 19
    units[4] = units[14] = "XMP1"
    units[7] = units[11] = "XMP2"
    counts = [units.count(name) * 2 for name in ("XMP1", "XMP2", "XMP3")]
    if counts != [BRANCH_FINGERS, BRANCH_FINGERS, OUTPUT_FINGERS]:
        raise ValueError("the mirror's units do not hold the schematic's finger counts")
    outer_left, left_gate = mos("pmos", x, y, 1, MIRROR_FINGER, MIRROR_LENGTH)
    strips, gates = [], []
    for index, name in enumerate(units):
        width = output if name == "XMP3" else MIRROR_FINGER
        unit_strips, unit_gates = mos("pmos", x + pitch * (1 + 2 * index), y, 2, width, MIRROR_LENGTH)
        strips += unit_strips[:2]
        gates += unit_gates
    strips.append(unit_strips[-1])
    outer_right, right_gate = mos("pmos", x + pitch * (1 + 2 * len(units)), y, 1, MIRROR_FINGER, MIRROR_LENGTH)

    # Gates from below on one poly bar; the dummies' gates from above into the vdd rail
    box("GatPoly", gates[0][0], y - 0.53, gates[-1][1], y - 0.18)
    for gate in gates:
        gate_contacts(*gate, y - 0.46)
    box("Metal1", gates[0][0] - 0.13, y - 0.53, gates[-1][1] + 0.13, y - 0.23)
    for gate in (left_gate[0], right_gate[0]):
        dummy_gate(gate, y + MIRROR_FINGER, "top")

    # Sources up to the vdd rail
    rail = (y + MIRROR_FINGER + 0.23, RAIL_TOP)
    sources = [outer_left[0]] + strips[0::2] + [outer_right[-1]]
    extend(sources, y + 0.1, rail[0] + 0.1)
    box("Metal1", sources[0] - 0.08, rail[0], sources[-1] + 0.08, rail[1])

    # Drains up to their tracks
    drains = {name: [] for name in TRACKS}
    net = {"XMP1": "nbias", "XMP2": "pbias", "XMP3": "ibias"}
    for index, name in enumerate(units):
        drains[net[name]].append(strips[1 + 2 * index])
    tracks = {name: (y + low, y + high) for name, (low, high) in TRACKS.items()}
    cut_count = {}
    for name, rows in tracks.items():
        extend(drains[name], y, rows[1])
        cut_count[name] = pads(drains[name], rows)
    left, right = strips[0] - 0.3, strips[-1] + 0.3
    box("Metal2", left, y - 0.53, right, tracks["pbias"][1])
    cuts("Via1", gates[0][0], y - 0.53, gates[-1][1], y - 0.23)
    box("Metal2", left, tracks["nbias"][0], PULL_UP_AT[0] + PULL_UP_GATE + 0.5, tracks["nbias"][1])
    box("Metal2", left, tracks["ibias"][0], IBIAS_END, tracks["ibias"][1])
    label("Metal2", "ibias", IBIAS_END - 0.5, sum(tracks["ibias"]) / 2)
    label("Metal1", "vdd", (sources[0] + sources[-1]) / 2, sum(rail) / 2)
    return {"units": units, "strips": strips, "tracks": tracks, "rail": rail, "cuts": cut_count["ibias"],
            "vdd_x": (sources[0] + sources[-1]) / 2}


def pull_up(tracks):
    print("placing the start-up XMS3")
    x, y = PULL_UP_AT
    width, length = PULL_UP
    strips, _ = mos("pmos", x, y, 1, width, length)

    # Source to the rail, drain down to kick, gate from above to nbias
    extend(strips[:1], y + 0.1, RAIL_TOP)
    middle = x + PULL_UP_GATE
    box("GatPoly", middle - 0.15, y + width + 0.18, middle + 0.15, y + width + 0.53)
    gate_contacts(middle - 0.15, middle + 0.15, y + width + 0.30)
    box("Metal1", middle - 0.15, y + width + 0.23, middle + 0.15, tracks["nbias"][0] + 0.6)
    cuts("Via1", middle - 0.15, tracks["nbias"][0] + 0.05, middle + 0.15, tracks["nbias"][0] + 0.6)
    box("Metal1", strips[1] - PAD / 2, y, strips[1] + PAD / 2, y + width)
    cuts("Via1", strips[1] - 0.095, y, strips[1] + 0.095, y + width, margin=0.0)


def risers(blocks, tracks):
    print("joining the pair to the mirror on Metal3")
    # pbias from each XMN2 block up to the mirror's pbias block, nbias from XMN1's block up to its track
    ends = {"left": "pbias", "unit": "nbias", "right": "pbias"}
    for name, net in ends.items():
        x1, y1, x2, y2 = blocks[name]
        middle = (x1 + x2) / 2
        low, high = tracks[net]
        if net == "pbias":
            low = MIRROR_AT[1] - 0.53
        box("Metal3", middle - 0.5, y1, middle + 0.5, high)
        cuts("Via2", middle - 0.5, y1, middle + 0.5, y2)
        cuts("Via2", middle - 0.5, low, middle + 0.5, high)


def ties():
    print("placing the guard rings")
    # ptap ring around the NMOS and R1
    x1, y1, x2, y2 = PTAP
    drawing.ptap_ring(x1, y1, x2, y2, RING)
    label("Metal1", "vss", 30.0, y1 + RING / 2)

    # ntap ring around the PMOS, all in one NWell. The sides run at full height, because the ntap's contacts sit
    # closer to its long edges than to its ends and two ends that meet break the contact spacing.
    x1, y1, x2, y2 = NTAP_BOX
    length = x2 - x1 - 2 * NTAP
    place("ntap1", x1, y1, w=microns(NTAP), l=microns(y2 - y1))
    place("ntap1", x2 - NTAP, y1, w=microns(NTAP), l=microns(y2 - y1))
    place("ntap1", x1 + NTAP, y1, w=microns(length), l=microns(NTAP))
    place("ntap1", x1 + NTAP, y2 - NTAP, w=microns(length), l=microns(NTAP))
    box("Metal1", x1, y1, x2, y1 + NTAP)
    box("Metal1", x1, y2 - NTAP, x2, y2)
    box("Metal1", x1, y1, x1 + NTAP, y2)
    box("Metal1", x2 - NTAP, y1, x2, y2)
    box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)


def wiring(drawn):
    """Print the output current's path from vdd to ibias, and its current density."""
    print(f"output current path at {OUTPUT_MA:.3f} mA (XMP3 at ff_hot), farthest XMP3 finger from each port")
    strips, tracks, rail = drawn["strips"], drawn["tracks"], drawn["rail"]
    outputs = [index for index, name in enumerate(drawn["units"]) if name == "XMP3"]
    far_source = strips[2 * outputs[-1] + 2]
    far_drain = strips[1 + 2 * outputs[0]]
    rail_width = NTAP_BOX[3] - rail[0]
    strip_current = 2 * OUTPUT_MA / OUTPUT_FINGERS
    supply = OUTPUT_MA + 2 * BRANCH_MA

    # Each piece: layer, length or cut count, width, current
    pieces = [
        ("vdd rail to the farthest source", "Metal1", far_source - drawn["vdd_x"], rail_width, supply),
        ("source strip, rail to the finger's far end", "Metal1", rail[0] - MIRROR_AT[1], 0.16, strip_current),
        ("drain strip, far end to the ibias track", "Metal1", tracks["ibias"][0] - MIRROR_AT[1], 0.16, strip_current),
        ("Via1 onto the ibias track", "Via1", drawn["cuts"], 0.19, strip_current),
        ("ibias track to the port", "Metal2", IBIAS_END - far_drain, tracks["ibias"][1] - tracks["ibias"][0],
         OUTPUT_MA),
    ]
    total = [0.0, 0.0]
    exceeded = []
    print(f"  {'piece':<44} {'layer':<7} {'ohm':>6} {'ohm hi':>7} {'mA':>6} {'density':>14} {'limit':>12}")
    for name, layer, size, width, current in pieces:
        nominal, high = SHEET[layer]
        if layer == "Via1":
            resistance = (nominal / size, high / size)
            density, unit = current / size, "mA a cut"
        else:
            resistance = (nominal * size / width, high * size / width)
            density, unit = current / width, "mA/um"
        total = [total[0] + resistance[0], total[1] + resistance[1]]
        limit = DENSITY_LIMIT[layer]
        verdict = "holds" if density <= limit else "EXCEEDS"
        if density > limit:
            exceeded.append(name)
        print(f"  {name:<44} {layer:<7} {resistance[0]:6.2f} {resistance[1]:7.2f} {current:6.3f}"
              f" {density:6.3f} {unit:<8} {limit:4.1f} {verdict}")
    print(f"  {'whole path':<44} {'':<7} {total[0]:6.2f} {total[1]:7.2f}")
    if exceeded:
        raise RuntimeError(f"the kit's current density is exceeded on: {', '.join(exceeded)}")


blocks, gate_bar = pair()
reference_resistor()
start_up(blocks, gate_bar)
drawn = mirror()
pull_up(drawn["tracks"])
risers(blocks, drawn["tracks"])
ties()
wiring(drawn)

# Write the flat cell
drawing.write(GDS, ROOT)
picture(GDS, PNG, 800)
shutil.copyfile(PNG, README_PNG)
print(f"wrote {os.path.relpath(PNG, ROOT)} and {os.path.relpath(README_PNG, ROOT)}")
