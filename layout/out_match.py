# Hemla output match layout
import os
import re
import shutil
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from layout.kit import Drawing, microns, picture

GDS = os.path.join(ROOT, "build", "gds", "out_match.gds")
PNG = os.path.join(ROOT, "build", "gds", "out_match.png")
README_PNG = os.path.join(ROOT, "doc", "out_match.png")
EXTRACTION = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                          "ihp-sg13g2-extract.tech")

# Device and lead sizes (um); the leads match the core's 8 um drain line
CS_SIDE = 14.3
LEAD = 8.0
REACH = 5.0
LANDING = 4.0

# Kit geometry (um)
RING = 0.78
RING_GAP = 2.0
PLATE_MARGIN = 0.6
TOP_SPACE = 1.64
CUTS = {"Via2": (0.19, 0.29), "Via3": (0.19, 0.29), "Via4": (0.19, 0.29), "TopVia1": (0.42, 0.42)}
STACK = ["Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]
LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
          "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "Vmim": (129, 0)}

# Magic's names for the layers in the RF path
MAGIC = {"Metal5": "metal5", "TopMetal1": "metal6", "Via2": "via2", "Via3": "via3", "Via4": "via4",
         "TopVia1": "via5"}
VARIANTS = {"nominal": "(),(lvs)", "high": "(hrhc),(hrlc)"}

drawing = Drawing("out_match", LAYERS, CUTS)
top, layers = drawing.top, drawing.layers
box, label, place = drawing.box, drawing.label, drawing.place
path = []


def cuts(layer, x1, y1, x2, y2):
    return drawing.cuts(layer, x1, y1, x2, y2, 0.42 if layer == "TopVia1" else 0.05)


def stack(x1, y1, x2, y2, low, high, what):
    for name in STACK[STACK.index(low):STACK.index(high) + 1]:
        if name in CUTS:
            count = cuts(name, x1, y1, x2, y2)
            path.append((f"{what}, {count} cuts", name, 1 / count))
        else:
            box(name, x1, y1, x2, y2)


def capacitor():
    print(f"placing Cs, {CS_SIDE} um square")
    cell = place("cmim", 0.0, 0.0, w=microns(CS_SIDE), l=microns(CS_SIDE))
    plate = cell.dbbox_per_layer(layers["TopMetal1"])
    count = db.Region(cell.begin_shapes_rec(layers["Vmim"])).count()

    # Count Vmim at TopVia1's figure, since the extraction file gives the MIM's own cut none
    path.append((f"Cs top plate, {count} Vmim cuts", "TopVia1", 1 / count))

    # Each plate is fed from one edge and spreads the current over its area: a third of a square
    path.append(("Cs top plate", "TopMetal1", 1 / 3))
    path.append(("Cs bottom plate", "Metal5", 1 / 3))
    return plate


def leads(plate):
    print("drawing the drain lead onto the top plate and rfout off the bottom plate")
    middle = CS_SIDE / 2
    x1, x2 = middle - LEAD / 2, middle + LEAD / 2
    ring_out = PLATE_MARGIN + RING_GAP + RING

    # Drain from the core's Metal2 and Metal3 line up to TopMetal1 and onto the top plate
    drain_y = CS_SIDE + ring_out + REACH
    stack(x1, drain_y - LANDING, x2, drain_y, "Metal2", "TopMetal1", "drain landing")
    box("TopMetal1", x1, plate.top - 1.0, x2, drain_y)
    path.append(("drain lead", "TopMetal1", (drain_y - LANDING / 2 - plate.top) / LEAD))
    label("Metal2", "drain", middle, drain_y - LANDING / 2)

    # Put the bottom plate on rfout, where its few fF to the substrate sit beside the pad and the 50 ohm load
    # instead of detuning the Ld tank. On the extracted amplifier this reads 0.1 dB better S22 at ss_cold.
    rfout_y = -ring_out - REACH
    edge = plate.bottom - TOP_SPACE
    box("Metal5", x1, rfout_y, x2, -PLATE_MARGIN)
    box("TopMetal1", x1, rfout_y, x2, edge)
    count = cuts("TopVia1", x1, rfout_y, x2, edge)
    path.append(("rfout lead", "Metal5", (-PLATE_MARGIN - (edge + rfout_y) / 2) / LEAD))
    path.append((f"rfout landing, {count} cuts", "TopVia1", 1 / count))
    label("TopMetal1", "rfout", middle, rfout_y + LANDING / 2)


def ties():
    print("placing the substrate ring")
    x1 = -PLATE_MARGIN - RING_GAP - RING
    x2 = CS_SIDE + PLATE_MARGIN + RING_GAP + RING
    drawing.ptap_ring(x1, x1, x2, x2, RING)
    label("Metal1", "vss", x1 + RING / 2, CS_SIDE / 2)


def sheets():
    """Sheet and cut resistances (ohm) of each variant in the kit's Magic extraction file."""
    values = {name: {} for name in VARIANTS}
    current = None
    with open(EXTRACTION, encoding="utf-8") as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "variants":
                current = next((name for name, key in VARIANTS.items() if words[1:] == [key]), None)
            elif current and words[0] == "resist" and words[1].startswith("(allm"):
                values[current][words[1].split("/")[1]] = int(words[2]) / 1000
            elif current and words[0] == "contact" and re.fullmatch(r"via\d", words[1]):
                values[current][words[1]] = int(words[2]) / 1000
    return values


def resistance():
    values = sheets()
    print(f"RF path from drain to rfout, from {os.path.basename(EXTRACTION)} (nominal and high-resistance corner):")
    total = {name: 0.0 for name in VARIANTS}
    for what, layer, squares in path:
        ohms = {name: squares * values[name][MAGIC[layer]] for name in VARIANTS}
        for name in VARIANTS:
            total[name] += ohms[name]
        print(f"  {what:<32} {layer:<10} {ohms['nominal'] * 1000:6.1f} {ohms['high'] * 1000:6.1f} mohm")
    print(f"  {'total':<32} {'':<10} {total['nominal'] * 1000:6.1f} {total['high'] * 1000:6.1f} mohm")


plate = capacitor()
leads(plate)
ties()
resistance()

# Write the flat cell
drawing.write(GDS, ROOT)
picture(GDS, PNG, 600)
shutil.copyfile(PNG, README_PNG)
print(f"wrote {os.path.relpath(PNG, ROOT)} and {os.path.relpath(README_PNG, ROOT)}")
