# band_bank: seven switched cap_cmim units in rows under the tank rails, with drivers and tracks to the left.
from pen import PAD, Pen, device, length, shapes

# unit
UNIT_CAP = 2.94
HALF_W = 13.5
HALF_FINGERS = 3
CLAMP_W = 2.0
PLATE_R_L = 2.3
PLATE_R_W = 0.5
LENGTH = 0.13

# driver devices: kind, width, length, fingers, strip nets left to right, gate net
DRIVER = [
    ("pmos", 0.3, 1.0, 1, ("bias", "gnd"), "gnd"),
    ("pmos", 2.0, 0.13, 1, ("vctl", "clear"), "band"),
    ("pmos", 8.0, 0.13, 2, ("vctl", "gate", "vctl"), "clear"),
    ("nmos", 4.0, 0.13, 2, ("gnd", "gate", "gnd"), "clear"),
    ("nmos", 1.0, 0.13, 1, ("gnd", "clear"), "band"),
    ("nmos", 0.3, 1.0, 1, ("vctl", "bias"), "clear"),
    ("nmos", 0.5, 0.13, 1, ("bias", "gnd"), "gate"),
]

# unit rows from the bottom, with their bits
ROWS = [0, 1, 1, 2, 2, 2, 2]
UNITS = ["xcell0", "xcell1a", "xcell1b", "xcell2a", "xcell2b", "xcell2c", "xcell2d"]

# tracks left of the rows, inside out
TRACKS = ["gnd", "bias2", "bias1", "bias0", "gate2", "gate1", "gate0"]
TRACK_PITCH = 0.9
GROUND_LINK_Y = 6.9

# one unit

# The switch is drawn as two rfnmos halves of three fingers, one each side of
# the axis and mirrored, so both plates get one outer and one inner strip of
# each half and the same junction. Each half has an outer bar on strips 0 and
# 2 and an inner bar on strips 1 and 3. The left half's outer bar and the
# right half's inner bar are platep, and the other two are platen, so each
# plate crosses the axis once on Metal4. The two crossings sit two strips
# apart, which is the only break in the mirror. The strips stay on Metal1
# alone (no Met2Cont), because Metal2 strips add to the plate-to-plate
# coupling, which costs tuning step.
STRIP_Y = [1.40, 1.92, 2.44, 2.96]
HALF_SIZE = (6.78, 4.36)
AXIS_GAP = 0.22
STRIP_LEFT = 1.19
STRIP_LENGTH = 4.4
CLAMP_SIZE = 4.28
GAP = 0.4
PLATE_Y = 1.92
GATE_Y = 0.86
GROUND_Y = 0.19
BIAS_Y = 3.6
RING_X = 0.19

# Rows share their guard rings: the pitch lays the top ring of one row's
# halves exactly over the bottom ring of the next, contacts included. Caps
# alternate between an inner and an outer column, since a cap_cmim with its
# Metal5 is taller than the pitch.
ROW_PITCH = 3.98
CAP_Y = 2.18
CAP_COLUMNS = (2.6, 7.2)

# tank rails, with the TopMetal1 spacing rule as their gap
RAIL_GAP = 1.64
RAIL_W = 8.0


def unit_geometry():
    half = AXIS_GAP + HALF_SIZE[0]
    outer_bar = half - STRIP_LEFT - 0.2
    inner_bar = half - STRIP_LEFT - STRIP_LENGTH + 0.2
    clamp = half + GAP + CLAMP_SIZE
    resistor_end = clamp + 1.0 + 0.61
    return {
        "half": half,
        "outer_bar": outer_bar,
        "inner_bar": inner_bar,
        "clamp": clamp,
        "resistor_end": resistor_end,
        "inner": resistor_end - 0.255,
        "outer": resistor_end + PLATE_R_L + 0.255,
        "line_end": resistor_end + PLATE_R_L + 0.61,
    }


def draw_unit(layout):
    cell = layout.create_cell("band_unit")
    pen = Pen(layout, cell)
    geometry = unit_geometry()
    outer_bar = geometry["outer_bar"]
    inner_bar = geometry["inner_bar"]

    half = device(layout, "rfnmos", w=length(HALF_W), l=length(LENGTH), ng=HALF_FINGERS, Met2Cont="No")
    pen.place(half, -geometry["half"], 0)
    pen.place(half, geometry["half"], 0, mirror=True, rotation=2)
    clamp = device(layout, "rfnmos", w=length(CLAMP_W), l=length(LENGTH), ng=1, Met2Cont="No")
    pen.place(clamp, -geometry["clamp"], 0)
    pen.place(clamp, geometry["clamp"], 0, mirror=True, rotation=2)
    resistor = device(layout, "rhigh", w=length(PLATE_R_W), l=length(PLATE_R_L))
    resistor_y = PLATE_Y - PLATE_R_W / 2
    pen.place(resistor, -geometry["resistor_end"], resistor_y, rotation=1)
    pen.place(resistor, geometry["resistor_end"], resistor_y, rotation=1, mirror=True)

    # bars: outer on strips 0 and 2, inner on strips 1 and 3
    for side in (-1, 1):
        pen.box("metal3", side * (outer_bar - 0.2), STRIP_Y[0] - 0.15, side * (outer_bar + 0.2), STRIP_Y[2] + 0.15)
        pen.box("metal3", side * (inner_bar - 0.2), STRIP_Y[1] - 0.15, side * (inner_bar + 0.2), STRIP_Y[3] + 0.15)
        for index in (0, 2):
            pen.via(side * outer_bar, STRIP_Y[index], "metal1", "metal3")
        for index in (1, 3):
            pen.via(side * inner_bar, STRIP_Y[index], "metal1", "metal3")
    pen.box("metal3", -inner_bar - 0.2, STRIP_Y[0] - 0.2, -inner_bar + 0.2, STRIP_Y[1])

    # axis crossings, each above a strip of its own plate
    pen.box("metal4", -outer_bar - 0.2, STRIP_Y[2] - 0.15, inner_bar + 0.2, STRIP_Y[2] + 0.15)
    pen.box("metal4", -inner_bar - 0.2, STRIP_Y[0] - 0.15, outer_bar + 0.2, STRIP_Y[0] + 0.15)
    for x, y in ((-outer_bar, 2), (inner_bar, 2), (-inner_bar, 0), (outer_bar, 0)):
        pen.via(x, STRIP_Y[y], "metal3", "metal4")
        pen.square("metal4", x, STRIP_Y[y], PAD)
    pen.box("metal4", -outer_bar - 0.2, PLATE_Y - 0.2, -outer_bar + 0.2, STRIP_Y[2] + 0.2)
    pen.box("metal4", outer_bar - 0.2, STRIP_Y[0] - 0.2, outer_bar + 0.2, PLATE_Y + 0.2)

    # plates: bar to clamp drain and resistor, and up to the cap
    clamp_strip = geometry["clamp"] - STRIP_LEFT - (CLAMP_W - 0.1) / 2
    pen.both("metal3", -outer_bar, PLATE_Y - 0.2, -geometry["inner"] - 0.2, PLATE_Y + 0.2)
    for side in (-1, 1):
        pen.via(side * outer_bar, PLATE_Y, "metal3", "metal5")
        pen.square("metal5", side * outer_bar, PLATE_Y, PAD)
        pen.via(side * clamp_strip, PLATE_Y, "metal1", "metal3")
        pen.via(side * clamp_strip, STRIP_Y[0], "metal1", "metal2", pads=False)
        pen.via(side * geometry["inner"], PLATE_Y, "metal1", "metal3")
        pen.square("metal2", side * geometry["inner"], PLATE_Y, PAD)

    # clamp source to its guard ring
    guard = geometry["clamp"] - RING_X
    pen.both("metal2", -guard - 0.16, STRIP_Y[0] - 0.1, -clamp_strip + 0.2, STRIP_Y[0] + 0.1)
    for side in (-1, 1):
        pen.via(side * guard, STRIP_Y[0], "metal1", "metal2", pads=False)

    # gate and ground lines across the row
    end = geometry["line_end"]
    pen.box("metal2", -end, GATE_Y - 0.13, end, GATE_Y + 0.13)
    pen.box("metal2", -end, GROUND_Y - 0.1, end, GROUND_Y + 0.1)
    for side in (-1, 1):
        for x in (1.2, 2.4, 3.6, 4.8, 6.0):
            pen.via(side * x, GATE_Y, "metal1", "metal2")
        for x in (0.5, 1.8, 3.4, 5.0, 6.7):
            pen.via(side * x, GROUND_Y, "metal1", "metal2")
        left = geometry["clamp"]
        pen.via(side * (left - 1.0), GATE_Y, "metal1", "metal2")
        pen.via(side * (left - 2.2), GATE_Y, "metal1", "metal2")
        pen.via(side * (left - 3.2), GATE_Y, "metal1", "metal2")
        pen.via(side * (left - 0.4), GROUND_Y, "metal1", "metal2")
        pen.via(side * (left - 2.8), GROUND_Y, "metal1", "metal2")
        pen.via(side * (left - 3.9), GROUND_Y, "metal1", "metal2")
        pen.via(side * geometry["outer"], PLATE_Y, "metal1", "metal2")

    # bias: the right resistor comes back across the row above the halves
    pen.both("metal2", -geometry["outer"] + 0.2, PLATE_Y - 0.15, -end, PLATE_Y + 0.15)
    pen.box("metal2", end - 0.3, PLATE_Y - 0.15, end, BIAS_Y + 0.15)
    pen.box("metal2", -end, BIAS_Y - 0.15, end, BIAS_Y + 0.15)
    return cell


# one bit driver

TRACK_Y = {"vctl": 0.6, "gnd": 1.2, "clear": 1.8, "gate": 2.4, "bias": 3.0}
DEVICE_Y = 3.8
TOP_Y = {"band": 8.7, "clear": 9.3, "gnd": 9.9, "gate": 10.5}
DRIVER_H = 11.2
DEVICE_GAP = 0.8
TAP_Y = 5.0
WELL_GAP = 1.4


def draw_driver(layout):
    cell = layout.create_cell("band_driver")
    pen = Pen(layout, cell)
    x = 0.6
    well = None
    for kind, width, channel, fingers, nets, gate in DRIVER:
        if kind == "nmos" and well is None:
            # The tap sits 1.3 um inside the well, so its own nBuLay stays
            # inside the buried layer that the deck derives from a large well.
            tap = device(layout, "ntap1", w="1u", l="1u")
            pen.place(tap, x, TAP_Y)
            pen.box("metal1", x + 0.42, TAP_Y + 0.5, x + 0.58, TRACK_Y["vctl"])
            pen.via(x + 0.5, TRACK_Y["vctl"], "metal1", "metal2")
            pen.square("metal1", x + 0.5, TRACK_Y["vctl"], 0.3)
            well = x + 2.3
            x += 2.3 + WELL_GAP
        mos = device(layout, kind, w=length(width), l=length(channel), ng=fingers)
        pen.place(mos, x, DEVICE_Y)
        strips = [box for box in shapes(layout, mos, "metal1") if box[3] - box[1] > 0.2]
        gates = shapes(layout, mos, "gatpoly")
        for (left, _, right, _), net in zip(strips, nets):
            middle = x + (left + right) / 2
            pen.box("metal1", middle - 0.08, DEVICE_Y + 0.1, middle + 0.08, TRACK_Y[net])
            pen.via(middle, TRACK_Y[net], "metal1", "metal2")
            pen.square("metal1", middle, TRACK_Y[net], 0.3)
        for left, _, right, _ in gates:
            middle = x + (left + right) / 2
            contact = DEVICE_Y + width / fingers + 0.35
            pen.box("gatpoly", x + left, DEVICE_Y + width / fingers, x + right, contact + 0.15)
            pen.square("gatpoly", middle, contact, 0.3)
            pen.square("cont", middle, contact, 0.16)
            pen.square("metal1", middle, contact, 0.26)
            pen.box("metal1", middle - 0.08, contact, middle + 0.08, TOP_Y[gate])
            pen.via(middle, TOP_Y[gate], "metal1", "metal2")
            pen.square("metal1", middle, TOP_Y[gate], 0.3)
        x += max(right for _, _, right, _ in shapes(layout, mos, "activ")) + DEVICE_GAP
    pen.box("nwell", 0.3, DEVICE_Y - 0.6, well, DEVICE_Y + 4.6)
    tap = device(layout, "ptap1", w="1u", l="1u")
    pen.place(tap, x, DEVICE_Y)
    pen.box("metal1", x + 0.42, DEVICE_Y + 0.5, x + 0.58, TRACK_Y["gnd"])
    pen.via(x + 0.5, TRACK_Y["gnd"], "metal1", "metal2")
    pen.square("metal1", x + 0.5, TRACK_Y["gnd"], 0.3)
    x += 1.0 + DEVICE_GAP

    # top and bottom tracks joined at the right end
    for net in ("clear", "gnd", "gate"):
        pen.box("metal3", x - 0.2, TRACK_Y[net], x + 0.2, TOP_Y[net])
        pen.via(x, TRACK_Y[net], "metal2", "metal3", pads=False)
        pen.via(x, TOP_Y[net], "metal2", "metal3", pads=False)
        pen.square("metal3", x, TRACK_Y[net], PAD)
        pen.square("metal3", x, TOP_Y[net], PAD)
        x += 0.8
    width = x + 0.2
    for net, y in TRACK_Y.items():
        pen.box("metal2", 0, y - 0.15, width, y + 0.15)
    for net, y in TOP_Y.items():
        pen.box("metal2", 0, y - 0.15, width, y + 0.15)
    return cell, width


# the bank

def track_x(net):
    return -(unit_geometry()["line_end"] + 0.8 + TRACK_PITCH * TRACKS.index(net))


def draw(layout):
    top = layout.create_cell("band_bank")
    pen = Pen(layout, top)
    unit = draw_unit(layout)
    driver, driver_w = draw_driver(layout)
    geometry = unit_geometry()
    end = geometry["line_end"]
    outer_bar = geometry["outer_bar"]
    cap = device(layout, "cmim", w=length(UNIT_CAP), l=length(UNIT_CAP))

    # rows
    reach = {net: [] for net in TRACKS}
    for row, bit in enumerate(ROWS):
        y = ROW_PITCH * row
        pen.place(unit, 0, y)
        column = CAP_COLUMNS[row % 2]
        pen.place(cap, -column - UNIT_CAP / 2, y + CAP_Y - UNIT_CAP / 2)
        pen.place(cap, column + UNIT_CAP / 2, y + CAP_Y - UNIT_CAP / 2, mirror=True, rotation=2)
        if row % 2 == 0:
            pen.both("metal5", -outer_bar - 0.2, y + PLATE_Y - 0.2, -column - UNIT_CAP / 2 - 0.5, y + PLATE_Y + 0.2)

        # Identical units leave LVS free to swap their plates, so each plate
        # is named in the top cell for the benches' probes.
        for name, side in (("platep", -1), ("platen", 1)):
            pen.label(f"{UNITS[row]}_{name}", "metal3", side * 7.5, y + PLATE_Y)

        lines = ((GROUND_Y, 0.2, "gnd"), (GATE_Y, 0.26, f"gate{bit}"), (PLATE_Y, 0.3, f"bias{bit}"), (BIAS_Y, 0.3, f"bias{bit}"))
        for line_y, width, net in lines:
            x = track_x(net)
            pen.box("metal2", -end, y + line_y - width / 2, x - 0.2, y + line_y + width / 2)
            pen.via(x, y + line_y, "metal2", "metal4", pads=False)
            pen.square("metal3", x, y + line_y, 0.38)
            reach[net].append(y + line_y)
    rows_top = ROW_PITCH * (len(ROWS) - 1) + HALF_SIZE[1]

    # drivers in two columns, bit 0 outermost
    column_a = track_x(TRACKS[-1]) - 3.2 - driver_w
    column_b = column_a - 3.4 - driver_w
    places = {0: (column_b, 0.0), 1: (column_a, 0.0), 2: (column_a, DRIVER_H)}
    for bit, (x, y) in places.items():
        pen.place(driver, x, y)

    # driver outputs, on Metal5 from the outer column so they pass over the inner one
    for bit, (x, y) in places.items():
        for offset, net in enumerate(("gate", "bias")):
            track = track_x(f"{net}{bit}")
            line_y = y + TRACK_Y[net]
            start = x + driver_w
            if bit == 0:
                via_x = start + 0.3 + 0.6 * offset
                pen.box("metal2", start, line_y - 0.15, via_x + 0.2, line_y + 0.15)
                pen.via(via_x, line_y, "metal2", "metal5")
                pen.square("metal5", via_x, line_y, PAD)
                pen.box("metal5", via_x, line_y - 0.15, track, line_y + 0.15)
                pen.via(track, line_y, "metal4", "metal5")
                pen.square("metal5", track, line_y, PAD)
            else:
                via_x = start + 2.2 + 0.6 * offset
                pen.box("metal2", start, line_y - 0.15, via_x + 0.2, line_y + 0.15)
                pen.via(via_x, line_y, "metal2", "metal3", pads=False)
                pen.square("metal3", via_x, line_y, PAD)
                pen.box("metal3", via_x, line_y - 0.15, track, line_y + 0.15)
                nearest = min(reach[f"{net}{bit}"], key=lambda row_y: abs(row_y - line_y))
                if abs(nearest - line_y) < 0.6:
                    # too close for a via of its own: join the row's via on Metal3
                    pen.box("metal3", track - 0.15, min(nearest, line_y), track + 0.15, max(nearest, line_y))
                else:
                    pen.via(track, line_y, "metal3", "metal4", pads=False)
                    pen.square("metal3", track, line_y, PAD)
                    pen.square("metal4", track, line_y, PAD)
            reach[f"{net}{bit}"].append(line_y)

    # outer driver supplies joined on Metal2
    for net in ("vctl", "gnd"):
        y = TRACK_Y[net]
        pen.box("metal2", column_b + driver_w, y - 0.15, column_a, y + 0.15)

    # pins along the bottom edge
    for bit, (x, y) in places.items():
        pin_x = x - 0.6 - (0.8 if bit == 2 else 0.0)
        band_y = y + TOP_Y["band"]
        pen.box("metal2", pin_x - 0.2, band_y - 0.15, x, band_y + 0.15)
        pen.via(pin_x, band_y, "metal2", "metal3", pads=False)
        pen.box("metal3", pin_x - 0.2, 0, pin_x + 0.2, band_y + 0.2)
        pen.pin(f"band{bit}", "metal3", pin_x - 0.2, 0, pin_x + 0.2, 0.4)
    for offset, net in enumerate(("vctl", "gnd")):
        x = column_a + driver_w + 0.6 + 0.8 * offset
        for y in (0.0, DRIVER_H):
            line_y = y + TRACK_Y[net]
            pen.box("metal2", column_a + driver_w, line_y - 0.15, x + 0.2, line_y + 0.15)
            pen.via(x, line_y, "metal2", "metal3", pads=False)
        pen.box("metal3", x - 0.2, 0, x + 0.2, DRIVER_H + TRACK_Y[net] + 0.2)
        pen.pin(net, "metal3", x - 0.2, 0, x + 0.2, 0.4)

    # Driver ground joins the ground track at a height where no row line
    # has a via on the tracks it passes under.
    ground_x = column_a + driver_w + 1.4
    track = track_x("gnd")
    pen.box("metal3", ground_x, GROUND_LINK_Y - 0.15, track, GROUND_LINK_Y + 0.15)
    pen.via(track, GROUND_LINK_Y, "metal3", "metal4", pads=False)
    pen.square("metal3", track, GROUND_LINK_Y, PAD)
    pen.square("metal4", track, GROUND_LINK_Y, PAD)
    reach["gnd"].append(GROUND_LINK_Y)

    # vertical tracks
    for net in TRACKS:
        x = track_x(net)
        pen.box("metal4", x - 0.2, max(0.0, min(reach[net]) - 0.3), x + 0.2, max(reach[net]) + 0.3)

    # tank rails over the caps, up to the top edge
    for name, side in (("tp", -1), ("tn", 1)):
        inner = side * RAIL_GAP / 2
        outer = side * (RAIL_GAP / 2 + RAIL_W)
        pen.box("topmetal1", inner, 0, outer, rows_top)
        pen.pin(name, "topmetal1", inner, rows_top - 1.0, outer, rows_top)
    return top
