"""Latch-up and wide-line spacing rules"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# Drawing layers from the kit's layer table (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# LU.b, SG13G2 Layout Rules section 7.2 (Latch-up)
TIE_REACH_UM = 20.0

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class SpaceRule:
    name: str
    layer_name: str
    layer: tuple
    width_um: float
    run_um: float
    space_um: float

    def describe(self):
        return (f"{self.layer_name} space {self.space_um:g} um beside lines wider than {self.width_um:g} um"
                f" over a run above {self.run_um:g} um")


def metal_rules(number, layer):
    # Mn.e and Mn.f, SG13G2 Layout Rules section 5.17 (Metal(n))
    return [SpaceRule(f"M{number}.e", f"Metal{number}", layer, 0.39, 1.0, 0.24),
            SpaceRule(f"M{number}.f", f"Metal{number}", layer, 10.0, 10.0, 0.6)]


SPACE_RULES = {rule.name: rule for rule in [
    # M1.e and M1.f, SG13G2 Layout Rules section 5.16 (Metal1)
    SpaceRule("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    SpaceRule("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    *metal_rules(2, METAL2),
    *metal_rules(3, METAL3),
    *metal_rules(4, METAL4),
    *metal_rules(5, METAL5),

    # TM2.bR, SG13G2 Layout Rules section 5.25 (TopMetal2). The kit's deck runs it only with
    # its recommended rules and leaves out TopMetal2 under the inductor marker. The core
    # draws no coil, and every TopMetal2 shape is measured here.
    SpaceRule("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]}

# M5.k, SG13G2 Layout Rules section 5.17 (Metal(n)): Metal5 over the cell's bounding box, as the kit's density
# deck takes it; a MIM array's bottom plates can pass it
METAL5_MAX = 0.60

# Layers without which the rules cannot be measured at all
REQUIRED = {"Activ": ACTIV, "Metal1": METAL1}


def plural(count, noun):
    return f"{count} {noun}{'' if count == 1 else 's'}"


@dataclass
class Finding:
    rule: str
    check: str
    count: int = 0
    worst: str = ""
    note: str = ""
    scope: str = ""

    def line(self):
        text = f"{self.rule:<7} {self.check}: "
        if self.note and not self.count:
            return text + self.note
        text += plural(self.count, "violation")
        text += f" {self.scope}" if self.scope else ""
        return text + (f", worst {self.worst}" if self.worst else "")


class Drawing:
    def __init__(self, path):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"{path}: no such file")
        with open(path, "rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise RuleError(f"{path} is not a GDS file")

        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"{path} could not be read: {error}") from None

        tops = self.layout.top_cells()
        if not tops:
            raise RuleError(f"{path} has no top cell")
        if len(tops) > 1:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path} has {len(tops)} top cells ({names}), where one is expected")
        self.path = path
        self.top = tops[0]
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def missing(self, layers):
        return [f"{name} ({layer[0]}/{layer[1]})" for name, layer in layers.items() if self.region(layer).is_empty()]

    def units(self, value_um):
        value = value_um / self.dbu
        if abs(value - round(value)) > 1e-6:
            raise RuleError(f"{value_um} um is off the {self.dbu} um database grid")
        return round(value)

    def place(self, point):
        return f"({point[0] * self.dbu:.3f}, {point[1] * self.dbu:.3f})"


def circle(radius):
    # Truncate every vertex toward the centre and use enough of them that the sag
    # stays under one grid step, so the reach errs short rather than long
    count = math.ceil(math.pi / math.acos(1 - 1 / radius))
    return db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / count)),
                                int(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


def corners(region):
    points = []
    for polygon in region.each():
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
        for hole in range(polygon.holes()):
            points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return np.array(points, dtype=float)


def tie_distance(points, ties):
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for polygon in ties.each() for edge in polygon.each_edge()], dtype=float)
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1.0)

    # Walk the points in blocks to bound the point-by-segment arrays
    nearest = []
    for block in range(0, len(points), 256):
        offset = points[block:block + 256, None, :] - start[None, :, :]
        along = np.clip((offset * direction).sum(axis=2) / length, 0.0, 1.0)
        gap = offset - along[:, :, None] * direction
        nearest.append(np.sqrt((gap ** 2).sum(axis=2)).min(axis=1))
    return np.concatenate(nearest)


def latchup(drawing):
    finding = Finding("LU.b", f"N+ outside a well within {TIE_REACH_UM:g} um of a substrate tie")
    active = drawing.region(ACTIV)
    if active.is_empty():
        raise RuleError(f"{drawing.path} has no Activ ({ACTIV[0]}/{ACTIV[1]}) in its top cell, so LU.b cannot be measured")

    # Sort Activ into N+ and substrate ties outside the wells
    wells = drawing.region(NWELL) + drawing.region(PWELL_BLOCK)
    implant = drawing.region(PSD)
    n_plus = (active - implant - drawing.region(NSD_BLOCK)) - wells
    ties = (active & implant) - wells
    if n_plus.is_empty():
        finding.note = "no N+ outside a well"
        return finding

    finding.scope = f"in {plural(n_plus.count(), 'N+ area')} with {plural(ties.count(), 'tie')}"
    if ties.is_empty():
        center = n_plus.bbox().center()
        finding.count = n_plus.count()
        finding.worst = f"no substrate tie drawn, N+ at {drawing.place((center.x, center.y))}"
        return finding

    # Take out what the ties sized by reach / sqrt(2) cover, which stays within reach because
    # Activ has no acute corner, and measure the rest against a circle. Every part of an N+
    # area must be in reach, whereas the kit's deck passes an area that touches the reach
    # anywhere, so a long strip with a tie at one end fails here only.
    reach = drawing.units(TIE_REACH_UM)
    candidates = n_plus - ties.sized(int(reach / math.sqrt(2)))
    if not candidates.is_empty():
        nearby = ties.interacting(candidates.sized(reach + 1))
        candidates -= nearby.minkowski_sum(circle(reach))
    if candidates.is_empty():
        return finding

    # Report the corner farthest from any tie
    finding.count = n_plus.interacting(candidates).count()
    points = corners(candidates)
    distance = tie_distance(points, ties)
    far = int(np.argmax(distance))
    finding.worst = f"{distance[far] * drawing.dbu:.3f} um from a tie at {drawing.place(points[far])}"
    return finding


def shared(edge, other):
    if edge.side_of(other.p1) or edge.side_of(other.p2):
        return 0.0
    length = edge.length()
    direction = edge.d()
    ends = sorted((point - edge.p1).sprod(direction) / length for point in (other.p1, other.p2))
    return max(0.0, min(length, ends[1]) - max(0.0, ends[0]))


def wide_space(drawing, rule):
    finding = Finding(rule.name, rule.describe())
    metal = drawing.region(rule.layer)
    if metal.is_empty():
        finding.note = f"no {rule.layer_name} drawn"
        return finding

    # Open the metal by the width to keep the wide lines only
    half = drawing.units(rule.width_um / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        finding.note = f"no {rule.layer_name} line wider than {rule.width_um:g} um"
        return finding

    finding.scope = f"beside {plural(wide.count(), 'wide shape')}"

    # Index the edges of the wide lines
    border = db.Shapes()
    for edge in wide.edges().each():
        border.insert(edge)

    # Find close spaces with a long run, notches included, and keep those beside a wide edge
    run = drawing.units(rule.run_um)
    pairs = metal.space_check(drawing.units(rule.space_um), False, db.Metrics.Projection, None, run + 1, None)
    found = []
    for pair in pairs.each():
        if any(shared(edge, shape.edge) > run
               for edge in (pair.first, pair.second) for shape in border.each_touching(edge.bbox())):
            found.append(pair)

    # Report the narrowest space
    finding.count = len(found)
    if found:
        worst = min(found, key=lambda pair: (pair.distance(), pair.bbox().center().x, pair.bbox().center().y))
        center = worst.bbox().center()
        finding.worst = f"{worst.distance() * drawing.dbu:.3f} um at {drawing.place((center.x, center.y))}"
    return finding


def metal5_density(drawing):
    finding = Finding("M5.k", f"Metal5 density at most {METAL5_MAX:.0%} of the bounding box")
    area = drawing.top.bbox().area()
    if not area:
        raise RuleError(f"{drawing.path} has an empty top cell")
    density = drawing.region(METAL5).area() / area
    if density > METAL5_MAX:
        finding.count = 1
        finding.worst = f"{density:.2%}"
    else:
        finding.note = f"{density:.2%}"
    return finding


def measure(drawing):
    yield latchup(drawing)
    for rule in SPACE_RULES.values():
        yield wide_space(drawing, rule)
    yield metal5_density(drawing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds", help="layout to measure, e.g. build/gds/lna_core.gds")
    arguments = parser.parse_args(argv)

    try:
        drawing = Drawing(arguments.gds)
        missing = drawing.missing(REQUIRED)
        if missing:
            raise RuleError(f"{drawing.path} has no {' or '.join(missing)} in its top cell")
        print(f"Measuring {drawing.path}, top cell {drawing.top.name} flattened, grid {drawing.dbu:g} um", flush=True)

        broken = []
        for finding in measure(drawing):
            print(finding.line(), flush=True)
            if finding.count:
                broken.append(finding.rule)
    except RuleError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    except Exception as error:
        print(f"Error: {type(error).__name__}: {error}", file=sys.stderr)
        return 2

    if broken:
        print(f"Rules broken: {', '.join(broken)}")
        return 1
    print("Rules hold: LU.b, the wide-line spacing of Metal1 to Metal5 and TopMetal2, and Metal5's density")
    return 0


if __name__ == "__main__":
    sys.exit(main())
