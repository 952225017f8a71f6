# tail_dac: npn13G2 tail mirror with two switched legs and the varactor bias reference
from pen import PAD, Pen, device, length, shapes

# sizes, as in circuits/tail_dac.sp
REF_EMITTERS = 1
BASE_EMITTERS = 4
BIT0_EMITTERS = 2
BIT1_EMITTERS = 4
BIAS_EMITTERS = 1
REF_R = (2.0, 4.36)
BASE_R = (8.4, 1.06)
BIT0_R = (4.2, 1.06)
BIT1_R = (8.4, 1.06)
BIAS_R = (1.0, 11.5)
VBIAS_R = (0.5, 3.45)
INVERTER_N = 0.5
INVERTER_P = 1.0
PASS_W = 3.0
CLAMP_W = 0.5
SWITCH_L = 0.13
MIRROR_W = 4.0
MIRROR_L = 1.0
MIRROR_FINGERS = 2

# npn13G2 PCell geometry, in the cell's own um (emitter 1 at the origin)
EMITTER_PITCH = 1.85
EMITTER_HALF = 0.925
RING_REACH = 3.15
RING_WIDTH = 0.5
RING_BOTTOM = -3.13
RING_TOP = 3.58
PSD_MARGIN = 0.2
BASE_Y = -1.14
COLLECTOR_Y = 1.24
EMITTER_M2_BOTTOM = -0.785

# rppd PCell: body from 0 to l, head contacts 0.19 to 0.49 um beyond it
HEAD_NEAR = 0.13
HEAD_FAR = 0.43

# wiring
END_OFFSET = 1.4
STRIP_REACH = 1.65
OUT_BUS = (0.8, 1.7)
RESISTOR_TOP = -4.0
TIER_GAP = 0.7
BUS_WIDTH = 0.6
TOP_MARGIN = 0.5
PIN = 0.4

# MOS rows

TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
COLUMN = 0.8
DEVICE_GAP = 0.8
WELL_GAP = 1.4


def draw_row(layout, name, parts, bottom, top, left_exits, joins, right_exits):
    """One row of MOS devices and taps between horizontal Metal2 tracks.

    Source and drain strips drop to the tracks below, gates rise to the
    tracks above. Returns the cell, its size, the track heights and the
    exit columns, where the level above picks the nets up.
    """
    cell = layout.create_cell(name)
    pen = Pen(layout, cell)
    low = {net: 0.6 + TRACK_PITCH * index for index, net in enumerate(bottom)}
    device_y = max(low.values()) + 0.8
    tallest = max(part[1] / part[3] for part in parts if part[0] in ("pmos", "nmos"))
    contact_y = device_y + tallest + 0.35
    high = {net: contact_y + 0.65 + TRACK_PITCH * index for index, net in enumerate(top)}
    height = max(high.values()) + 0.5

    exits = {}
    x = 0.4
    for net in left_exits:
        exits[net] = x
        x += COLUMN
    x += 0.2

    well_left = None
    for part in parts:
        kind = part[0]
        if kind == "ntap":
            tap_y = device_y + 1.2
            tap = device(layout, "ntap1", w="1u", l="1u")
            pen.place(tap, x, tap_y)
            pen.box("metal1", x + 0.42, tap_y + 0.5, x + 0.58, low[part[1]])
            pen.stack(x + 0.5, low[part[1]], "metal1", "metal2", 0.3, 0.3)
            pen.box("nwell", well_left - 0.3, device_y - 0.6, x + 2.3,
                    device_y + max(tallest, 2.2 + 1.3) + 0.6)
            x += 2.3 + WELL_GAP
            continue
        if kind == "ptap":
            tap = device(layout, "ptap1", w="1u", l="1u")
            pen.place(tap, x, device_y)
            pen.box("metal1", x + 0.42, device_y + 0.5, x + 0.58, low[part[1]])
            pen.stack(x + 0.5, low[part[1]], "metal1", "metal2", 0.3, 0.3)
            x += 1.0 + DEVICE_GAP
            continue

        _, width, channel, fingers, nets, gate = part
        if kind == "pmos" and well_left is None:
            well_left = x
        mos = device(layout, kind, w=length(width), l=length(channel), ng=fingers)
        pen.place(mos, x, device_y)
        finger = width / fingers
        strips = [box for box in shapes(layout, mos, "metal1") if box[3] - box[1] > 0.2]
        for (left, _, right, _), net in zip(strips, nets):
            middle = x + (left + right) / 2
            pen.box("metal1", middle - 0.08, device_y + 0.1, middle + 0.08, low[net])
            pen.stack(middle, low[net], "metal1", "metal2", 0.3, 0.3)
        for left, _, right, _ in shapes(layout, mos, "gatpoly"):
            middle = x + (left + right) / 2
            gate_y = device_y + finger + 0.35
            pen.box("gatpoly", x + left, device_y + finger, x + right, gate_y + 0.15)
            pen.square("gatpoly", middle, gate_y, 0.3)
            pen.square("cont", middle, gate_y, 0.16)
            pen.square("metal1", middle, gate_y, 0.26)
            pen.box("metal1", middle - 0.08, gate_y, middle + 0.08, high[gate])
            pen.stack(middle, high[gate], "metal1", "metal2", 0.3, 0.3)
        x += max(right for _, _, right, _ in shapes(layout, mos, "activ")) + DEVICE_GAP

    # top and bottom tracks of one net joined on Metal3
    for net in joins:
        pen.box("metal3", x - 0.2, low[net] - 0.2, x + 0.2, high[net] + 0.2)
        pen.stack(x, low[net], "metal2", "metal3")
        pen.stack(x, high[net], "metal2", "metal3")
        x += COLUMN
    for net in right_exits:
        exits[net] = x
        x += COLUMN
    width = x - 0.4
    for y in low.values():
        pen.box("metal2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
    for y in high.values():
        pen.box("metal2", 0, y - TRACK_WIDTH / 2, width, y + TRACK_WIDTH / 2)
    return cell, width, height, low, high, exits


def draw_switch(layout):
    parts = [
        ("pmos", INVERTER_P, SWITCH_L, 1, ("vctl", "tailb"), "tail"),
        ("pmos", PASS_W, SWITCH_L, 1, ("iref", "base"), "tailb"),
        ("ntap", "vctl"),
        ("nmos", INVERTER_N, SWITCH_L, 1, ("gnd", "tailb"), "tail"),
        ("nmos", CLAMP_W, SWITCH_L, 1, ("base", "gnd"), "tailb"),
        ("ptap", "gnd"),
    ]
    return draw_row(layout, "tail_switch", parts, ["vctl", "gnd", "tailb", "iref", "base"],
                    ["tail", "tailb"], ["base", "iref"], ["tailb"], ["tail", "vctl", "gnd"])


def draw_mirror(layout):
    parts = [
        ("pmos", MIRROR_W, MIRROR_L, MIRROR_FINGERS, ("vcc", "pbias", "vcc"), "pbias"),
        ("pmos", MIRROR_W, MIRROR_L, MIRROR_FINGERS, ("vcc", "vbias", "vcc"), "pbias"),
        ("ntap", "vcc"),
    ]
    return draw_row(layout, "tail_mirror", parts, ["vcc", "pbias", "vbias"], ["pbias"],
                    [], ["pbias"], ["vcc", "vbias"])


# npn13G2 row

def draw(layout):
    top = layout.create_cell("tail_dac")
    pen = Pen(layout, top)

    # devices left to right, each with its emitter resistor and facing
    # The pbias collector leaves qbias on the side away from its base end.
    row = [
        ("xq1", BIT1_EMITTERS, BIT1_R, False, "base1"),
        ("xqb1", BASE_EMITTERS, BASE_R, False, "iref"),
        ("xqbias", BIAS_EMITTERS, BIAS_R, True, "iref"),
        ("xqref", REF_EMITTERS, REF_R, False, "iref"),
        ("xqb2", BASE_EMITTERS, BASE_R, True, "iref"),
        ("xq0", BIT0_EMITTERS, BIT0_R, True, "base0"),
    ]
    spans = [(count - 1) * EMITTER_PITCH + 2 * RING_REACH for _, count, _, _, _ in row]
    axis_index = 3
    left = -(sum(spans[:axis_index]) - RING_WIDTH * (axis_index - 1) - RING_WIDTH / 2)
    placed = {}
    for (name, count, resistor, flipped, base), span in zip(row, spans):
        extent = (count - 1) * EMITTER_PITCH
        if flipped:
            origin = left + RING_REACH + extent
            npn = device(layout, "npn13G2", Nx=count)
            pen.place(npn, origin, 0, mirror=True, rotation=2)
            end = origin + END_OFFSET
            centre = origin - extent / 2
            side = 1
        else:
            origin = left + RING_REACH
            npn = device(layout, "npn13G2", Nx=count)
            pen.place(npn, origin, 0)
            end = origin - END_OFFSET
            centre = origin + extent / 2
            side = -1
        bar = (centre - extent / 2 - EMITTER_HALF, centre + extent / 2 + EMITTER_HALF)
        placed[name] = {"origin": origin, "end": end, "centre": centre, "side": side, "bar": bar,
                        "count": count, "base": base, "left": left, "right": left + span}
        left += span - RING_WIDTH
    row_left = placed["xq1"]["left"]
    row_right = placed["xq0"]["right"]

    # base and collector strips reach out to the device's end
    for name, item in placed.items():
        side, end = item["side"], item["end"]
        strip = item["bar"][1] if side > 0 else item["bar"][0]
        reach = end + side * (STRIP_REACH - END_OFFSET)
        pen.box("metal1", strip, BASE_Y - 0.12, reach, BASE_Y + 0.12)
        metal = "metal4" if item["base"] != "iref" else "metal3"
        pen.stack(end, BASE_Y, "metal1", metal)

    # emitter resistors under the devices, tops aligned
    resistors = {}
    for name, count, (width, size), _, _ in row:
        item = placed[name]
        cell = device(layout, "rppd", w=length(width), l=length(size))
        base_y = RESISTOR_TOP - size - (HEAD_FAR + 0.18)
        pen.place(cell, item["centre"] - width / 2, base_y)
        resistors[name] = {"low": base_y - (HEAD_NEAR + HEAD_FAR) / 2,
                           "high": base_y + size + (HEAD_NEAR + HEAD_FAR) / 2,
                           "left": item["centre"] - width / 2 + 0.02,
                           "right": item["centre"] + width / 2 - 0.02}
        drop_left = max(item["bar"][0], resistors[name]["left"])
        drop_right = min(item["bar"][1], resistors[name]["right"])
        head = resistors[name]["high"]
        pen.box("metal2", drop_left, head - 0.15, drop_right, EMITTER_M2_BOTTOM + 0.1)
        pen.via_row("via1", drop_left + 0.05, drop_right - 0.05, head)

    # collectors to the out bus on Metal4
    for name in ("xq1", "xqb1", "xqb2", "xq0"):
        item = placed[name]
        for index in range(item["count"]):
            x = item["origin"] - item["side"] * index * EMITTER_PITCH
            pen.stack(x, COLLECTOR_Y, "metal1", "metal4", 1.0, 0.44)
    pen.box("metal4", placed["xq1"]["bar"][0], OUT_BUS[0], placed["xq0"]["bar"][1], OUT_BUS[1])
    cell_top = RING_TOP + PSD_MARGIN + TOP_MARGIN
    pen.box("metal4", -1.0, OUT_BUS[0], 1.0, cell_top)
    pen.pin("out", "metal4", -1.0, cell_top - PIN * 2, 1.0, cell_top)

    # reference diode: collector joins its base on Metal3
    reference = placed["xqref"]
    end = reference["end"]
    pen.box("metal1", end - 0.25, COLLECTOR_Y - 0.22, reference["bar"][0], COLLECTOR_Y + 0.22)
    pen.stack(end, COLLECTOR_Y, "metal1", "metal3", PAD, 0.44)
    pen.box("metal3", end - 0.2, BASE_Y, end + 0.2, COLLECTOR_Y)

    # bias leg collector leaves on Metal2, away from its base end
    bias = placed["xqbias"]
    pbias_x = bias["origin"] - END_OFFSET
    pen.box("metal1", pbias_x - 0.25, COLLECTOR_Y - 0.22, bias["bar"][0], COLLECTOR_Y + 0.22)
    pen.stack(pbias_x, COLLECTOR_Y, "metal1", "metal2", PAD, 0.44)

    # substrate ring contacts along the bottom, and the leg resistors' ground rail
    ring_y = RING_BOTTOM + RING_WIDTH / 2
    pen.box("metal1", row_left, RING_BOTTOM, row_right, RING_BOTTOM + RING_WIDTH)
    count = int((row_right - row_left - 0.6) // 0.34)
    start = (row_left + row_right) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        pen.square("cont", start + index * 0.34, ring_y, 0.16)
    rail_y = resistors["xqb1"]["low"]
    pen.box("metal1", row_left + 0.3, rail_y - 0.15, row_right - 0.3, rail_y + 0.15)
    for name in ("xqb1", "xqb2"):
        x = placed[name]["left"] if name == "xqb1" else placed[name]["right"]
        x -= placed[name]["side"] * RING_WIDTH / 2
        pen.box("metal2", x - 0.3, ring_y, x + 0.3, rail_y)
        pen.stack(x, ring_y, "metal1", "metal2", 0.6, 0.4)
        pen.stack(x, rail_y, "metal1", "metal2", 0.6, 0.3)

    # switch rows under the outer legs
    switch, switch_w, switch_h, switch_low, switch_high, switch_exits = draw_switch(layout)
    tier_top = rail_y - 0.15 - TIER_GAP
    switch_y = tier_top - switch_h
    left_x = placed["xq1"]["end"] - switch_exits["base"]
    right_x = placed["xq0"]["end"] + switch_exits["base"]
    pen.place(switch, left_x, switch_y)
    pen.place(switch, right_x, switch_y, mirror=True, rotation=2)
    sides = {"1": (left_x, 1), "0": (right_x, -1)}

    def column(bit, net):
        origin, sign = sides[bit]
        return origin + sign * switch_exits[net]

    # reference line along the bases, and its drops to the pass devices
    iref_left = column("1", "iref")
    iref_right = column("0", "iref")
    pen.box("metal3", iref_left - 0.2, BASE_Y - 0.2, iref_right + 0.2, BASE_Y + 0.2)
    for bit in "10":
        x = column(bit, "iref")
        pen.stack(x, BASE_Y, "metal3", "metal4")
        pen.box("metal4", x - 0.2, BASE_Y, x + 0.2, switch_y + switch_low["iref"])
        pen.stack(x, switch_y + switch_low["iref"], "metal2", "metal4")
        x = column(bit, "base")
        pen.box("metal4", x - 0.2, BASE_Y, x + 0.2, switch_y + switch_low["base"])
        pen.stack(x, switch_y + switch_low["base"], "metal2", "metal4")

    # ground strap on the axis: ring, rail, the two long resistors, then the bus
    bus_vctl = min(switch_y, resistors["xqbias"]["low"] - 0.3) - TIER_GAP - BUS_WIDTH / 2
    bus_gnd = bus_vctl - BUS_WIDTH - 0.6
    pen.box("metal2", -0.3, ring_y, 0.3, bus_gnd)
    pen.stack(0, ring_y, "metal1", "metal2", 0.6, 0.4)
    pen.stack(0, rail_y, "metal1", "metal2", 0.6, 0.3)
    for name in ("xqref", "xqbias"):
        resistor = resistors[name]
        low = resistor["low"]
        pen.box("metal1", min(0, resistor["left"]), low - 0.15, max(0, resistor["right"]), low + 0.15)
        pen.stack(0, low, "metal1", "metal2", 0.6, 0.3)
    pen.stack(0, bus_gnd, "metal2", "metal5", 0.6, BUS_WIDTH)

    # reference pin straight down from the diode
    iref_x = reference["end"]
    pen.stack(iref_x, BASE_Y, "metal3", "metal4")

    # bias mirror below the buses, under the bias leg
    mirror, mirror_w, mirror_h, mirror_low, mirror_high, mirror_exits = draw_mirror(layout)
    mirror_top = bus_gnd - BUS_WIDTH / 2 - TIER_GAP
    mirror_y = mirror_top - mirror_h
    mirror_x = pbias_x + 0.6 - mirror_w
    pen.place(mirror, mirror_x, mirror_y)
    pbias_y = mirror_y + mirror_high["pbias"]
    pen.box("metal2", pbias_x - 0.2, COLLECTOR_Y, pbias_x + 0.2, pbias_y)

    # vbias resistor beside the mirror, its low head on the vbias track
    vbias_y = mirror_y + mirror_low["vbias"]
    resistor_x = mirror_x + mirror_w + 0.4
    width, size = VBIAS_R
    cell = device(layout, "rppd", w=length(width), l=length(size))
    origin_y = vbias_y + (HEAD_NEAR + HEAD_FAR) / 2
    pen.place(cell, resistor_x, origin_y)
    pen.box("metal2", mirror_x + mirror_w, vbias_y - 0.15, resistor_x + width, vbias_y + 0.15)
    pen.via_row("via1", resistor_x + 0.1, resistor_x + width - 0.1, vbias_y)
    head = origin_y + size + (HEAD_NEAR + HEAD_FAR) / 2
    pen.stack(resistor_x + width / 2, head, "metal1", "metal4", width - 0.04, 0.34)
    pen.box("metal4", resistor_x + width / 2 - 0.2, head, resistor_x + width / 2 + 0.2, bus_gnd)
    pen.stack(resistor_x + width / 2, bus_gnd, "metal4", "metal5", 0.4, BUS_WIDTH)

    # supply buses across the whole block, pins at the left edge
    cell_bottom = mirror_y - 0.6
    cell_left = min(row_left, left_x) - 0.2
    cell_right = max(row_right, right_x) + 0.2
    for net, y in (("gnd", bus_gnd), ("vctl", bus_vctl)):
        pen.box("metal5", cell_left, y - BUS_WIDTH / 2, cell_right, y + BUS_WIDTH / 2)
        pen.pin(net, "metal5", cell_left, y - BUS_WIDTH / 2, cell_left + 1.0, y + BUS_WIDTH / 2)

    # switch supplies down to the buses, control inputs down to the bottom edge
    for bit in "10":
        x = column(bit, "vctl")
        pen.stack(x, switch_y + switch_low["vctl"], "metal2", "metal4")
        pen.box("metal4", x - 0.2, switch_y + switch_low["vctl"], x + 0.2, bus_vctl)
        pen.stack(x, bus_vctl, "metal4", "metal5", 0.4, BUS_WIDTH)
        x = column(bit, "gnd")
        pen.stack(x, switch_y + switch_low["gnd"], "metal2", "metal4")
        pen.box("metal4", x - 0.2, switch_y + switch_low["gnd"], x + 0.2, bus_gnd)
        pen.stack(x, bus_gnd, "metal4", "metal5", 0.4, BUS_WIDTH)
        x = column(bit, "tail")
        pen.stack(x, switch_y + switch_high["tail"], "metal2", "metal3")
        pen.box("metal3", x - 0.2, switch_y + switch_high["tail"], x + 0.2, cell_bottom)
        pen.pin(f"tail{bit}", "metal3", x - 0.2, cell_bottom, x + 0.2, cell_bottom + PIN)

    # mirror supply, bias output and reference pins on the bottom edge
    for net in ("vcc", "vbias"):
        x = mirror_x + mirror_exits[net]
        y = mirror_y + mirror_low[net]
        pen.stack(x, y, "metal2", "metal3")
        pen.box("metal3", x - 0.2, y, x + 0.2, cell_bottom)
        pen.pin(net, "metal3", x - 0.2, cell_bottom, x + 0.2, cell_bottom + PIN)
    pen.box("metal4", iref_x - 0.2, BASE_Y, iref_x + 0.2, cell_bottom)
    pen.pin("iref", "metal4", iref_x - 0.2, cell_bottom, iref_x + 0.2, cell_bottom + PIN)
    return top
