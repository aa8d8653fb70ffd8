"""Drawing primitives shared by the layout scripts: rectangles, vias and labels, rows of transistor
fingers with their buses, tap rings, poly resistors, MIM capacitors and vertical tracks."""

import os

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "lvtn": (125, 44),
    "capm": (89, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

GRID = 0.005
SD = 0.29            # source/drain strip between two gates
BUS = 0.6            # pitch of the met2 buses above and below a row
RING_GAP = 1.0       # from diffusion or bus end to the tap ring
RING = 0.41          # tap ring width
ROW_GAP = 2.0        # between the outer edges of two rings
TRACK = 0.6          # pitch of the met1 tracks in the channels


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.tracks = {}

    def rect(self, layer, x0, y0, x1, y1):
        number, kind = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def box(self, layer, cx, cy, width, height):
        self.rect(layer, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)

    def label(self, layer, text, x, y):
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    # vias, each with its landing pads
    def via1(self, x, y):
        self.box("via1", x, y, 0.15, 0.15)
        self.box("met1", x, y, 0.26, 0.32)
        self.box("met2", x, y, 0.32, 0.26)

    def via2(self, x, y):
        self.box("via2", x, y, 0.2, 0.2)
        self.box("met2", x, y, 0.37, 0.3)
        self.box("met3", x, y, 0.5, 0.5)

    def via3(self, x, y):
        self.box("via3", x, y, 0.2, 0.2)
        self.box("met3", x, y, 0.5, 0.5)
        self.box("met4", x, y, 0.5, 0.5)

    def hline(self, layer, y, x0, x1, width=0.3):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width=0.3):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    # channels: one vertical track a net, met1 beside the rows and met3 beside the passives
    def track(self, net, x, width=0.3, layer="met1"):
        self.tracks[net] = dict(x=x, width=width, layer=layer, ys=[])

    def join(self, net, x, y, layer="met2"):
        """A stub at height y from x to the net's track, on met2 (from a row) or met4 (from a passive)."""
        track = self.tracks[net]
        side = 1 if track["x"] > x else -1
        self.hline(layer, y, x, track["x"] + side * 0.25)
        if layer == "met4":
            self.via3(track["x"], y)
        elif track["layer"] == "met3":
            self.via2(track["x"], y)
        else:
            self.via1(track["x"], y)
        track["ys"].append(y)

    def draw_tracks(self, reach=None):
        for net, track in self.tracks.items():
            ys = track["ys"] + ([reach[net]] if reach and net in reach else [])
            if ys:
                self.vline(track["layer"], track["x"], min(ys) - 0.3, max(ys) + 0.3, track["width"])


def contact_column(lay, layer, cx, y0, y1, size, space):
    """Cuts of one size centred in x on cx, spread over y0..y1; returns the span they take."""
    count = max(1, int((y1 - y0 + space) / (size + space) + 1e-9))
    span = count * size + (count - 1) * space
    start = snap((y0 + y1 - span) / 2)
    for k in range(count):
        lay.rect(layer, cx - size / 2, start + k * (size + space), cx + size / 2, start + k * (size + space) + size)
    return start, start + span


def strip_contacts(lay, cx, y0, y1):
    """licon, li and mcon of one source or drain strip of a diffusion from y0 to y1; returns the mcons' span."""
    low, high = contact_column(lay, "licon", cx, y0 + 0.06, y1 - 0.06, 0.17, 0.17)
    lay.rect("li", cx - 0.085, low - 0.08, cx + 0.085, high + 0.08)
    return contact_column(lay, "mcon", cx, low, high, 0.17, 0.19)


def gate_finger(lay, gx, l, top, pad_y, bus_y):
    """Poly gate from its contacted pad at pad_y up to top, wired on met1 to a met2 bus at bus_y below;
    returns its centre."""
    gc = gx + l / 2
    lay.rect("poly", gx, pad_y, gx + l, top)
    lay.box("poly", gc, pad_y, max(l, 0.33), 0.33)
    lay.box("licon", gc, pad_y, 0.17, 0.17)
    lay.box("li", gc, pad_y, max(l, 0.33), 0.33)
    lay.box("mcon", gc, pad_y, 0.17, 0.17)
    lay.rect("met1", gc - 0.115, bus_y, gc + 0.115, pad_y + 0.145)
    lay.via1(gc, bus_y)
    return gc


def strip_width(l, segments):
    """Gates shorter than their contact pad get wider strips where neighbours differ, to keep the pads apart."""
    gates = [net for segment_gates, _ in segments for net in segment_gates]
    if l < 0.33 and any(a != b for a, b in zip(gates, gates[1:])):
        return snap(max(SD, 0.54 - l))
    return SD


class Row:
    """MOS fingers in one or more diffusion segments, S/D met1 strips up to buses above, gates down to buses below.

    segments: list of (gates, strips) with len(strips) == len(gates) + 1.
    """

    def __init__(self, lay, x, y, kind, w, l, segments, top, bottom, lvt=False):
        sd = strip_width(l, segments)
        pitch = sd + l
        self.top = {net: y + w + 0.7 + k * BUS for k, net in enumerate(top)}
        self.shields = [(net, y - 1.1 - k * BUS) for k, net in enumerate(bottom)]
        self.bottom = {}
        for net, bus_y in self.shields:
            self.bottom.setdefault(net, bus_y)
        self.shields = [(net, bus_y) for net, bus_y in self.shields if self.bottom[net] != bus_y]
        implant = "psdm" if kind == "p" else "nsdm"
        pad_y = y - 0.45
        cursor = x
        pads = []
        for segment_gates, strips in segments:
            width = len(segment_gates) * pitch + sd
            lay.rect("diff", cursor, y, cursor + width, y + w)
            for i, net in enumerate(strips):
                cx = cursor + i * pitch + sd / 2
                low, _ = strip_contacts(lay, cx, y, y + w)
                lay.rect("met1", cx - 0.115, low - 0.06, cx + 0.115, self.top[net])
                lay.via1(cx, self.top[net])
            for j, net in enumerate(segment_gates):
                gc = gate_finger(lay, cursor + sd + j * pitch, l, y + w + 0.15, pad_y, self.bottom[net])
                pads.append((gc, net))
            cursor += width + 0.6
        # neighbouring gates of one net share their pads
        for (left, net), (right, other) in zip(pads, pads[1:]):
            if net == other and right - left < 1.5 * pitch:
                lay.rect("poly", left, pad_y - 0.165, right, pad_y + 0.165)
                lay.rect("li", left, pad_y - 0.165, right, pad_y + 0.165)
        lay.rect("npc", pads[0][0] - 0.185, pad_y - 0.185, pads[-1][0] + 0.185, pad_y + 0.185)
        self.x0, self.x1 = x, cursor - 0.6
        lay.rect(implant, self.x0 - 0.125, y - 0.125, self.x1 + 0.125, y + w + 0.125)
        if lvt:
            lay.rect("lvtn", self.x0 - 0.18, y - 0.18, self.x1 + 0.18, y + w + 0.18)
        for _, bus_y in self.buses():
            lay.hline("met2", bus_y, self.x0 - 0.3, self.x1 + 0.3)
        self.y0 = min([bus_y for _, bus_y in self.buses()] + [pad_y]) - 0.15
        self.y1 = max(self.top.values()) + 0.15

    def buses(self):
        return [*self.top.items(), *self.bottom.items(), *self.shields]


class Ring:
    """Tap ring around a box, with met1 over it; kind "n" is an n-tap in its own n-well."""

    def __init__(self, lay, x0, y0, x1, y1, kind, net):
        self.x0, self.y0 = x0 - RING_GAP - RING, y0 - RING_GAP - RING
        self.x1, self.y1 = x1 + RING_GAP + RING, y1 + RING_GAP + RING
        self.net, self.kind = net, kind
        half = RING / 2
        sides = [
            (self.x0, self.y0, self.x1, self.y0 + RING), (self.x0, self.y1 - RING, self.x1, self.y1),
            (self.x0, self.y0, self.x0 + RING, self.y1), (self.x1 - RING, self.y0, self.x1, self.y1),
        ]
        for sx0, sy0, sx1, sy1 in sides:
            lay.rect("tap", sx0, sy0, sx1, sy1)
            lay.rect("li", sx0, sy0, sx1, sy1)
            lay.rect("met1", sx0, sy0, sx1, sy1)
        for horizontal, (sx0, sy0, sx1, sy1) in zip((True, True, False, False), sides):
            cy, cx = (sy0 + sy1) / 2, (sx0 + sx1) / 2
            if horizontal:
                for layer, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
                    count = int((sx1 - sx0 - 0.5) / (size + space))
                    for k in range(count):
                        lay.box(layer, sx0 + 0.25 + size / 2 + k * (size + space), cy, size, size)
            else:
                for layer, size, space in (("licon", 0.17, 0.17), ("mcon", 0.17, 0.19)):
                    count = int((sy1 - sy0 - 1.0) / (size + space))
                    for k in range(count):
                        lay.box(layer, cx, sy0 + 0.5 + size / 2 + k * (size + space), size, size)
        implant = "nsdm" if kind == "n" else "psdm"
        for sx0, sy0, sx1, sy1 in sides:
            lay.rect(implant, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        if kind == "n":
            lay.rect("nwell", self.x0 - 0.18, self.y0 - 0.18, self.x1 + 0.18, self.y1 + 0.18)
        self.stub = (self.x0 + half, self.y0 + half)


def ring_around(lay, rows, kind, net):
    x0 = min(row.x0 for row in rows) - 0.3
    x1 = max(row.x1 for row in rows) + 0.3
    return Ring(lay, x0, min(row.y0 for row in rows), x1, max(row.y1 for row in rows), kind, net)


def wire_rows(lay, rows, ring):
    """Join every bus of the rows and the ring to the tracks of their nets."""
    for row in rows:
        for net, y in row.buses():
            lay.join(net, row.x0 - 0.3 if lay.tracks[net]["x"] < row.x0 else row.x1 + 0.3, y)
    lay.via1(*ring.stub)
    lay.join(ring.net, ring.stub[0], ring.stub[1])


def common_row(pattern, gate, drain, source, drain_first=False):
    """Fingers on one diffusion sharing their source net, so neighbours on one drain strip are of one side."""
    strips = []
    for i in range(len(pattern) + 1):
        if (i % 2 == 0) == drain_first:
            sides = {pattern[k] for k in (i - 1, i) if 0 <= k < len(pattern)}
            assert len(sides) == 1, f"{pattern}: strip {i} is shared by both sides"
            strips.append(drain(sides.pop()))
        else:
            strips.append(source)
    return [([gate(side) for side in pattern], strips)]


def split_row(pattern, gate, drain, source, mirror=False):
    """Fingers of the two sides in separate diffusions: pattern like "AABBBBAA".

    mirror turns the segments of the right half around, so that lone fingers like the A of "ABBA" face
    each other and each side has as many fingers with the source on the left as on the right.
    """
    segments, start = [], 0
    for k in range(1, len(pattern) + 1):
        if k == len(pattern) or pattern[k] != pattern[start]:
            side, count = pattern[start], k - start
            strips = [source(side) if i % 2 == 0 else drain(side) for i in range(count + 1)]
            segments.append(([gate(side)] * count, strips))
            start = k
    if mirror:
        half = len(segments) - len(segments) // 2
        segments[half:] = [(gates, strips[::-1]) for gates, strips in segments[half:]]
    return segments


def res_head(lay, cx, edge, w, direction):
    """Contact head of a res_high_po leg ending at edge, growing up (1) or down (-1); returns its centre.

    Magic counts the body from 0.08 um inside each head, where the licon slot starts, so polyres reaches
    that far and the extracted l is the polyres length.
    """
    head = 2.16
    cy = edge + direction * head / 2
    lay.box("poly", cx, cy, w, head)
    lay.rect("polyres", cx - w / 2, edge, cx + w / 2, edge + direction * 0.08)
    lay.box("licon", cx, cy, 0.19, 2.0)
    lay.box("li", cx, cy, 0.35, head)
    lay.box("mcon", cx, cy - 0.5, 0.17, 0.17)
    lay.box("mcon", cx, cy + 0.5, 0.17, 0.17)
    lay.box("met1", cx, cy, 0.29, 1.4)
    return cx, cy


def resistor_marks(lay, x0, y0, x1, y1):
    lay.rect("rpm", x0 - 0.4, y0 - 0.2, x1 + 0.4, y1 + 0.2)
    lay.rect("psdm", x0 - 0.4, y0 - 0.2, x1 + 0.4, y1 + 0.2)
    lay.rect("npc", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)


def resistor(lay, x, y, w, l):
    """Straight vertical res_high_po with its body from y to y + l - 0.16; returns the lower and upper head."""
    body = snap(l - 0.16)
    lay.rect("poly", x - w / 2, y, x + w / 2, y + body)
    lay.rect("polyres", x - w / 2, y, x + w / 2, y + body)
    heads = res_head(lay, x, y, w, -1), res_head(lay, x, y + body, w, 1)
    resistor_marks(lay, x - max(w, 0.47) / 2, y - 2.16, x + max(w, 0.47) / 2, y + body + 2.16)
    return heads


def meander(lay, x, y, w, l, legs, flip=False):
    """res_high_po in vertical legs from y to y + leg, placed from x to the right (left if flip).

    Bridges join the legs alternately above and below, so an even count of legs puts both heads below.
    Returns the first and the last head.
    """
    pitch = w + 0.6
    leg = snap((l - (legs - 1) * pitch) / legs)
    sign = -1 if flip else 1
    centres = [x + sign * k * pitch for k in range(legs)]
    for cx in centres:
        for layer in ("poly", "polyres"):
            lay.rect(layer, cx - w / 2, y, cx + w / 2, y + leg)
    for k, (here, there) in enumerate(zip(centres, centres[1:])):
        bridge = y + leg if k % 2 == 0 else y - w
        for layer in ("poly", "polyres"):
            lay.rect(layer, min(here, there) - w / 2, bridge, max(here, there) + w / 2, bridge + w)
    below = legs % 2 == 0
    heads = res_head(lay, centres[0], y, w, -1), res_head(lay, centres[-1], y if below else y + leg, w, -1 if below else 1)
    left, right = sorted((centres[0], centres[-1]))
    resistor_marks(lay, left - w / 2, y - 2.16, right + w / 2, y + leg + w)
    return heads


def mim(lay, x, y, side, units=1, margin=1.0):
    """MIM units stacked upwards from (x, y), one met3 bottom plate `margin` wider all round, one met4 top plate."""
    pitch = side + 2.0
    height = (units - 1) * pitch + side
    count = max(2, int((side - 1.0) / 2.0) + 1)
    step = (side - 1.0) / (count - 1)
    for k in range(units):
        base = y + k * pitch
        lay.rect("capm", x, base, x + side, base + side)
        for i in range(count):
            for j in range(count):
                lay.box("via3", x + 0.5 + i * step, base + 0.5 + j * step, 0.2, 0.2)
    lay.rect("met3", x - margin, y - margin, x + side + margin, y + height + margin)
    lay.rect("met4", x, y, x + side, y + height)
    return y + height


def stack(lay, x, y, low, high):
    """Vias from met1 (1) up to met4 (4) at one point."""
    for level in range(low, high):
        (lay.via1, lay.via2, lay.via3)[level - 1](x, y)


def row_width(spec):
    sd = strip_width(spec["l"], spec["segments"])
    return sum(len(g) * (sd + spec["l"]) + sd for g, _ in spec["segments"]) + 0.6 * (len(spec["segments"]) - 1)


def place_group(lay, top_y, specs, ring_kind, ring_net):
    """Rows stacked downwards inside one tap ring whose top edge is at top_y; returns the ring and the rows."""
    y = top_y - RING - RING_GAP
    rows = []
    for spec in specs:
        above = spec["w"] + 0.7 + (len(spec["top"]) - 1) * BUS + 0.15
        below = 1.1 + (len(spec["bottom"]) - 1) * BUS + 0.15
        rows.append(Row(lay, 0, y - above, spec["kind"], spec["w"], spec["l"], spec["segments"],
                        spec["top"], spec["bottom"], spec["lvt"]))
        y -= above + below + 1.0
    ring = ring_around(lay, rows, ring_kind, ring_net)
    wire_rows(lay, rows, ring)
    return ring, rows


def write_gds(lay):
    """build/gds/CELL.gds with the layout's top cell."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    path = os.path.join(root, "build", "gds", f"{lay.cell.name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    library = gdstk.Library()
    library.add(lay.cell)
    library.write_gds(path)
    print(f"wrote {os.path.relpath(path, root)}")
