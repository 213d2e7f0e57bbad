from devices import (PAD, Row, label, li_to_met1, li_to_met2, met1_to_met2, met2_to_met3,
                     met3_to_met4, mim, rect, res_high_po, tap_ring, wire)

NAME = "orcvi_ota1"

# Bias row: every unit is nfet_01v8 w=2 l=4 on IBIAS, sources shared. The left dummy is off with
# all its terminals on VSS, the right one is on the IBIAS strap with both diffusions on IBIAS.
BIAS = ["dummy"] + [f"XMT{k}" for k in range(1, 5)] + [f"XMS{k}" for k in range(1, 9)] + ["XMB", "dummy"]
BIAS_NETS = ["VSS"] + ["VSS", "TAIL"] * 2 + ["VSS", "OUT"] * 4 + ["VSS", "IBIAS", "IBIAS"]

# Input pair in common centroid, A A B B B B A A, four 6/8 fingers a side between dummies on TAIL
PAIR = ["dummy"] + ["XM1"] * 2 + ["XM2"] * 4 + ["XM1"] * 2 + ["dummy"]
PAIR_NETS = ["TAIL", "TAIL", "X", "TAIL", "Y", "TAIL", "Y", "TAIL", "X", "TAIL", "TAIL"]
PAIR_LENGTH = 8
PAIR_WIDTH = 6

# Loads in two rows, crossed: XM3 XM4 over XM4 XM3, 3/20 fingers with a dummy of the fingers'
# length at each end of each row
LOAD_LENGTHS = [20, 20, 20, 20]
LOAD_WIDTH = 3
LOWER_NETS = ["X", "X", "VDD", "Y", "Y"]
UPPER_NETS = ["Y", "Y", "VDD", "X", "X"]

# Second stage, four 3/10 fingers with VDD at both ends
STAGE_NETS = ["VDD", "OUT", "VDD", "OUT", "VDD"]

CAP = 35.0            # XCC, mim 35 x 35 um
SEGMENTS = 8          # XRZ, res_high_po w=0.69, 8 x 62.5 um in series
SEGMENT = 62.5
SEGMENT_PITCH = 1.2   # rpm shared, poly 0.51 apart
PITCH = 0.55          # met2 tracks
WIDTH = 0.32
LEFT = -3.4           # outer edge of both rings


def rise(cell, row, nets, tracks):
    """Each listed diffusion goes up or down in met1 to the met2 track of its net."""
    middle = row.y + row.width / 2
    for index, net in enumerate(nets):
        if net in tracks:
            x = row.centre(index)
            wire(cell, "met1", [(x, middle), (x, tracks[net])], 0.29)
            met1_to_met2(cell, x, tracks[net])


def track(cell, y, xs, width=WIDTH):
    wire(cell, "met2", [(min(xs), y), (max(xs), y)], width)


def xs_of(row, nets, net):
    return [row.centre(i) for i, n in enumerate(nets) if n == net]


def draw(layout):
    cell = layout.create_cell(NAME)

    # COMPENSATION RESISTOR
    # Segment 0 carries Y and the last carries Z, both at their right ends.
    pads = [res_high_po(cell, 0, k * SEGMENT_PITCH, 0.69, SEGMENT) for k in range(SEGMENTS)]
    for k in range(SEGMENTS - 1):
        end = 0 if k % 2 == 0 else 1
        x = pads[k][end][0]
        rect(cell, "met1", x - 0.4, pads[k][end][1], x + 0.4, pads[k + 1][end][1])
    y_pad = pads[0][1]
    z_pad = pads[-1][1]
    res_top = (SEGMENTS - 1) * SEGMENT_PITCH + 0.635

    # BIAS ROW
    vss_y = res_top + 1.6
    bias = Row(cell, "n", 0, vss_y + 1.305, 2, [4] * len(BIAS))
    units = list(range(1, len(BIAS)))
    ibias_y = bias.strap(units, "below", [bias.gate_centre(g) for g in units])
    bias_tracks = {"OUT": bias.top + 1.2, "IBIAS": bias.top + 1.2 + PITCH, "TAIL": bias.top + 1.2 + 2 * PITCH}
    rise(cell, bias, BIAS_NETS, bias_tracks)
    rise(cell, bias, BIAS_NETS, {"VSS": vss_y})

    # The left dummy's gate joins its outer diffusion in li.
    x, y = bias.gate_contact(0, "above")
    side = bias.centre(0)
    rect(cell, "li", side - 0.085, bias.top - 0.1, side + 0.085, y + 0.085)
    rect(cell, "li", side - 0.085, y - 0.085, x, y + 0.085)

    # The strap reaches IBIAS in met1 over XMB's gate.
    x = bias.gate_centre(BIAS.index("XMB"))
    li_to_met1(cell, x, ibias_y)
    wire(cell, "met1", [(x, ibias_y), (x, bias_tracks["IBIAS"])], PAD)
    met1_to_met2(cell, x, bias_tracks["IBIAS"])

    # INPUT PAIR
    inn_y = bias_tracks["TAIL"] + 0.6
    pair = Row(cell, "n", LEFT + 1.09, inn_y + 0.505, PAIR_WIDTH, [PAIR_LENGTH] * len(PAIR), lvt=True)
    side_a = [i for i, d in enumerate(PAIR) if d == "XM1"]
    side_b = [i for i, d in enumerate(PAIR) if d == "XM2"]
    pair.strap(side_a, "below", [pair.gate_centre(g) for g in side_a])
    inp_y = pair.strap(side_b, "above", [pair.gate_centre(g) for g in side_b])
    pair_tracks = {"X": inp_y + 0.6, "Y": inp_y + 0.6 + PITCH}
    rise(cell, pair, PAIR_NETS, pair_tracks)
    rise(cell, pair, PAIR_NETS, {"TAIL": bias_tracks["TAIL"]})
    for index in (0, len(PAIR) - 1):
        x, y = pair.gate_contact(index, "below")
        li_to_met1(cell, x, y)
        wire(cell, "met1", [(x, y), (x, bias_tracks["TAIL"])], PAD)
        met1_to_met2(cell, x, bias_tracks["TAIL"])
    inn_x = pair.gate_centre(side_a[0])
    inp_x = pair.gate_centre(side_b[0])
    li_to_met2(cell, inn_x, inn_y)
    li_to_met2(cell, inp_x, inp_y)

    tail_xs = xs_of(bias, BIAS_NETS, "TAIL") + xs_of(pair, PAIR_NETS, "TAIL")
    track(cell, bias_tracks["TAIL"], tail_xs)
    track(cell, bias_tracks["IBIAS"], xs_of(bias, BIAS_NETS, "IBIAS"))

    right = round(pair.right + 1.09, 3)
    p_ring = (LEFT, -1.76, right, pair_tracks["Y"] + 1.05)

    # LOADS
    n_bottom = p_ring[3] + 0.6
    lower_tracks = {"X": n_bottom + 1.2, "Y": n_bottom + 1.2 + PITCH}
    lower = Row(cell, "p", LEFT + 1.09, lower_tracks["Y"] + 1.2, LOAD_WIDTH, LOAD_LENGTHS, lvt=True)
    upper = Row(cell, "p", lower.x, lower.top + 1.01, LOAD_WIDTH, LOAD_LENGTHS, lvt=True)
    upper_tracks = {"X": upper.top + 1.2, "Y": upper.top + 1.2 + PITCH}

    # The rows' gate straps meet in one poly bar on X, tied to XM3's drain by li.
    bar_y = lower.strap([1, 2], "above", [lower.gate_centre(1), lower.gate_centre(2)])
    upper.strap([1, 2], "below", [upper.gate_centre(1), upper.gate_centre(2)])
    x = lower.centre(1)
    rect(cell, "li", x - 0.085, lower.top - 0.6, x + 0.085, bar_y + 0.085)
    rect(cell, "li", x - 0.085, bar_y - 0.085, lower.gate_centre(1), bar_y + 0.085)

    rise(cell, lower, LOWER_NETS, lower_tracks)
    rise(cell, upper, UPPER_NETS, upper_tracks)

    # SECOND STAGE
    # Its middle VDD diffusion sits over the loads' shared VDD, whose strip runs up through it.
    stage_x = upper.centre(2) - 0.145 - 2 * (0.29 + 10)
    stage = Row(cell, "p", stage_x, upper_tracks["Y"] + 1.2, 3, [10, 10, 10, 10], lvt=True)
    stage_gate_y = stage.strap([0, 1, 2, 3], "below", [stage.gate_centre(g) for g in range(4)])
    out_y = stage.top + 1.2
    rise(cell, stage, STAGE_NETS, {"OUT": out_y})
    x = stage.gate_centre(0)
    li_to_met1(cell, x, stage_gate_y)
    wire(cell, "met1", [(x, stage_gate_y), (x, upper_tracks["Y"])], PAD)
    met1_to_met2(cell, x, upper_tracks["Y"])

    n_ring = (LEFT, n_bottom, right, out_y + 1.05)

    # The load dummies at each end share one contact between the rows and are held off on VDD.
    for gate, side in ((0, n_ring[0] + PAD / 2), (3, n_ring[2] - PAD / 2)):
        lower.gate_contact(gate, "above")
        x, y = upper.gate_contact(gate, "below")
        li_to_met1(cell, x, y)
        wire(cell, "met1", [(x, y), (side, y)], PAD)

    # VDD strips to the nearer side of the ring
    for x in xs_of(lower, LOWER_NETS, "VDD"):
        rect(cell, "met1", x - 0.145, n_ring[1] + 0.1, x + 0.145, lower.y + 0.3)
    for x in xs_of(upper, UPPER_NETS, "VDD"):
        rect(cell, "met1", x - 0.145, upper.top - 0.3, x + 0.145, n_ring[3] - 0.1)
    for x in xs_of(stage, STAGE_NETS, "VDD"):
        rect(cell, "met1", x - 0.145, stage.top - 0.3, x + 0.145, n_ring[3] - 0.1)

    tap_ring(cell, "n", *n_ring)

    # VSS track to both sides of the ring
    vss_xs = xs_of(bias, BIAS_NETS, "VSS") + [p_ring[0] + 0.145, p_ring[2] - 0.145]
    track(cell, vss_y, vss_xs)
    for x in (p_ring[0] + 0.145, p_ring[2] - 0.145):
        met1_to_met2(cell, x, vss_y)
    tap_ring(cell, "p", *p_ring)

    # COMPENSATION CAPACITOR
    # The MIM covers the left of the devices, so no other met3 goes there. Z is the met4 top
    # plate; the met3 bottom plate is OUT and grows a strip on its right up to the stage's track.
    cap_x = LEFT - 0.56 + 0.14
    cap_y = p_ring[1] - 0.125 + 0.14
    mim(cell, cap_x, cap_y, CAP, CAP)
    cap_right = cap_x + CAP
    out_x = cap_right + 0.9
    rect(cell, "met3", cap_right, cap_y - 0.14, cap_right + 1.3, out_y + 0.2)
    for y in (bias_tracks["OUT"], out_y):
        met2_to_met3(cell, out_x, y)
    track(cell, bias_tracks["OUT"], xs_of(bias, BIAS_NETS, "OUT") + [out_x])
    track(cell, out_y, xs_of(stage, STAGE_NETS, "OUT") + [out_x])

    met1_to_met2(cell, *z_pad)
    met2_to_met3(cell, *z_pad)
    met3_to_met4(cell, *z_pad)
    rect(cell, "met3", z_pad[0] - 0.3, z_pad[1] - 0.3, z_pad[0] + 0.3, z_pad[1] + 0.3)
    wire(cell, "met4", [z_pad, (cap_right - 1.0, z_pad[1])], 0.6)

    # X AND Y COLUMNS, MET3
    # Both clear the OUT strip by the wide-met3 space and the plate by 1.2 um (capm.2b); Y comes
    # from the resistor in met2.
    x_column = cap_right + 1.3 + 0.4 + 0.25
    y_column = x_column + 0.9
    for y in (pair_tracks["X"], lower_tracks["X"], upper_tracks["X"]):
        met2_to_met3(cell, x_column, y)
    wire(cell, "met3", [(x_column, pair_tracks["X"]), (x_column, upper_tracks["X"])], 0.4)
    met1_to_met2(cell, *y_pad)
    track(cell, y_pad[1], [y_pad[0], y_column])
    for y in (y_pad[1], pair_tracks["Y"], lower_tracks["Y"], upper_tracks["Y"]):
        met2_to_met3(cell, y_column, y)
    wire(cell, "met3", [(y_column, y_pad[1]), (y_column, upper_tracks["Y"])], 0.4)

    track(cell, pair_tracks["X"], xs_of(pair, PAIR_NETS, "X") + [x_column])
    track(cell, pair_tracks["Y"], xs_of(pair, PAIR_NETS, "Y") + [y_column])
    for row, nets, tracks in ((lower, LOWER_NETS, lower_tracks), (upper, UPPER_NETS, upper_tracks)):
        track(cell, tracks["X"], xs_of(row, nets, "X") + [x_column])
        track(cell, tracks["Y"], xs_of(row, nets, "Y") + [y_column])
    track(cell, upper_tracks["Y"], [y_column, stage.gate_centre(0)])

    # PORTS
    port_x = p_ring[0] - 0.4
    track(cell, inn_y, [port_x, inn_x])
    track(cell, inp_y, [port_x, inp_x])
    track(cell, bias_tracks["IBIAS"], [port_x, bias.centre(BIAS_NETS.index("IBIAS"))])
    label(cell, "met2", "INN", port_x, inn_y)
    label(cell, "met2", "INP", port_x, inp_y)
    label(cell, "met2", "IBIAS", port_x, bias_tracks["IBIAS"])
    label(cell, "met1", "VDD", n_ring[0] + 0.145, n_ring[3] - 0.145)
    label(cell, "met1", "VSS", p_ring[0] + 0.145, p_ring[1] + 0.145)
    label(cell, "met3", "OUT", out_x, cap_y + 15.0)
    return cell
