import argparse
import math
import os
import re
import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
PIN_PURPOSE = 16
LABEL_PURPOSE = 5

# CUTS: size, spacing, enclosure below, enclosure above
CUTS = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
CUT_LAYERS = {"mcon": ("li", "met1"), "via1": ("met1", "met2"),
              "via2": ("met2", "met3"), "via3": ("met3", "met4"), "via4": ("met4", "met5")}
METAL_WIDTH = {"li": 0.17, "met1": 0.26, "met2": 0.26, "met3": 0.4, "met4": 0.4, "met5": 1.6}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
STACK_CUTS = ["mcon", "via1", "via2", "via3", "via4"]


def snap(value):
    return int(round(value * 200.0)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name, purpose=None):
        number, datatype = LAYERS[name]
        if purpose is not None:
            datatype = purpose
        key = (number, datatype)
        if key not in self.index:
            self.index[key] = self.layout.layer(number, datatype)
        return self.index[key]

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer(name)).insert(db.Box(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, name, text, x, y, pin=True):
        position = db.Trans(snap(x), snap(y))
        self.top.shapes(self.layer(name, LABEL_PURPOSE)).insert(db.Text(text, position))
        if pin:
            self.top.shapes(self.layer(name, PIN_PURPOSE)).insert(
                db.Box(snap(x) - 100, snap(y) - 100, snap(x) + 100, snap(y) + 100))

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a region with as many cuts as fit, centred."""
        size, space, _, _ = CUTS[cut]
        pitch = size + space
        columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for i in range(columns):
            for j in range(rows):
                x = x0 + i * pitch
                y = y0 + j * pitch
                self.box(cut, x, y, x + size, y + size)

    def via(self, cut, x1, y1, x2, y2):
        """Cuts with their landing metals, the region given as the cut area."""
        _, _, below, above = CUTS[cut]
        lower, upper = CUT_LAYERS[cut]
        self.cuts(cut, x1, y1, x2, y2)
        self.box(lower, x1 - below, y1 - below, x2 + below, y2 + below)
        self.box(upper, x1 - above, y1 - above, x2 + above, y2 + above)

    def stack(self, bottom, top, x, y):
        """Via stack centred on a point, from one metal to another."""
        first, last = STACK.index(bottom), STACK.index(top)
        for level in range(first, last):
            cut = STACK_CUTS[level]
            half = CUTS[cut][0] / 2
            self.via(cut, x - half, y - half, x + half, y + half)
            if level + 1 < last and STACK[level + 1] in ("met3", "met4"):
                # landings in the middle of a stack are grown to the minimum metal area
                self.box(STACK[level + 1], x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def wire(self, name, x1, y1, x2, y2, width=None):
        """Straight wire between two points on one axis, square ends."""
        half = (width or METAL_WIDTH[name]) / 2
        if abs(y1 - y2) < 1e-9:
            self.box(name, min(x1, x2) - half, y1 - half, max(x1, x2) + half, y1 + half)
        else:
            self.box(name, x1 - half, min(y1, y2) - half, x1 + half, max(y1, y2) + half)

    def save(self, path):
        self.layout.write(path)


# DEVICES
SD = 0.33            # source and drain column between gates
SD_MIXED = 0.42      # column between an lvt gate and a regular one (Magic lvtn.3b, 0.415)
DEEP_RING = 1.8      # n-well ring over the deep n-well edge
TAP = 0.41           # body tap column
TAP_GAP = 0.27       # tap to diffusion
HEAD = 0.9           # gate contact row above the diffusion, to the terminal line


class Frame:
    """Local drawing origin, mirrored about it in x when flip is set."""

    def __init__(self, drawing, x0, y0, flip=False):
        self.drawing, self.x0, self.y0, self.flip = drawing, x0, y0, flip

    def x(self, x):
        return self.x0 - x if self.flip else self.x0 + x

    def y(self, y):
        return self.y0 + y

    def box(self, name, x1, y1, x2, y2):
        self.drawing.box(name, self.x(x1), self.y(y1), self.x(x2), self.y(y2))

    def cuts(self, cut, x1, y1, x2, y2):
        ya, yb = sorted((self.y(y1), self.y(y2)))
        xa, xb = sorted((self.x(x1), self.x(x2)))
        self.drawing.cuts(cut, xa, ya, xb, yb)


def draw_mos(frame, kind, w, l, sd_nets, gate_nets, body, taps=("left",), deep=None, strip=True):
    """Row of fingers on one diffusion, each gate contacted on its own. kind and l may be lists,
    one per gate. Returns the terminals as (x, net), the local y of the terminal line and the
    lowest local y drawn."""
    assert len(sd_nets) == len(gate_nets) + 1
    lengths = l if isinstance(l, (list, tuple)) else [l] * len(gate_nets)
    kinds = kind if isinstance(kind, (list, tuple)) else [kind] * len(gate_nets)
    pmos = kinds[0].startswith("p")
    assert all(k.startswith("p") == pmos for k in kinds)
    lvt = [k.endswith("lvt") for k in kinds]
    top = w + HEAD
    strips = []
    x = TAP + TAP_GAP if "left" in taps else 0.0
    start = x
    plus, minus = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")

    # SOURCE AND DRAIN COLUMNS
    columns = []
    for index, net in enumerate(sd_nets):
        mixed = 0 < index < len(gate_nets) and lvt[index - 1] != lvt[index]
        width = SD_MIXED if mixed else SD
        columns.append((x, width, net))
        x += width
        if index < len(gate_nets):
            x += lengths[index]
    end = x
    frame.box("diff", start, 0, end, w)
    frame.box(plus, start - 0.135, -0.135, end + 0.135, w + 0.125)
    for left, width, net in columns:
        centre = left + width / 2
        frame.cuts("licon", centre - 0.085, 0.12, centre + 0.085, w - 0.12)
        frame.box("li", centre - 0.085, 0.04, centre + 0.085, w - 0.04)
        frame.cuts("mcon", centre - 0.085, 0.12, centre + 0.085, w - 0.12)
        strips.append((centre, 0.04, net))

    # GATES
    for index, net in enumerate(gate_nets):
        l = lengths[index]
        left = columns[index][0] + columns[index][1]
        centre = left + l / 2
        frame.box("poly", left, -0.13, left + l, w + 0.57)
        frame.box("licon", centre - 0.085, w + 0.32, centre + 0.085, w + 0.49)
        frame.box("li", centre - 0.085, w + 0.23, centre + 0.085, w + 0.58)
        frame.box("mcon", centre - 0.085, w + 0.32, centre + 0.085, w + 0.49)
        strips.append((centre, w + 0.26, net))
    frame.box("npc", start, w + 0.22, end, w + 0.59)
    if all(lvt):
        frame.box("lvtn", start - 0.18, -0.18, end + 0.18, w + 0.18)
    else:
        for index, length in enumerate(lengths):
            if lvt[index]:
                left = columns[index][0] + columns[index][1]
                frame.box("lvtn", left - 0.18, -0.18, left + length + 0.18, w + 0.18)

    # BODY TAPS
    y0 = -TAP_GAP - TAP if strip else 0.0
    left_edge, right_edge = start, end
    for side in taps:
        t0 = start - TAP_GAP - TAP if side == "left" else end + TAP_GAP
        centre = t0 + TAP / 2
        frame.box("tap", t0, y0, t0 + TAP, w)
        frame.box(minus, t0 - 0.125, y0 - 0.125, t0 + TAP + 0.125, w + 0.125)
        frame.cuts("licon", centre - 0.085, 0.12, centre + 0.085, w - 0.12)
        frame.box("li", centre - 0.085, y0 + 0.04, centre + 0.085, w - 0.04)
        frame.cuts("mcon", centre - 0.085, 0.12, centre + 0.085, w - 0.12)
        strips.append((centre, y0 + 0.04, body))
        left_edge, right_edge = min(left_edge, t0), max(right_edge, t0 + TAP)

    # tap strip along the bottom keeps every diffusion near a tap
    if strip:
        frame.box("tap", left_edge, y0, right_edge, y0 + TAP)
        frame.box(minus, left_edge - 0.125, y0 - 0.125, right_edge + 0.125, -0.135)
        frame.cuts("licon", left_edge + 0.12, y0 + 0.12, right_edge - 0.12, y0 + TAP - 0.12)
        frame.box("li", left_edge + 0.04, y0 + 0.04, right_edge - 0.04, y0 + TAP - 0.04)
    if pmos:
        frame.box("nwell", left_edge - 0.2, min(y0 - 0.2, w - 0.64), right_edge + 0.2, w + 0.2)
    if deep:
        # isolated p-well: deep n-well under an n-well ring, the ring tapped on its left side
        ring, margin = DEEP_RING, 0.6
        x1, y1 = left_edge - margin - ring, y0 - margin - ring
        x2, y2 = right_edge + margin + ring, w + HEAD + 0.5 + ring
        frame.box("dnwell", x1 + 0.4, y1 + 0.4, x2 - 0.4, y2 - 0.4)
        for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + ring), (x1, y2 - ring, x2, y2),
                                   (x1, y1, x1 + ring, y2), (x2 - ring, y1, x2, y2)):
            frame.box("nwell", bx1, by1, bx2, by2)
        t0 = x1 + ring / 2 - TAP / 2
        centre = x1 + ring / 2
        frame.box("tap", t0, y1 + 0.6, t0 + TAP, y2 - 0.6)
        frame.box("nsdm", t0 - 0.125, y1 + 0.475, t0 + TAP + 0.125, y2 - 0.475)
        frame.cuts("licon", centre - 0.085, y1 + 0.72, centre + 0.085, y2 - 0.72)
        frame.box("li", centre - 0.085, y1 + 0.64, centre + 0.085, y2 - 0.64)
        frame.cuts("mcon", centre - 0.085, y1 + 0.72, centre + 0.085, y2 - 0.72)
        strips.append((centre, y1 + 0.64, deep))
        top = y2
        bottom = y1
    else:
        bottom = min(y0 - 0.2, w - 0.64)
    for centre, low, net in strips:
        frame.box("met1", centre - 0.13, low, centre + 0.13, top)
    terminals = sorted((frame.x(centre), net) for centre, _, net in strips)
    return terminals, top, bottom


# ROUTING
TRACK_PITCH = 0.6


def route_channel(drawing, terminals, base, order=(), extend=None, shield=None):
    """Tracks on met2 above a terminal line at y = base, met1 drops with via1. Nets grouped in
    order share one track, so mirrored nets sit at the same height. extend maps a net to the
    x positions of its risers. shield is a supply net and the x span of its track, which goes on
    top. Returns {net: track y}."""
    extend = extend or {}
    present = []
    for _, net in terminals:
        if net not in present:
            present.append(net)
    groups = []
    for item in order:
        group = [net for net in (item if isinstance(item, tuple) else (item,)) if net in present]
        if group:
            groups.append(group)
    placed = {net for group in groups for net in group}
    groups += [[net] for net in present if net not in placed and net != (shield and shield[0])]
    if shield:
        # a full-width supply track on top keeps the next row's gates off this channel's signals
        groups.append([shield[0]])
        extend = dict(extend)
        extend[shield[0]] = list(extend.get(shield[0], ())) + list(shield[1])
    tracks = {}
    for index, group in enumerate(groups):
        y = base + 0.5 + index * TRACK_PITCH
        spans = []
        for net in group:
            tracks[net] = y
            xs = [x for x, n in terminals if n == net] + list(extend.get(net, ()))
            spans.append((min(xs), max(xs), net))
            drawing.wire("met2", min(xs), y, max(xs), y)
            for x, n in terminals:
                if n == net:
                    drawing.box("met1", x - 0.13, base - 0.01, x + 0.13, y + 0.16)
                    drawing.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
                    drawing.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        spans.sort()
        for (_, end, first), (begin, _, second) in zip(spans, spans[1:]):
            if begin - end < 1.0:
                raise SystemExit("%s and %s cannot share a track" % (first, second))
    return tracks


def channel_height(count):
    return 0.5 + count * TRACK_PITCH + 0.3


# SCHEMATIC SIZES
def read_sizes(paths):
    """Instance sizes of every subcircuit: {subckt: {instance: (nets, model, params)}}."""
    found, current = {}, None
    for path in paths:
        lines = []
        for raw in open(path):
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = found.setdefault(words[1], {})
            elif head.startswith(".ends"):
                current = None
            elif current is not None and head[0] in "xc":
                params = dict(word.split("=", 1) for word in words if "=" in word)
                plain = [word for word in words[1:] if "=" not in word]
                current[words[0]] = (plain[:-1], plain[-1], {k: float(v) for k, v in params.items()
                                                              if re.fullmatch(r"[-+0-9.eE]+", v)})
    return found


# CAPACITOR ARRAY
PITCH_X = 17.7     # column gap holds a tab and a met4 riser on each side
TAP_GAP_EXTRA = 4.0      # widens the gaps beside the feedback block, which carry the tap risers
CENTRE_GAP_EXTRA = 1.5   # keeps the two sides' tabs in the centre gap apart
PITCH_Y = 16.5
COLUMNS = 8
FEEDBACK = {1: (3, 5), 2: (4, 4), 3: (4, 3), 4: (3, 2)}     # INP side; the INN side is its mirror
FEEDBACK_NETS = {"P": ("GP", "MP1", "RP", "MP2", "OUTN"), "N": ("GN", "MN1", "RN", "MN2", "OUTP")}
CIN_NETS = {"P": ("GP", "INP"), "N": ("GN", "INN")}
SIDE_SHIFT = {"P": 0.0, "N": -6.0}   # keeps the two sides' tabs apart where they share the centre gap


def cin_side(column, row):
    """Column halves alternate, and each column pair is crossed between its halves."""
    lower = row < COLUMNS // 2
    return "P" if (column % 2 == 0) == lower else "N"


def mirror(column):
    return COLUMNS - 1 - column


class Array:
    def __init__(self, drawing, unit, cin_units, bottom):
        self.d, self.unit, self.bottom = drawing, unit, bottom
        self.left_edge = self.x(-1) - unit / 2 - 0.14
        self.right_edge = self.x(COLUMNS) + unit / 2 + 0.14
        self.top = bottom + (COLUMNS + 2) * PITCH_Y
        self.inp_x, self.inn_x = self.left_edge - 1.7, self.right_edge + 1.7
        self.riser_x = {}
        # The taps drop beside the feedback block in chain order from the output inwards, so that
        # every riser runs next to its own neighbours in the chain. A tap load from a fixed net or
        # from the other side's chain unbalances the element voltages and shows as input drift.
        inner = self.x(3) - unit / 2
        for index, (positive, negative) in enumerate(zip(("OUTN", "MP2", "RP", "MP1"), ("OUTP", "MN2", "RN", "MN1"))):
            self.riser_x[positive] = inner - 1.0 - index * 1.4
            self.riser_x[negative] = -self.riser_x[positive]
        self.outer_riser_x = self.right_edge + 3.0
        # the gate nets drop through the centre gap and an outer gap, so that no gate wire runs
        # beside an output
        self.link_x = {"GP": self.x(0) + unit / 2 + 1.2, "GN": self.x(COLUMNS - 1) - unit / 2 - 1.2}
        self.drop_x = {"GP": -0.8, "GN": 0.8}
        self.feedback = {}
        for number, (column, row) in FEEDBACK.items():
            self.feedback[(column, row)] = ("P", number)
            self.feedback[(mirror(column), row)] = ("N", number)
        spare = (COLUMNS * COLUMNS - len(self.feedback)) // 2 - cin_units
        # spare units become dummies in point-symmetric pairs, taken from the inner ends of the strips
        pairs = [((0, 3), (7, 4)), ((2, 3), (5, 4)), ((6, 3), (1, 4)), ((0, 2), (7, 5)), ((2, 2), (5, 5)),
                 ((6, 2), (1, 5))]
        if spare < 0 or spare > 2 * len(pairs) + 1:
            raise SystemExit("Cin of %d units does not fit the array" % cin_units)
        chosen = [unit for pair in pairs[:spare // 2] for unit in pair]
        if spare % 2:
            # an odd count has no point-symmetric choice, so the unit nearest the centre goes
            chosen.append((5, 4))
            print("frontend: Cin of %d units leaves an odd spare unit a side, so the Cin centroids "
                  "are apart; an even count keeps them together" % cin_units, file=sys.stderr)
        self.spare = set()
        for column, row in chosen:
            self.spare.update({(column, row), (mirror(column), row)})

    def x(self, column):
        position = (column - (COLUMNS - 1) / 2) * PITCH_X
        sign = -1 if column < COLUMNS // 2 else 1
        if column < COLUMNS // 2 - 1 or column > COLUMNS // 2:
            position += sign * TAP_GAP_EXTRA
        return position + sign * CENTRE_GAP_EXTRA

    def y(self, row):
        return self.bottom + (row + 1.5) * PITCH_Y

    def capm(self, column, row):
        half = self.unit / 2
        return self.x(column) - half, self.y(row) - half, self.x(column) + half, self.y(row) + half

    def plate(self, column, row):
        """capm with its via3 field and an inset met4 plate."""
        x1, y1, x2, y2 = self.capm(column, row)
        self.d.box("capm", x1, y1, x2, y2)
        self.d.cuts("via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3)
        self.d.box("met4", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)

    def short(self, column, row, side):
        """Tie a unit's met4 to its own met3 through a tab, so that it is a shorted dummy."""
        x1, y1, x2, y2 = self.capm(column, row)
        if side in ("left", "right"):
            px = x1 - 1.2 if side == "left" else x2 + 1.2
            py = self.y(row)
            self.d.box("met3", min(px - 0.3, x1), py - 0.3, max(px + 0.3, x2), py + 0.3)
            self.d.box("met4", min(px - 0.2, x1 + 0.5), py - 0.2, max(px + 0.2, x2 - 0.5), py + 0.2)
        else:
            # ring units sit on a strip that runs on to its bus, so the tab lies on the strip itself
            px = self.x(column)
            py = y1 - 0.65 if side == "bottom" else y2 + 0.65
            self.d.box("met4", px - 0.2, min(py - 0.2, y1 + 0.5), px + 0.2, max(py + 0.2, y2 - 0.5))
        self.d.via("via3", px - 0.1, py - 0.1, px + 0.1, py + 0.1)

    def strip_rows(self, column, lower):
        rows = range(0, COLUMNS // 2) if lower else range(COLUMNS // 2, COLUMNS)
        return [row for row in rows if (column, row) not in self.feedback]

    def draw(self):
        d = self.d
        unit = self.unit
        bus = {"INP": self.bottom - 1.0, "INN": self.bottom - 2.2}
        top_bus = {"INP": self.top + 1.0, "INN": self.top + 2.2}

        # INPUT CAPACITOR STRIPS
        straps = {}
        for column in range(COLUMNS):
            for lower in (True, False):
                rows = self.strip_rows(column, lower)
                side = cin_side(column, rows[0])
                gate, port = CIN_NETS[side]
                ring = -1 if lower else COLUMNS
                x1 = self.x(column) - unit / 2
                y_first, y_last = self.capm(column, min(rows))[1], self.capm(column, max(rows))[3]
                if lower:
                    bottom, top = bus[port], y_last + 0.14
                else:
                    bottom, top = y_first - 0.14, top_bus[port]
                d.box("met3", x1 - 0.14, bottom - 0.3, x1 + unit + 0.14, top + (0 if lower else 0.3))
                bus_y = bus[port] if lower else top_bus[port]
                d.via("via2", self.x(column) - 0.1, bus_y - 0.1, self.x(column) + 0.1, bus_y + 0.1)
                active = [row for row in rows if (column, row) not in self.spare]
                for row in rows + [ring]:
                    x1c, y1c, x2c, y2c = self.capm(column, row)
                    d.box("capm", x1c, y1c, x2c, y2c)
                    d.cuts("via3", x1c + 0.3, y1c + 0.3, x2c - 0.3, y2c - 0.3)
                    if row not in active:
                        d.box("met4", x1c + 0.1, y1c + 0.1, x2c - 0.1, y2c - 0.1)
                        if row == ring:
                            self.short(column, row, "bottom" if lower else "top")
                        else:
                            self.short(column, row, "left" if column < COLUMNS // 2 else "right")
                d.box("met4", x1 + 0.1, self.capm(column, min(active))[1] + 0.1,
                      x1 + unit - 0.1, self.capm(column, max(active))[3] - 0.1)
                # straps on the outer rows, well away from the feedback wires
                strap_row = 0 if lower else COLUMNS - 1
                strap_y = self.y(strap_row) + (-3.0 if gate == "GP" else 3.0) * (1 if lower else -1)
                straps.setdefault((gate, lower), []).append(self.x(column))
                d.via("via4", self.x(column) - 0.4, strap_y - 0.4, self.x(column) + 0.4, strap_y + 0.4)
                straps[(gate, lower, "y")] = strap_y

        # GATE STRAPS AND LINKS
        self.gate_top = {}
        for gate in ("GP", "GN"):
            lower_y, upper_y = straps[(gate, True, "y")], straps[(gate, False, "y")]
            x_drop, x_link = self.drop_x[gate], self.link_x[gate]
            self.gate_top[gate] = lower_y
            lower_xs = straps[(gate, True)] + [x_drop, x_link]
            upper_xs = straps[(gate, False)] + [x_link]
            for y, xs in ((lower_y, lower_xs), (upper_y, upper_xs)):
                d.wire("met5", min(xs), y, max(xs), y)
            for x, y in ((x_drop, lower_y), (x_link, lower_y), (x_link, upper_y)):
                d.via("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
            d.wire("met4", x_link, lower_y, x_link, upper_y)
        for port, x_side, far in (("INP", self.inp_x, self.x(COLUMNS - 1)), ("INN", self.inn_x, self.x(0))):
            # the side link is met3, so that the tracks of the rows under the array can cross it
            for y in (bus[port], top_bus[port]):
                d.wire("met2", x_side, y, far, y, 0.5)
                d.via("via2", x_side - 0.1, y - 0.1, x_side + 0.1, y + 0.1)
            d.wire("met3", x_side, bus[port], x_side, top_bus[port], 0.5)
            d.label("met2", port, (x_side + far) / 2, bus[port])

        # SIDE DUMMY COLUMNS
        # Each side column is shorted and joined to its side's input link, because a floating
        # plate leaves the simulator a node with no path to ground.
        for column, link in ((-1, self.inp_x), (COLUMNS, self.inn_x)):
            x1 = self.x(column) - unit / 2
            d.box("met3", min(x1 - 0.14, link - 0.25), bus["INN"] - 0.3, max(x1 + unit + 0.14, link + 0.25),
                  top_bus["INN"] + 0.3)
            for row in range(-1, COLUMNS + 1):
                self.plate(column, row)
            bottom_plate, top_plate = self.capm(column, -1)[1], self.capm(column, COLUMNS)[3]
            d.box("met4", x1 + 0.1, bottom_plate + 0.1, x1 + unit - 0.1, top_plate - 0.1)
            self.short(column, 3, "right" if column < 0 else "left")

        # FEEDBACK UNITS
        self.tabs = {}
        for (column, row), (side, number) in self.feedback.items():
            self.plate(column, row)
            nets = FEEDBACK_NETS[side]
            x1, y1, x2, y2 = self.capm(column, row)
            if number == 4:
                # the output end drops into the row gap, so both outputs leave at one height
                tab_x = x1 + 0.6 if side == "P" else x2 - 0.6
                tab_y = y1 - 0.65
                d.box("met3", tab_x - 0.3, tab_y - 0.3, tab_x + 0.3, y1)
            else:
                tab_x = x1 - 1.2 if side == "P" else x2 + 1.2
                tab_y = self.y(row) + 0.5 + SIDE_SHIFT[side]
                d.box("met3", min(tab_x - 0.3, x1 - 0.14), tab_y - 0.3, max(tab_x + 0.3, x2 + 0.14), tab_y + 0.3)
            d.box("met3", x1 - 0.14, y1 - 0.14, x2 + 0.14, y2 + 0.14)
            d.via("via3", tab_x - 0.1, tab_y - 0.1, tab_x + 0.1, tab_y + 0.1)
            d.box("met4", tab_x - 0.2, tab_y - 0.2, tab_x + 0.2, tab_y + 0.2)
            if number == 1:
                # the first unit's top plate joins the Cin strip above it, which carries the same gate net
                d.box("met4", x1 + 0.1, y2 - 0.5, x2 - 0.1, self.capm(column, row + 1)[1] + 0.5)
            self.tabs[nets[number]] = (tab_x, tab_y)
        self.route_taps()

    def route_taps(self):
        """Join the units of each chain and bring every tap out to its riser beside the block, INP
        side to the left and INN side to the right."""
        d = self.d
        half = self.unit / 2
        self.exit_y = {}

        def place(side, number):
            return [(c, r) for (c, r), (s, n) in self.feedback.items() if s == side and n == number][0]

        def pad(x, y):
            d.via("via4", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

        def line(net, y, *xs):
            d.wire("met5", min(xs), y, max(xs), y)
            if net in self.riser_x:
                pad(self.riser_x[net], y)
                self.exit_y[net] = max(y, self.exit_y.get(net, y))

        def tab_down(net, y):
            tab_x, tab_y = self.tabs[net]
            d.wire("met4", tab_x, tab_y, tab_x, y)
            pad(tab_x, y)
            return tab_x

        def landing(row, x, y):
            """met4 from a via4 in a row gap onto the near edge of a unit's top plate"""
            pad(x, y)
            edge = self.y(row) + (half - 0.7 if y > self.y(row) else 0.7 - half)
            d.box("met4", x - 0.59, y, x + 0.59, edge)

        # Tap lines keep off the other side's plates, except for the middle tap, whose load barely
        # moves the split. The elements rectify any split error, and the outer mid node (MP2, MN2)
        # is the most sensitive. The two sides cannot mirror in the centre gap, where mirrored
        # lines would meet, so each has its own heights there.
        gap = {row: (self.y(row) + self.y(row + 1)) / 2 for row in range(COLUMNS - 1)}
        for side in ("P", "N"):
            _, first, middle, second, output = FEEDBACK_NETS[side]

            # FIRST TAP
            tab_x, tab_y = self.tabs[first]
            riser = self.riser_x[first]
            d.wire("met4", tab_x, tab_y, riser, tab_y)
            self.exit_y[first] = tab_y
            # Over its own first unit, then down the centre gap on its own side and across. The P
            # line sits higher, so that both sides have about the same length over the open gap.
            column, row = place(side, 2)
            y = self.y(row + 1) + (0.1 if side == "P" else -3.0)
            x = self.x(place(side, 1)[0]) + (half + 1.075 if side == "P" else -half - 0.925)
            line(first, y, riser, x)
            pad(x, y)
            if side == "P":
                d.wire("met4", x, y, x, gap[row])
                pad(x, gap[row])
                land = self.x(column) - half + 0.6
                d.wire("met5", x, gap[row], land, gap[row])
                landing(row, land, gap[row])
            else:
                corner = self.y(row) + half - 0.1
                d.wire("met4", x, y, x, corner - 0.3)
                d.box("met4", x + 0.2, corner - 0.6, self.x(column) + half - 0.6, corner)

            # MIDDLE TAP
            column, row = place(side, 3)
            y = self.y(row) + 3.0 + SIDE_SHIFT[side]
            tab_x = tab_down(middle, y)
            pad(self.x(column), y)
            line(middle, y, tab_x, self.x(column), self.riser_x[middle])

            # SECOND TAP
            # Each line sits as high on its unit as the other side allows, so that the drops are
            # short and of equal length.
            column, row = place(side, 4)
            y = self.y(row) + (6.25 if side == "P" else 0.0)
            tab_x = tab_down(second, y)
            pad(self.x(column), y)
            line(second, y, tab_x, self.x(column), self.riser_x[second])

            # OUTPUT
            # Two met5 strips of the output over the fourth unit add about 8 fF across it, which
            # offsets the shunt load that the second tap still carries.
            tab_x, tab_y = self.tabs[output]
            riser = self.riser_x[output]
            d.wire("met4", tab_x, tab_y, riser, tab_y)
            self.exit_y[output] = tab_y
            edge = self.x(column) + (half - 2.0 if self.x(column) > riser else 2.0 - half)
            for offset in (3.2, 6.4):
                line(output, min(y, self.y(row) + 3.0) - offset, riser, edge)


# DEVICE ROWS
def mos(kind, w, l, sd, gates, body, taps=("left",), deep=None, overlap=None, strip=True):
    """overlap: the next piece starts this far inside this one (shared deep n-well rings)."""
    return {"kind": kind, "w": w, "l": l, "sd": sd, "gates": gates, "body": body, "taps": taps, "deep": deep,
            "overlap": overlap, "strip": strip}


def resistor(segments, length, first, second):
    return {"kind": "res", "segments": segments, "length": length, "ends": (first, second)}


SEGMENT_PITCH = 0.85
HEAD_LENGTH = 2.16


def draw_piece(drawing, piece, x0, line, flip=False):
    """Draw a piece with its terminal line at y = line; returns terminals and its lowest y."""
    if piece["kind"] == "res":
        return draw_serpentine(drawing, piece, x0, line, flip)
    top = piece["w"] + HEAD
    if piece["deep"]:
        top = piece["w"] + HEAD + 0.5 + DEEP_RING
    frame = Frame(drawing, x0, line - top, flip=flip)
    terminals, top_local, bottom = draw_mos(frame, piece["kind"], piece["w"], piece["l"], piece["sd"],
                                            piece["gates"], piece["body"], taps=piece["taps"], deep=piece["deep"],
                                            strip=piece.get("strip", True))
    assert abs(top_local - top) < 1e-6
    return terminals, line - top + bottom


def draw_serpentine(drawing, piece, x0, line, flip):
    """res_high_po folded into segments joined by li at alternate ends; both ends at the bottom."""
    count, length = piece["segments"], piece["length"]
    height = 2 * HEAD_LENGTH + length
    y0 = line - HEAD - height
    sign = -1 if flip else 1
    xs = [x0 + sign * (0.46 + index * SEGMENT_PITCH) for index in range(count)]
    left = min(xs)
    right = max(xs) + 0.35
    for x in xs:
        drawing.box("poly", x, y0, x + 0.35, y0 + height)
        drawing.box("polyres", x, y0 + HEAD_LENGTH, x + 0.35, y0 + height - HEAD_LENGTH)
        for head in (y0, y0 + height - HEAD_LENGTH):
            drawing.box("licon", x + 0.08, head + 0.08, x + 0.27, head + HEAD_LENGTH - 0.08)
            drawing.box("li", x, head, x + 0.35, head + HEAD_LENGTH)
    for name in ("rpm", "psdm", "npc"):
        drawing.box(name, left - 0.46, y0 - 0.2, right + 0.46, y0 + height + 0.2)
    order = sorted(range(count), key=lambda index: xs[index])
    for position in range(count - 1):
        first, second = order[position], order[position + 1]
        head = y0 + height - HEAD_LENGTH if position % 2 == 0 else y0
        drawing.box("li", xs[first], head, xs[second] + 0.35, head + HEAD_LENGTH)
    terminals = []
    for index, net in zip((order[0], order[-1]), piece["ends"]):
        centre = xs[index] + 0.175
        drawing.cuts("mcon", centre - 0.085, y0 + 0.1, centre + 0.085, y0 + HEAD_LENGTH - 0.1)
        drawing.box("met1", centre - 0.145, y0 + 0.05, centre + 0.145, line)
        terminals.append((centre, net))
    return sorted(terminals), y0 - 0.2


def piece_extent(piece):
    """Left and right edge of a piece drawn at x = 0, from a scratch drawing."""
    scratch = Drawing("scratch")
    terminals, _ = draw_piece(scratch, piece, 0.0, 0.0)
    box = scratch.top.dbbox()
    return box.left, box.right, terminals


def track_count(nets, order):
    groups = 0
    placed = set()
    for item in order:
        group = [net for net in (item if isinstance(item, tuple) else (item,)) if net in nets]
        if group:
            groups += 1
            placed.update(group)
    return groups + len([net for net in nets if net not in placed])


def renamed(piece, names):
    """The same piece with some nets renamed, for the mirrored side of a row."""
    copy = dict(piece)
    copy["sd"] = [names.get(net, net) for net in piece["sd"]]
    copy["gates"] = [names.get(net, net) for net in piece["gates"]]
    copy["body"] = names.get(piece["body"], piece["body"])
    copy["deep"] = names.get(piece["deep"], piece["deep"])
    return copy


class Stack:
    """Rows of devices built downwards, each under its own channel of met2 tracks."""

    def __init__(self, drawing, top, risers, tracks):
        self.d, self.cursor, self.risers, self.tracks = drawing, top, risers, tracks
        self.lines = []
        self.edges = []
        self.shield = "VDD"

    def row(self, pieces, order=(), gap=1.5, centre=0.0, mirrored=()):
        """pieces are placed left to right about x = centre. mirrored holds (piece, names) pairs
        placed outwards to the right from x = centre (or from the pieces), each also drawn
        flipped about x = 0 with its nets renamed."""
        placed = []
        extents = [piece_extent(piece) for piece in pieces]
        total = sum(right - left for left, right, _ in extents) + gap * (len(pieces) - 1)
        x = (0.0 if mirrored else centre) - total / 2
        for piece, (left, right, _) in zip(pieces, extents):
            placed.append((piece, x - left, False))
            x += right - left + gap
        x = max(centre, total / 2 + gap) if pieces else centre
        for piece, names in mirrored:
            left, right, _ = piece_extent(piece)
            placed.append((piece, x - left, False))
            placed.append((renamed(piece, names), left - x, True))
            x += right - left + (-piece["overlap"] if piece.get("overlap") else gap)

        nets = {self.shield}
        for piece, _, _ in placed:
            nets.update(piece["sd"] if piece["kind"] != "res" else piece["ends"])
            if piece["kind"] != "res":
                nets.update(piece["gates"] + [piece["body"]] + ([piece["deep"]] if piece["deep"] else []))
        line = self.cursor - channel_height(track_count(nets, order))
        terminals, lowest = [], line
        for piece, origin, flip in placed:
            found, low = draw_piece(self.d, piece, origin, line, flip)
            terminals += found
            lowest = min(lowest, low)

        extend = {net: [x for x, _ in self.risers.get(net, ())] for net in nets}
        xs = [x for x, _ in terminals]
        tracks = route_channel(self.d, terminals, line, order, extend, shield=(self.shield, (min(xs), max(xs))))
        for net, y in tracks.items():
            self.tracks.setdefault(net, []).append(y)
        self.lines.append((line, lowest))
        self.edges.append(max(abs(x) for x in xs) + 1.0)
        self.cursor = lowest - 1.2


# FRONT END
SCHEMATICS = ["frontend.spice", "frontend_ota.spice", "frontend_cmfb.spice", "pseudo_resistor.spice"]
PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "VRES", "IB_FE", "IB_CMFB"]
KINDS = {"sky130_fd_pr__pfet_01v8": "pfet", "sky130_fd_pr__pfet_01v8_lvt": "pfet_lvt",
         "sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__nfet_01v8_lvt": "nfet_lvt"}
RISER_PITCH = 0.8
INPUT_PAIR_ROWS = ("ABBA", "BAAB")   # A on GP, B on GN, each letter one unit of fingers


def split(total, most, multiple):
    """Finger count (a multiple of the given number) and finger width for a total width."""
    fingers = multiple * max(1, math.ceil(total / most / multiple - 1e-9))
    return fingers, snap(total / fingers) / 1000.0


def alternate(outer, inner, fingers):
    """Diffusion nets of a row of fingers that starts and ends on the outer net."""
    nets = [outer]
    for index in range(fingers):
        nets.append(inner if index % 2 == 0 else outer)
    return nets


def input_pair(size, rows):
    """Quad rows such as ABBA and BAAB, each unit an even number of fingers on the shared tail,
    with a dummy at each end."""
    w, l = size
    fingers, finger = split(w / len(rows[0]), 6.0, 2)
    result = []
    for row in rows:
        sd, gates = ["VS", "VS"], ["VS"]
        for letter in row:
            drain, gate = ("DP", "GP") if letter == "A" else ("DN", "GN")
            sd += alternate("VS", drain, fingers)[1:]
            gates += [gate] * fingers
        sd += ["VS"]
        gates += ["VS"]
        result.append(mos("pfet_lvt", finger, l, sd, gates, "VDD"))
    return result


def build(path, spice="spice", quad=INPUT_PAIR_ROWS):
    sizes = read_sizes([os.path.join(spice, name) for name in SCHEMATICS])
    fe, ota, cmfb, element = (sizes[name] for name in ("frontend", "frontend_ota", "frontend_cmfb", "pseudo_resistor"))

    def size(block, name):
        params = block[name][2]
        return params["w"], params["l"]

    def count(block, name):
        return int(round(block[name][2].get("m", 1)))

    def kind(block, name):
        return KINDS[block[name][1]]

    def require(condition, message):
        if not condition:
            raise SystemExit("frontend: the drawing assumes %s; the schematics differ" % message)

    unit = fe["XCFP1"][2]["w"]
    cin = fe["XCIP"][2]
    cin_units = int(round(cin.get("m", 1) * cin["w"] * cin["l"] / unit ** 2))
    drawing = Drawing("frontend")
    array = Array(drawing, unit, cin_units, 0.0)

    # PSEUDO-RESISTOR ROW
    require(size(element, "XM1") == size(element, "XM2"), "equal element devices")
    w_el, l_el = size(element, "XM1")
    w_rst, l_rst = size(element, "XM5")
    require(w_rst == w_el, "a reset switch as wide as the element devices")
    w_fo, l_fo = size(element, "XM3")
    w_sk, l_sk = size(element, "XM4")
    # the second element goes inside, since its mid node carries the larger swing
    instances = {"XRN2": ("RN", "OUTP", "MN2"), "XRN1": ("GN", "RN", "MN1")}
    partners = {"XRN1": "XRP1", "XRN2": "XRP2"}
    mirrored_rows = {"XRN1": ("GP", "RP", "MP1"), "XRN2": ("RP", "OUTN", "MP2")}
    elements, followers, sinks = [], [], []
    for name, (a, b, mid) in instances.items():
        gate = name + "_G"
        other = mirrored_rows[name]
        rename = {a: other[0], b: other[1], mid: other[2], gate: partners[name] + "_G"}
        # the element well is on its mid node, so it is kept to the diffusion with a tap at each end
        elements.append((mos([kind(element, name) for name in ("XM1", "XM5", "XM2")], w_el, [l_el, l_rst, l_el],
                             [mid, a, b, mid], [gate, "RSTB", gate], mid, taps=("left", "right"), strip=False), rename))
        # the four followers share one deep n-well, each in its own pocket between ring walls
        followers.append((mos(kind(element, "XM3"), w_fo, l_fo, ["VDD", gate], [mid], gate, deep="VDD",
                              overlap=DEEP_RING), rename))
        sinks.append((mos(kind(element, "XM4"), w_sk, l_sk, [gate, "VSS"], ["VRES"], "VSS"), rename))
    followers[-1][0]["overlap"] = None
    decode = [mos(kind(fe, "XMI1"), *size(fe, "XMI1"), ["RSTB", "VDD"], ["VRES"], "VDD"),
              mos(kind(fe, "XMI2"), *size(fe, "XMI2"), ["RSTB", "VSS"], ["VRES"], "VSS")]
    # each tap track lies between its chain neighbours and the follower output that tracks it
    pseudo_order = [("XRP1_G", "XRN1_G"), ("MP1", "MN1"), ("RP", "RN"), ("MP2", "MN2"), ("XRP2_G", "XRN2_G"),
                    ("GP", "GN"), ("OUTN", "OUTP"), "RSTB", "VRES", "VDD", "VSS"]

    # OTA ROWS
    w_in, l_in = size(ota, "XM1")
    w_cas, l_cas = size(ota, "XM3")
    fingers, finger = split(w_cas, 6.0, 8)
    half = fingers // 2
    # the cascodes sit in their own wells as A BB A, each A half of one device
    cascode_row = [
        mos(kind(ota, "XM3"), finger, l_cas, alternate("DP", "OUTN", half), ["VBPC"] * half, "DP"),
        mos(kind(ota, "XM4"), finger, l_cas, alternate("DN", "OUTP", fingers), ["VBPC"] * fingers, "DN"),
        mos(kind(ota, "XM3"), finger, l_cas, alternate("DP", "OUTN", half), ["VBPC"] * half, "DP")]
    w_ls, l_ls = size(ota, "XMLS")
    shift_fingers = 2 if w_ls >= 0.84 else 1
    shift = mos(kind(ota, "XMLS"), w_ls / shift_fingers, l_ls, alternate("VS", "VBPC", shift_fingers),
                ["VBPC"] * shift_fingers, "VS")
    w_s, l_s = size(cmfb, "XM1")
    sense_fingers, sense_finger = split(w_s, 6.0, 2)
    sense = [mos(kind(cmfb, name), sense_finger, l_s, alternate(source, drain, sense_fingers), [gate] * sense_fingers,
                 source)
             for name, drain, gate, source in (("XM1", "X", "OUTP", "SA"), ("XM2", "VCTRL", "VCM", "SB"),
                                               ("XM3", "X", "OUTN", "SC"), ("XM4", "VCTRL", "VCM", "SD"))]

    # BIAS ROWS
    mirror_names = ("XMB0", "XMB1", "XMB2", "XMT")
    require(len({size(ota, name) for name in mirror_names}) == 1
            and all(count(ota, name) % 2 == 0 for name in mirror_names),
            "one unit size and even copy counts in the OTA bias mirror")
    w_b, l_b = size(ota, "XMB0")
    drains = (["IB_FE"] * (count(ota, "XMB0") // 2) + ["NB"] * (count(ota, "XMB1") // 2) +
              ["VBNC"] * (count(ota, "XMB2") // 2) + ["VS"] * (count(ota, "XMT") // 2))
    sd = ["VDD"]
    for drain in drains:
        sd += [drain, "VDD"]
    bias = mos(kind(ota, "XMB0"), w_b, l_b, sd, ["IB_FE"] * (len(sd) - 1), "VDD")
    tails = ["XMT%d" % index for index in range(1, 5)]
    require(count(cmfb, "XMB") == 2 and len({size(cmfb, name) for name in ["XMB"] + tails}) == 1
            and all(count(cmfb, name) == 1 for name in tails), "the CMFB tails as single units of the bias size")
    w_cb, l_cb = size(cmfb, "XMB")
    cmfb_bias = [mos(kind(cmfb, "XMB"), w_cb, l_cb, ["SA", "VDD", "IB_CMFB", "VDD", "SB"], ["IB_CMFB"] * 4, "VDD"),
                 mos(kind(cmfb, "XMT3"), w_cb, l_cb, ["SC", "VDD", "SD"], ["IB_CMFB"] * 2, "VDD")]

    # NMOS ROWS
    w_nc, l_nc = size(ota, "XM5")
    fingers, finger = split(w_nc, 6.0, 4)
    half = fingers // 2
    nmos_cascodes = [mos(kind(ota, "XM5"), finger, l_nc, alternate("LN", "OUTN", half), ["VBNC"] * half, "VSS"),
                     mos(kind(ota, "XM6"), finger, l_nc, alternate("LP", "OUTP", fingers), ["VBNC"] * fingers, "VSS"),
                     mos(kind(ota, "XM5"), finger, l_nc, alternate("LN", "OUTN", half), ["VBNC"] * half, "VSS")]
    require(size(ota, "XMN0") == size(ota, "XMN1"), "equal NMOS mirror devices")
    w_n0, l_n0 = size(ota, "XMN0")
    mirror_bias = mos(kind(ota, "XMN0"), w_n0, l_n0, ["NB", "VSS", "VBPC"], ["NB", "NB"], "VSS")
    require(count(ota, "XM7") == 2 and count(ota, "XM8") == 2, "two copies of each load")
    w_ld, l_ld = size(ota, "XM7")
    loads = mos(kind(ota, "XM7"), w_ld, l_ld, ["LN", "VSS", "LP", "VSS", "LN"], ["VCTRL"] * 4, "VSS",
                taps=("left", "right"))
    require(len({size(cmfb, name) for name in ("XM5A", "XM5B", "XM6A", "XM6B")}) == 1, "equal CMFB diode units")
    w_d, l_d = size(cmfb, "XM6A")
    cmfb_diode = mos(kind(cmfb, "XM6A"), w_d, l_d, ["VCTRL", "CS", "VSS"], ["VCTRL"] * 2, "VSS", taps=("left", "right"))
    sense_diode = mos(kind(cmfb, "XM5A"), w_d, l_d, ["X", "XS", "VSS"], ["X"] * 2, "VSS", taps=("left", "right"))
    require(len({size(ota, "XMNR%d" % index) for index in range(1, 5)}) == 1, "equal units in the cascode bias stack")
    w_r, l_r = size(ota, "XMNR1")
    stack = mos(kind(ota, "XMNR1"), w_r, l_r, ["VBNC", "NR1", "NR2", "NR3", "VSS"], ["VBNC"] * 4, "VSS",
                taps=("left", "right"))

    # DEGENERATION RESISTORS
    # each string is drawn in its own folding; LVS merges the series segments on both sides
    length = sum(params["l"] for _, model, params in cmfb.values() if model.startswith("sky130_fd_pr__res_high_po")) / 2
    segments = 80
    resistors = [resistor(segments, length / segments, "SA", "SB"), resistor(segments, length / segments, "SC", "SD")]

    # the rows that carry no input or feedback net sit under the array, clear of the feedback
    # block, and the load capacitors sit beside the narrow rows below it
    rows = [
        dict(pieces=decode, mirrored=elements, order=pseudo_order, gap=3.0),
        dict(mirrored=followers + sinks, order=pseudo_order, centre=-DEEP_RING / 2, gap=3.0),
        dict(pieces=input_pair((w_in, l_in), quad)[:1], order=["GP", "GN", "DP", "DN", "VS", "VDD"]),
        dict(pieces=input_pair((w_in, l_in), quad)[1:], order=["GP", "GN", "DP", "DN", "VS", "VDD"]),
        dict(pieces=sense + [shift], gap=2.0),
        dict(pieces=cascode_row, gap=2.0),
        dict(pieces=[bias], region="lower"),
        dict(pieces=cmfb_bias + [mirror_bias], gap=2.0, region="lower"),
        dict(pieces=[loads, cmfb_diode], gap=2.0, region="lower"),
        dict(pieces=[stack, sense_diode], gap=2.0, region="lower"),
        dict(pieces=resistors, gap=3.0, region="upper"),
        dict(pieces=nmos_cascodes, gap=2.0, region="upper"),
    ]
    load_rows = (2, 5)

    # RISERS
    risers = {"GP": [(array.drop_x["GP"], "met4")], "GN": [(array.drop_x["GN"], "met4")]}
    for net, x in array.riser_x.items():
        risers[net] = [(x, "met4")]
    seen = {}
    for row in rows:
        nets = set()
        for piece in row.get("pieces", []) + [p for p, _ in row.get("mirrored", [])]:
            nets.update(net for _, net in piece_extent(piece)[2])
        for _, rename in row.get("mirrored", []):
            nets.update(rename.values())
        for net in nets:
            seen[net] = seen.get(net, 0) + 1
    generic = sorted(net for net in seen if net not in risers and (seen[net] > 1 or net in PORTS))
    # outputs and element gate lines pair up across the mirror, the rest alternate between the sides
    start = array.outer_riser_x + 4.2
    slot = {"left": 0, "right": 0}
    pairs = [("OUTP", "OUTN")] + [(net, "XRP" + net[3:]) for net in generic if net.startswith("XRN")]
    for right, left in pairs:
        x = start + slot["right"] * RISER_PITCH
        risers[right] = risers.get(right, []) + [(x, "met3")]
        risers[left] = risers.get(left, []) + [(-x, "met3")]
        slot["right"] += 1
        slot["left"] += 1
    for net in [n for n in generic if not n.startswith("XR")]:
        side = "left" if slot["left"] < slot["right"] else "right"
        x = start + slot[side] * RISER_PITCH
        risers[net] = [(-x if side == "left" else x, "met3")]
        slot[side] += 1

    # ROWS
    tracks = {}
    regions = {"below": Stack(drawing, -3.2, risers, tracks),
               "lower": Stack(drawing, array.y(1) + unit / 2 - 0.5, risers, tracks),
               "upper": Stack(drawing, array.y(COLUMNS) + unit / 2 - 0.5, risers, tracks)}
    room = {"lower": regions["lower"].cursor - array.bottom - 1.5,
            "upper": regions["upper"].cursor - array.y(COLUMNS // 2 + 1) - unit / 2 - 1.5}
    for row in rows:
        name = row.get("region", "below")
        if name != "below":
            # a row that no longer fits under the array goes below it
            trial = Stack(Drawing("trial"), 0.0, {}, {})
            trial.row(row.get("pieces", []), order=row.get("order", ()), gap=row.get("gap", 1.5))
            if -trial.cursor > room[name]:
                name = "below"
            else:
                room[name] += trial.cursor
        regions[name].row(row.get("pieces", []), order=row.get("order", ()), gap=row.get("gap", 1.5),
                          centre=row.get("centre", 0.0), mirrored=row.get("mirrored", ()))
    below = regions["below"]

    # LOAD CAPACITORS
    reach = {}
    load = fe["XCLP"][2]["w"]
    first, last = load_rows
    cap_top = below.lines[first][0]
    vss_y = cap_top - load - 2.0
    edge = max(below.edges[first:last + 1]) + 2.0
    jumper_y = below.lines[last][0] - 1.0
    for net, x_riser, direction in (("OUTN", array.riser_x["OUTN"], 1), ("OUTP", array.riser_x["OUTP"], -1)):
        x1 = -edge - load if direction > 0 else edge
        drawing.box("capm", x1, cap_top - load, x1 + load, cap_top)
        drawing.wire("met4", x_riser, jumper_y, x1 + load / 2, jumper_y, 1.2)
        drawing.box("met3", x1 - 0.14, vss_y - 0.3, x1 + load + 0.14, cap_top + 0.14)
        drawing.cuts("via3", x1 + 0.3, cap_top - load + 0.3, x1 + load - 0.3, cap_top - 0.3)
        drawing.box("met4", x1 + 0.1, cap_top - load + 0.1, x1 + load - 0.1, cap_top - 0.1)
        drawing.via("via2", x1 + load / 2 - 0.1, vss_y - 0.1, x1 + load / 2 + 0.1, vss_y + 0.1)
        reach[net] = jumper_y
    x_vss = risers["VSS"][0][0]
    drawing.wire("met2", min(-edge - load / 2, x_vss), vss_y, max(edge + load / 2, x_vss), vss_y, 0.5)
    tracks["VSS"].append(vss_y)
    if vss_y - 1.0 < below.cursor:
        below.cursor = vss_y - 1.0

    # RISER WIRES
    array.draw()
    tops = dict(array.exit_y)
    tops.update(array.gate_top)
    for net, places in risers.items():
        if net not in tracks:
            continue
        for index, (x, layer) in enumerate(places):
            served = list(tracks[net])
            ys = []
            if index == 0 and net in tops:
                # a riser that leaves the array serves only the rows below it, and also reaches the
                # array and the load capacitor
                served = [y for y in served if y < array.bottom]
                ys = [tops[net]] + ([reach[net]] if net in reach else [])
            ys += served
            bottom = min(ys) - (2.0 if net in PORTS else 0.0)
            drawing.wire(layer, x, bottom, x, max(ys), 1.6 if layer == "met5" else 0.4)
            for y in served:
                drawing.stack("met2", layer, x, y)
            if net in PORTS and index == 0:
                drawing.label(layer, net, x, bottom + 0.5)

    drawing.save(path)
    return drawing, array, regions


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="draw the front end")
    parser.add_argument("gds", nargs="?", default="build/layout/frontend.gds")
    parser.add_argument("--spice", default="spice", help="folder of the schematics that give the sizes")
    args = parser.parse_args()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    build(args.gds, args.spice)
