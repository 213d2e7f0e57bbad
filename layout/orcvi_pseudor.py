from devices import (Row, dnwell_island, label, li_to_met1, li_to_met2, met1_to_met2,
                     met2_to_met3, met3_to_met4, mim, rect, res_high_po, tap_ring, wire)

NAME = "orcvi_pseudor"

ISLAND_MARGIN = 2.05       # dnwell edge to the free box that dnwell_island returns
ISLAND_SPACE = 6.3         # dnwell.3
WELL_TO_DNWELL = 4.5       # nwell.7
PITCH = 0.6                # met2 tracks in a channel
COLUMN_PITCH = 0.8         # met3 columns

# Cell row, left to right; None is a dummy cell
CELLS = [None, ("A", 1), ("R", 1), ("A", 2), ("R", 2), ("A", 3), ("R", 3), None]
CELL_PITCH = 43.27

# Drives, left to right, one for each string node
DRIVES = [("A", 0), ("R", 0), ("A", 1), ("R", 1), ("A", 2), ("R", 2), ("A", 3), ("R", 3)]
DRIVE_PITCH = 37.05

# Drive tile columns, from the tile's dnwell edge
TA_X = 2.195
SA_X = 19.52
DA_X = 28.555
FOLLOWER_X = 20.12

SEGMENT = 265.0            # averaging resistors, 8 segments of 265 um
SEGMENTS = 8
VX_SEGMENT = 264.85        # XRX1 and XRX2, 2 segments each
ROW_PITCH = 1.2
# B segments sit this far right of A, so that each resistor's jumpers pass beside the other's pads
STAGGER = 2.5


def string_nodes(s):
    return ["A", "NA1", "NA2", "B"] if s == "A" else ["ICTRL", "NR1", "NR2", "B"]


def stack(cell, x, y):
    met1_to_met2(cell, x, y)
    met2_to_met3(cell, x, y)


def column(cell, x, y1, y2):
    wire(cell, "met3", [(x, y1), (x, y2)], 0.4)


def track(cell, y, xs):
    wire(cell, "met2", [(min(xs), y), (max(xs), y)], 0.32)


def diode_tie(cell, row, diffusion, gate, strap_y):
    """li from a diffusion's contact column to its gate's strap contact."""
    x = row.centre(diffusion)
    edge = row.y + 0.5 if strap_y < row.y else row.top - 0.5
    rect(cell, "li", x - 0.085, strap_y, x + 0.085, edge)
    rect(cell, "li", x - 0.085, strap_y - 0.085, row.gate_centre(gate), strap_y + 0.085)


def to_ring(cell, row, diffusion, ring_y):
    """met1 strip from a diffusion to a ring side above or below it."""
    x = row.centre(diffusion)
    if ring_y > row.top:
        rect(cell, "met1", x - 0.145, row.top - 0.3, x + 0.145, ring_y)
    else:
        rect(cell, "met1", x - 0.145, ring_y, x + 0.145, row.y + 0.3)


# CELL ISLAND
def cell_island(cell, x, y, dummy):
    """One cell in its own deep n-well from its dnwell corner; returns the met3 stacks of its
    left diffusion, gate and right diffusion, or None for a dummy."""
    free_x, free_y = x + ISLAND_MARGIN, y + ISLAND_MARGIN
    row = Row(cell, "n", free_x, free_y + 0.75, 4, [16, 16], lvt=True)
    dnwell_island(cell, x, y, row.right + ISLAND_MARGIN, row.top + ISLAND_MARGIN)
    strap_y = row.strap([0, 1], "below", [row.gate_centre(0), row.gate_centre(1)])
    ring_top = row.top + 0.5
    ring_bottom = free_y - 0.5

    # The common node is the p-well.
    to_ring(cell, row, 1, ring_top)
    gate_x = row.gate_centre(0)
    if dummy:
        # Every terminal and the p-well go to the n-ring, so LVS drops the dummies as shorted.
        to_ring(cell, row, 0, ring_top)
        to_ring(cell, row, 2, ring_top)
        li_to_met1(cell, gate_x, strap_y)
        rect(cell, "met1", gate_x - 0.16, ring_bottom, gate_x + 0.16, strap_y)
        rect(cell, "met1", x + 0.07, row.y, free_x - 0.4, row.y + 1.0)
        return None
    for index in (0, 2):
        stack(cell, row.centre(index), row.y + 2.0)
    li_to_met1(cell, gate_x, strap_y)
    stack(cell, gate_x, strap_y)
    return [(row.centre(0), row.y + 2.0), (gate_x, strap_y), (row.centre(2), row.y + 2.0)]


# DRIVE ISLAND
def drive_island(cell, x, y):
    """Follower and its two diodes in one deep n-well from its dnwell corner; returns the met3
    stacks of TA, SA and DA (all leaving downwards) and of the follower's gate (upwards)."""
    free_x, free_y = x + ISLAND_MARGIN, y + ISLAND_MARGIN
    top = free_y + 8.75
    diodes = Row(cell, "n", free_x, top - 4, 4, [8, 8], lvt=True)
    follower = Row(cell, "n", x + FOLLOWER_X, top - 8, 8, [8], lvt=True)
    dnwell_island(cell, x, y, follower.right + ISLAND_MARGIN, top + ISLAND_MARGIN)

    # Diodes: TA, gate TA, UA, gate UA, SA
    strap_y = diodes.strap([0], "below", [diodes.gate_centre(0)])
    diodes.strap([1], "below", [diodes.gate_centre(1)])
    diode_tie(cell, diodes, 0, 0, strap_y)
    diode_tie(cell, diodes, 1, 1, strap_y)

    # Follower: SA, gate on the string node, DA
    gate_y = follower.strap([0], "below", [follower.gate_centre(0)])
    gate = (follower.gate_centre(0), gate_y)
    li_to_met1(cell, *gate)
    stack(cell, *gate)

    # Both sources are the p-well.
    to_ring(cell, diodes, 2, top + 0.5)
    to_ring(cell, follower, 0, top + 0.5)

    ta = (diodes.centre(0), diodes.y + 2.0)
    da = (follower.centre(1), follower.y + 4.0)
    sa = (x + SA_X, free_y - 0.545)
    for point in (ta, da, sa):
        stack(cell, *point)
    return {"TA": ta, "SA": sa, "DA": da, "gate": gate}


# AVERAGING RESISTORS
def resistor_pair(cell, base, length, segments):
    """Two resistors of the given segments, interleaved row by row from row index base. Each
    runs up and back, so both its ends are on the left; returns the left pads of A's first
    and last segment, then of B's."""
    ends = []
    for offset in (0.0, STAGGER):
        pads = [res_high_po(cell, offset, (base + 2 * k + (offset > 0)) * ROW_PITCH, 0.69, length)
                for k in range(segments)]
        for k in range(segments - 1):
            end = 1 if k % 2 == 0 else 0
            x = pads[k][end][0]
            rect(cell, "met1", x - 0.4, pads[k][end][1], x + 0.4, pads[k + 1][end][1])
        ends += [pads[0][0], pads[-1][0]]
    return ends


def draw(layout):
    cell = layout.create_cell(NAME)

    # AVERAGING RESISTORS AND RX
    # Rows from the bottom: XRX1/XRX2, the main pairs, then the replica pairs.
    pads = {}
    a_first, a_last, b_first, b_last = resistor_pair(cell, 0, VX_SEGMENT, 2)
    pads.update({"IVX": [a_first], "RX1": [a_last, b_first], "B": [b_last]})
    base = 4
    for s in ("A", "R"):
        for k in range(1, 4):
            a_first, a_last, b_first, b_last = resistor_pair(cell, base, SEGMENT, SEGMENTS)
            pads.setdefault(f"T{s}{k - 1}", []).append(a_first)
            pads[f"G{s}{k}"] = [a_last, b_first]
            pads.setdefault(f"T{s}{k}", []).append(b_last)
            base += 2 * SEGMENTS
    rows_top = (base - 1) * ROW_PITCH
    res_ring = (-3.17, -1.525, STAGGER + SEGMENT + 2.08 + 0.2 + 0.89, rows_top + 1.525)
    tap_ring(cell, "p", *res_ring)

    # Every terminal leaves to the left on met2, to its own met3 column outside the ring.
    strip = ["IVX", "RX1", "B", "TA0", "TR0", "TA1", "TR1", "TA2", "TR2", "TA3", "TR3",
             "GA1", "GR1", "GA2", "GR2", "GA3", "GR3"]
    strip_x = {net: round(res_ring[0] - 1.33 - COLUMN_PITCH * n, 3) for n, net in enumerate(strip)}
    for net, points in pads.items():
        for px, py in points:
            met1_to_met2(cell, px, py)
            track(cell, py, [px, strip_x[net]])
            met2_to_met3(cell, strip_x[net], py)

    # LOWER CHANNEL
    # TA and TR go from the strip to their drives, IVX on to the servo.
    lower = ["TA0", "TR0", "TA1", "TR1", "TA2", "TR2", "TA3", "TR3", "IVX"]
    lower_y = {net: round(res_ring[3] + 1.0 + PITCH * n, 3) for n, net in enumerate(lower)}

    # RING HEIGHTS
    n_ring_y = lower_y["IVX"] + 1.0
    row_y = n_ring_y + 1.58
    n_ring_top = row_y + 9.29

    p_ring_y = n_ring_top + 0.6
    source_y = p_ring_y + 1.29
    fixed_y = source_y + 4 + 1.84
    vc_y = source_y + 4 + 0.505
    pb_y = fixed_y - 0.505
    p_ring_top = fixed_y + 6 + 1.29

    drive_y = p_ring_top + 0.18 + WELL_TO_DNWELL + 0.32
    drive_top = drive_y + 8.75 + 2 * ISLAND_MARGIN

    # DRIVES
    drive_exits = []
    source_gates, fixed_gates = [], []
    for j, (s, k) in enumerate(DRIVES):
        x0 = j * DRIVE_PITCH
        exits = drive_island(cell, x0, drive_y)
        drive_exits.append(exits)

        source = Row(cell, "p", x0 + TA_X - 0.145, source_y, 4, [20])
        strap = source.strap([0], "above", [source.gate_centre(0)])
        li_to_met2(cell, source.gate_centre(0), strap)
        source_gates.append(source.gate_centre(0))
        to_ring(cell, source, 1, p_ring_y + 0.1)
        stack(cell, x0 + TA_X, source_y + 2.0)

        fixed = Row(cell, "p", x0 + DA_X + 0.145 - 16.58, fixed_y, 2, [16])
        strap = fixed.strap([0], "below", [fixed.gate_centre(0)])
        li_to_met2(cell, fixed.gate_centre(0), strap)
        fixed_gates.append(fixed.gate_centre(0))
        to_ring(cell, fixed, 0, p_ring_top - 0.1)
        stack(cell, x0 + DA_X, fixed_y + 1.0)

        shunt = Row(cell, "n", x0 + SA_X - 0.145, row_y, 1, [8])
        strap = shunt.strap([0], "above", [shunt.gate_centre(0)])
        li_to_met2(cell, shunt.gate_centre(0), strap)
        track(cell, strap, [shunt.gate_centre(0), x0 + DA_X])
        met2_to_met3(cell, x0 + DA_X, strap)
        to_ring(cell, shunt, 1, n_ring_y + 0.1)
        stack(cell, x0 + SA_X, row_y + 0.5)

        column(cell, x0 + TA_X, exits["TA"][1], lower_y[f"T{s}{k}"])
        met2_to_met3(cell, x0 + TA_X, lower_y[f"T{s}{k}"])
        track(cell, lower_y[f"T{s}{k}"], [strip_x[f"T{s}{k}"], x0 + TA_X])
        column(cell, x0 + SA_X, exits["SA"][1], row_y + 0.5)
        column(cell, x0 + DA_X, exits["DA"][1], strap)

    for net, y in lower_y.items():
        column(cell, strip_x[net], min(p[1] for p in pads[net]), y)
        met2_to_met3(cell, strip_x[net], y)
    column(cell, strip_x["RX1"], pads["RX1"][0][1], pads["RX1"][1][1])

    # Neighbouring islands' n-rings are joined across the gap, and the row to the pfets' ring.
    for j in range(len(DRIVES) - 1):
        x = j * DRIVE_PITCH + 30.75
        rect(cell, "met1", x - 0.2, drive_y + 5.0, x + ISLAND_SPACE + 0.2, drive_y + 6.0)
    rect(cell, "met1", 0.85, p_ring_top - 0.1, 1.15, drive_y + 0.3)

    # SERVO AND BIAS
    # Right of the drives, in the same two rings.
    # XMB and XNB share VSS; XMB is a diode through li, and the IBIAS strap runs on to XST.
    bias = Row(cell, "n", 292.0, row_y, 2, [4, 4])
    bias_strap = bias.strap([0, 1], "below", [bias.gate_centre(0), bias.gate_centre(1)])
    diode_tie(cell, bias, 0, 0, bias_strap)
    to_ring(cell, bias, 1, n_ring_y + 0.1)
    tail = Row(cell, "n", 302.0, row_y, 1.6, [4])
    tail.strap([0], "below", [tail.gate_centre(0)])
    rect(cell, "li", bias.gate_centre(1), bias_strap - 0.085,
         tail.gate_centre(0), bias_strap + 0.085)
    to_ring(cell, tail, 1, n_ring_y + 0.1)
    li_to_met2(cell, bias.gate_centre(0), bias_strap)
    ibias = (bias.gate_centre(0), bias_strap)

    # Servo pair: SX, gate IVX, STAIL, gate ICTRL, SERVO
    pair = Row(cell, "n", 312.0, row_y, 8, [8, 8])
    pair_strap = pair.strap([0], "below", [pair.gate_centre(0)])
    pair.strap([1], "below", [pair.gate_centre(1)])
    for x in (pair.gate_centre(0), pair.gate_centre(1)):
        li_to_met1(cell, x, pair_strap)
        stack(cell, x, pair_strap)
    ivx_x, ictrl_x = pair.gate_centre(0), pair.gate_centre(1)

    met1_to_met2(cell, tail.centre(0), row_y + 1.0)
    met1_to_met2(cell, pair.centre(1), row_y + 1.0)
    track(cell, row_y + 1.0, [tail.centre(0), pair.centre(1)])

    # PB diode and servo loads
    pb_source = Row(cell, "p", 292.0, fixed_y, 6, [16])
    pb_strap = pb_source.strap([0], "below", [pb_source.gate_centre(0)])
    diode_tie(cell, pb_source, 0, 0, pb_strap)
    li_to_met2(cell, pb_source.gate_centre(0), pb_strap)
    to_ring(cell, pb_source, 1, p_ring_top - 0.1)
    loads = Row(cell, "p", 312.0, source_y + 3, 1, [20, 20])
    load_strap = loads.strap([0, 1], "above", [loads.gate_centre(0), loads.gate_centre(1)])
    diode_tie(cell, loads, 0, 0, load_strap)
    to_ring(cell, loads, 1, p_ring_y + 0.1)

    pb_x = bias.centre(2)
    stack(cell, pb_x, row_y + 1.0)
    column(cell, pb_x, row_y + 1.0, pb_y)
    met2_to_met3(cell, pb_x, pb_y)
    track(cell, pb_y, fixed_gates + [pb_x])
    track(cell, vc_y, source_gates)

    sx_x = pair.centre(0)
    stack(cell, sx_x, row_y + 6.0)
    stack(cell, sx_x, loads.y + 0.5)
    column(cell, sx_x, row_y + 6.0, loads.y + 0.5)

    servo_x = loads.centre(2)
    met1_to_met2(cell, pair.centre(2), row_y + 3.0)
    track(cell, row_y + 3.0, [pair.centre(2), servo_x])
    met2_to_met3(cell, servo_x, row_y + 3.0)
    stack(cell, servo_x, loads.y + 0.5)

    n_ring = (0.5, n_ring_y, loads.right + 1.29, n_ring_top)
    p_ring = (0.5, p_ring_y, loads.right + 1.29, p_ring_top)
    tap_ring(cell, "p", *n_ring)
    tap_ring(cell, "n", *p_ring)
    rect(cell, "met1", 0.85, res_ring[3] - 0.1, 1.15, n_ring_y + 0.1)

    # COMPENSATION CAPACITOR
    # SERVO is the met4 top plate; the met3 bottom plate rises to the pfets' ring on VDD.
    cap_top = lower_y["TA0"] - 2.0
    mim(cell, 285.0, cap_top - 90.0, 90, 90)
    via_y = cap_top + 1.9
    column(cell, servo_x, via_y, loads.y + 0.5)
    met2_to_met3(cell, servo_x, via_y)
    met3_to_met4(cell, servo_x, via_y)
    wire(cell, "met4", [(servo_x, via_y), (servo_x, cap_top - 1.0)], 0.6)
    vdd_x = 340.0
    rect(cell, "met3", vdd_x - 0.2, cap_top, vdd_x + 0.2, p_ring_y + 0.145)
    stack(cell, vdd_x, p_ring_y + 0.145)

    # IVX from the lower channel
    column(cell, ivx_x, lower_y["IVX"], pair_strap)
    met2_to_met3(cell, ivx_x, lower_y["IVX"])
    track(cell, lower_y["IVX"], [strip_x["IVX"], ivx_x])

    # CELLS
    upper = ["GA1", "GR1", "GA2", "GR2", "GA3", "GR3", "B", "A", "ICTRL",
             "NA1", "NR1", "NA2", "NR2"]
    upper_y = {net: round(drive_top + 1.2 + PITCH * n, 3) for n, net in enumerate(upper)}
    cell_y = max(drive_top + ISLAND_SPACE, upper_y["NR2"] + 1.2)
    taps = {net: [] for net in upper}
    for slot, name in enumerate(CELLS):
        x0 = slot * CELL_PITCH
        exits = cell_island(cell, x0, cell_y, name is None)
        if exits is None:
            continue
        s, k = name
        nodes = string_nodes(s)
        for net, (x, y) in zip((nodes[k - 1], f"G{s}{k}", nodes[k]), exits):
            column(cell, x, upper_y[net], y)
            taps[net].append(x)
    for j, (s, k) in enumerate(DRIVES):
        x, y = drive_exits[j]["gate"]
        net = string_nodes(s)[k]
        column(cell, x, y, upper_y[net])
        taps[net].append(x)
    for net in ("GA1", "GR1", "GA2", "GR2", "GA3", "GR3", "B"):
        column(cell, strip_x[net], min(p[1] for p in pads[net]), upper_y[net])
        taps[net].append(strip_x[net])
    column(cell, ictrl_x, pair_strap, upper_y["ICTRL"])
    taps["ICTRL"].append(ictrl_x)
    for net, xs in taps.items():
        for x in xs:
            met2_to_met3(cell, x, upper_y[net])
        track(cell, upper_y[net], xs)

    for slot in range(len(CELLS) - 1):
        x = slot * CELL_PITCH + CELL_PITCH - ISLAND_SPACE
        rect(cell, "met1", x - 0.2, cell_y + 4.0, x + ISLAND_SPACE + 0.2, cell_y + 5.0)
    rect(cell, "met1", 0.85, drive_top - 0.3, 1.15, cell_y + 0.3)

    # PORTS
    label(cell, "met1", "VDD", p_ring[0] + 0.145, p_ring[3] - 0.145)
    label(cell, "met1", "VSS", n_ring[0] + 0.145, n_ring[1] + 0.145)
    label(cell, "met2", "A", min(taps["A"]), upper_y["A"])
    label(cell, "met2", "B", min(taps["B"]), upper_y["B"])
    label(cell, "met2", "ICTRL", ictrl_x, upper_y["ICTRL"])
    label(cell, "met2", "IVX", ivx_x, lower_y["IVX"])
    label(cell, "met2", "IBIAS", *ibias)
    label(cell, "met2", "VC", max(source_gates), vc_y)
    label(cell, "met3", "SERVO", servo_x, row_y + 3.0)
    return cell
