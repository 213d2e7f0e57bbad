import math

from devices import (POLY_END, Row, Wiring, dnwell_island, label, li_to_met1, li_to_met2,
                     met1_to_met2, met2_to_met3, met3_to_met4, mim, rect, res_high_po, tap_ring,
                     wire)

NAME = "orcvi_pseudor"

ISLAND_MARGIN = 2.05       # dnwell edge to the free box that dnwell_island returns
ISLAND_SPACE = 6.3         # dnwell.3
WELL_TO_DNWELL = 4.5       # nwell.7
BAND = 15.15               # one island and the space above it
COLUMN_PITCH = 0.8         # met3 columns

# Drive compensation XK, in fingers of at most 10 um
WK = 16
LK = 12

# Island rows, bottom to top: the cell (None is a dummy) and the drive beside it
CELLS = [None, ("A", 1), ("R", 1), ("A", 2), ("R", 2), ("A", 3), ("R", 3), None]
DRIVES = [("A", 0), ("R", 0), ("A", 1), ("R", 1), ("A", 2), ("R", 2), ("A", 3), ("R", 3)]

# Track heights in a band, from its dnwell edge
CELL_LEFT_Y = 3.8
CELL_RIGHT_Y = 5.8
DRAIN_Y = 3.3              # D, from the follower to XQ, XH and XK
TIE_Y = 6.0                # T, from the diodes to XP and the averaging resistors
GATE_Y = -1.0              # G, in the space below the cell
RUN_Y = -1.6               # B and ICTRL towards the resistors and the servo

# Averaging resistors in 12 segments of 83.585 um, XRX1 and XRX2 in 8 of 66.21 um
SEGMENT = 83.585
SEGMENTS = 12
AVERAGE_PITCH = 0.6
VX_SEGMENT = 66.21
VX_SEGMENTS = 8
VX_PITCH = 0.95
# B segments sit this far right of A, so that each resistor's jumpers pass beside the other's pads
STAGGER = 2.5


def string_nodes(s):
    return ["A", "NA1", "NA2", "B"] if s == "A" else ["ICTRL", "NR1", "NR2", "B"]


def diode_tie(cell, row, diffusion, gate, strap_y):
    """li from a diffusion's contact column to its gate's strap contact."""
    x = row.centre(diffusion)
    edge = row.y + 0.5 if strap_y < row.y else row.top - 0.5
    gate_x = row.gate_centre(gate)
    rect(cell, "li", x - 0.085, strap_y, x + 0.085, edge)
    rect(cell, "li", min(x - 0.085, gate_x), strap_y - 0.085, max(x + 0.085, gate_x), strap_y + 0.085)


def to_ring(cell, row, diffusion, ring_y):
    """met1 strip from a diffusion to a ring side above or below it."""
    x = row.centre(diffusion)
    if ring_y > row.top:
        rect(cell, "met1", x - 0.145, row.top - 0.3, x + 0.145, ring_y)
    else:
        rect(cell, "met1", x - 0.145, ring_y, x + 0.145, row.y + 0.3)


def to_side(cell, row, diffusion, ring_x, y):
    """met1 bar from a diffusion to a ring side on its right."""
    rect(cell, "met1", row.centre(diffusion) - 0.145, y - 0.15, ring_x, y + 0.15)


# CELL ISLAND
def cell_island(cell, x, y, dummy):
    """One cell in its own deep n-well from its dnwell corner; returns its exits, or None for
    a dummy."""
    free_x, free_y = x + ISLAND_MARGIN, y + ISLAND_MARGIN
    row = Row(cell, "n", free_x, free_y + 0.75, 4, [16, 16], lvt=True)
    box = (x, y, row.right + ISLAND_MARGIN, row.top + ISLAND_MARGIN)
    dnwell_island(cell, *box)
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
    li_to_met1(cell, gate_x, strap_y)
    met1_to_met2(cell, gate_x, strap_y)
    return {
        "left": (row.centre(0), y + CELL_LEFT_Y),
        "gate": (gate_x, strap_y),
        "right": (row.centre(2), y + CELL_RIGHT_Y),
        "well": (x + 1.505, y + 1.505),
        "box": box,
    }


# DRIVE ISLAND
def drive_island(cell, x, y):
    """Follower and its two diodes in one deep n-well from its dnwell corner, on one strip:
    S, follower, D, follower, S, diode B, U, diode A, T. Returns the exits."""
    free_x, free_y = x + ISLAND_MARGIN, y + ISLAND_MARGIN
    row = Row(cell, "n", free_x, free_y + 0.75, 4, [8, 8, 8, 8], lvt=True)
    box = (x, y, row.right + ISLAND_MARGIN, row.top + ISLAND_MARGIN)
    dnwell_island(cell, *box)

    strap_y = row.strap([0, 1], "below", [row.gate_centre(0)])
    row.strap([2], "below", [row.gate_centre(2)])
    row.strap([3], "below", [row.gate_centre(3)])
    diode_tie(cell, row, 3, 2, strap_y)
    diode_tie(cell, row, 4, 3, strap_y)

    # Both sources are the p-well.
    to_ring(cell, row, 0, row.top + 0.5)
    to_ring(cell, row, 2, row.top + 0.5)
    li_to_met1(cell, row.gate_centre(0), strap_y)
    met1_to_met2(cell, row.gate_centre(0), strap_y)
    return {
        "gate": (row.gate_centre(0), strap_y),
        "drain": (row.centre(1), y + DRAIN_Y),
        "tie": (row.centre(4), y + TIE_Y),
        "well": (x + 1.505, y + 1.505),
        "box": box,
    }


# AVERAGING RESISTORS
def resistor_pair(cell, x, y, width, pitch, length, segments):
    """Two resistors of the given segments, interleaved row by row upwards from y. Each runs up
    and back, so both its ends are on the left; returns the left pads of A's first and last
    segment, then of B's."""
    ends = []
    for index, offset in enumerate((0.0, STAGGER)):
        pads = [res_high_po(cell, x + offset, round(y + (2 * k + index) * pitch, 3), width, length)
                for k in range(segments)]
        for k in range(segments - 1):
            end = 1 if k % 2 == 0 else 0
            px = pads[k][end][0]
            rect(cell, "met1", px - 0.4, pads[k][end][1], px + 0.4, pads[k + 1][end][1])
        ends += [pads[0][0], pads[-1][0]]
    return ends


def draw(layout):
    cell = layout.create_cell(NAME)
    wiring = Wiring(cell)

    # ISLANDS
    cell_x = 0.0
    drive_x = 36.97 + ISLAND_SPACE
    cells, drives = [], []
    for band, name in enumerate(CELLS):
        y = band * BAND
        cells.append(cell_island(cell, cell_x, y, name is None))
        drives.append(drive_island(cell, drive_x, y))
    drive_right = drives[0]["box"][2]

    # Each cell island's n-ring to its drive's, and on to the sources' ring
    well_x = drive_right + WELL_TO_DNWELL + 0.18
    for band in range(len(CELLS)):
        y = band * BAND
        rect(cell, "met1", 36.97 - 0.3, y + 7.9, drive_x + 0.3, y + 8.2)
        rect(cell, "met1", drive_right - 0.3, y + 7.9, well_x + 0.3, y + 8.2)

    # SOURCES
    # XQ under XP in each band, in one n-well ring on VDD.
    device_x = well_x + 1.29
    vc_x = device_x + 10.29
    pb_x = device_x + 8.29
    source_right = device_x + 20.87
    well_right = source_right + 1.29
    top_band = (len(CELLS) - 1) * BAND
    for band in range(len(CELLS)):
        y = band * BAND
        fixed = Row(cell, "p", device_x, y + DRAIN_Y - 1.0, 2, [16])
        strap = fixed.strap([0], "below", [fixed.gate_centre(0)])
        li_to_met2(cell, pb_x, strap)
        wiring.via("PB", pb_x, strap)
        to_side(cell, fixed, 1, well_right, y + DRAIN_Y - 0.5)

        source = Row(cell, "p", device_x, y + 5.0, 4, [20])
        strap = source.strap([0], "above", [source.gate_centre(0)])
        li_to_met2(cell, vc_x, strap)
        wiring.via("VC", vc_x, strap)
        to_side(cell, source, 1, well_right, y + 7.0)
    well_box = (well_x, -2.0, well_right, top_band + 11.0)
    tap_ring(cell, "n", *well_box)
    wiring.column("VC", vc_x, 9.505, top_band + 9.505)

    # SHUNTS AND COMPENSATION
    # XK in the p substrate with XH above it, both gates on one poly strap
    fingers = math.ceil(WK / 10)
    finger_w = round(WK / fingers, 3)
    shunt_box_x = well_right + 0.6
    cap_x = shunt_box_x + 1.29
    shunt_right = cap_x + fingers * LK + (fingers + 1) * 0.29
    shunt_box_right = shunt_right + 1.29
    jog_x = round(cap_x + 0.29 + 0.3, 3)
    shunts = []
    for band in range(len(CELLS)):
        y = band * BAND
        cap = Row(cell, "n", cap_x, y + 0.5, finger_w, [LK] * fingers)
        strap = cap.strap(list(range(fingers)), "above", [jog_x])
        to_side(cell, cap, 0, shunt_box_right, y + 0.5 + finger_w / 2)
        shunt = Row(cell, "n", cap_x + 1.0, cap.top + 1.1, 1, [8])
        x1, x2 = shunt.gates[0]
        rect(cell, "poly", x1, strap - 0.165, x2, shunt.y - POLY_END)
        to_side(cell, shunt, 1, shunt_box_right, shunt.y + 0.5)
        li_to_met1(cell, jog_x, strap)
        met1_to_met2(cell, jog_x, strap)
        shunts.append({"strap": (jog_x, strap), "h": (shunt.centre(0), shunt.y + 0.5)})
    shunt_box = (shunt_box_x, -0.79, shunt_box_right, top_band + 0.5 + finger_w + 3.4)
    tap_ring(cell, "p", *shunt_box)

    # DRIVE NETS IN THE BANDS
    for band, (s, k) in enumerate(DRIVES):
        y = band * BAND
        exits = drives[band]
        dx, dy = exits["drain"]
        wiring.pad(f"D{s}{k}", dx, dy)
        wiring.pad(f"D{s}{k}", device_x + 0.145, dy)
        wiring.track(f"D{s}{k}", dy, dx, jog_x)
        wiring.via(f"D{s}{k}", jog_x, dy)
        wiring.column(f"D{s}{k}", jog_x, dy, shunts[band]["strap"][1])
        wiring.via(f"D{s}{k}", *shunts[band]["strap"])
        tx, ty = exits["tie"]
        wiring.pad(f"T{s}{k}", tx, ty)
        wiring.pad(f"T{s}{k}", device_x + 0.145, ty)

    # CHANNEL BETWEEN CELLS AND DRIVES
    string = ["A", "ICTRL", "NA1", "NR1", "NA2", "NR2", "B"]
    middle_x = {net: round(35.6 + COLUMN_PITCH * n, 3) for n, net in enumerate(string)}
    spans = {net: [] for net in string}
    for band, name in enumerate(CELLS):
        if name is None:
            continue
        s, k = name
        nodes = string_nodes(s)
        exits = cells[band]
        for side, net in (("left", nodes[k - 1]), ("right", nodes[k])):
            x, y = exits[side]
            wiring.pad(net, x, y)
            wiring.track(net, y, x, middle_x[net])
            wiring.via(net, middle_x[net], y)
            spans[net].append(y)
    for band, (s, k) in enumerate(DRIVES):
        net = string_nodes(s)[k]
        x, y = drives[band]["gate"]
        wiring.add("met2", net, (x - 0.16, y - 0.16, x + 0.16, y + 0.16))
        wiring.track(net, y, x, middle_x[net])
        wiring.via(net, middle_x[net], y)
        spans[net].append(y)

    # COLUMNS TO THE RESISTORS
    outer = ["TA0", "TR0", "TA1", "TR1", "TA2", "TR2", "TA3", "TR3",
             "GA1", "GR1", "GA2", "GR2", "GA3", "GR3", "B", "ICTRL", "PB", "IVX"]
    outer_x = {net: round(jog_x + 1.0 + COLUMN_PITCH * n, 3) for n, net in enumerate(outer)}
    reach = {net: [] for net in outer}
    for band, (s, k) in enumerate(DRIVES):
        net = f"T{s}{k}"
        tx, ty = drives[band]["tie"]
        wiring.track(net, ty, tx, outer_x[net])
        wiring.via(net, outer_x[net], ty)
        reach[net].append(ty)
    for band, name in enumerate(CELLS):
        if name is None:
            continue
        s, k = name
        net = f"G{s}{k}"
        gx, gy = cells[band]["gate"]
        y = band * BAND + GATE_Y
        wiring.via(net, gx, gy)
        wiring.column(net, gx, gy, y)
        wiring.via(net, gx, y)
        wiring.track(net, y, gx, outer_x[net])
        wiring.via(net, outer_x[net], y)
        reach[net].append(y)
    for net, band in (("ICTRL", 1), ("B", 7)):
        y = band * BAND + RUN_Y
        wiring.column(net, middle_x[net], min(spans[net]), y)
        wiring.via(net, middle_x[net], y)
        wiring.track(net, y, middle_x[net], outer_x[net])
        wiring.via(net, outer_x[net], y)
        reach[net].append(y)
        spans[net].append(y)
    for net, ys in spans.items():
        wiring.column(net, middle_x[net], min(ys), max(ys))
    # PB from the fixed sources' gates down to the servo
    pb_run = BAND + RUN_Y - 0.6
    wiring.column("PB", pb_x, pb_run, DRAIN_Y - 1.505)
    wiring.column("PB", pb_x, DRAIN_Y - 1.505, top_band + DRAIN_Y - 1.505)
    wiring.via("PB", pb_x, pb_run)
    wiring.track("PB", pb_run, pb_x, outer_x["PB"])
    wiring.via("PB", outer_x["PB"], pb_run)
    reach["PB"].append(pb_run)

    # SERVO AND BIAS
    # Below the resistors: the nfets in a p ring, then the servo loads and XPB in an n-well ring.
    servo_x = round(max(outer_x[outer[-1]] + 2.6, shunt_box_right + 1.0), 3)
    field_x = round(servo_x + 3.17, 3)
    servo_y = -2.0
    row_y = servo_y + 1.58
    ring_height = 11.58

    bias = Row(cell, "n", servo_x + 1.29, row_y, 2, [4, 4])
    bias_strap = bias.strap([0, 1], "below", [bias.gate_centre(0), bias.gate_centre(1)])
    diode_tie(cell, bias, 0, 0, bias_strap)
    to_ring(cell, bias, 1, servo_y + 0.1)
    tail = Row(cell, "n", servo_x + 11.29, row_y, 1.6, [4])
    tail.strap([0], "below", [tail.gate_centre(0)])
    rect(cell, "li", bias.gate_centre(1), bias_strap - 0.085, tail.gate_centre(0), bias_strap + 0.085)
    to_ring(cell, tail, 1, servo_y + 0.1)
    li_to_met2(cell, bias.gate_centre(0), bias_strap)
    ibias = (bias.gate_centre(0), bias_strap)

    # Servo pair: SX, gate IVX, STAIL, gate ICTRL, SERVO
    pair = Row(cell, "n", servo_x + 18.29, row_y, 8, [8, 8])
    pair_strap = pair.strap([0], "below", [pair.gate_centre(0)])
    pair.strap([1], "below", [pair.gate_centre(1)])
    for x in (pair.gate_centre(0), pair.gate_centre(1)):
        li_to_met1(cell, x, pair_strap)
        met1_to_met2(cell, x, pair_strap)
    n_box = (servo_x, servo_y, pair.right + 1.29, servo_y + ring_height)
    tap_ring(cell, "p", *n_box)

    wiring.pad("STAIL", tail.centre(0), row_y + 1.0)
    wiring.pad("STAIL", pair.centre(1), row_y + 1.0)
    wiring.track("STAIL", row_y + 1.0, tail.centre(0), pair.centre(1))

    # Loads XS3 under XS4 on one gate strap, then XPB
    load_x = n_box[2] + 0.6 + 1.29
    load = Row(cell, "p", load_x, row_y + 5.5, 1, [20])
    load_strap = load.strap([0], "above", [load.gate_centre(0)])
    diode_tie(cell, load, 0, 0, load_strap)
    mirror = Row(cell, "p", load_x, row_y + 7.7, 1, [20])
    x1, x2 = mirror.gates[0]
    rect(cell, "poly", x1, load_strap - 0.165, x2, mirror.y - POLY_END)
    pb_source = Row(cell, "p", load.right + 2.0, row_y + 1.0, 6, [16])
    pb_strap = pb_source.strap([0], "below", [pb_source.gate_centre(0)])
    diode_tie(cell, pb_source, 0, 0, pb_strap)
    p_box = (n_box[2] + 0.6, servo_y, pb_source.right + 1.29, servo_y + ring_height)
    tap_ring(cell, "n", *p_box)
    to_ring(cell, load, 1, servo_y + 0.1)
    to_ring(cell, mirror, 1, p_box[3] - 0.1)
    to_ring(cell, pb_source, 1, p_box[3] - 0.1)

    wiring.pad("SX", pair.centre(0), row_y + 6.0)
    wiring.pad("SX", load.centre(0), row_y + 6.0)
    wiring.track("SX", row_y + 6.0, pair.centre(0), load.centre(0))
    servo_node = (pair.centre(2), row_y + 3.0)
    wiring.pad("SERVO", *servo_node)
    wiring.run("SERVO", [servo_node, (mirror.centre(0), row_y + 3.0), (mirror.centre(0), row_y + 8.2)])
    wiring.via("SERVO", mirror.centre(0), row_y + 8.2)
    wiring.pad("SERVO", mirror.centre(0), row_y + 8.2)

    pb_y = row_y + 9.3
    wiring.pad("PB", bias.centre(2), row_y + 1.0)
    wiring.via("PB", bias.centre(2), row_y + 1.0)
    wiring.run("PB", [(bias.centre(2), row_y + 1.0), (bias.centre(2), pb_y)])
    wiring.via("PB", bias.centre(2), pb_y)
    wiring.pad("PB", pb_source.centre(0), row_y + 4.0)
    wiring.run("PB", [(outer_x["PB"], pb_y), (pb_source.centre(0), pb_y), (pb_source.centre(0), row_y + 4.0)])
    wiring.via("PB", pb_source.centre(0), row_y + 4.0)
    wiring.via("PB", outer_x["PB"], pb_y)
    reach["PB"].append(pb_y)

    for net, x, y in (("IVX", pair.gate_centre(0), row_y + 10.6),
                      ("ICTRL", pair.gate_centre(1), row_y + 11.2)):
        wiring.via(net, x, pair_strap)
        wiring.run(net, [(x, pair_strap), (x, y), (outer_x[net], y)])
        wiring.via(net, outer_x[net], y)
        reach[net].append(y)

    # AVERAGING RESISTORS AND RX
    # XRX1 and XRX2 at the bottom, then the main pairs and the replica pairs.
    field_y = round(n_box[3] + 1.875 + 1.525, 3)
    pads = {}
    a_first, a_last, b_first, b_last = resistor_pair(cell, field_x, field_y, 0.69, VX_PITCH,
                                                      VX_SEGMENT, VX_SEGMENTS)
    pads.update({"IVX": [a_first], "B": [b_last]})
    # RX1 joins on met1 left of the pads.
    rx_x = field_x - 2.4
    rect(cell, "met1", rx_x - 0.15, b_first[1] - 0.15, rx_x + 0.15, a_last[1] + 0.15)
    for px, py in (a_last, b_first):
        rect(cell, "met1", rx_x - 0.15, py - 0.15, px, py + 0.15)
    base = round(field_y + (2 * VX_SEGMENTS) * VX_PITCH, 3)
    for s in ("A", "R"):
        for k in range(1, 4):
            a_first, a_last, b_first, b_last = resistor_pair(cell, field_x, base, 0.35, AVERAGE_PITCH,
                                                              SEGMENT, SEGMENTS)
            pads.setdefault(f"T{s}{k - 1}", []).append(a_first)
            pads[f"G{s}{k}"] = [a_last, b_first]
            pads.setdefault(f"T{s}{k}", []).append(b_last)
            base = round(base + 2 * SEGMENTS * AVERAGE_PITCH, 3)
    rows_top = base - AVERAGE_PITCH
    field_ring = (field_x - 3.17, field_y - 1.525, field_x + STAGGER + SEGMENT + 2.08 + 0.2 + 0.89,
                  rows_top + 1.525)
    tap_ring(cell, "p", *field_ring)
    rect(cell, "met1", field_ring[0], n_box[3] - 0.29, field_ring[0] + 0.29, field_ring[1] + 0.29)

    # One npc, rpm and psdm over the rows, so that no slivers stand between them
    rect(cell, "npc", field_x - 2.175, field_y - 0.44, field_ring[2] - 0.99, rows_top + 0.27)
    for layer in ("rpm", "psdm"):
        rect(cell, layer, field_x - 2.28, field_y - 0.635, field_ring[2] - 0.89, rows_top + 0.635)

    for net, points in pads.items():
        for px, py in points:
            wiring.pad(net, px, py)
            wiring.track(net, py, px, outer_x[net])
            wiring.via(net, outer_x[net], py)
            reach[net].append(py)
    for net, ys in reach.items():
        wiring.column(net, outer_x[net], min(ys), max(ys))

    # COMPENSATION CAPACITOR
    # SERVO is the met4 top plate, and the met3 bottom plate drops to the loads' ring on VDD.
    cap_y = field_y + 4.0
    mim(cell, field_x - 1.5, cap_y, 90, 90)
    wire(cell, "met4", [(mirror.centre(0), row_y + 8.2), (mirror.centre(0), cap_y + 1.0)], 0.6)
    met3_to_met4(cell, mirror.centre(0), row_y + 8.2)
    vdd_x = pb_source.gate_centre(0)
    vdd_y = p_box[3] - 0.145
    met1_to_met2(cell, vdd_x, vdd_y)
    met2_to_met3(cell, vdd_x, vdd_y)
    rect(cell, "met3", vdd_x - 0.2, vdd_y, vdd_x + 0.2, cap_y)

    # SUPPLIES
    # VDD along the bottom on met2, VSS across to the servo's ring on met1
    supply_y = servo_y + 0.145
    for x in (well_x + 1.0, p_box[0] + 1.0):
        met1_to_met2(cell, x, supply_y)
    rect(cell, "met2", well_x + 1.0 - 0.16, supply_y - 0.16, p_box[0] + 1.16, supply_y + 0.16)
    rect(cell, "met1", shunt_box_right - 0.29, 0.0, servo_x + 0.29, 0.3)

    # PORTS
    label(cell, "met1", "VDD", well_x + 0.145, well_box[3] - 0.145)
    label(cell, "met1", "VSS", shunt_box_x + 0.145, shunt_box[3] - 0.145)
    label(cell, "met2", "A", *drives[0]["gate"])
    label(cell, "met2", "ICTRL", *drives[1]["gate"])
    label(cell, "met2", "B", *drives[7]["gate"])
    label(cell, "met2", "IVX", *pads["IVX"][0])
    label(cell, "met2", "IBIAS", *ibias)
    label(cell, "met3", "VC", vc_x, 9.505)
    label(cell, "met2", "SERVO", *servo_node)
    for band, (s, k) in enumerate(DRIVES):
        label(cell, "met1", f"H{s}{k}", *shunts[band]["h"])
        label(cell, "met1", f"S{s}{k}", *drives[band]["well"])
    for band, name in enumerate(CELLS):
        if name is not None:
            label(cell, "met1", f"M{name[0]}{name[1]}", *cells[band]["well"])
    return cell
