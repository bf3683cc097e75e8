# Layout drawing primitives

import sys
from pathlib import Path

import pya

# Share the layer table with the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bamboo_tank.layers import LAYERS  # noqa: E402

# Layers
TEXT_DATATYPE = 25
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]

# Via cut and pad sizes, um
CUT = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42, "TopVia2": 0.9}
PAD_BELOW = {"Via1": 0.42, "Via2": 0.42, "Via3": 0.42, "Via4": 0.42, "TopVia1": 0.62, "TopVia2": 1.9}
PAD_ABOVE = {"Via1": 0.42, "Via2": 0.42, "Via3": 0.42, "Via4": 0.42, "TopVia1": 1.64, "TopVia2": 2.0}

# Cut spacing in arrays and metal enclosure of a cut in an array, um
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29, "TopVia1": 0.42, "TopVia2": 1.06}
ARRAY_ENCLOSURE = {"Via1": 0.05, "Via2": 0.05, "Via3": 0.05, "Via4": 0.05, "TopVia1": 0.42, "TopVia2": 0.5}

# Guard ring, um
RING_WIDTH = 1.0
CONT = 0.16
CONT_PITCH = 0.36

# Drawing grid, um
GRID = 0.005


def fail(cell, message):
    print(f"{cell}: {message}", file=sys.stderr)
    sys.exit(2)


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    """Boxes in um on the kit's layers of one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu

    def index(self, name, datatype=None):
        layer, purpose = LAYERS[name]
        return self.layout.layer(layer, purpose if datatype is None else datatype)

    def box(self, name, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index(name)).insert(box)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, name, x1, y1, x2, y2, width):
        """A straight horizontal or vertical wire between two centre points."""
        if x1 == x2:
            self.box(name, x1 - width / 2, y1, x2 + width / 2, y2)
        elif y1 == y2:
            self.box(name, x1, y1 - width / 2, x2, y2 + width / 2)
        else:
            fail(self.cell.name, f"wire on {name} from ({x1}, {y1}) to ({x2}, {y2}) is not straight")

    def via(self, x, y, lower, upper):
        """Every cut from metal lower up to metal upper, with pads on each metal."""
        first, last = STACK.index(lower), STACK.index(upper)
        for position in range(first + 1, last, 2):
            cut = STACK[position]
            self.square(STACK[position - 1], x, y, PAD_BELOW[cut])
            self.square(cut, x, y, CUT[cut])
            self.square(STACK[position + 1], x, y, PAD_ABOVE[cut])

    def via_array(self, x1, y1, x2, y2, lower, upper):
        """Every cut from metal lower up to metal upper over a rectangle, as many as fit."""
        x1, x2 = min(x1, x2), max(x1, x2)
        y1, y2 = min(y1, y2), max(y1, y2)
        first, last = STACK.index(lower), STACK.index(upper)
        for position in range(first, last + 1, 2):
            self.box(STACK[position], x1, y1, x2, y2)
        for position in range(first + 1, last, 2):
            cut = STACK[position]
            size, space, margin = CUT[cut], ARRAY_SPACE[cut], ARRAY_ENCLOSURE[cut]
            columns = int((x2 - x1 - 2 * margin - size) / (size + space)) + 1
            rows = int((y2 - y1 - 2 * margin - size) / (size + space)) + 1
            if columns < 1 or rows < 1:
                fail(self.cell.name, f"no {cut} fits in ({x1:.3f}, {y1:.3f}; {x2:.3f}, {y2:.3f})")
            left = (x1 + x2) / 2 - ((columns - 1) * (size + space)) / 2
            bottom = (y1 + y2) / 2 - ((rows - 1) * (size + space)) / 2
            for column in range(columns):
                for row in range(rows):
                    self.square(cut, left + column * (size + space), bottom + row * (size + space), size)

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name, TEXT_DATATYPE)).insert(pya.DText(text, snap(x), snap(y)))

    def place(self, pcell, x, y, rotation=0, mirror=False):
        transform = pya.DCplxTrans(1.0, rotation, mirror, snap(x), snap(y))
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), transform))


def pcell(layout, name, params, owner="layout"):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        fail(owner, f"the SG13_dev library has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def draw_ring(draw, x1, y1, x2, y2):
    """A closed ring of substrate ties, one contact row wide."""
    w = RING_WIDTH
    sides = [(x1, y1, x2, y1 + w), (x1, y2 - w, x2, y2), (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    for left, bottom, right, top in sides:
        draw.box("Activ", left, bottom, right, top)
        draw.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    for left, bottom, right, top in sides:
        draw.box("Metal1", left + 0.25, bottom + 0.25, right - 0.25, top - 0.25)
    for left, bottom, right, top in sides:
        horizontal = right - left > top - bottom
        # Leave the corners to the horizontal sides
        start, stop = (left, right) if horizontal else (bottom + w, top - w)
        fixed = (bottom + top) / 2 if horizontal else (left + right) / 2
        count = int((stop - start - 2 * 0.3 - CONT) / CONT_PITCH) + 1
        begin = start + (stop - start - (count - 1) * CONT_PITCH) / 2
        for k in range(count):
            along = begin + k * CONT_PITCH
            if horizontal:
                draw.square("Cont", along, fixed, CONT)
            else:
                draw.square("Cont", fixed, along, CONT)
