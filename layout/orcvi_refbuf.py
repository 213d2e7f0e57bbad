from devices import (PAD, Row, label, li_to_met1, li_to_met2, met1_to_met2, met2_to_met3,
                     met3_to_met4, mim, rect, res_high_po, tap_ring, wire)

NAME = "orcvi_refbuf"

# DIVIDER
# Eight units of eight 61.8 um segments, one segment a row. XRD1 takes TAP_ROWS, spread so that
# its centroid is the array's, and XRD2 to XRD8 run in series through the other 56 rows. XRD1's
# rows sit STAGGER to the right, so that the others' jumpers pass beside its pads.
SEGMENT = 61.8
ROWS = 64
ROW_PITCH = 0.6
STAGGER = 2.5
TAP_ROWS = [3, 11, 19, 27, 36, 44, 52, 60]

# Bias row: every unit is nfet_01v8 w=2 l=4 on IBIAS, sources shared. The left dummy is on the
# IBIAS strap with both diffusions on IBIAS, the right one is off on VSS.
BIAS = ["dummy", "XMB", "XMT1", "XMT2"] + [f"XMS{k}" for k in range(1, 9)] + ["dummy"]
BIAS_NETS = ["IBIAS", "IBIAS", "VSS", "TAIL", "VSS", "VREFI", "VSS", "VREFI", "VSS", "VREFI",
             "VSS", "VREFI", "VSS", "VSS"]

# Input pair in common centroid, A A B B B B A A, four 2/2 fingers a side between dummies on TAIL
PAIR = ["dummy"] + ["XM1"] * 2 + ["XM2"] * 4 + ["XM1"] * 2 + ["dummy"]
PAIR_NETS = ["TAIL", "TAIL", "X", "TAIL", "Y", "TAIL", "Y", "TAIL", "X", "TAIL", "TAIL"]

# Loads likewise, four 1/4 fingers a side, dummies off on VDD
LOAD = ["dummy"] + ["XM3"] * 2 + ["XM4"] * 4 + ["XM3"] * 2 + ["dummy"]
LOAD_NETS = ["VDD", "VDD", "X", "VDD", "Y", "VDD", "Y", "VDD", "X", "VDD", "VDD"]

# Output device, eight 4/4 fingers
STAGE_NETS = ["VDD", "VREFI"] * 4 + ["VDD"]

CAP = 20.0            # XCC, mim 20 x 20 um
ZERO_SEGMENTS = 5     # XRZ, res_high_po w=0.69, 5 x 50 um in series
ZERO_SEGMENT = 50.0
ZERO_PITCH = 1.2
PITCH = 0.55          # met2 tracks
WIDTH = 0.32


def rise(cell, row, nets, tracks):
    """Each listed diffusion goes up or down in met1 to the met2 track of its net."""
    middle = row.y + row.width / 2
    for index, net in enumerate(nets):
        if net in tracks:
            x = row.centre(index)
            wire(cell, "met1", [(x, middle), (x, tracks[net])], 0.29)
            met1_to_met2(cell, x, tracks[net])


def to_ring(cell, row, nets, net, ring_y):
    """met1 strips from the diffusions of a net to a ring side above or below the row."""
    for index, name in enumerate(nets):
        if name == net:
            x = row.centre(index)
            if ring_y > row.top:
                rect(cell, "met1", x - 0.145, row.top - 0.3, x + 0.145, ring_y)
            else:
                rect(cell, "met1", x - 0.145, ring_y, x + 0.145, row.y + 0.3)


def track(cell, y, xs, width=WIDTH):
    wire(cell, "met2", [(min(xs), y), (max(xs), y)], width)


def xs_of(row, nets, net):
    return [row.centre(i) for i, n in enumerate(nets) if n == net]


def jumper(cell, x, y1, y2):
    rect(cell, "met1", x - 0.4, min(y1, y2), x + 0.4, max(y1, y2))


def divider(cell, y0):
    """The folded divider with a dummy row at each end; returns the pads of TAP and VREF810,
    those of the dummy rows, and the right edge of its implants."""
    def row_y(r):
        return round(y0 + (r + 1) * ROW_PITCH, 3)

    pads = {}
    for r in range(-1, ROWS + 1):
        x = STAGGER if r in TAP_ROWS else 0.0
        pads[r] = res_high_po(cell, x, row_y(r), 0.35, SEGMENT)

    # XRD2 to XRD8: TAP enters row 0 on the right, and each row hands on at the end where it stops.
    rest = [r for r in range(ROWS) if r not in TAP_ROWS]
    side = 0
    for first, second in zip(rest, rest[1:]):
        x = pads[first][side][0]
        jumper(cell, x, pads[first][side][1], pads[second][side][1])
        side = 1 - side
    last = rest[-1]
    if side != 1 or last != ROWS - 1:
        raise ValueError("the divider's VSS end must be on the right of the top row")

    # XRD1 in met2 columns over its own pads, TAP on the right of the lowest row
    side = 0
    for first, second in zip(TAP_ROWS, TAP_ROWS[1:]):
        x = pads[first][side][0]
        met1_to_met2(cell, x, pads[first][side][1])
        met1_to_met2(cell, x, pads[second][side][1])
        wire(cell, "met2", [(x, pads[first][side][1]), (x, pads[second][side][1])], WIDTH)
        side = 1 - side
    if side != 1:
        raise ValueError("XRD1 must end on the right")

    # TAP joins row 0 to XRD1's lowest row in met2.
    start = pads[rest[0]][1]
    tap = pads[TAP_ROWS[0]][1]
    met1_to_met2(cell, *start)
    met1_to_met2(cell, *tap)
    wire(cell, "met2", [start, (start[0], tap[1]), tap], WIDTH)

    # The dummy rows are shorted on VSS; the top one also takes the string's VSS end.
    jumper(cell, pads[last][1][0], pads[last][1][1], pads[ROWS][1][1])

    # One npc, rpm and psdm over the rows, so that no slivers stand between them
    right = STAGGER + SEGMENT + 2.08
    rect(cell, "npc", -2.175, row_y(-1) - 0.27, right + 0.095, row_y(ROWS) + 0.27)
    for layer in ("rpm", "psdm"):
        rect(cell, layer, -2.28, row_y(-1) - 0.635, right + 0.2, row_y(ROWS) + 0.635)
    return {"TAP": tap, "VREF810": pads[TAP_ROWS[-1]][1], "bottom": pads[-1], "top": pads[ROWS],
            "right": right + 0.2}


def draw(layout):
    cell = layout.create_cell(NAME)

    # DIVIDER
    ring_x1 = -3.2
    parts = divider(cell, 1.5)
    (bottom_left, bottom_right), (top_left, top_right) = parts["bottom"], parts["top"]
    height = round(top_left[1] + 0.635 + 0.6 + 0.29, 3)

    # Dummy rows to the ring, the left pads sideways and the right pads down and up
    for x, y in (bottom_left, top_left):
        rect(cell, "met1", ring_x1, y - 0.16, x, y + 0.16)
    rect(cell, "met1", bottom_right[0] - 0.16, 0.0, bottom_right[0] + 0.16, bottom_right[1])
    rect(cell, "met1", top_right[0] - 0.16, top_right[1], top_right[0] + 0.16, height)

    # BIAS ROW
    rx = round(parts["right"] + 1.42, 3)
    bias = Row(cell, "n", rx, 1.5, 2, [4] * len(BIAS))
    units = list(range(len(BIAS) - 1))
    ibias_y = bias.strap(units, "above", [bias.gate_centre(g) for g in units])
    for index in (0, 1):
        x = bias.centre(index)
        rect(cell, "li", x - 0.085, bias.top - 0.1, x + 0.085, ibias_y + 0.085)
        rect(cell, "li", x - 0.085, ibias_y - 0.085, bias.gate_centre(0), ibias_y + 0.085)
    x, y = bias.gate_contact(len(BIAS) - 1, "below")
    li_to_met1(cell, x, y)
    rect(cell, "met1", x - 0.16, 0.1, x + 0.16, y)
    to_ring(cell, bias, BIAS_NETS, "VSS", 0.1)
    bias_tracks = {"VREFI": bias.top + 1.2, "TAIL": bias.top + 1.2 + PITCH}
    rise(cell, bias, BIAS_NETS, bias_tracks)

    # INPUT PAIR
    vfb_y = bias_tracks["TAIL"] + 0.6
    pair = Row(cell, "n", rx + 3.0, vfb_y + 0.505, 2, [2] * len(PAIR), lvt=True)
    side_a = [i for i, d in enumerate(PAIR) if d == "XM1"]
    side_b = [i for i, d in enumerate(PAIR) if d == "XM2"]
    pair.strap(side_a, "below", [pair.gate_centre(g) for g in side_a])
    tap_y = pair.strap(side_b, "above", [pair.gate_centre(g) for g in side_b])
    pair_tracks = {"Y": tap_y + 0.6, "X": tap_y + 0.6 + PITCH}
    rise(cell, pair, PAIR_NETS, pair_tracks)
    rise(cell, pair, PAIR_NETS, {"TAIL": bias_tracks["TAIL"]})
    for index in (0, len(PAIR) - 1):
        x, y = pair.gate_contact(index, "below")
        li_to_met1(cell, x, y)
        wire(cell, "met1", [(x, y), (x, bias_tracks["TAIL"])], PAD)
        met1_to_met2(cell, x, bias_tracks["TAIL"])
    track(cell, bias_tracks["TAIL"], xs_of(bias, BIAS_NETS, "TAIL") + xs_of(pair, PAIR_NETS, "TAIL"))

    # LOADS
    n_ring = [rx, pair_tracks["X"] + 0.6, None, None]
    load_tracks = {"X": n_ring[1] + 0.29 + 0.6, "Y": n_ring[1] + 0.29 + 0.6 + PITCH}
    load = Row(cell, "p", rx + 1.09, load_tracks["Y"] + 1.2, 1, [4] * len(LOAD), lvt=True)
    gates = [i for i, d in enumerate(LOAD) if d != "dummy"]
    gate_y = load.strap(gates, "below", [load.gate_centre(g) for g in gates])
    x = load.gate_centre(gates[0])
    li_to_met1(cell, x, gate_y)
    wire(cell, "met1", [(x, gate_y), (x, load_tracks["X"])], PAD)
    met1_to_met2(cell, x, load_tracks["X"])
    rise(cell, load, LOAD_NETS, load_tracks)
    to_ring(cell, load, LOAD_NETS, "VDD", n_ring[1] + 0.1)
    for index, outer in ((0, 0), (len(LOAD) - 1, len(LOAD))):
        x, y = load.gate_contact(index, "below")
        li_to_met1(cell, x, y)
        side = load.centre(outer)
        rect(cell, "met1", min(x, side) - 0.16, y - 0.16, max(x, side) + 0.16, y + 0.16)

    # OUTPUT STAGE
    stage = Row(cell, "p", rx + 1.09, load.top + 1.2, 4, [4] * 8, lvt=True)
    stage_gate_y = stage.strap(list(range(8)), "below", [stage.gate_centre(g) for g in range(8)])
    stage_tracks = {"VREFI": stage.top + 1.2}
    rise(cell, stage, STAGE_NETS, stage_tracks)
    n_ring[2] = round(load.right + 1.09, 3)
    n_ring[3] = round(stage_tracks["VREFI"] + 1.05, 3)
    to_ring(cell, stage, STAGE_NETS, "VDD", n_ring[3] - 0.1)
    tap_ring(cell, "n", *n_ring)

    # COMPENSATION RESISTOR
    # XRZ above the well: Y on the right of segment 0, Z on the left of the last segment
    y_x = round(rx + 54.0, 3)
    zero_y = round(n_ring[3] + 1.8, 3)
    zero_x = y_x - ZERO_SEGMENT - 1.0
    pads = [res_high_po(cell, zero_x, zero_y + k * ZERO_PITCH, 0.69, ZERO_SEGMENT)
            for k in range(ZERO_SEGMENTS)]
    for k in range(ZERO_SEGMENTS - 1):
        end = 0 if k % 2 == 0 else 1
        jumper(cell, pads[k][end][0], pads[k][end][1], pads[k + 1][end][1])
    y_pad = pads[0][1]
    z_pad = pads[-1][0]

    ring_x2 = round(bias.right + 1.09, 3)
    tap_ring(cell, "p", ring_x1, 0.0, ring_x2, height)

    # Y: pair drains, load drains, output gate and XRZ on one met2 column right of the well
    met1_to_met2(cell, *y_pad)
    wire(cell, "met2", [(y_x, pair_tracks["Y"]), y_pad], WIDTH)
    track(cell, pair_tracks["Y"], xs_of(pair, PAIR_NETS, "Y") + [y_x])
    track(cell, load_tracks["Y"], xs_of(load, LOAD_NETS, "Y") + [y_x])
    x = stage.gate_centre(7)
    li_to_met2(cell, x, stage_gate_y)
    track(cell, stage_gate_y, [x, y_x])

    # X: pair drains up to the load's track
    x_link = pair.centre(2)
    wire(cell, "met2", [(x_link, pair_tracks["X"]), (x_link, load_tracks["X"])], WIDTH)
    track(cell, pair_tracks["X"], xs_of(pair, PAIR_NETS, "X"))
    track(cell, load_tracks["X"], xs_of(load, LOAD_NETS, "X") + [x_link, load.gate_centre(gates[0])])

    # COMPENSATION CAPACITOR
    # The MIM covers the left of the devices. Its met3 bottom plate is VREFI and grows a strip on
    # its left that takes both VREFI tracks; Z is the met4 top plate.
    cap_x = rx + 2.0
    cap_y = 4.5
    mim(cell, cap_x, cap_y, CAP, CAP)
    strip_x = rx + 1.2
    rect(cell, "met3", rx + 0.56, bias_tracks["VREFI"] - 0.2, cap_x, stage_tracks["VREFI"] + 0.2)
    for y in (bias_tracks["VREFI"], stage_tracks["VREFI"]):
        met2_to_met3(cell, strip_x, y)
    track(cell, bias_tracks["VREFI"], xs_of(bias, BIAS_NETS, "VREFI") + [strip_x])
    track(cell, stage_tracks["VREFI"], xs_of(stage, STAGE_NETS, "VREFI") + [strip_x])
    met1_to_met2(cell, *z_pad)
    met2_to_met3(cell, *z_pad)
    met3_to_met4(cell, *z_pad)
    rect(cell, "met3", z_pad[0] - 0.3, z_pad[1] - 0.3, z_pad[0] + 0.3, z_pad[1] + 0.3)
    wire(cell, "met4", [z_pad, (z_pad[0], cap_y + CAP - 1.0)], 0.6)

    # TAP: the divider's tap to XM2's gates, round the left of the devices
    tap_x = rx - 0.7
    tap_gate = pair.gate_centre(side_b[0])
    li_to_met2(cell, tap_gate, tap_y)
    wire(cell, "met2", [parts["TAP"], (tap_x, parts["TAP"][1]), (tap_x, tap_y), (tap_gate, tap_y)], WIDTH)

    # PORTS
    port_x = ring_x2 + 0.4
    x = bias.gate_centre(0)
    li_to_met2(cell, x, ibias_y)
    track(cell, ibias_y, [x, port_x])
    vfb_x = pair.gate_centre(side_a[0])
    li_to_met2(cell, vfb_x, vfb_y)
    track(cell, vfb_y, [vfb_x, port_x])
    vref = parts["VREF810"]
    met1_to_met2(cell, *vref)
    track(cell, vref[1], [vref[0], port_x])
    label(cell, "met2", "IBIAS", port_x, ibias_y)
    label(cell, "met2", "VFB", port_x, vfb_y)
    label(cell, "met2", "VREF810", port_x, vref[1])
    label(cell, "met3", "VREFI", rx + 1.2, (bias_tracks["VREFI"] + stage_tracks["VREFI"]) / 2)
    label(cell, "met1", "VDD", n_ring[0] + 0.145, n_ring[3] - 0.145)
    label(cell, "met1", "VSS", ring_x1 + 0.145, 0.145)
    return cell
