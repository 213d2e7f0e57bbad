from devices import (PAD, Row, label, li_to_met1, li_to_met2, met1_to_met2, rect, tap_ring,
                     wire)

NAME = "orcvi_mirror"

# Main row, left to right: dummy, then C1 P1 P2 C2 C2 P2 P1 C1, then dummy. The pass pair
# (P1, P2) and the cascode pair (C1, C2) are each in common centroid, and each cascode finger
# shares its source diffusion with a finger of its mirror device, so the strip is unbroken.
MAIN = [
    ("dummy", 1), ("XMC1", 1), ("XMP1", 8), ("XMP2", 8), ("XMC2", 1),
    ("XMC2", 1), ("XMP2", 8), ("XMP1", 8), ("XMC1", 1), ("dummy", 1),
]
MAIN_NETS = ["NODEA", "NODEA", "N1", "VDD", "N2", "IOUT", "N2", "VDD", "N1", "NODEA", "NODEA"]

TRACKS = {"NODEA": 3.2, "N1": 3.75, "N2": 4.3}    # met2, over the main row
IOUT_Y = 4.85


def draw(layout):
    cell = layout.create_cell(NAME)

    # MIRROR AND CASCODES
    main = Row(cell, "p", 0, 0, 2, [length for _, length in MAIN])
    gates = [index for index, (device, _) in enumerate(MAIN) if device in ("XMP1", "XMP2")]
    cascodes = [index for index, (device, _) in enumerate(MAIN) if device in ("XMC1", "XMC2")]
    dummies = [index for index, (device, _) in enumerate(MAIN) if device == "dummy"]
    gate_y = main.strap(gates, "below", [main.gate_centre(g) for g in gates])
    vcas_y = main.strap(cascodes, "above", [main.gate_centre(g) for g in cascodes])

    ring_inner_top = 5.4
    ring = (-1.09, -3.29, main.right + 1.09, ring_inner_top + 0.29)

    # Source and drain strips rise to their met2 track, VDD to the ring.
    for index, net in enumerate(MAIN_NETS):
        x = main.centre(index)
        if net == "VDD":
            rect(cell, "met1", x - 0.145, 1.0, x + 0.145, ring_inner_top + 0.1)
        elif net == "IOUT":
            wire(cell, "met1", [(x, 1.0), (x, IOUT_Y)], 0.29)
            met1_to_met2(cell, x, IOUT_Y)
        else:
            y = TRACKS[net]
            wire(cell, "met1", [(x, 1.0), (x, y)], 0.29)
            met1_to_met2(cell, x, y)
    for net, y in TRACKS.items():
        xs = [main.centre(i) for i, n in enumerate(MAIN_NETS) if n == net]
        right = ring[2] + 0.4 if net == "NODEA" else max(xs)
        wire(cell, "met2", [(min(xs), y), (right, y)], PAD)
    # The dummies' gates join their diffusions on NODEA, so LVS drops them as shorted devices.
    for index in dummies:
        x, y = main.gate_contact(index, "above")
        li_to_met1(cell, x, y)
        wire(cell, "met1", [(x, y), (x, TRACKS["NODEA"])], PAD)
        met1_to_met2(cell, x, TRACKS["NODEA"])

    # IOUT and GATE leave on met2, up and down
    iout_x = main.centre(MAIN_NETS.index("IOUT"))
    wire(cell, "met2", [(iout_x, IOUT_Y), (iout_x, ring[3] + 0.3)], PAD)
    li_to_met2(cell, iout_x, gate_y)

    # CASCODE BIAS, PFET
    vcas_x = main.gate_centre(gates[0])
    li_to_met2(cell, vcas_x, vcas_y)
    bias = Row(cell, "p", vcas_x - 0.145, -1.7, 0.5, [6])
    bias_gate_y = bias.strap([0], "below", [bias.gate_centre(0)])
    rect(cell, "li", vcas_x - 0.085, bias_gate_y - 0.085, vcas_x + 0.085, bias.y + 0.25)
    rect(cell, "li", vcas_x - 0.085, bias_gate_y - 0.085, bias.gate_centre(0), bias_gate_y + 0.085)
    met1_to_met2(cell, vcas_x, bias.y + 0.25)
    vdd_x = bias.centre(1)
    rect(cell, "met1", vdd_x - 0.145, ring[1] + 0.1, vdd_x + 0.145, bias.y + 0.3)

    tap_ring(cell, "n", *ring)

    # CASCODE BIAS, NFETS
    # XMN, then XMB, sharing the VSS source; XMB is diode-connected through li.
    sink = Row(cell, "n", vcas_x - 0.145, -6.7, 2, [4, 4])
    sink_gate_y = sink.strap([0, 1], "below", [sink.gate_centre(0), sink.gate_centre(1)])
    ibias_x = sink.centre(2)
    rect(cell, "li", ibias_x - 0.085, sink_gate_y - 0.085, ibias_x + 0.085, sink.y + 0.1)
    rect(cell, "li", sink.gate_centre(1), sink_gate_y - 0.085, ibias_x + 0.085, sink_gate_y + 0.085)
    met1_to_met2(cell, vcas_x, sink.y + 1.0)
    wire(cell, "met2", [(vcas_x, vcas_y), (vcas_x, sink.y + 1.0)], PAD)
    met1_to_met2(cell, ibias_x, sink.y + 1.0)

    sink_ring = (sink.x - 1.11, sink_gate_y - 0.93, sink.right + 1.11, -3.8)
    vss_x = sink.centre(1)
    rect(cell, "met1", vss_x - 0.145, sink_ring[1] + 0.1, vss_x + 0.145, sink.y + 1.0)
    tap_ring(cell, "p", *sink_ring)

    bottom = sink_ring[1] - 0.3
    wire(cell, "met2", [(ibias_x, sink.y + 1.0), (ibias_x, bottom)], PAD)
    wire(cell, "met2", [(iout_x, gate_y), (iout_x, bottom)], PAD)

    # PORTS
    label(cell, "met1", "VDD", ring[0] + 0.145, ring[3] - 0.145)
    label(cell, "met1", "VSS", sink_ring[0] + 0.145, sink_ring[1] + 0.145)
    label(cell, "met2", "NODEA", ring[2] + 0.4, TRACKS["NODEA"])
    label(cell, "met2", "IOUT", iout_x, ring[3] + 0.3)
    label(cell, "met2", "GATE", iout_x, bottom)
    label(cell, "met2", "IBIAS", ibias_x, bottom)
    return cell
