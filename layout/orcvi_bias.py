import klayout.db as db

from devices import (CUT, IMPLANT, POLY_END, POLY_GAP, Row, Wiring, label, li_to_met1,
                     met1_to_met2, met2_to_met3, met3_to_met4, mim, poly_contact, rect, res_high_po,
                     tap_ring, wire)

NAME = "orcvi_bias"

# OUTLINE
LEFT = 0.0                 # outer edge of both rings
INSET = 0.59               # ring outer edge to the first diffusion
MARGIN = 0.3               # ring to the rpm; the resistor poly then clears the taps by 0.5
FIELD_X = LEFT + 0.29 + MARGIN + 0.2 + 2.08    # left end of every resistor body

# RESISTORS, res_high_po w=0.69 in segments on one rpm at a 0.9 um pitch (poly 0.21 apart).
# RCTAT runs down from the row under RCORE, so both CX and RS leave on the left at the top.
PITCH = 0.9
RCTAT = [89.55] * 66 + [89.70]      # 6000 um
RCORE = [89.715] * 6 + [89.72]      # 628 um
FIELD_Y = 0.29 + MARGIN + 0.635     # first centre line above the ring's outer edge
RS_X = FIELD_X - 1.6                # column taps on the end pads
CX_X = FIELD_X - 0.5

# PMOS ARRAY ON PG
# Eight columns of three copies each, one net a column, so each net rises on one met3 column
# over its drains. The fourth place of each column holds a single copy or a filler. Every
# device has its source on the left.
GRID = ["IOTA1", "IOTA2", "ISF", "NGP", "PG", "IREF", "IPR", "IMIR"]
SINGLES = {(1, 0): "IVX", (2, 1): None, (3, 2): "VMON", (4, 3): "CY",
           (5, 0): "VCN", (6, 1): None, (7, 2): None, (8, 3): "IVX"}
SLOT = 8.85                # island pitch, 0.27 of diffusion space between islands
WIDTHS = {"IVX": 3.94}     # XMVX; XMI outputs are 3.98, the rest 4
OUTPUTS = ("IOTA1", "IOTA2", "ISF", "IREF", "IPR", "IMIR")

# Met2 slots over a diffusion of each width, from its lower edge
SLOTS = {4: [0.4, 0.9, 1.4, 1.9, 2.4, 2.9, 3.4], 2: [0.3, 0.8, 1.3, 1.8]}


class Band:
    """Terminals of one row of devices, each reaching a met2 slot over the row: a source or drain
    strip directly, a gate contact through a met1 riser from its contact."""

    def __init__(self, name, y, slots):
        self.name = name
        self.slots = [round(y + s, 3) for s in slots]
        self.terminals = []
        self.reach = {}

    def sd(self, net, row, index):
        self.terminals.append((net, row.centre(index), round(row.y + row.width / 2, 3), False))

    def gate(self, net, x, contact_y):
        self.terminals.append((net, round(x, 3), round(contact_y, 3), True))

    def extend(self, net, *xs):
        self.reach.setdefault(net, []).extend(xs)


def route(cell, wiring, band, columns, landings):
    """Slots by first fit, widest span first; each net's track runs over its terminals and to
    its column. Returns nothing; the column heights go into landings."""
    spans = {}
    for net, x, _, _ in band.terminals:
        spans.setdefault(net, []).append(x)
    for net, xs in band.reach.items():
        spans.setdefault(net, []).extend(xs)
    for net in spans:
        if net in columns:
            spans[net].append(columns[net])
    order = sorted(spans, key=lambda n: -(max(spans[n]) - min(spans[n])))
    taken = [[] for _ in band.slots]
    place = {}
    for net in order:
        low, high = min(spans[net]), max(spans[net])
        for index, used in enumerate(taken):
            if all(high + 0.6 < a or b + 0.6 < low for a, b in used):
                used.append((low, high))
                place[net] = band.slots[index]
                break
        else:
            raise ValueError(f"no slot for {net} in band {band.name}")

    band.placed = place
    for net, x, start, is_gate in band.terminals:
        y = place[net]
        if is_gate:
            li_to_met1(cell, x, start)
            wire(cell, "met1", [(x, start), (x, y)], 0.32)
        elif start != y:
            wire(cell, "met1", [(x, start), (x, y)], 0.29)
        wiring.pad(net, x, y)
    for net, xs in spans.items():
        y = place[net]
        if max(xs) > min(xs):
            wiring.track(net, y, min(xs), max(xs))
        if net in columns:
            wiring.via(net, columns[net], y)
            landings.setdefault(net, []).append(y)
    for net, xs in band.reach.items():
        for x in xs:
            met1_to_met2(cell, x, place[net])


def bar(cell, gates, inner, side, contacts):
    """Poly bar joining gates of several rows, inner edge at y inner, with contacts at the x
    given; gates are (x1, x2, edge) with edge the gate's end on that side. Returns the li y."""
    outer = inner + 0.33 if side == "above" else inner - 0.33
    left = min(g[0] for g in gates)
    right = max(g[1] for g in gates)
    rect(cell, "poly", left, inner, right, outer)
    for x1, x2, edge in gates:
        rect(cell, "poly", x1, edge, x2, inner)
    middle = round((inner + outer) / 2, 3)
    for x in contacts:
        poly_contact(cell, x, middle)
    rect(cell, "npc", min(contacts) - 0.185, middle - 0.185, max(contacts) + 0.185, middle + 0.185)
    rect(cell, "li", min(contacts) - 0.165, middle - CUT / 2, max(contacts) + 0.165, middle + CUT / 2)
    return middle


def implant(cell, kind, rows):
    """One implant over a band's islands, so no gap between them is narrower than the rule."""
    layer = "psdm" if kind == "p" else "nsdm"
    rect(cell, layer, min(r.x for r in rows) - IMPLANT, min(r.y for r in rows) - IMPLANT,
         max(r.right for r in rows) + IMPLANT, max(r.top for r in rows) + IMPLANT)


def gate_ends(row, indices, side):
    edge = row.top + POLY_END if side == "above" else row.y - POLY_END
    return [(row.gates[g][0], row.gates[g][1], edge) for g in indices]


def serpentine(cell, rows, lengths):
    """Segments on the given centre lines, joined end to end; returns the free pads, first then
    last."""
    pads = [res_high_po(cell, FIELD_X, y, 0.69, length) for y, length in zip(rows, lengths)]
    for k in range(len(pads) - 1):
        end = 1 if k % 2 == 0 else 0
        x = pads[k][end][0]
        rect(cell, "met1", x - 0.4, pads[k][end][1], x + 0.4, pads[k + 1][end][1])
    last = 1 if (len(pads) - 1) % 2 == 0 else 0
    return pads[0][0], pads[-1][last]


def pullup(layout, cell, x, y):
    """XSU4 to XSU1 on four strips under one gate plate, and XCPD beside them, drawn lying down in
    a cell of their own and placed upright with the strips' left ends at the bottom; x is the
    plate's outer edge, y the strips' lower ends. Returns the terminals in the top cell."""
    block = layout.create_cell(NAME + "_pullup")
    pitch = 0.69
    strips = [Row(block, "p", 0, round(pitch * k, 3), 0.42, [20]) for k in range(4)]   # XSU4..XSU1
    rect(block, "poly", 0.29, -POLY_END, 20.29, strips[-1].top + POLY_END)
    plate = (2.0, -0.505)
    rect(block, "poly", plate[0] - 0.165, plate[1], plate[0] + 0.165, -POLY_END)
    poly_contact(block, *plate)
    li_to_met1(block, *plate)
    for k, end in ((0, 1), (1, 0), (2, 1)):
        x_end = strips[k].centre(end)
        middle = strips[k].y + 0.21
        rect(block, "met1", x_end - 0.145, middle, x_end + 0.145, middle + pitch)
    diode = Row(block, "p", 0, round(strips[-1].top + 0.47, 3), 1, [20])              # XCPD
    gx, gy = diode.gate_contact(0, "above")
    li_to_met1(block, gx, gy)
    source_y = diode.y + 0.5
    wire(block, "met1", [(gx, gy), (diode.centre(0), gy), (diode.centre(0), source_y)], 0.29)
    rect(block, "psdm", -IMPLANT, -IMPLANT, diode.right + IMPLANT, diode.top + IMPLANT)

    place = db.DTrans(1, False, db.DVector(x, y))
    cell.insert(db.DCellInstArray(block.cell_index(), place))

    def moved(px, py):
        point = place * db.DPoint(px, py)
        return round(point.x, 3), round(point.y, 3)

    return {
        "VDD": moved(strips[0].centre(0), strips[0].y + 0.21),
        "S": moved(strips[3].centre(0), strips[3].y + 0.21),
        "VCP": moved(diode.centre(0), source_y),
        "VDD2": moved(diode.centre(1), source_y),
        "VSS": moved(*plate),
    }


def draw(layout):
    cell = layout.create_cell(NAME)
    wiring = Wiring(cell)
    landings = {}
    extra = {}           # column ends that are not on a band's track

    field_length = max(RCTAT + RCORE)
    right = round(FIELD_X + field_length + 2.08 + 0.2 + MARGIN + 0.29, 3)
    inner_left = LEFT + INSET
    inner_right = right - INSET

    # RESISTOR FIELD
    total = len(RCTAT) + len(RCORE)
    centres = [round(FIELD_Y + PITCH * k, 3) for k in range(total)]
    ctat_rows = list(reversed(centres[:len(RCTAT)]))
    core_rows = centres[len(RCTAT):]
    cx_pad, ctat_end = serpentine(cell, ctat_rows, RCTAT)
    rs_pad, core_end = serpentine(cell, core_rows, RCORE)
    top_line = centres[-1]
    rect(cell, "npc", FIELD_X - 2.175, FIELD_Y - 0.44, FIELD_X + field_length + 2.175, top_line + 0.44)
    rect(cell, "rpm", FIELD_X - 2.28, FIELD_Y - 0.635, FIELD_X + field_length + 2.28, top_line + 0.635)
    rect(cell, "psdm", LEFT + 0.29, 0.29, right - 0.29, top_line + 0.635)
    for x, y in (ctat_end, core_end):
        rect(cell, "met1", x, y - 0.15, right - 0.1, y + 0.15)
    for net, x, (_, y) in (("CX", CX_X, cx_pad), ("RS", RS_X, rs_pad)):
        met1_to_met2(cell, x, y)
        wiring.via(net, x, y)
        extra.setdefault(net, []).append(y)

    # MISC NMOS ROW
    # CTAT pair, the NG copies and the monitor diode, the DAC's sink, its cascode bias, then
    # the start-up devices apart at the right end.
    y_m = round(top_line + 1.5, 3)
    misc = Band("misc", y_m, SLOTS[2])
    x = inner_left
    follower = Row(cell, "n", x, y_m, 2, [1, 1])                  # XMCF, two fingers of w=2
    cyg_y = follower.strap([0, 1], "below", [follower.gate_centre(0)])
    misc.sd("CX", follower, 0)
    misc.sd("CZ", follower, 1)
    misc.sd("CX", follower, 2)
    misc.gate("CYG", follower.gate_centre(0), cyg_y)
    x = follower.right + 0.27
    ctat = Row(cell, "n", x, y_m, 2, [8])                          # XMCB
    _, cb_y = ctat.gate_contact(0, "below")
    misc.sd("VSS", ctat, 0)
    misc.gate("CX", ctat.gate_centre(0), cb_y)
    misc.sd("CY", ctat, 1)
    x = ctat.right + 0.27
    chain = Row(cell, "n", x, y_m, 2, [8, 8, 8, 8])                # XMMONN XCPN1 XCPN2 XMIDAC
    _, mon_y = chain.gate_contact(0, "below")
    ng_y = chain.strap([1, 2, 3], "below", [chain.gate_centre(2)])
    for index, net in enumerate(["VMON", "VSS", "VCP", "VSS", "IDN"]):
        misc.sd(net, chain, index)
    misc.gate("VMON", chain.gate_centre(0), mon_y)
    misc.gate("NG", chain.gate_centre(2), ng_y)
    x = chain.right + 0.8
    cascode = Row(cell, "n", x, y_m, 2, [1], lvt=True)            # XMIDACC
    _, casc_y = cascode.gate_contact(0, "below")
    misc.sd("IDN", cascode, 0)
    misc.gate("VCN", cascode.gate_centre(0), casc_y)
    misc.sd("IDAC", cascode, 1)
    x = cascode.right + 0.8
    cnd = Row(cell, "n", x, y_m, 1, [20])                          # XCND
    _, cnd_y = cnd.gate_contact(0, "below")
    misc.sd("VCN", cnd, 0)
    misc.gate("VCN", cnd.gate_centre(0), cnd_y)
    misc.sd("VSS", cnd, 1)
    x = cnd.right + 2.0
    sense = Row(cell, "n", x, y_m, 2, [1, 1, 1, 1])                # XSS, four fingers of w=2
    ss_y = sense.strap([0, 1, 2, 3], "below", [sense.gate_centre(1)])
    for index, net in enumerate(["S", "VSS", "S", "VSS", "S"]):
        misc.sd(net, sense, index)
    misc.gate("NG", sense.gate_centre(1), ss_y)
    x = sense.right + 0.27
    start = Row(cell, "n", x, y_m, 1, [1])                         # XSTART
    _, sg_y = start.gate_contact(0, "below")
    misc.sd("NG", start, 0)
    misc.gate("SG", start.gate_centre(0), sg_y)
    misc.sd("PG", start, 1)
    misc.extend("VSS", LEFT + 0.145, right - 0.145)
    y_misc_top = y_m + 2

    # CORE
    # Four rows: dummy, four XM2, XM1, four XM2, dummy. XM1 takes the middle of every row, so both
    # devices have their centroid in the middle of the array. Each row pair shares one band of
    # poly between its rows, cut into pieces: NGC over the XM2 gates on either side, NG over
    # XM1, and PG over each end's dummies, which are on PG at every terminal, so LVS drops them.
    core_width = 2 * (5 * 8.29 + 0.29) + 2 * 0.27 + 8.58
    x_core = round(inner_left + (inner_right - inner_left - core_width) / 2, 3)
    a_rows = [round(y_misc_top + 0.5, 3)]
    a_rows.append(round(a_rows[0] + 3.01 + 2.5, 3))
    cores = []
    nmos = [follower, ctat, chain, cascode, cnd, sense, start]
    for y_a in a_rows:
        rows = []
        for y in (y_a, round(y_a + 3.01, 3)):
            band = Band(f"core{len(cores)}", y, SLOTS[2])
            left = Row(cell, "n", x_core, y, 2, [8] * 5)
            unit = Row(cell, "n", left.right + 0.27, y, 2, [8])
            right_chain = Row(cell, "n", unit.right + 0.27, y, 2, [8] * 5)
            for index, net in enumerate(["PG", "PG", "RS", "PG", "RS", "PG"]):
                band.sd(net, left, index)
            for index, net in enumerate(["PG", "RS", "PG", "RS", "PG", "PG"]):
                band.sd(net, right_chain, index)
            band.sd("NG", unit, 0)
            band.sd("VSS", unit, 1)
            nmos += [left, unit, right_chain]
            rows.append((left, unit, right_chain))
            cores.append(band)
        band_a = cores[-2]
        inner = round(y_a + 2 + POLY_END + POLY_GAP, 3)
        (left_a, unit_a, right_a), (left_b, unit_b, right_b) = rows
        pieces = [
            ("PG", [(left_a, 0)], [(left_b, 0)]),
            ("NGC", [(left_a, g) for g in (1, 2, 3, 4)], [(left_b, g) for g in (1, 2, 3, 4)]),
            ("NG", [(unit_a, 0)], [(unit_b, 0)]),
            ("NGC", [(right_a, g) for g in (0, 1, 2, 3)], [(right_b, g) for g in (0, 1, 2, 3)]),
            ("PG", [(right_a, 4)], [(right_b, 4)]),
        ]
        for net, lower, upper in pieces:
            gates = [e for row, g in lower for e in gate_ends(row, [g], "above")]
            gates += [e for row, g in upper for e in gate_ends(row, [g], "below")]
            x = lower[len(lower) // 2][0].gate_centre(lower[len(lower) // 2][1])
            y = bar(cell, gates, inner, "above", [x])
            band_a.gate(net, x, y)
            if net == "NGC":
                ngc_x = x
        ng_unit_x = unit_a.centre(0)
        vss_unit_x = unit_a.centre(1)
    core_top = a_rows[-1] + 3.01 + 2
    implant(cell, "n", nmos)
    p_top = round(core_top + INSET, 3)

    # P RING, FIELD AND NMOS
    tap_ring(cell, "p", LEFT, 0.0, right, p_top)

    # PMOS ARRAY
    n_bottom = round(p_top + 0.35, 3)
    slot_x = [round(inner_left + SLOT * j, 3) for j in range(10)]
    y_rows = [round(n_bottom + INSET, 3)]
    y_rows.append(round(y_rows[0] + 5.01, 3))
    y_rows.append(round(y_rows[1] + 4 + 1.0, 3))
    y_rows.append(round(y_rows[2] + 5.01, 3))
    grid_x = {net: round(slot_x[j + 1] + 8.435, 3) for j, net in enumerate(GRID)}
    pbands = []
    islands = {}
    for r, y in enumerate(y_rows):
        band = Band(f"p{r}", y, SLOTS[4])
        pbands.append(band)
        for j in range(10):
            if j in (0, 9):
                net = "dummy"
            elif (j, r) in SINGLES:
                net = SINGLES[(j, r)] or "filler"
            else:
                net = GRID[j - 1]
            width = WIDTHS.get(net, 3.98 if net in OUTPUTS else 4)
            row = Row(cell, "p", slot_x[j], y, width, [8])
            islands[(j, r)] = (net, row)
            band.sd("VDD", row, 0)
            band.sd("VDD" if net in ("dummy", "filler") else net, row, 1)
        band.extend("VDD", LEFT + 0.145, right - 0.145)
    for pair in (0, 1):
        lower, upper = 2 * pair, 2 * pair + 1
        gates = []
        for j in range(1, 9):
            for r, side in ((lower, "above"), (upper, "below")):
                net, row = islands[(j, r)]
                if net != "filler":
                    gates += gate_ends(row, [0], side)
        top = y_rows[lower] + 4
        pg_x = islands[(5, lower)][1].gate_centre(0)
        pg_y = bar(cell, gates, round(top + POLY_END + POLY_GAP, 3), "above",
                   [pg_x, islands[(2, lower)][1].gate_centre(0)])
        pbands[lower].gate("PG", pg_x, pg_y)
        for j in (0, 9):
            x, y = islands[(j, lower)][1].gate_contact(0, "above")
            islands[(j, upper)][1].gate_contact(0, "below")
            pbands[lower].gate("VDD", x, y)

    # The fillers' gates go to VDD on the rows' outer sides, so LVS drops them and PG carries
    # no more gate than the copies' own.
    for (j, r), net in SINGLES.items():
        if net is None:
            row = islands[(j, r)][1]
            x, y = row.gate_contact(0, "above" if r % 2 else "below")
            pbands[r].gate("VDD", x, y)

    # CTAT MIRROR, LVT, AND THE CORE CASCODE XC3
    y_z = round(y_rows[3] + 4 + 0.5, 3)
    zband = Band("z", y_z, SLOTS[4])
    cascode3 = Row(cell, "p", inner_left, y_z, 4, [1])             # XC3
    mirror = Row(cell, "p", round(cascode3.right + 1.0, 3), y_z, 4, [8] * 8, lvt=True)   # XMCZA..H
    copy = Row(cell, "p", mirror.right + 0.27, y_z, 2.2, [8], lvt=True)   # XMCO
    cz_x = mirror.gate_centre(1)
    cz_y = bar(cell, gate_ends(mirror, range(8), "above") + gate_ends(copy, [0], "above"),
               round(y_z + 4 + POLY_END + POLY_GAP, 3), "above", [cz_x])
    for index in range(9):
        zband.sd("VDD" if index % 2 == 0 else "CZ", mirror, index)
    zband.gate("CZ", cz_x, cz_y)
    zband.sd("VDD", copy, 0)
    zband.sd("IVX", copy, 1)
    x, y = cascode3.gate_contact(0, "above")
    zband.sd("NGP", cascode3, 0)
    zband.gate("VCPG", x, y)
    zband.sd("NG", cascode3, 1)
    zband.extend("VDD", LEFT + 0.145, right - 0.145)
    implant(cell, "p", [mirror, copy, cascode3] + [row for _, row in islands.values()])

    n_top = round(y_z + 4 + POLY_END + POLY_GAP + 0.33 + INSET, 3)
    tap_ring(cell, "n", LEFT, n_bottom, right, n_top)

    # START-UP PULL-UP AND CASCODE BIAS DIODE
    # Both are long and narrow, so they stand upright in one block at the right of the array.
    block_x = round(inner_right - 0.67, 3)
    block = pullup(layout, cell, block_x, y_rows[0])
    rect(cell, "met1", block["VDD"][0] - 0.145, block["VDD"][1] - 0.145, right - 0.1, block["VDD"][1] + 0.145)
    pbands[0].terminals.append(("S", *block["S"], False))
    pbands[0].terminals.append(("VCP", *block["VCP"], False))

    # COLUMNS
    columns = dict(grid_x)
    columns.update({
        "RS": RS_X, "CX": CX_X, "CZ": LEFT + 5.5, "CY": ctat.centre(1), "VMON": chain.centre(0) + 0.8,
        "VCP": chain.centre(2) - 1.0, "NGC": ngc_x, "NG": ng_unit_x, "VSS": vss_unit_x,
        "VCN": grid_x["PG"] + 1.0, "S": sense.centre(2) + 0.6, "IVX": slot_x[1] + 7.3,
    })
    for band in [misc] + cores + pbands + [zband]:
        route(cell, wiring, band, columns, landings)

    # The diode's source reaches the ring on met2 over the block; the plate on VSS drops on met3
    # to the p ring.
    x, y = block["VDD2"]
    met1_to_met2(cell, x, y)
    wiring.track("VDD", y, x, right - 0.145)
    met1_to_met2(cell, right - 0.145, y)
    x, y = block["VSS"]
    met1_to_met2(cell, x, y)
    wiring.via("VSS", x, y)
    wiring.column("VSS", x, p_top - 0.145, y)
    wiring.via("VSS", x, p_top - 0.145)
    met1_to_met2(cell, x, p_top - 0.145)

    # CTAT CAPACITOR
    # CY is the met4 top plate, reached from its column's foot; the met3 bottom plate runs on
    # met3 to the ring on the right.
    cap_x = round(right - 14.0, 3)
    cap_y = round(top_line - 16.0, 3)
    mim(cell, cap_x, cap_y, 10, 10)
    foot = (columns["CY"], round(cap_y + 12.0, 3))
    extra.setdefault("CY", []).append(foot[1])
    met3_to_met4(cell, *foot)
    wire(cell, "met4", [foot, (cap_x + 5.0, foot[1]), (cap_x + 5.0, cap_y + 5.0)], 0.6)
    plate_y = cap_y + 5.0
    rect(cell, "met3", cap_x + 10.0, plate_y - 0.3, right, plate_y + 0.3)
    met2_to_met3(cell, right - 0.2, plate_y)
    met1_to_met2(cell, right - 0.2, plate_y)

    for net, x in columns.items():
        ys = landings.get(net, []) + extra.get(net, [])
        if len(ys) > 1:
            wiring.column(net, x, min(ys), max(ys))

    # PORTS
    label(cell, "met1", "VSS", LEFT + 0.145, 0.145)
    label(cell, "met1", "VDD", LEFT + 0.145, n_top - 0.145)
    for net in OUTPUTS + ("IVX", "VMON", "CY", "NG", "NGC", "S", "VCP"):
        x = columns[net]
        label(cell, "met3", net, x, max(landings[net] + extra.get(net, [])))
    for net, band in (("IDAC", misc), ("CYG", misc), ("SG", misc), ("VCPG", zband)):
        x = [t[1] for t in band.terminals if t[0] == net][0]
        label(cell, "met2", net, x, band.placed[net])
    return cell
