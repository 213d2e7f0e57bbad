from devices import PAD, Row, label, li_to_met1, li_to_met2, met1_to_met2, rect, tap_ring, wire

NAME = "orcvi_sf"

# Bias row, nfet_01v8 w=2 l=4: the four sink units and the reference between dummies of their
# length. Each dummy's gate joins its diffusions' net, so LVS drops it.
BIAS = [("dummy", 4), ("XMS1", 4), ("XMS2", 4), ("XMS3", 4), ("XMS4", 4), ("XMB", 4), ("dummy", 4)]
BIAS_NETS = ["VSS", "VSS", "OUT", "VSS", "OUT", "VSS", "IBIAS", "IBIAS"]

# Follower, four 5/1 lvt fingers between dummies of their length, beside the bias row
FOLLOWER = [("dummy", 1), ("XM1", 1), ("XM1", 1), ("XM1", 1), ("XM1", 1), ("dummy", 1)]
FOLLOWER_NETS = ["OUT", "OUT", "VDD", "OUT", "VDD", "OUT", "OUT"]

GAP = 1.0          # bias row to follower, clear of the lvt implant
OUT_Y = 3.3        # met2 tracks
VDD_Y = 1.0
RING = (-1.1, -1.6, 6.6)    # left, bottom and top of the p-tap ring's outer edge


def indices(devices, kind):
    return [i for i, (device, _) in enumerate(devices) if (device == "dummy") == (kind == "dummy")]


def draw(layout):
    cell = layout.create_cell(NAME)

    # BIAS ROW
    bias = Row(cell, "n", 0, 0, 2, [length for _, length in BIAS])
    units = indices(BIAS, "unit")
    strapped = units + [len(BIAS) - 1]
    ibias_y = bias.strap(strapped, "below", [bias.gate_centre(g) for g in strapped])
    for index, net in enumerate(BIAS_NETS):
        if net == "IBIAS":
            x = bias.centre(index)
            rect(cell, "li", x - 0.085, ibias_y - 0.085, x + 0.085, bias.y + 1.0)
            rect(cell, "li", bias.gate_centre(units[-1]), ibias_y - 0.085, x + 0.085, ibias_y + 0.085)

    # FOLLOWER
    follower = Row(cell, "n", bias.right + GAP, 0, 5, [length for _, length in FOLLOWER], lvt=True)
    fingers = indices(FOLLOWER, "unit")
    in_y = follower.strap(fingers, "above", [follower.gate_centre(g) for g in fingers])

    ring = (RING[0], RING[1], follower.right + 1.1, RING[2])
    bottom = ring[1] + 0.1
    top = ring[3] - 0.1

    # SOURCES AND DRAINS
    for row, nets in ((bias, BIAS_NETS), (follower, FOLLOWER_NETS)):
        for index, net in enumerate(nets):
            x = row.centre(index)
            if net == "VSS":
                rect(cell, "met1", x - 0.145, bottom, x + 0.145, row.top)
            elif net == "OUT":
                wire(cell, "met1", [(x, row.y + 0.3), (x, OUT_Y)], 0.29)
                met1_to_met2(cell, x, OUT_Y)
            elif net == "VDD":
                met1_to_met2(cell, x, VDD_Y)
    outs = [row.centre(i) for row, nets in ((bias, BIAS_NETS), (follower, FOLLOWER_NETS))
            for i, net in enumerate(nets) if net == "OUT"]
    wire(cell, "met2", [(ring[0] - 0.3, OUT_Y), (max(outs), OUT_Y)], PAD)
    vdds = [follower.centre(i) for i, net in enumerate(FOLLOWER_NETS) if net == "VDD"]
    wire(cell, "met2", [(min(vdds), VDD_Y), (ring[2] + 0.3, VDD_Y)], PAD)

    # DUMMY GATES
    x, y = bias.gate_contact(0, "above")
    li_to_met1(cell, x, y)
    wire(cell, "met1", [(x, y), (x, top)], PAD)
    for index, side in ((0, 0), (len(FOLLOWER) - 1, len(FOLLOWER))):
        x, y = follower.gate_contact(index, "below")
        outer = follower.centre(side)
        rect(cell, "li", min(x, outer) - 0.085, y - 0.085, max(x, outer) + 0.085, y + 0.085)
        rect(cell, "li", outer - 0.085, y - 0.085, outer + 0.085, follower.y + 1.0)

    tap_ring(cell, "p", *ring)

    # IBIAS down and IN up on met2
    ibias_x = bias.gate_centre(units[2])
    li_to_met2(cell, ibias_x, ibias_y)
    wire(cell, "met2", [(ibias_x, ibias_y), (ibias_x, ring[1] - 0.3)], PAD)
    in_x = follower.gate_centre(fingers[1])
    li_to_met2(cell, in_x, in_y)
    wire(cell, "met2", [(in_x, in_y), (in_x, ring[3] + 0.3)], PAD)

    # PORTS
    label(cell, "met1", "VSS", ring[0] + 0.145, ring[1] + 0.145)
    label(cell, "met2", "VDD", ring[2] + 0.3, VDD_Y)
    label(cell, "met2", "OUT", ring[0] - 0.3, OUT_Y)
    label(cell, "met2", "IBIAS", ibias_x, ring[1] - 0.3)
    label(cell, "met2", "IN", in_x, ring[3] + 0.3)
    return cell
