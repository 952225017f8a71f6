# varactor_pair: rfpmos inversion varactors under their coupling caps, mirror-symmetric about x = 0,
# with the start-up pulse beyond the filter cap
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
BIAS_R_L = 5.75
SINK_W = 4.0
SINK_L = 0.2
SINK_FINGERS = 2
DIVIDER_R_W = 0.5
DIVIDER_TOP_L = 24.2
DIVIDER_BOTTOM_L = 41.4
DELAY_CAP = 8.0
INVERTER_P = 2.0
INVERTER_N = 1.0
INVERTER_L = 0.13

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

# rfnmos PCell geometry for the sink, in the cell's own um (origin at the
# guard ring's lower left): source, drain and source strips, their ends, the
# gate ring's lower left corner and the guard ring's bar centres
SINK_STRIP_Y = (1.40, 1.98, 2.56)
SINK_STRIP_X = (1.19, 3.09)
SINK_GATE = 0.86
SINK_GUARD = (4.09, 3.77)

# rppd PCell: head contacts centred 0.28 um below the body and 0.28 um above it
HEAD = 0.28

# plain MOS PCells: strip centres and gate from the active's left edge
MOS_STRIPS = (0.15, 0.66)
MOS_GATE = (0.34, 0.47)

# floorplan, right (tn) half; the left (tp) half is its mirror image
COLUMNS = 6
ROWS = 2
AXIS_GAP = 1.5
MIM_MARGIN = 0.6
MIM_Y = 0.8
RESISTOR_X = 2.0
RESISTOR_PITCH = 1.35
RESISTOR_LOW = 3.3
CLAMP_X = 6.4
CLAMP_Y = 9.4
SINK_X = 3.1
SINK_Y = 1.8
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

# start-up pulse beyond the filter, with the divider along the top edge and
# the delay cap under its delay heads
DIVIDER_X = 93.4
DIVIDER_TOP_Y = 12.3
DIVIDER_BOTTOM_Y = 10.95
DELAY_X = 85.2
GATE_LINE = 3.95
PTAP_X = 77.4
NMOS_X = 79.0
PMOS_X = 80.6
NTAP_X = 82.0

TOP_VIA1 = 0.42
CONT = 0.16
CONT_PITCH = 0.36

class Pen(pen.Pen):
    """The shared pen, with vertical drops and placement mirrored about x = 0."""

    def drop(self, x, top, bottom, metal="metal3"):
        """A vertical wire of the given metal, as wide as a pad."""
        self.box(metal, x - PAD / 2, bottom - PAD / 2, x + PAD / 2, top + PAD / 2)

    def place(self, child, x, y, mirror=False, rotation=0):
        """Child with its origin at (x, y), or its mirror image about x = 0."""
        if mirror:
            self.cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(pya.Trans.M90, -um(x), um(y))))
        else:
            super().place(child, x, y, rotation)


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

    # Gate resistor in two pieces side by side, joined at their top heads. The
    # inner piece takes vbias at its lower head, and the outer one's lower head
    # goes straight up into the cap's bottom plate.
    resistor = device(layout, "rppd", w=length(BIAS_R_W), l=length(BIAS_R_L))
    resistor_y = RESISTOR_LOW + HEAD
    inner_x = RESISTOR_X - RESISTOR_PITCH
    for x in (inner_x, RESISTOR_X):
        pen.place(resistor, x, resistor_y)
    join_y = resistor_y + BIAS_R_L + HEAD
    pen.box("metal1", inner_x + 0.02, join_y - 0.15, RESISTOR_X + BIAS_R_W - 0.02, join_y + 0.15)
    pen.via(RESISTOR_X + BIAS_R_W / 2, RESISTOR_LOW, "metal1", "metal5")
    bias_x = inner_x + BIAS_R_W / 2
    pen.via(bias_x, RESISTOR_LOW, "metal1", "metal3")
    pen.drop(bias_x, RESISTOR_LOW, BIAS_BUS)
    pen.square("via2", bias_x, BIAS_BUS, VIA)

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

    # start-up sink under the clamp
    sink = device(layout, "rfnmos", w=length(SINK_W), l=length(SINK_L), ng=SINK_FINGERS, Met2Cont="No")
    pen.place(sink, SINK_X, SINK_Y)
    strip_left, strip_right = SINK_X + SINK_STRIP_X[0], SINK_X + SINK_STRIP_X[1]
    guard_x, guard_y = SINK_X + SINK_GUARD[0], SINK_Y + SINK_GUARD[1]

    # The drain goes straight up into the cap's bottom plate from the strip's
    # inner end, so the gate node gains no more than one via stack.
    pen.via(strip_left + 0.2, SINK_Y + SINK_STRIP_Y[1], "metal1", "metal5")

    # sources to the guard ring's outer side, and the ring to the clamp's gnd drop
    for offset in (SINK_STRIP_Y[0], SINK_STRIP_Y[2]):
        y = SINK_Y + offset
        pen.box("metal2", strip_right - 0.3, y - 0.1, guard_x + 0.15, y + 0.1)
        pen.via(strip_right - 0.15, y, "metal1", "metal2")
        pen.via(guard_x, y, "metal1", "metal2")
    pen.via(CLAMP_X, guard_y, "metal1", "metal3")

    # start runs to the axis along the gate ring's bottom bar
    gate_x, gate_y = SINK_X + SINK_GATE, SINK_Y + SINK_GATE
    pen.via(gate_x, gate_y, "metal1", "metal2")
    pen.box("metal2", 0, gate_y - 0.1, gate_x + 0.15, gate_y + 0.1)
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

    # start-up delay cap under the divider's delay heads, bottom plate on gnd
    delay_cap = device(layout, "cmim", w=length(DELAY_CAP), l=length(DELAY_CAP))
    pen.place(delay_cap, DELAY_X, MIM_Y)
    delay_ground_x = DELAY_X + DELAY_CAP / 2
    pen.via(delay_ground_x, GROUND_BUS, "metal2", "metal5")

    # divider, straight along the top edge with both delay heads at its right end
    far_heads = []
    for size, y in ((DIVIDER_TOP_L, DIVIDER_TOP_Y), (DIVIDER_BOTTOM_L, DIVIDER_BOTTOM_Y)):
        resistor = device(layout, "rppd", w=length(DIVIDER_R_W), l=length(size))
        pen.place(resistor, DIVIDER_X - HEAD, y, rotation=1)
        far_heads.append((DIVIDER_X - 2 * HEAD - size, y + DIVIDER_R_W / 2))
    (supply_x, supply_y), (ground_x, ground_y) = far_heads
    delay_y = ground_y
    pen.box("metal1", DIVIDER_X - 0.15, delay_y - 0.23, DIVIDER_X + 0.15, supply_y + 0.23)

    # The cap's top plate comes up on TopMetal1 to a Metal5 island over the
    # delay heads.
    pen.box("topmetal1", DIVIDER_X - 1.5, MIM_Y + DELAY_CAP - 1.5, DIVIDER_X + 0.7, delay_y + 0.9)
    pen.square("topvia1", DIVIDER_X, delay_y, TOP_VIA1)
    pen.square("metal5", DIVIDER_X, delay_y, 0.9)
    pen.via(DIVIDER_X, delay_y, "metal1", "metal5")

    # far heads: gnd straight up into the filter's bottom plate, vcc down to its pin
    pen.via(ground_x, ground_y, "metal1", "metal5")
    pen.via(supply_x, supply_y, "metal1", "metal3")

    # inverter on vctl, left to right: substrate tap, nmos, pmos, n-well tap
    active_top = GATE_LINE - 0.35
    nmos = device(layout, "nmos", w=length(INVERTER_N), l=length(INVERTER_L), ng=1)
    pmos = device(layout, "pmos", w=length(INVERTER_P), l=length(INVERTER_L), ng=1)
    pen.place(nmos, NMOS_X, active_top - INVERTER_N)
    pen.place(pmos, PMOS_X, active_top - INVERTER_P)
    ptap = device(layout, "ptap1", w="1u", l="1u")
    pen.place(ptap, PTAP_X, active_top - 1.0)
    ntap = device(layout, "ntap1", w="1u", l="1u")
    well_y = active_top - INVERTER_P / 2
    pen.place(ntap, NTAP_X, well_y - 0.5)

    # The well stays under 3 um across, so the deck derives no buried layer
    # from it and the tap's own nBuLay stands alone.
    pen.box("nwell", PMOS_X - 0.4, active_top - INVERTER_P - 0.35, NTAP_X + 1.4, GATE_LINE)

    # sources to their taps, drains joined between the devices
    bar_y = active_top - INVERTER_N / 2
    ground_tap_x = PTAP_X + 0.5
    pen.box("metal1", ground_tap_x, bar_y - 0.15, NMOS_X + MOS_STRIPS[0] + 0.08, bar_y + 0.15)
    pen.via(ground_tap_x, bar_y, "metal1", "metal2")
    pen.drop(ground_tap_x, bar_y, GROUND_BUS, metal="metal2")
    middle_x = (NMOS_X + MOS_STRIPS[1] + PMOS_X + MOS_STRIPS[0]) / 2
    pen.box("metal1", NMOS_X + MOS_STRIPS[1] - 0.08, bar_y - 0.15, PMOS_X + MOS_STRIPS[0] + 0.08, bar_y + 0.15)
    control_x = NTAP_X + 0.5
    pen.box("metal1", PMOS_X + MOS_STRIPS[1] - 0.08, well_y - 0.15, control_x, well_y + 0.15)
    pen.via(control_x, well_y, "metal1", "metal3")

    # gates joined in poly above the actives, and up to the delay heads on Metal2
    gate_left, gate_right = NMOS_X + MOS_GATE[0], PMOS_X + MOS_GATE[1]
    pen.box("gatpoly", gate_left, active_top, NMOS_X + MOS_GATE[1], GATE_LINE)
    pen.box("gatpoly", PMOS_X + MOS_GATE[0], active_top, gate_right, GATE_LINE)
    pen.box("gatpoly", gate_left, GATE_LINE - 0.15, gate_right, GATE_LINE + 0.15)
    pen.square("cont", middle_x, GATE_LINE, CONT)
    pen.box("metal1", middle_x - 0.18, GATE_LINE - 0.13, middle_x + 0.18, GATE_LINE + 0.13)
    pen.via(middle_x, GATE_LINE, "metal1", "metal2")
    pen.box("metal2", middle_x - 0.15, GATE_LINE - 0.15, middle_x + 0.15, delay_y + 0.15)
    pen.box("metal2", middle_x - 0.15, delay_y - 0.15, DIVIDER_X, delay_y + 0.15)

    # start runs to the axis on Metal1 under the gnd bus, which screens it from
    # the gaten plate, and up the axis to both sinks
    sink_gate = SINK_Y + SINK_GATE
    pen.box("metal1", middle_x - 0.15, GROUND_BUS - 0.1, middle_x + 0.15, bar_y)
    pen.box("metal1", -0.15, GROUND_BUS - 0.1, middle_x + 0.15, GROUND_BUS + 0.1)
    pen.box("metal1", -0.15, GROUND_BUS - 0.1, 0.15, sink_gate + 0.2)
    pen.via(0, sink_gate, "metal1", "metal2")

    # nets named for the benches' probes
    pen.label("start", "metal2", AXIS_GAP, sink_gate)
    pen.label("delay", "metal2", (middle_x + DIVIDER_X) / 2, delay_y)

    # buses
    bias_x = RESISTOR_X - RESISTOR_PITCH + BIAS_R_W / 2
    tune_x = ARRAY_X + CELL_W * max(TUNE_DROPS)
    buses = (
        (GROUND_BUS, -CLAMP_X, delay_ground_x),
        (BIAS_BUS, min(-bias_x, BIAS_PIN_X), FILTER_TAP_X),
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
    for name, x, y in (("vcc", supply_x, supply_y), ("vctl", control_x, well_y)):
        pen.drop(x, y, PAD / 2)
        pen.pin(name, "metal3", x - PAD / 2, 0, x + PAD / 2, PAD)
    return top
