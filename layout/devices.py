import math

import klayout.db as db

GRID = 0.005

LAYERS = {
    "nwell": (64, 20),
    "dnwell": (64, 18),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "poly_res": (66, 13),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "lvtn": (125, 44),
    "capm": (89, 44),
    "li_label": (67, 5),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
    "met4_label": (71, 5),
    "met1_pin": (68, 16),
    "met2_pin": (69, 16),
    "met3_pin": (70, 16),
    "met4_pin": (71, 16),
}

# RULES (um, from the kit's KLayout and Magic decks)
POLY_END = 0.13          # poly.8
SD = 0.29                # source or drain beside a gate, poly.7 and licon.11 + licon.5c
CUT = 0.17               # licon.3, ct.1
LICON_SPACE = 0.17       # licon.2
MCON_SPACE = 0.19        # ct.2
VIA = 0.15               # via.1a
DIFF_CUT = 0.06          # licon.5c
LI_END = 0.08            # li.5
MET1_END = 0.06          # met1.5
IMPLANT = 0.125          # nsd/psd enclosure of diffusion
WELL = 0.18              # diff/tap.8 and .10
POLY_GAP = 0.21          # poly.2
PAD = 0.32               # metal landing for a mcon or via, met1.6 and via.5a
TAP = 0.29


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def floor_grid(value):
    return round(math.floor(value / GRID + 1e-6) * GRID, 3)


def rect(cell, layer, x1, y1, x2, y2):
    index = cell.layout().layer(*LAYERS[layer])
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(index).insert(box)


def label(cell, layer, text, x, y):
    index = cell.layout().layer(*LAYERS[layer + "_label"])
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))
    rect(cell, layer + "_pin", x - 0.07, y - 0.07, x + 0.07, y + 0.07)


def spread(start, stop, size, space, margin=0.0):
    """Lower edges of as many cuts as fit in [start, stop], centred on the grid."""
    span = stop - start - 2 * margin
    count = int(math.floor((span + space) / (size + space) + 1e-6))
    if count < 1:
        raise ValueError(f"no room for a cut between {start} and {stop}")
    used = count * size + (count - 1) * space
    first = start + margin + floor_grid((span - used) / 2)
    return [round(first + k * (size + space), 3) for k in range(count)]


def cut_column(cell, layer, x, y1, y2, space, margin=0.0):
    lows = spread(y1, y2, CUT, space, margin)
    for low in lows:
        rect(cell, layer, x - CUT / 2, low, x + CUT / 2, low + CUT)
    return lows[0], lows[-1] + CUT


def cut_row(cell, layer, y, x1, x2, space, margin=0.0):
    lows = spread(x1, x2, CUT, space, margin)
    for low in lows:
        rect(cell, layer, low, y - CUT / 2, low + CUT, y + CUT / 2)
    return lows[0], lows[-1] + CUT


# CONTACTS AND VIAS
def poly_contact(cell, x, y):
    rect(cell, "poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    rect(cell, "licon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(cell, "npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    rect(cell, "li", x - 0.165, y - CUT / 2, x + 0.165, y + CUT / 2)


def li_to_met1(cell, x, y):
    rect(cell, "li", x - CUT / 2, y - 0.165, x + CUT / 2, y + 0.165)
    rect(cell, "mcon", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)
    rect(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def met1_to_met2(cell, x, y):
    rect(cell, "met1", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    rect(cell, "via", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect(cell, "met2", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def li_to_met2(cell, x, y):
    li_to_met1(cell, x, y)
    met1_to_met2(cell, x, y)


def met2_to_met3(cell, x, y):
    rect(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def met3_to_met4(cell, x, y):
    rect(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    rect(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    rect(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def wire(cell, layer, points, width):
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        if x1 != x2 and y1 != y2:
            raise ValueError(f"wire segment {x1},{y1} to {x2},{y2} is not Manhattan")
        rect(cell, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


class Wiring:
    """met2 tracks and met3 columns by net, checked for shorts to other nets as they are drawn."""

    def __init__(self, cell):
        self.cell = cell
        self.shapes = {"met2": [], "met3": []}

    SPACE = {"met2": 0.14, "met3": 0.3}

    def add(self, layer, net, box):
        x1, y1, x2, y2 = box
        space = self.SPACE[layer]
        for other, (a1, b1, a2, b2) in self.shapes[layer]:
            if other != net and x1 < a2 + space and a1 < x2 + space and y1 < b2 + space and b1 < y2 + space:
                raise ValueError(f"{layer} of {net} at {box} runs into {other}")
        self.shapes[layer].append((net, box))
        rect(self.cell, layer, *box)

    def track(self, net, y, x1, x2):
        self.add("met2", net, (min(x1, x2) - 0.16, y - 0.16, max(x1, x2) + 0.16, y + 0.16))

    def column(self, net, x, y1, y2):
        self.add("met3", net, (x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2))

    def via(self, net, x, y):
        """met2 to met3 at a track's end."""
        self.add("met2", net, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        self.add("met3", net, (x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        rect(self.cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def pad(self, net, x, y):
        """met1 to met2 onto a device's met1."""
        met1_to_met2(self.cell, x, y)
        self.add("met2", net, (x - 0.16, y - 0.16, x + 0.16, y + 0.16))

    def run(self, net, points):
        """Alternate met2 tracks and met3 columns through the points, from a met2 end."""
        for index, ((x1, y1), (x2, y2)) in enumerate(zip(points, points[1:])):
            if y1 == y2:
                self.track(net, y1, x1, x2)
            else:
                self.column(net, x1, y1, y2)
            if index > 0:
                self.via(net, x1, y1)


# TRANSISTORS
class Row:
    """Gates of the given lengths, left to right, on one diffusion strip. Every source and drain
    is contacted up to a met1 strip."""

    def __init__(self, cell, kind, x, y, width, lengths, lvt=False):
        if kind not in ("n", "p"):
            raise ValueError(f"transistor kind {kind!r}")
        self.cell = cell
        self.kind = kind
        self.x = x
        self.y = y
        self.width = width
        self.lengths = list(lengths)
        self.gates = []
        self.sd = []
        edge = x
        for length in self.lengths:
            self.sd.append((edge, edge + SD))
            self.gates.append((edge + SD, edge + SD + length))
            edge += SD + length
        self.sd.append((edge, edge + SD))
        self.right = edge + SD
        self.top = y + width

        rect(cell, "diff", x, y, self.right, self.top)
        implant = "psdm" if kind == "p" else "nsdm"
        rect(cell, implant, x - IMPLANT, y - IMPLANT, self.right + IMPLANT, self.top + IMPLANT)
        if lvt:
            rect(cell, "lvtn", x - WELL, y - WELL, self.right + WELL, self.top + WELL)
        for x1, x2 in self.gates:
            rect(cell, "poly", x1, y - POLY_END, x2, self.top + POLY_END)

        for index in range(len(self.sd)):
            self._contact(index)

    def centre(self, index):
        x1, x2 = self.sd[index]
        return round((x1 + x2) / 2, 3)

    def gate_centre(self, index):
        x1, x2 = self.gates[index]
        return round((x1 + x2) / 2, 3)

    def _contact(self, index):
        x = self.centre(index)
        low, high = cut_column(self.cell, "licon", x, self.y, self.top, LICON_SPACE, DIFF_CUT)
        rect(self.cell, "li", x - CUT / 2, low - LI_END, x + CUT / 2, high + LI_END)
        low, high = cut_column(self.cell, "mcon", x, low, high, MCON_SPACE)
        rect(self.cell, "met1", x - SD / 2, low - MET1_END, x + SD / 2, high + MET1_END)

    def strap(self, gates, side, contacts):
        """Join the gates by a poly bar with contacts at the x given; returns the y of its li.
        The bar clears the gates left out, which stop POLY_END past the diffusion."""
        height = 0.33
        if side == "below":
            inner = self.y - POLY_END - POLY_GAP
            outer = inner - height
        elif side == "above":
            inner = self.top + POLY_END + POLY_GAP
            outer = inner + height
        else:
            raise ValueError(f"strap side {side!r}")
        left = min(self.gates[g][0] for g in gates)
        right = max(self.gates[g][1] for g in gates)
        rect(self.cell, "poly", left, inner, right, outer)
        for g in gates:
            x1, x2 = self.gates[g]
            edge = self.y - POLY_END if side == "below" else self.top + POLY_END
            rect(self.cell, "poly", x1, edge, x2, inner)
        middle = round((inner + outer) / 2, 3)
        for x in contacts:
            poly_contact(self.cell, x, middle)
        rect(self.cell, "npc", min(contacts) - 0.185, middle - 0.185, max(contacts) + 0.185, middle + 0.185)
        rect(self.cell, "li", min(contacts) - 0.165, middle - CUT / 2, max(contacts) + 0.165, middle + CUT / 2)
        return middle

    def gate_contact(self, index, side):
        """Own contact for one gate, such as a dummy's, level with a strap on that side."""
        x = self.gate_centre(index)
        x1, x2 = self.gates[index]
        if side == "below":
            y = self.y - POLY_END - POLY_GAP - 0.165
            rect(self.cell, "poly", x1, y, x2, self.y - POLY_END)
        else:
            y = self.top + POLY_END + POLY_GAP + 0.165
            rect(self.cell, "poly", x1, self.top + POLY_END, x2, y)
        poly_contact(self.cell, x, y)
        return x, round(y, 3)


# TAPS
def tap_ring(cell, kind, x1, y1, x2, y2, well=True):
    """Tap ring inside the box, contacted all round to a met1 ring. An n ring also fills the
    box with n-well unless well is False."""
    implant = "nsdm" if kind == "n" else "psdm"
    sides = [
        (x1, y1, x2, y1 + TAP),
        (x1, y2 - TAP, x2, y2),
        (x1, y1, x1 + TAP, y2),
        (x2 - TAP, y1, x2, y2),
    ]
    for a, b, c, d in sides:
        rect(cell, "tap", a, b, c, d)
        rect(cell, implant, a - IMPLANT, b - IMPLANT, c + IMPLANT, d + IMPLANT)
        rect(cell, "li", a + 0.06, b + 0.06, c - 0.06, d - 0.06)
        rect(cell, "met1", a, b, c, d)
    margin = 0.15
    for y in (y1 + TAP / 2, y2 - TAP / 2):
        low, high = cut_row(cell, "licon", y, x1 + TAP, x2 - TAP, LICON_SPACE, margin)
        cut_row(cell, "mcon", y, low, high, MCON_SPACE)
    for x in (x1 + TAP / 2, x2 - TAP / 2):
        low, high = cut_column(cell, "licon", x, y1 + TAP, y2 - TAP, LICON_SPACE, margin)
        cut_column(cell, "mcon", x, low, high, MCON_SPACE)
    if kind == "n" and well:
        rect(cell, "nwell", x1 - WELL, y1 - WELL, x2 + WELL, y2 + WELL)


# PASSIVES
RES_HEAD = 2.08          # poly past the body: a 2.0 um slot contact and its 0.08 end
RES_CUT = 0.19           # licon.1b


def res_high_po(cell, x, y, width, length):
    """Straight res_high_po along x, body from x to x + length on the centre line y; returns
    the centres of its two met1 pads.

    Magic drops the device unless a p-tap ties the substrate nearby, so place it in a p ring.
    """
    half = width / 2
    left, right = x - RES_HEAD, x + length + RES_HEAD
    rect(cell, "poly", left, y - half, right, y + half)
    rect(cell, "poly_res", x, y - half, x + length, y + half)
    rect(cell, "npc", left - 0.095, y - half - 0.095, right + 0.095, y + half + 0.095)
    implant = max(width + 0.4, 1.27) / 2
    rect(cell, "rpm", left - 0.2, y - implant, right + 0.2, y + implant)
    rect(cell, "psdm", left - 0.2, y - implant, right + 0.2, y + implant)
    pads = []
    for start in (left + 0.08, x + length):
        rect(cell, "licon", start, y - RES_CUT / 2, start + 2.0, y + RES_CUT / 2)
        rect(cell, "li", start - 0.08, y - 0.175, start + 2.08, y + 0.175)
        low, high = cut_row(cell, "mcon", y, start, start + 2.0, MCON_SPACE)
        rect(cell, "met1", low - MET1_END, y - PAD / 2, high + MET1_END, y + PAD / 2)
        pads.append((round(start + 1.0, 3), y))
    return pads


def mim(cell, x, y, width, length):
    """cap_mim_m3_1 from its capm corner; met4 is the top plate. Reach the met3 bottom plate
    outside the capm, and keep other met3 0.5 um clear of it (capm.11)."""
    rect(cell, "capm", x, y, x + width, y + length)
    rect(cell, "met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    rect(cell, "met4", x, y, x + width, y + length)
    size, space = 0.2, 0.2
    columns = spread(x, x + width, size, space, 0.14)
    rows = spread(y, y + length, size, space, 0.14)
    for cx in columns:
        for cy in rows:
            rect(cell, "via3", cx, cy, cx + size, cy + size)
    return x, y, x + width, y + length


# DEEP N-WELL
def dnwell_island(cell, x1, y1, x2, y2):
    """Deep n-well on the box with its n-well ring, an n-tap ring, and a p-tap ring for the
    isolated p-well; returns the free box inside. Both met1 rings are left unconnected."""
    rect(cell, "dnwell", x1, y1, x2, y2)
    outer = (x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    inner = (x1 + 1.03, y1 + 1.03, x2 - 1.03, y2 - 1.03)
    for a, b, c, d in (
        (outer[0], outer[1], outer[2], inner[1]),
        (outer[0], inner[3], outer[2], outer[3]),
        (outer[0], outer[1], inner[0], outer[3]),
        (inner[2], outer[1], outer[2], outer[3]),
    ):
        rect(cell, "nwell", a, b, c, d)
    tap_ring(cell, "n", outer[0] + 0.47, outer[1] + 0.47, outer[2] - 0.47, outer[3] - 0.47, well=False)
    gap = 0.13 + 0.2
    ptap = (inner[0] + gap, inner[1] + gap, inner[2] - gap, inner[3] - gap)
    tap_ring(cell, "p", *ptap)
    margin = TAP + 0.4
    return tuple(round(v, 3) for v in (ptap[0] + margin, ptap[1] + margin, ptap[2] - margin, ptap[3] - margin))
