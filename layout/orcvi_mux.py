from devices import (CUT, LICON_SPACE, MCON_SPACE, POLY_END, Row, cut_column, cut_row, label,
                     li_to_met1, met1_to_met2, poly_contact, rect, res_high_po, wire)

NAME = "orcvi_mux"

# One cell row: N strips below a channel of met2 tracks, P strips above it, gates running
# straight through. The analog gates sit at the two ends with the channel kept out of them, and
# their gate drives come round on met2 bands below and above the row.
SD = 0.31               # 0.46 um gate pitch keeps a poly contact 0.21 um off the next gate
GATE = 0.15
N_WIDTH = 0.42
TRACK = 0.48
FIRST_TRACK = 0.42
CELL_GAP = 0.27
BLOCK_GAP = 0.6
BAND = [1.345, 1.825, 2.305]    # band tracks beyond the analog strips' edges

# Logic cells left to right: gates, P strip nets, N strip nets, P width
SELECT = [
    (["ENSUB", "ENREF"], ["ENSUBB", "VDD", "ENREFB"], ["ENSUBB", "VSS", "ENREFB"], 0.84),
    (["ENMON"], ["VDD", "ENMONB"], ["VSS", "ENMONB"], 0.84),
    (["SEL1", "S0B"], ["VDD", "NA", "ENSUB"], ["ENSUB", "VSS", "ENSUB"], 1.68),
    (["S1B", "SEL0"], ["VDD", "NB", "ENREF"], ["ENREF", "VSS", "ENREF"], 1.68),
    (["S1B", "S0B"], ["VDD", "NC", "ENMON"], ["ENMON", "VSS", "ENMON"], 1.68),
    (["SEL1", "SEL0"], ["S1B", "VDD", "S0B"], ["S1B", "VSS", "S0B"], 0.84),
]
INPUT = [
    (["TEST_MODE", "CH"], ["TMB", "VDD", "CHB"], ["TMB", "VSS", "CHB"], 0.84),
    (["TMB", "CHB"], ["TM", "VDD", "CHI"], ["TM", "VSS", "CHI"], 0.84),
    (["TM", "CHI", "GIN2", "GFORCE"], ["VDD", "NE1", "NE2", "NE3", "ENIN"],
     ["ENIN", "VSS", "ENIN", "VSS", "ENIN"], 1.68),
    (["TM", "CHB", "GIN", "GFORCE"], ["VDD", "NF1", "NF2", "NF3", "ENIN2"],
     ["ENIN2", "VSS", "ENIN2", "VSS", "ENIN2"], 1.68),
    (["TMB", "GIN", "GIN2"], ["VDD", "NG1", "NG2", "ENFORCE"], ["VSS", "ENFORCE", "VSS", "ENFORCE"], 1.68),
    (["ENIN", "ENIN2"], ["GINB", "VDD", "GIN2B"], ["GINB", "VSS", "GIN2B"], 0.84),
    (["ENFORCE"], ["VDD", "GFORCEB"], ["VSS", "GFORCEB"], 0.84),
    (["GINB", "GIN2B"], ["GIN", "VDD", "GIN2"], ["GIN", "VSS", "GIN2"], 0.84),
    (["GFORCEB"], ["VDD", "GFORCE"], ["VSS", "GFORCE"], 0.84),
]
PORTS = ["TEST_MODE", "CH", "SEL1", "SEL0"]

# Gate drives of the analog gates, by band track
LOWER = {"ENSUB": 0, "ENREF": 1, "ENMON": 2, "GIN": 0, "GIN2": 1, "GFORCE": 2}
UPPER = {"ENSUBB": 0, "ENREFB": 1, "ENMONB": 2, "GINB": 0, "GIN2B": 1, "GFORCEB": 2}

# Analog gates, w=0.84 l=0.5: two strips a block, contact nets and the N and P gate drives
ATEST_STRIPS = [(["VSUB", "ATESTI", "VREFI"], [("ENSUB", "ENSUBB"), ("ENREF", "ENREFB")]),
                (["ATESTI", "VMON"], [("ENMON", "ENMONB")])]
INPUT_STRIPS = [(["DIVIN", "OTAIN", "DIVIN2"], [("GIN", "GINB"), ("GIN2", "GIN2B")]),
                (["OTAIN", "DIVFORCE"], [("GFORCE", "GFORCEB")])]

# XRISO, res_high_po w=0.35 in eight segments on one rpm under the row
RES_SEGMENTS = 8
RES_SEGMENT = 24.7
RES_PITCH = 0.6


def via2(cell, x, y):
    rect(cell, "met2", x - 0.2, y - 0.16, x + 0.2, y + 0.16)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def contact(cell, x, y, width):
    """licon and li on one source or drain; returns the li's ends."""
    low, high = cut_column(cell, "licon", x, y, y + width, LICON_SPACE, 0.06)
    rect(cell, "li", x - CUT / 2, low - 0.08, x + CUT / 2, high + 0.08)
    return low, high


def mcon(cell, x, low, high):
    low, high = cut_column(cell, "mcon", x, low, high, MCON_SPACE)
    rect(cell, "met1", x - 0.145, low - 0.06, x + 0.145, high + 0.06)


class Logic:
    """One static gate: a P strip on the channel's top edge and an N strip on its bottom edge."""

    def __init__(self, x, spec):
        self.gates, self.p_nets, self.n_nets, self.p_width = spec
        self.cols = [round(x + SD / 2 + k * (SD + GATE), 3) for k in range(len(self.p_nets))]
        self.gate_x = [round(c + SD / 2 + GATE / 2, 3) for c in self.cols[:-1]]
        self.x1 = x
        self.x2 = round(x + len(self.p_nets) * SD + len(self.gates) * GATE, 3)
        self.outputs = [k for k, (p, n) in enumerate(zip(self.p_nets, self.n_nets))
                        if p == n and p not in ("VDD", "VSS")]

    def pad_x(self, gate):
        """Column beside the gate that carries no output through the channel."""
        return self.cols[gate + 1] if gate in self.outputs else self.cols[gate]

    def draw(self, cell, p_bottom, vdd_y, vss_y):
        self.p_bottom = p_bottom
        rect(cell, "diff", self.x1, -N_WIDTH, self.x2, 0)
        rect(cell, "diff", self.x1, p_bottom, self.x2, p_bottom + self.p_width)
        for gx in self.gate_x:
            rect(cell, "poly", gx - GATE / 2, -N_WIDTH - POLY_END, gx + GATE / 2,
                 p_bottom + self.p_width + POLY_END)
        for k, x in enumerate(self.cols):
            n_low, n_high = contact(cell, x, -N_WIDTH, N_WIDTH)
            p_low, p_high = contact(cell, x, p_bottom, self.p_width)
            if self.n_nets[k] == "VSS":
                rect(cell, "li", x - CUT / 2, vss_y, x + CUT / 2, n_high)
            else:
                mcon(cell, x, n_low, n_high)
            if self.p_nets[k] == "VDD":
                rect(cell, "li", x - CUT / 2, p_low, x + CUT / 2, vdd_y)
            elif k in self.outputs:
                mcon(cell, x, p_low, p_high)
        # N outputs joined over the strip, then up to the P output
        for k in self.outputs:
            net = self.n_nets[k]
            xs = [self.cols[j] for j, n in enumerate(self.n_nets) if n == net]
            rect(cell, "met1", min(xs) - 0.145, -0.37, max(xs) + 0.145, -0.05)
            wire(cell, "met1", [(self.cols[k], -0.21), (self.cols[k], p_bottom + self.p_width / 2)], 0.29)


def tap_rail(cell, kind, x1, x2, y):
    """Tap strip from x1 to x2 with its lower edge at y, li and met1 over it."""
    top = y + 0.29
    rect(cell, "tap", x1, y, x2, top)
    implant = "nsdm" if kind == "n" else "psdm"
    rect(cell, implant, x1 - 0.125, y - 0.125, x2 + 0.125, top + 0.125)
    middle = round(y + 0.145, 3)
    low, high = cut_row(cell, "licon", middle, x1, x2, LICON_SPACE, 0.12)
    rect(cell, "li", x1, y, x2, top)
    cut_row(cell, "mcon", middle, low, high, MCON_SPACE)
    rect(cell, "met1", x1, y, x2, top)


def analog_block(cell, x, p_bottom, strips):
    """Both strips of one block; returns each net's column x's, each drive's gate x and the
    right edge."""
    columns, drives = {}, {}
    for nets, gates in strips:
        lower = Row(cell, "n", x, -0.84, 0.84, [0.5] * len(gates))
        upper = Row(cell, "p", x, p_bottom, 0.84, [0.5] * len(gates))
        for k, net in enumerate(nets):
            cx = lower.centre(k)
            columns.setdefault(net, []).append(cx)
            wire(cell, "met1", [(cx, -0.42), (cx, p_bottom + 0.42)], 0.29)
        for k, (n_drive, p_drive) in enumerate(gates):
            gx, gy = lower.gate_contact(k, "below")
            li_to_met1(cell, gx, gy)
            drives[n_drive] = (gx, gy)
            gx, gy = upper.gate_contact(k, "above")
            li_to_met1(cell, gx, gy)
            drives[p_drive] = (gx, gy)
        x = round(lower.right + CELL_GAP, 3)
    return columns, drives, round(x - CELL_GAP, 3)


def assign_tracks(spans):
    """Channel track of every net, first fit from the left."""
    ends, track_of = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if x1 > end + 0.7:
                ends[index] = x2
                track_of[net] = index
                break
        else:
            track_of[net] = len(ends)
            ends.append(x2)
    return track_of, len(ends)


def place_logic(x, specs):
    gates = []
    for spec in specs:
        gate = Logic(x, spec)
        gates.append(gate)
        x = round(gate.x2 + CELL_GAP, 3)
    return gates


def draw(layout):
    cell = layout.create_cell(NAME)

    # FLOORPLAN
    # The logic is placed first, so that its channel tracks set the P strips' height.
    left = 0.0
    atest_x = left + BLOCK_GAP
    atest_width = 0.29 * 3 + 1.0 + CELL_GAP + 0.29 * 2 + 0.5
    select_x = round(atest_x + atest_width + BLOCK_GAP, 3)

    gates = place_logic(select_x, SELECT + INPUT)
    logic_right = gates[-1].x2
    points = {}
    for gate in gates:
        for g, net in enumerate(gate.gates):
            points.setdefault(net, []).extend([gate.pad_x(g), gate.gate_x[g]])
        for k in gate.outputs:
            points.setdefault(gate.p_nets[k], []).append(gate.cols[k])
    spans = {net: (min(xs) - 0.2, max(xs) + 0.2) for net, xs in points.items() if len(set(xs)) > 1}
    track_of, tracks = assign_tracks(spans)
    track_y = {net: round(FIRST_TRACK + TRACK * t, 3) for net, t in track_of.items()}
    p_bottom = round(FIRST_TRACK + TRACK * (tracks - 1) + 0.42, 3)
    vss_y = round(-0.84 - BAND[-1] - 0.16 - 0.14 - 0.29, 3)
    vdd_y = round(p_bottom + 0.84 + BAND[-1] + 0.16 + 0.14, 3)

    # ATEST GATES
    atest_cols, atest_drives, _ = analog_block(cell, atest_x, p_bottom, ATEST_STRIPS)

    # LOGIC
    for gate in gates:
        gate.draw(cell, p_bottom, vdd_y + 0.29, vss_y)

    # INPUT GATES
    input_x = round(logic_right + BLOCK_GAP, 3)
    input_cols, input_drives, input_right = analog_block(cell, input_x, p_bottom, INPUT_STRIPS)
    right_edge = round(input_right + BLOCK_GAP, 3)
    drives = dict(atest_drives, **input_drives)

    # CHANNEL
    # Each gate is contacted on its net's track, and its via lands on the neighbouring column
    # that carries no output through the channel.
    outputs = {}
    for gate in gates:
        for g, net in enumerate(gate.gates):
            if net not in track_y:
                raise ValueError(f"gate net {net} has no track")
            y = track_y[net]
            gx, px = gate.gate_x[g], gate.pad_x(g)
            poly_contact(cell, gx, y)
            rect(cell, "li", min(gx - 0.165, px - 0.085), y - 0.085, max(gx + 0.165, px + 0.085), y + 0.085)
            rect(cell, "mcon", px - 0.085, y - 0.085, px + 0.085, y + 0.085)
            met1_to_met2(cell, px, y)
        for k in gate.outputs:
            net = gate.p_nets[k]
            x = gate.cols[k]
            outputs[net] = (gate, x)
            if net in track_y:
                met1_to_met2(cell, x, track_y[net])
    for net, (x1, x2) in spans.items():
        y = track_y[net]
        rect(cell, "met2", x1 + 0.04, y - 0.16, x2 - 0.04, y + 0.16)
    rect(cell, "npc", select_x - 0.1, FIRST_TRACK - 0.2, logic_right + 0.1, p_bottom - 0.42 + 0.2)

    # DRIVE BANDS
    for band, sign, base in ((LOWER, -1, -0.84), (UPPER, 1, p_bottom + 0.84)):
        for net, index in band.items():
            gate, x = outputs[net]
            y = round(base + sign * BAND[index], 3)
            edge = -N_WIDTH / 2 if sign < 0 else gate.p_bottom + gate.p_width / 2
            wire(cell, "met1", [(x, edge), (x, y)], 0.29)
            met1_to_met2(cell, x, y)
            gx, gy = drives[net]
            if gy != y:
                wire(cell, "met1", [(gx, gy), (gx, y)], 0.29)
            met1_to_met2(cell, gx, y)
            wire(cell, "met2", [(x, y), (gx, y)], 0.32)

    # ANALOG EXITS
    # Each net leaves its block on met2 at its own height in the middle of the row, away from
    # every logic net.
    exits = {}
    sides = ((["VSUB", "VREFI", "VMON", "ATESTI"], left, atest_cols),
             (["DIVFORCE", "OTAIN", "DIVIN2", "DIVIN"], right_edge, input_cols))
    for nets, edge, cols in sides:
        for index, net in enumerate(nets):
            y = round(FIRST_TRACK + TRACK * (index + 1), 3)
            for cx in cols[net]:
                met1_to_met2(cell, cx, y)
            if net == "ATESTI":
                wire(cell, "met2", [(min(cols[net]), y), (max(cols[net]), y)], 0.32)
            else:
                wire(cell, "met2", [(edge, y), (min(cols[net]) if edge != left else max(cols[net]), y)], 0.32)
            exits[net] = (edge, y)

    # SUPPLY RAILS AND WELL
    tap_rail(cell, "p", left, right_edge, vss_y)
    tap_rail(cell, "n", left, right_edge, vdd_y)
    rect(cell, "nwell", left - 0.18, p_bottom - 0.18, right_edge + 0.18, vdd_y + 0.29 + 0.18)
    rect(cell, "nsdm", atest_x - 0.125, -0.965, input_right + 0.125, 0.125)
    rect(cell, "psdm", atest_x - 0.125, p_bottom - 0.125, input_right + 0.125, p_bottom + 0.965)
    for gate in gates:
        if gate.p_width > 0.84:
            rect(cell, "psdm", gate.x1 - 0.145, p_bottom, gate.x2 + 0.145, p_bottom + gate.p_width + 0.125)

    # TESTER ISOLATION RESISTOR
    res_x = round(left + 2.28, 3)
    top_row = round(vss_y - 1.0, 3)
    rows = [round(top_row - RES_PITCH * k, 3) for k in range(RES_SEGMENTS)]
    pads = [res_high_po(cell, res_x, y, 0.35, RES_SEGMENT) for y in rows]
    for k in range(RES_SEGMENTS - 1):
        side = 1 if k % 2 == 0 else 0
        x = pads[k][side][0]
        rect(cell, "met1", x - 0.4, rows[k + 1], x + 0.4, rows[k])
    res_right = res_x + RES_SEGMENT + 2.08
    rect(cell, "npc", res_x - 2.175, rows[-1] - 0.27, res_right + 0.095, rows[0] + 0.27)
    for layer in ("rpm", "psdm"):
        rect(cell, layer, res_x - 2.28, rows[-1] - 0.635, res_right + 0.2, rows[0] + 0.635)
    rect(cell, "psdm", res_x - 2.28, rows[0], res_right + 0.2, vss_y)

    # ATESTI down to the resistor's first segment on met3
    ati_x = max(atest_cols["ATESTI"])
    ati_y = exits["ATESTI"][1]
    via2(cell, ati_x, ati_y)
    start = pads[0][0]
    rect(cell, "met3", ati_x - 0.2, start[1] - 0.2, ati_x + 0.2, ati_y + 0.2)
    via2(cell, ati_x, start[1])
    met1_to_met2(cell, *start)
    wire(cell, "met2", [start, (ati_x, start[1])], 0.32)
    end = pads[-1][0] if RES_SEGMENTS % 2 == 0 else pads[-1][1]

    # PORTS
    label(cell, "met1", "VDD", left + 0.3, vdd_y + 0.145)
    label(cell, "met1", "VSS", left + 0.3, vss_y + 0.145)
    label(cell, "met1", "ATEST", *end)
    for net, (edge, y) in exits.items():
        if net != "ATESTI":
            label(cell, "met2", net, edge + (0.1 if edge == left else -0.1), y)
    for net in PORTS:
        label(cell, "met2", net, spans[net][0] + 0.2, track_y[net])
    return cell
