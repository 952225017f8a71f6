# Drawing helpers shared by the block modules: layers, units and a pen for one cell
import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
VIA = 0.19
VIA_PITCH = 0.41
PAD = 0.4
PIN_PURPOSE = 2
LABEL_PURPOSE = 25


def um(value):
    return int(round(value * 1000))


def length(value):
    return f"{value:.2f}u"


def device(layout, name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def shapes(layout, cell, name):
    """Distinct boxes of one layer in a PCell, in um, sorted by x."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return []
    found = {(box.left, box.bottom, box.right, box.top) for box in
             (shape.dbbox() for shape in cell.shapes(index).each())}
    return sorted(found)


class Pen:
    """Boxes, vias, PCells and pins in one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype if purpose is None else purpose)

    def box(self, name, x1, y1, x2, y2, purpose=None):
        self.cell.shapes(self.layer(name, purpose)).insert(
            pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def both(self, name, x1, y1, x2, y2):
        self.box(name, x1, y1, x2, y2)
        self.box(name, -x1, y1, -x2, y2)

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via(self, x, y, low, high, pads=True):
        """Vias from metal low up to metal high, with pads on the metals between."""
        for level in range(METALS.index(low), METALS.index(high)):
            self.square(f"via{level + 1}", x, y, VIA)
            if pads and level > METALS.index(low):
                self.square(METALS[level], x, y, PAD)

    def via_row(self, name, x1, x2, y):
        """Cuts of one via layer along a line, centred between x1 and x2."""
        count = max(1, int((abs(x2 - x1) - VIA) // VIA_PITCH) + 1)
        start = (x1 + x2) / 2 - (count - 1) * VIA_PITCH / 2
        for index in range(count):
            self.square(name, start + index * VIA_PITCH, y, VIA)

    def stack(self, x, y, low, high, length=PAD, height=PAD):
        """Vias from metal low up to metal high, with a pad on every metal."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.box(METALS[level], x - length / 2, y - height / 2, x + length / 2, y + height / 2)
        for level in range(first, last):
            self.via_row(f"via{level + 1}", x - length / 2 + 0.05, x + length / 2 - 0.05, y)

    def place(self, child, x, y, rotation=0, mirror=False):
        trans = pya.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))

    def label(self, name, metal, x, y):
        self.cell.shapes(self.layer(metal, LABEL_PURPOSE)).insert(pya.Text(name, pya.Trans(um(x), um(y))))

    def pin(self, name, metal, x1, y1, x2, y2):
        self.box(metal, x1, y1, x2, y2)
        self.box(metal, x1, y1, x2, y2, purpose=PIN_PURPOSE)
        self.label(name, metal, (x1 + x2) / 2, (y1 + y2) / 2)
