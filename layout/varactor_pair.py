# varactor_pair: rfpmos inversion varactors under their coupling caps, mirror-symmetric about x = 0
import pya

import pen
from pen import PAD, VIA, device, length, um

# device sizes, as in circuits/varactor_pair.sp
CELLS = 12
VARACTOR_W = 3.0
VARACTOR_L = 0.13
VARACTOR_FINGERS = 3
# The coupling caps are 48 x 12 um, the area of 24 x 24 um, so that the cell
# stays under 16 um along the tank rails.
COUPLING_W = 48.0
COUPLING_L = 12.0
FILTER_CAP = 10.0
BIAS_R_W = 0.5
BIAS_R_L = 3.85

# rfpmos PCell geometry for the size above, in the cell's own um (origin at the
# NWell's lower left corner)
CELL_W = 3.84
CELL_H = 4.92
RING = (0.31, 0.63)
STRIP_Y = (1.68, 2.20, 2.72, 3.24)
STRIP_LEFT = 1.47
GATE_TOP = (1.92, 3.78)

# npn13G2 PCell geometry, in the cell's own um (emitter at the origin)
RING_REACH = 3.15
RING_BOTTOM = -3.13
RING_WIDTH = 0.5
BASE_STRIP = (0.975, -1.26, -1.02)
COLLECTOR_STRIP = (0.925, 1.01, 1.25)
EMITTER_M2_BOTTOM = -0.785
JOIN_X = 1.4

# rppd PCell: head contacts centred 0.28 um below the body and 0.28 um above it
HEAD = 0.28

# floorplan, right (tn) half; the left (tp) half is its mirror image
COLUMNS = 6
ROWS = 2
AXIS_GAP = 1.5
MIM_MARGIN = 0.6
MIM_Y = 0.8
RESISTOR_X = 2.0
RESISTOR_LOW = 3.3
CLAMP_X = 6.4
CLAMP_Y = 9.4
ARRAY_X = 10.8
ARRAY_Y = 3.4
TUNE_DROPS = (1, 3, 5)

# buses along the bottom edge, and the pins on them
GROUND_BUS = 0.5
BIAS_BUS = 1.2
TUNE_BUS = 1.9
BUS_WIDTH = 0.4
GROUND_PIN_X = 4.3
BIAS_PIN_X = -4.3
TUNE_PIN_X = 0.0
TANK_PIN_X = 5.0
TANK_PIN_WIDTH = 4.0

# reference filter beyond the tn cap
FILTER_X = 51.6
FILTER_TAP_X = 63.8

TOP_VIA1 = 0.42
CONT = 0.16
CONT_PITCH = 0.36

class Pen(pen.Pen):
    """The shared pen, with vertical drops and placement mirrored about x = 0."""

    def drop(self, x, top, bottom, metal="metal3"):
        """A vertical wire of the given metal, as wide as a pad."""
        self.box(metal, x - PAD / 2, bottom - PAD / 2, x + PAD / 2, top + PAD / 2)

    def place(self, child, x, y, mirror=False):
        """Child with its origin at (x, y), or its mirror image about x = 0."""
        if mirror:
            trans = pya.Trans(pya.Trans.M90, -um(x), um(y))
        else:
            trans = pya.Trans(pya.Trans.R0, um(x), um(y))
        self.cell.insert(pya.CellInstArray(child.cell_index(), trans))


# one varactor cell

def draw_cell(layout):
    cell = layout.create_cell("varactor_cell")
    pen = Pen(layout, cell)
    mos = device(layout, "rfpmos", w=length(VARACTOR_W), l=length(VARACTOR_L), ng=VARACTOR_FINGERS)
    pen.place(mos, 0, 0)

    # Source and drain strips reach the guard ring on its left side only, and
    # the gate rises on a single via stack. This keeps the wiring's gate to
    # vtune capacitance near 0.5 fF a cell, on top of the PCell's own 2.4 fF.
    ring_middle = (RING[0] + RING[1]) / 2
    for y in STRIP_Y:
        pen.box("metal2", RING[0], y - 0.1, STRIP_LEFT + 0.13, y + 0.1)
        pen.via(ring_middle, y, "metal1", "metal2")

    pen.via(*GATE_TOP, "metal1", "metal5")
    return cell


# one side: array, gate resistor and clamp under the coupling cap

def draw_half(layout):
    cell = layout.create_cell("varactor_half")
    pen = Pen(layout, cell)
    unit = draw_cell(layout)

    # varactor array
    array_right = ARRAY_X + COLUMNS * CELL_W
    array_top = ARRAY_Y + ROWS * CELL_H
    for index in range(CELLS):
        pen.place(unit, ARRAY_X + CELL_W * (index % COLUMNS), ARRAY_Y + CELL_H * (index // COLUMNS))

    # guard rings joined across the gaps between cells
    ring_bottom, ring_top = ARRAY_Y + RING[0], array_top - RING[0]
    for column in range(1, COLUMNS):
        x = ARRAY_X + CELL_W * column
        pen.box("metal1", x - RING[0], ring_bottom, x + RING[0], ring_top)
    for row in range(1, ROWS):
        y = ARRAY_Y + CELL_H * row
        pen.box("metal1", ARRAY_X + RING[0], y - RING[0], array_right - RING[0], y + RING[0])

    # vtune drops from the bottom ring to the bus
    ring_y = ARRAY_Y + (RING[0] + RING[1]) / 2
    for column in TUNE_DROPS:
        x = ARRAY_X + CELL_W * column
        pen.via(x, ring_y, "metal1", "metal3")
        pen.drop(x, ring_y, TUNE_BUS)
        pen.square("via2", x, TUNE_BUS, VIA)

    # coupling cap, bottom plate on the gate node
    mim_left = AXIS_GAP / 2 + MIM_MARGIN
    coupling = device(layout, "cmim", w=length(COUPLING_W), l=length(COUPLING_L))
    pen.place(coupling, mim_left, MIM_Y)

    # gate resistor, vbias head down
    resistor = device(layout, "rppd", w=length(BIAS_R_W), l=length(BIAS_R_L))
    resistor_y = RESISTOR_LOW + HEAD
    resistor_x = RESISTOR_X + BIAS_R_W / 2
    pen.place(resistor, RESISTOR_X, resistor_y)
    pen.via(resistor_x, resistor_y + BIAS_R_L + HEAD, "metal1", "metal5")
    pen.via(resistor_x, RESISTOR_LOW, "metal1", "metal3")
    pen.drop(resistor_x, RESISTOR_LOW, BIAS_BUS)
    pen.square("via2", resistor_x, BIAS_BUS, VIA)

    # gate clamp, base and collector joined beside the emitter
    clamp = device(layout, "npn13G2", Nx=1)
    pen.place(clamp, CLAMP_X, CLAMP_Y)
    join = CLAMP_X + JOIN_X
    for reach, bottom, top in (BASE_STRIP, COLLECTOR_STRIP):
        pen.box("metal1", CLAMP_X + reach - 0.05, CLAMP_Y + bottom, join + 0.2, CLAMP_Y + top)
    pen.box("metal1", join - 0.2, CLAMP_Y + BASE_STRIP[1], join + 0.2, CLAMP_Y + COLLECTOR_STRIP[2])
    pen.via(join, CLAMP_Y, "metal1", "metal5")

    # The PCell leaves its substrate ring uncontacted, so the gnd tap is drawn
    # along the ring's bottom edge, and the emitter comes down to it on Metal2.
    tap_y = CLAMP_Y + RING_BOTTOM + RING_WIDTH / 2
    pen.box("metal1", CLAMP_X - RING_REACH + 0.1, tap_y - 0.2, CLAMP_X + RING_REACH - 0.1, tap_y + 0.2)
    count = int((2 * RING_REACH - 0.4) // CONT_PITCH)
    start = CLAMP_X - (count - 1) * CONT_PITCH / 2
    for index in range(count):
        pen.square("cont", start + index * CONT_PITCH, tap_y, CONT)
    pen.box("metal2", CLAMP_X - 0.4, tap_y - 0.2, CLAMP_X + 0.4, CLAMP_Y + EMITTER_M2_BOTTOM + 0.1)
    pen.via(CLAMP_X, tap_y, "metal1", "metal3")
    pen.drop(CLAMP_X, tap_y, GROUND_BUS)
    pen.square("via2", CLAMP_X, GROUND_BUS, VIA)
    return cell


def draw(layout):
    top = layout.create_cell("varactor_pair")
    pen = Pen(layout, top)
    half = draw_half(layout)
    pen.place(half, 0, 0)
    pen.place(half, 0, 0, mirror=True)

    # gate nodes named for the benches' probes
    mim_left = AXIS_GAP / 2 + MIM_MARGIN
    for name, side in (("gatep", -1), ("gaten", 1)):
        pen.label(name, "metal5", side * (mim_left - 0.3), MIM_Y + COUPLING_L / 2)

    # tank pins on TopMetal1, over the rails
    plate_bottom, plate_top = MIM_Y + 0.33, MIM_Y + COUPLING_L - 0.33
    for name, side in (("tp", -1), ("tn", 1)):
        x = side * TANK_PIN_X
        pen.pin(name, "topmetal1", x - TANK_PIN_WIDTH / 2, plate_bottom, x + TANK_PIN_WIDTH / 2, plate_top)

    # reference filter, bottom plate on gnd
    filter_cap = device(layout, "cmim", w=length(FILTER_CAP), l=length(FILTER_CAP))
    pen.place(filter_cap, FILTER_X, MIM_Y)
    filter_middle = FILTER_X + FILTER_CAP / 2
    pen.via(filter_middle, GROUND_BUS, "metal2", "metal5")

    # The top plate comes out on TopMetal1, at least 1.64 um wide, to a Metal5
    # island beside the cap, and from there down to the vbias bus.
    tap_y = MIM_Y + FILTER_CAP / 2
    pen.box("topmetal1", FILTER_X + FILTER_CAP - 1.5, tap_y - 0.9, FILTER_TAP_X + 0.9, tap_y + 0.9)
    pen.square("topvia1", FILTER_TAP_X, tap_y, TOP_VIA1)
    pen.square("metal5", FILTER_TAP_X, tap_y, 0.9)
    pen.via(FILTER_TAP_X, tap_y, "metal3", "metal5")
    pen.drop(FILTER_TAP_X, tap_y, BIAS_BUS)
    pen.square("via2", FILTER_TAP_X, BIAS_BUS, VIA)

    # buses
    resistor_x = RESISTOR_X + BIAS_R_W / 2
    tune_x = ARRAY_X + CELL_W * max(TUNE_DROPS)
    buses = (
        (GROUND_BUS, -CLAMP_X, filter_middle),
        (BIAS_BUS, min(-resistor_x, BIAS_PIN_X), FILTER_TAP_X),
        (TUNE_BUS, -tune_x, tune_x),
    )
    for y, left, right in buses:
        pen.box("metal2", left - PAD / 2, y - BUS_WIDTH / 2, right + PAD / 2, y + BUS_WIDTH / 2)

    # pins on the bottom edge
    for name, x, y in (("gnd", GROUND_PIN_X, GROUND_BUS), ("vbias", BIAS_PIN_X, BIAS_BUS),
                       ("vtune", TUNE_PIN_X, TUNE_BUS)):
        pen.drop(x, y, PAD / 2)
        pen.square("via2", x, y, VIA)
        pen.pin(name, "metal3", x - PAD / 2, 0, x + PAD / 2, PAD)
    return top
