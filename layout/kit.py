"""Drawing one flat cell with the kit's PCells"""
import os

import klayout.db as db
import klayout.lay as lay

GRID = 0.005

# A single column of cuts needs only the minimum cut space, where an array needs more
COLUMN_SPACE = 0.22


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{round(value, 4):g}u"


def spread(low, high, size, space, margin):
    count = int((high - low - 2 * margin + space + 1e-6) // (size + space))
    if count < 1:
        raise ValueError(f"no room for a {size} um cut between {low:.3f} and {high:.3f}")
    start = snap((low + high - count * size - (count - 1) * space) / 2)
    return [start + k * (size + space) for k in range(count)]


class Drawing:
    def __init__(self, name, layers, cut_sizes):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.numbers = layers
        self.layers = {layer: self.layout.layer(*number) for layer, number in layers.items()}
        self.cut_sizes = cut_sizes

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, layer, text, x, y):
        number = self.numbers[layer][0]
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(text, snap(x), snap(y)))

    def place(self, name, x, y, rotation=0, **parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            raise RuntimeError(f"the kit's PCell {name} did not load; set KLAYOUT_PATH to the kit's klayout folder")
        if cell.bbox().empty():
            raise RuntimeError(f"the kit's PCell {name} drew nothing for {parameters}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, snap(x), snap(y))))
        return cell

    def cuts(self, layer, x1, y1, x2, y2, margin=0.05):
        """An array of cuts filling a rectangle; returns their count."""
        size, space = self.cut_sizes[layer]
        count = 0
        for x in spread(x1, x2, size, space, margin):
            for y in spread(y1, y2, size, space, margin):
                self.box(layer, x, y, x + size, y + size)
                count += 1
        return count

    def column(self, layer, x, low, high):
        """One column of cuts centred on x between low and high; returns their count."""
        size, space = self.cut_sizes[layer]
        rows = spread(low, high, size, COLUMN_SPACE, 0.05)
        for y in rows:
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
        return len(rows)

    def ptap(self, x1, y1, x2, y2):
        """A strip of substrate ties with its Metal1."""
        self.place("ptap1", x1, y1, w=microns(round(x2 - x1, 3)), l=microns(round(y2 - y1, 3)))
        self.box("Metal1", x1, y1, x2, y2)

    def ptap_ring(self, x1, y1, x2, y2, width):
        """A ring of substrate ties, outer corners at (x1, y1) and (x2, y2)."""
        self.ptap(x1, y1, x2, y1 + width)
        self.ptap(x1, y2 - width, x2, y2)
        self.ptap(x1, y1 + width, x1 + width, y2 - width)
        self.ptap(x2 - width, y1 + width, x2, y2 - width)

    def write(self, path, root):
        self.top.flatten(True)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        area = self.top.dbbox()
        print(f"wrote {os.path.relpath(path, root)} ({area.width():.1f} x {area.height():.1f} um)")


def picture(gds, png, width, area=None):
    """A PNG of the GDS, of its whole extent or of one area, width pixels wide."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, "sg13g2", True)
    view.load_layer_props(db.Technology.technology_by_name("sg13g2").eff_layer_properties_file())
    view.max_hier()
    if area is None:
        view.zoom_fit()
        area = view.active_cellview().cell.dbbox()
    else:
        view.zoom_box(area)
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, round(width * area.height() / area.width()))
