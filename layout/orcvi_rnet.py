from devices import (MCON_SPACE, MET1_END, PAD, cut_row, label, met1_to_met2, met2_to_met3, rect,
                     res_high_po, tap_ring)

NAME = "orcvi_rnet"

# DIVIDER ARRAY
# Sixteen 1.0 x 124.1 um segments a leg, one segment a row. Eight blocks of twelve rows, each
# block the order below and its mirror, or both reversed. Every leg has two rows a block placed
# symmetrically about its centre, so a linear gradient cancels in every leg. Reversing half the
# blocks, symmetrically about the array's centre, gives both legs of a divider the same quadratic
# and cubic terms as well.
ORDER = ["R2A", "R2B", "R2C", "R4C", "R4B", "R4A"]
REVERSED = [False, True, True, False, False, True, True, False]
SEGMENT = 124.1
PITCH = 1.25
SLOTS = (-0.18, 0.18)     # two licon slots a head, as the model's contact count assumes at 1.0 um

# FEEDBACK ROWS
# Six 0.35 x 97.5 um segments each, R1 and R3 in common centroid
FEEDBACK = ["R1", "R3", "R3", "R1"] * 3
FEEDBACK_SEGMENT = 97.5
FEEDBACK_PITCH = 0.6

# met2 tracks, one a string on each side; R1 and R3 take tracks 0 and 1 again above the
# divider's ports.
TRACK_PITCH = 0.6
TRACK = {"R2A": 0, "R4A": 1, "R2B": 2, "R4B": 3, "R2C": 4, "R4C": 5, "R1": 0, "R3": 1}

# Ends of each string: net at its lowest row, net at its highest
ENDS = {
    "R2A": ("VIN", "DIVIN"),
    "R4A": ("VREFI", "DIVIN"),
    "R2B": ("VFORCE", "DIVFORCE"),
    "R4B": ("VREFI", "DIVFORCE"),
    "R2C": ("VIN2", "DIVIN2"),
    "R4C": ("VREFI", "DIVIN2"),
    "R1": ("VREF810", "NINV"),
    "R3": ("VSUB", "NINV"),
}

# Heights of the met3 ports on the left edge
BELOW = ["VREFI", "VIN2", "VFORCE", "VIN"]
BETWEEN = ["DIVIN", "DIVFORCE", "DIVIN2", "VREF810", "VSUB"]
PORT_PITCH = 1.0


def wide_segment(cell, x, y, length):
    """res_high_po 1.0 um wide along x, body from x to x + length; returns its two pad centres."""
    left, right = x - 2.08, x + length + 2.08
    rect(cell, "poly", left, y - 0.5, right, y + 0.5)
    rect(cell, "poly_res", x, y - 0.5, x + length, y + 0.5)
    pads = []
    for start in (left + 0.08, x + length):
        for offset in SLOTS:
            rect(cell, "licon", start, y + offset - 0.095, start + 2.0, y + offset + 0.095)
        rect(cell, "li", start - 0.08, y + SLOTS[0] - 0.175, start + 2.08, y + SLOTS[1] + 0.175)
        low, high = cut_row(cell, "mcon", y, start, start + 2.0, MCON_SPACE)
        rect(cell, "met1", low - MET1_END, y - PAD / 2, high + MET1_END, y + PAD / 2)
        pads.append((round(start + 1.0, 3), y))
    return pads


def implants(cell, x1, x2, y1, y2, half):
    """One npc, rpm and psdm over a group of rows, from the centre lines of its outer rows."""
    rect(cell, "npc", x1 - 2.175, y1 - half - 0.095, x2 + 2.175, y2 + half + 0.095)
    margin = max(2 * half + 0.4, 1.27) / 2
    for layer in ("rpm", "psdm"):
        rect(cell, layer, x1 - 2.28, y1 - margin, x2 + 2.28, y2 + margin)


def string(cell, rows, left_x, right_x, low_y, high_y):
    """Segments in series from the lowest row up, joined on alternate sides by met2 tracks, with
    both ends carried on the left track: down to low_y and up to high_y."""
    if len(rows) % 2:
        raise ValueError("a string needs an even number of rows to end on its left track")
    for left, right in rows:
        for (x, y), track in ((left, left_x), (right, right_x)):
            rect(cell, "met1", min(x, track), y - PAD / 2, max(x, track), y + PAD / 2)
            met1_to_met2(cell, track, y)
    ys = [left[1] for left, _ in rows]
    pieces = [(left_x, low_y, ys[0]), (left_x, ys[-1], high_y)]
    pieces += [(left_x, ys[k], ys[k + 1]) for k in range(1, len(ys) - 2, 2)]
    pieces += [(right_x, ys[k], ys[k + 1]) for k in range(0, len(ys) - 1, 2)]
    for x, y1, y2 in pieces:
        rect(cell, "met2", x - PAD / 2, min(y1, y2) - PAD / 2, x + PAD / 2, max(y1, y2) + PAD / 2)


def to_ring(cell, pad, ring_x):
    x, y = pad
    rect(cell, "met1", min(x, ring_x), y - PAD / 2, max(x, ring_x), y + PAD / 2)


def draw(layout):
    cell = layout.create_cell(NAME)
    left_x = [round(-2.9 - k * TRACK_PITCH, 3) for k in range(6)]
    ring_x1 = round(left_x[-1] - 0.75, 3)

    # PORT HEIGHTS AND ROWS
    port_y = {net: 1.0 + k * PORT_PITCH for k, net in enumerate(BELOW)}
    array_y = port_y[BELOW[-1]] + 1.5
    rows = len(REVERSED) * len(ORDER) * 2
    row_y = [round(array_y + (r + 1) * PITCH, 3) for r in range(-1, rows + 1)]
    top_dummy = row_y[-1]
    for k, net in enumerate(BETWEEN):
        port_y[net] = round(top_dummy + 1.75 + k * PORT_PITCH, 3)
    feedback_base = port_y[BETWEEN[-1]] + 1.5
    feedback_y = [round(feedback_base + (r + 1) * FEEDBACK_PITCH, 3) for r in range(-1, len(FEEDBACK) + 1)]
    port_y["NINV"] = round(feedback_y[-1] + 1.7, 3)
    ring_y2 = round(port_y["NINV"] + 0.75, 3)

    # DIVIDER ARRAY
    legs = []
    for flip in REVERSED:
        half = ORDER[::-1] if flip else ORDER
        legs += half + half[::-1]
    pads = [wide_segment(cell, 0.0, y, SEGMENT) for y in row_y]
    implants(cell, 0.0, SEGMENT, row_y[0], row_y[-1], 0.5)
    right_x = [round(SEGMENT + 2.9 + k * TRACK_PITCH, 3) for k in range(6)]
    ring_x2 = round(right_x[-1] + 0.75, 3)
    for leg in ORDER:
        mine = [pads[r + 1] for r, name in enumerate(legs) if name == leg]
        low, high = ENDS[leg]
        string(cell, mine, left_x[TRACK[leg]], right_x[TRACK[leg]], port_y[low], port_y[high])

    # FEEDBACK ROWS
    feedback_pads = [res_high_po(cell, 0.0, y, 0.35, FEEDBACK_SEGMENT) for y in feedback_y]
    implants(cell, 0.0, FEEDBACK_SEGMENT, feedback_y[0], feedback_y[-1], 0.175)
    feedback_right = [round(FEEDBACK_SEGMENT + 2.9 + k * TRACK_PITCH, 3) for k in range(2)]
    for name in ("R1", "R3"):
        mine = [feedback_pads[r + 1] for r, other in enumerate(FEEDBACK) if other == name]
        low, high = ENDS[name]
        string(cell, mine, left_x[TRACK[name]], feedback_right[TRACK[name]],
               port_y[low], port_y[high])

    # DUMMIES
    # The end rows of both groups are shorted to the ring at both ends, so LVS drops them.
    for left, right in (pads[0], pads[-1], feedback_pads[0], feedback_pads[-1]):
        to_ring(cell, left, ring_x1 + 0.1)
        to_ring(cell, right, ring_x2 - 0.1)
    tap_ring(cell, "p", ring_x1, 0.0, ring_x2, ring_y2)

    # PORTS
    # Each port leaves its strings' left tracks on met3 to the left edge.
    for net, y in port_y.items():
        tracks = sorted({left_x[TRACK[name]] for name, ends in ENDS.items() if net in ends})
        for x in tracks:
            met2_to_met3(cell, x, y)
        rect(cell, "met3", ring_x1, y - 0.2, max(tracks), y + 0.2)
        label(cell, "met3", net, ring_x1 + 0.2, y)
    label(cell, "met1", "VSS", ring_x1 + 0.145, 0.145)
    return cell
