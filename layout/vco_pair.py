# vco_pair: cross-coupled npn13G2 pair, mirror-symmetric about the tank axis (x = 0)
import pya

# device size, as in circuits/vco_pair.sp
EMITTERS = 3

# npn13G2 PCell geometry, in the cell's own um (emitter 1 at the origin)
# The substrate ring reaches 3.15 um past the first and the last emitter.
EMITTER_PITCH = 1.85
RING_REACH = 3.15
RING_WIDTH = 0.5
RING_BOTTOM = -3.13
RING_TOP = 3.58
PSD_MARGIN = 0.2
BASE_STRIP_Y = -1.14
COLLECTOR_STRIP_Y = 1.24
EMITTER_M2_BOTTOM = -0.785
EMITTER_M2_TOP = 0.77

# wiring
CROSS_WIDTH = 0.4
CROSS_STEP = 0.45
STACK_LENGTH = 1.6
PIN_WIDTH = 2.4
EMITTER_WIDTH = 0.8

CONT = 0.16
CONT_SPACE = 0.18
VIA = 0.19
VIA_SPACE = 0.22
TOP_VIA1 = 0.42
TOP_VIA2 = 0.9

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0),
    "TopVia1": (125, 0), "TopVia2": (133, 0),
}
PIN_LAYERS = {"Metal1": (8, 2), "Metal2": (10, 2), "TopMetal2": (134, 2)}
TEXT_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "TopMetal2": (134, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def um(value):
    return int(round(value * 1000))


def box(cell, layout, name, left, bottom, right, top):
    layer = layout.layer(*LAYERS[name])
    cell.shapes(layer).insert(pya.Box(um(left), um(bottom), um(right), um(top)))


def cuts(cell, layout, name, size, space, left, bottom, right, top, margin):
    """A centred array of square cuts inside a box, keeping margin to its edges."""
    layer = layout.layer(*LAYERS[name])
    pitch = size + space
    columns = max(1, int((right - left - 2 * margin - size) // pitch) + 1)
    rows = max(1, int((top - bottom - 2 * margin - size) // pitch) + 1)
    x0 = 0.5 * (left + right) - 0.5 * ((columns - 1) * pitch + size)
    y0 = 0.5 * (bottom + top) - 0.5 * ((rows - 1) * pitch + size)
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            cell.shapes(layer).insert(pya.Box(um(x), um(y), um(x + size), um(y + size)))


def stack(cell, layout, x, y, length, height, lowest, highest, pads=None):
    """Via stack between two metals, centred at (x, y), on pads of length x height.

    pads gives some metals their own bottom and top edge.
    """
    pads = pads or {}
    low = METALS.index(lowest)
    high = METALS.index(highest)
    for level in range(low, high + 1):
        name = METALS[level]
        width, tall = length, height
        if name == "Metal5":
            tall = max(tall, TOP_VIA1 + 0.4)
        elif name.startswith("TopMetal"):
            width, tall = max(width, PIN_WIDTH), max(tall, 2.0)
        bottom, upper = y - tall / 2, y + tall / 2
        if name in pads:
            bottom, upper = pads[name]
        box(cell, layout, name, x - width / 2, bottom, x + width / 2, upper)
    for level in range(low, high):
        name = CUTS[level]
        if name == "TopVia2":
            cuts(cell, layout, name, TOP_VIA2, 1.06, x - 1.0, y - 1.0, x + 1.0, y + 1.0, 0.5)
        elif name == "TopVia1":
            cuts(cell, layout, name, TOP_VIA1, 0.42, x - length / 2, y - 0.4, x + length / 2, y + 0.4, 0.1)
        else:
            cuts(cell, layout, name, VIA, VIA_SPACE, x - length / 2, y - height / 2,
                 x + length / 2, y + height / 2, 0.05)


def label(cell, layout, metal, text, x, y, pin_box=None):
    layer = layout.layer(*TEXT_LAYERS[metal])
    cell.shapes(layer).insert(pya.Text(text, pya.Trans(pya.Point(um(x), um(y)))))
    if pin_box:
        pin = layout.layer(*PIN_LAYERS[metal])
        cell.shapes(pin).insert(pya.Box(*[um(value) for value in pin_box]))


def draw(layout):
    top = layout.create_cell("vco_pair")
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": EMITTERS})

    # device placement
    # The two devices share the ring segment on the axis, so the left one's ring
    # ends half a ring width past x = 0.
    span = (EMITTERS - 1) * EMITTER_PITCH
    origin = RING_WIDTH / 2 - RING_REACH - span
    centre = -(origin + span / 2)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.R0, um(origin), 0)))
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans(pya.Trans.M90, -um(origin), 0)))
    ring_right = -(origin - RING_REACH)
    cell_bottom, cell_top = RING_BOTTOM - PSD_MARGIN, RING_TOP + PSD_MARGIN

    # substrate ring contacts
    # Contact rows stop short of the corners and tees, where crossing rows would merge
    # into bars.
    ring = RING_WIDTH
    stop = ring + CONT_SPACE
    horizontal = [(-ring_right, ring_right, y) for y in (RING_BOTTOM, RING_TOP - ring)]
    vertical = [(x, RING_BOTTOM, RING_TOP) for x in (-ring_right, ring_right - ring, -ring / 2)]
    for left, right, bottom in horizontal:
        box(top, layout, "Metal1", left, bottom, right, bottom + ring)
        cuts(top, layout, "Cont", CONT, CONT_SPACE, left, bottom, right, bottom + ring, 0.17)
    for left, bottom, upper in vertical:
        box(top, layout, "Metal1", left, bottom, left + ring, upper)
        cuts(top, layout, "Cont", CONT, CONT_SPACE, left, bottom + stop, left + ring, upper - stop, 0.17)

    # emitters joined on the axis
    box(top, layout, "Metal2", -centre, EMITTER_M2_BOTTOM, centre, EMITTER_M2_TOP)
    box(top, layout, "Metal2", -EMITTER_WIDTH / 2, cell_bottom, EMITTER_WIDTH / 2, EMITTER_M2_TOP)

    # base and collector stacks
    # Each base rises to the metal of the wire that crosses to the other collector,
    # Metal3 on the left and Metal4 on the right. The base's Metal2 pad keeps its top
    # edge 0.24 um from the emitter's Metal2 (M2.e), so it sits low on its vias.
    base_pad = {"Metal2": (BASE_STRIP_Y - 0.125, EMITTER_M2_BOTTOM - 0.245)}
    for side, base_metal in ((-1, "Metal3"), (1, "Metal4")):
        x = side * centre
        stack(top, layout, x, BASE_STRIP_Y, STACK_LENGTH, 0.24, "Metal1", base_metal, base_pad)
        stack(top, layout, x, COLLECTOR_STRIP_Y, STACK_LENGTH, 0.44, "Metal1", "TopMetal2")

    # cross-connection
    # The two wires are mirror images and overlap only where they pass the axis.
    # Each changes between Metal3 and Metal4 halfway up, so both cross the emitter
    # bar half on each metal.
    half = CROSS_WIDTH / 2
    swap = round((EMITTER_M2_BOTTOM + EMITTER_M2_TOP) / 2 / 0.005) * 0.005
    for side, lower, upper in ((1, "Metal3", "Metal4"), (-1, "Metal4", "Metal3")):
        start, turn, end = -side * centre, side * CROSS_STEP, side * centre
        box(top, layout, lower, min(start, turn) - half, BASE_STRIP_Y - half,
            max(start, turn) + half, BASE_STRIP_Y + half)
        box(top, layout, lower, turn - half, BASE_STRIP_Y - half, turn + half, swap + half)
        box(top, layout, upper, turn - half, swap - half, turn + half, COLLECTOR_STRIP_Y + half)
        box(top, layout, upper, min(turn, end) - half, COLLECTOR_STRIP_Y - half,
            max(turn, end) + half, COLLECTOR_STRIP_Y + half)
        box(top, layout, "Via3", turn - VIA / 2, swap - VIA / 2, turn + VIA / 2, swap + VIA / 2)

    # rail pins on the top edge
    for side, name in ((-1, "cp"), (1, "cn")):
        x = side * centre
        pin = (x - PIN_WIDTH / 2, COLLECTOR_STRIP_Y - 1.0, x + PIN_WIDTH / 2, cell_top)
        box(top, layout, "TopMetal2", *pin)
        label(top, layout, "TopMetal2", name, x, cell_top - 1.0, pin)

    # emitter and substrate pins on the bottom edge
    emitter_pin = (-EMITTER_WIDTH / 2, cell_bottom, EMITTER_WIDTH / 2, cell_bottom + 0.5)
    label(top, layout, "Metal2", "e", 0.0, cell_bottom + 0.25, emitter_pin)
    ground_pin = (-ring_right, RING_BOTTOM, -ring_right + 1.0, RING_BOTTOM + ring)
    label(top, layout, "Metal1", "gnd", -ring_right + 0.5, RING_BOTTOM + ring / 2, ground_pin)
    return top
