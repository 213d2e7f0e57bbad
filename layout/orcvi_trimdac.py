import os
import sys

from devices import (CUT, LICON_SPACE, MCON_SPACE, PAD, VIA, Row, cut_column, cut_row, label,
                     li_to_met1, met1_to_met2, poly_contact, rect, wire)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from gen_trimdac import COLUMNS, ROWS, placement  # noqa: E402

NAME = "orcvi_trimdac"

# UNIT ARRAY
# Every row is one diffusion strip: a dummy, twelve units, a dummy. Each unit is its l=8 device
# and its l=1 cascode with an uncontacted 0.21 um node between them; neighbours share alternately
# a VDD source and a drain. The gates run on as vertical poly through all rows, with a dummy row
# above and below, and the row-end dummies have gate lines of their own on VDD.
LONG = 8.0
SHORT = 1.0
MIDDLE = 0.21
SD = 0.29
WIDTH = 2.0
PITCH = 2.27            # 0.27 um of diffusion space between rows
TRACK = 0.42            # met2 drain tracks, 0.28 wide, five to a row
TRACK_WIDTH = 0.28
FIRST_TRACK = 0.16
BUS = 0.4               # met3 collection buses over the right row-end dummies
BUS_PITCH = 0.7
BUS_NETS = ["IIN", "ICTRL", "D5", "D4", "D3", "D2", "D1", "D0"]

# The gate lines are cut once: the bottom dummy row and unit rows 0 to 10 take their gates from
# a bar above row 10, under an n-tap strip, and the rows above from the bar at the top. Without
# the strip the middle rows' sources lie more than 15 um from an n-tap (Magic's LU.3).
SPLIT = 12              # first drawn row above the strip, counting the bottom dummy row
STRIP = 1.07            # its extra height

# One switch and its input buffer for each bit, beside the row whose tracks carry the bit's
# drains and ICTRL, three rows apart (two across the strip)
SLICES = {0: 1, 5: 4, 3: 7, 2: 10, 1: 12, 4: 15}


def columns():
    """x of every contact and gate along a row."""
    contacts, gates = [], []
    x = 0.0
    for device in range(COLUMNS + 2):
        contacts.append((round(x, 3), round(x + SD, 3)))
        x += SD
        lengths = (LONG, SHORT) if device % 2 == 0 else (SHORT, LONG)
        for number, length in enumerate(lengths):
            gates.append((round(x, 3), round(x + length, 3), device))
            x += length
            if number == 0:
                x += MIDDLE
    contacts.append((round(x, 3), round(x + SD, 3)))
    return contacts, gates


def via1(cell, x, y):
    rect(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def via2(cell, x, y):
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def diffusion_contact(cell, x, y, width):
    low, high = cut_column(cell, "licon", x, y, y + width, LICON_SPACE, 0.06)
    rect(cell, "li", x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)
    cut_column(cell, "mcon", x, low, high, MCON_SPACE)


def track(cell, y, x1, x2):
    rect(cell, "met2", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)


def drain_net(grid, row, contact):
    return grid[row][max(contact - 2, 0)]


def supply_via(cell, x, y):
    """A via on a 0.29 um source strip between neighbours 0.44 um apart."""
    rect(cell, "met1", x - 0.145, y - 0.2, x + 0.145, y + 0.2)
    via1(cell, x, y)
    rect(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)


def draw_slice(cell, bit, x_s, y_s, vdd_x, tap_x):
    """Switch pair on the row at y_s, with its buffer below it; returns the x of its ICTRL and
    drain contacts."""
    # STEERING SWITCHES
    # ICTRL, gate B, D, gate BN, VSS
    switch = Row(cell, "n", x_s, y_s, 1, [1, 1])
    for index, x in ((0, x_s + 0.79), (1, x_s + 1.75)):
        x1, x2 = switch.gates[index]
        rect(cell, "poly", x1, y_s - 0.64, x2, y_s)
        poly_contact(cell, x, y_s - 0.505)
        li_to_met1(cell, x, y_s - 0.505)
    ictrl_x = switch.centre(0)
    drain_x = switch.centre(1)
    rect(cell, "met1", ictrl_x - 0.145, y_s, ictrl_x + 0.145, y_s + 0.5)
    vss_x = switch.centre(2)
    wire(cell, "met1", [(vss_x, y_s + 0.5), (tap_x, y_s + 0.5)], 0.29)

    # INPUT BUFFER
    # B, gate BN, VSS or VDD, gate TRIM, BN
    x_i = x_s + 0.645
    lower = Row(cell, "n", x_i, y_s - 1.47, 0.42, [0.15, 0.15])
    upper = Row(cell, "p", x_i, y_s - 2.99, 0.84, [0.15, 0.15])
    for x1, x2 in lower.gates:
        rect(cell, "poly", x1, upper.top, x2, lower.y)
    rect(cell, "nwell", vdd_x, upper.y - 0.18, upper.right + 0.18, upper.top + 0.18)
    trim_y = upper.y - 0.35
    x1, x2 = upper.gates[1]
    rect(cell, "poly", x1, trim_y, x2, upper.y)
    trim_x = x_s + 1.47
    poly_contact(cell, trim_x, trim_y)
    li_to_met1(cell, trim_x, trim_y)
    label(cell, "met1", f"TRIM{bit}", trim_x, trim_y)

    # BN feeds the second inverter's gate from the gap between the rows.
    b_x = lower.centre(0)
    bn_x = lower.centre(2)
    gap_y = y_s - 1.77
    poly_contact(cell, x_s + 0.99, gap_y)
    rect(cell, "li", x_s + 0.99, gap_y - 0.085, bn_x + 0.085, gap_y + 0.085)
    li_to_met1(cell, bn_x, gap_y)
    middle_p = upper.y + upper.width / 2
    wire(cell, "met1", [(b_x, middle_p), (b_x, y_s - 0.505)], 0.29)
    wire(cell, "met1", [(bn_x, middle_p), (bn_x, y_s - 0.505)], 0.29)
    rect(cell, "met1", bn_x - 0.145, y_s - 0.665, x_s + 1.91, y_s - 0.345)

    # Supplies on met2, VDD to the array's last source strap and VSS to the tap
    supply_x = lower.centre(1)
    supply_via(cell, supply_x, middle_p)
    met1_to_met2(cell, vdd_x, middle_p)
    wire(cell, "met2", [(vdd_x, middle_p), (supply_x, middle_p)], PAD)
    middle_n = lower.y + lower.width / 2
    supply_via(cell, supply_x, middle_n)
    met1_to_met2(cell, tap_x, middle_n)
    wire(cell, "met2", [(supply_x, middle_n), (tap_x, middle_n)], PAD)
    return ictrl_x, drain_x


def row_y(row):
    return round(row * PITCH + (STRIP if row >= SPLIT else 0), 3)


def bar_to_met1(cell, x, y):
    rect(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def gate_bar(cell, groups, y):
    """Poly bars over the gates at y, one for each group, with a contact on every gate."""
    for group in groups:
        rect(cell, "poly", group[0][0], y - 0.165, group[-1][1], y + 0.165)
        centres = [round((x1 + x2) / 2, 3) for x1, x2, _ in group]
        for x in centres:
            poly_contact(cell, x, y)
        rect(cell, "li", centres[0] - 0.165, y - CUT / 2, centres[-1] + 0.165, y + CUT / 2)
    first = (groups[0][0][0] + groups[0][0][1]) / 2
    last = (groups[-1][-1][0] + groups[-1][-1][1]) / 2
    rect(cell, "npc", first - 0.185, y - 0.185, last + 0.185, y + 0.185)


def tap_strip(cell, x1, x2, y, straps):
    """n-tap strip from x1 to x2 with its lower edge at y, tied to the VDD straps that cross it."""
    top = y + 0.29
    rect(cell, "tap", x1, y, x2, top)
    rect(cell, "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, top + 0.125)
    middle = round(y + 0.145, 3)
    low, high = cut_row(cell, "licon", middle, x1, x2, LICON_SPACE, 0.12)
    rect(cell, "li", low - 0.08, middle - CUT / 2, high + 0.08, middle + CUT / 2)
    for x in straps:
        if low + 0.2 < x < high - 0.2:
            rect(cell, "mcon", x - CUT / 2, middle - CUT / 2, x + CUT / 2, middle + CUT / 2)


def draw(layout):
    cell = layout.create_cell(NAME)
    grid = placement()
    contacts, gates = columns()
    right = contacts[-1][1]
    rows = ROWS + 2
    top = row_y(rows - 1) + WIDTH
    split_top = row_y(SPLIT - 1) + WIDTH

    # DIFFUSION AND GATES
    for row in range(rows):
        rect(cell, "diff", 0, row_y(row), right, row_y(row) + WIDTH)
    rect(cell, "psdm", -0.125, -0.125, right + 0.125, split_top + 0.125)
    rect(cell, "psdm", -0.125, row_y(SPLIT) - 0.125, right + 0.125, top + 0.125)
    middle_bar = split_top + 0.505
    top_bar = top + 0.505
    for x1, x2, device in gates:
        rect(cell, "poly", x1, -0.13, x2, middle_bar + 0.165)
        rect(cell, "poly", x1, row_y(SPLIT) - 0.13, x2, top_bar + 0.165)
    active = [g for g in gates if 0 < g[2] < COLUMNS + 1]
    left_dummy = [g for g in gates if g[2] == 0]
    right_dummy = [g for g in gates if g[2] == COLUMNS + 1]
    for y in (middle_bar, top_bar):
        gate_bar(cell, [left_dummy, active, right_dummy], y)

    # CONTACTS
    # VDD sources are met1 straps through every row; drains are met1 pieces, one a row.
    for row in range(rows):
        for x1, x2 in contacts:
            diffusion_contact(cell, (x1 + x2) / 2, row_y(row), WIDTH)
    bottom = -0.56
    straps = []
    for index, (x1, x2) in enumerate(contacts):
        x = (x1 + x2) / 2
        if index % 2 == 0:
            rect(cell, "met1", x - 0.145, bottom, x + 0.145, top)
            straps.append(x)
        else:
            for row in range(rows):
                rect(cell, "met1", x - 0.145, row_y(row), x + 0.145, row_y(row) + WIDTH)
    for row in (0, rows - 1):
        y = row_y(row) + WIDTH / 2
        rect(cell, "met1", 0, y - 0.3, right, y + 0.3)

    # The row-end dummies' gates reach VDD through the top dummy row or the end straps.
    for group, strap in ((left_dummy, straps[0]), (right_dummy, straps[-1])):
        x = round((group[0][0] + group[0][1]) / 2, 3)
        bar_to_met1(cell, x, top_bar)
        rect(cell, "met1", x - 0.145, top - WIDTH / 2, x + 0.145, top_bar)
        bar_to_met1(cell, x, middle_bar)
        wire(cell, "met1", [(x, middle_bar), (strap, middle_bar)], PAD)

    # TAPS
    rect(cell, "nwell", -0.18, bottom - 0.18, right + 0.18, top + 0.18)
    tap_strip(cell, 0, right, bottom, straps)
    rect(cell, "met1", 0, bottom, right, bottom + 0.29)
    tap_strip(cell, 0.5, right - 0.5, split_top + 0.78, straps)

    # DRAIN TRACKS AND BUSES
    bus_x = {net: round(contacts[-2][1] + 0.8 + BUS_PITCH * k, 3) for k, net in enumerate(BUS_NETS)}
    slice_of_row = {row: bit for bit, row in SLICES.items()}
    x_s = right + 0.52
    tap_x = x_s + 3.14 + 0.145
    spans = {net: [] for net in BUS_NETS}
    for row in range(ROWS):
        y0 = row_y(row + 1)
        drains = {}
        for index in range(1, len(contacts) - 1, 2):
            net = drain_net(grid, row, index)
            drains.setdefault(net, []).append((contacts[index][0] + contacts[index][1]) / 2)
        if "VDD" in drains:
            # The spare's drain joins the VDD strap at the row's end.
            x = drains.pop("VDD")[0]
            rect(cell, "met1", x, y0 + 0.85, straps[-1], y0 + 1.15)
        order = ["ICTRL"]
        if row in slice_of_row:
            order.append(f"D{slice_of_row[row]}")
        order += [net for net in BUS_NETS if net in drains and net not in order]
        if len(order) > 5:
            raise ValueError(f"row {row} needs {len(order)} tracks")

        ends = {}
        if row in slice_of_row:
            bit = slice_of_row[row]
            ictrl_x, drain_x = draw_slice(cell, bit, x_s, y0, straps[-1], tap_x)
            ends = {"ICTRL": ictrl_x, f"D{bit}": drain_x}
        for number, net in enumerate(order):
            y = round(y0 + FIRST_TRACK + number * TRACK, 3)
            xs = drains[net]
            end = ends.get(net, bus_x[net])
            track(cell, y, min(xs) - 0.16, end + 0.2)
            for x in xs:
                via1(cell, x, y)
            if net in ends:
                via1(cell, end, y)
            via2(cell, bus_x[net], y)
            spans[net].append(y)

    # IIN reaches both gate bars from its bus.
    gate_x = round((active[-1][0] + active[-1][1]) / 2, 3)
    for y in (middle_bar, top_bar):
        bar_to_met1(cell, gate_x, y)
        met1_to_met2(cell, gate_x, y)
        track(cell, y, gate_x - 0.16, bus_x["IIN"] + 0.2)
        via2(cell, bus_x["IIN"], y)
        spans["IIN"].append(y)
    for net, ys in spans.items():
        low, high = min(ys) - 0.2, max(ys) + 0.2
        if high - low < 1.0:
            high = low + 1.0
        x = bus_x[net]
        rect(cell, "met3", x - BUS / 2, low, x + BUS / 2, high)
    label(cell, "met3", "IIN", bus_x["IIN"], top_bar)
    label(cell, "met3", "ICTRL", bus_x["ICTRL"], max(spans["ICTRL"]) + 0.1)

    # SUBSTRATE TAP
    x1 = tap_x - 0.145
    rect(cell, "tap", x1, bottom, x1 + 0.29, top)
    rect(cell, "psdm", x1 - 0.125, bottom - 0.125, x1 + 0.415, top + 0.125)
    low, high = cut_column(cell, "licon", tap_x, bottom, top, LICON_SPACE, 0.12)
    rect(cell, "li", tap_x - CUT / 2, low - 0.08, tap_x + CUT / 2, high + 0.08)
    cut_column(cell, "mcon", tap_x, low, high, MCON_SPACE)
    rect(cell, "met1", x1, bottom, x1 + 0.29, top)

    # PORTS
    label(cell, "met1", "VDD", 0.5, bottom + 0.145)
    label(cell, "met1", "VSS", tap_x, top - 0.2)
    return cell
