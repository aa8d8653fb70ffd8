"""Layout of ccia_capnet, the input and feedback capacitor network: writes build/gds/ccia_capnet.gds."""

import importlib.util
import math
import os
import re
import sys

from draw import RING, RING_GAP, ROW_GAP, TRACK, Layout, mim, place_group, row_width, snap, stack, write_gds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def generator():
    spec = importlib.util.spec_from_file_location("gen_capnet", os.path.join(ROOT, "ip", "gen_capnet.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GEN = generator()
SIDE = float(re.search(r"w=([\d.]+)", GEN.UNIT).group(1))
# The generator writes the fixed feedback unit inline, so it is counted from its own lines.
FIXED_UNITS = sum(line.startswith("XCfbp") for line in GEN.side("p", "xp", "ap", "fp"))

# array
COLUMNS = 10                 # active columns a side
# Bottom plates are only 0.5 um wider than capm, about the least that keeps a via2 clear of it
# as Magic sizes the cut. The strap and the neighbours then see less of each plate, and so
# does the substrate.
MARGIN = 0.5
GAP = 1.6                    # between plates
PITCH = snap(SIDE + 2 * MARGIN + GAP)
CENTRE = snap(SIDE / 2)
STRAP = 1.0
DROP = -0.26                 # via2 of a plate, in its lower margin
# Drops under a column, input net first. The feedback net's met1 track runs under the input
# net's met2 track, so the straps never see it where it crosses the gaps between rows. The
# straps do see the input track there, and its width is set so that an input unit carries
# the same wiring to x as a feedback unit.
TRACK_WIDTH = 0.7
# A column holds one feedback unit unless the counts outgrow the middle row. A second feedback
# net then drops at +1.0 onto its own met1 track at -1.0, and the column's feedback units are
# wired from the top down, so that its track runs only below the first one's stub.
TRACKS = [-1.6, -1.6, -1.0]
DROPS = [-1.6, 1.6, 1.0]

# small devices, w and l per finger in um; must match ip/ccia_capnet.spice
DEVICES = {
    "park": dict(w=1, l=0.15),
    "reset": dict(w=0.42, l=0.15),
    "rb": dict(w=0.42, l=4),
    "inv_n": dict(w=0.42, l=0.15),
    "inv_p": dict(w=1, l=0.15),
}


def side_of(column):
    return "p" if column % 4 in (0, 3) else "n"


def units(tag):
    """Nets of one side's units, feedback first: the fixed units, then each range group."""
    nets = {"fixed": f"f{tag}", "a": f"sa{tag}", "b": f"sb{tag}"}
    counts = {"fixed": FIXED_UNITS, **GEN.GROUP_UNITS}

    # odd units of the groups pair up at the centre, then each group in mirror pairs
    singles = [name for name, count in counts.items() if count % 2]
    order = singles + [name for name, count in counts.items() for _ in range(count // 2) for _ in (0, 1)]
    return [nets[name] for name in order], GEN.INPUT_UNITS


def assign(rows):
    """Net of every active slot (column, row); None for a slot left empty."""
    middle = (rows - 1) / 2
    axis = (2 * COLUMNS - 1) / 2
    slots = {}
    for tag in "pn":
        feedback, inputs = units(tag)
        mine = [(c, r) for c in range(2 * COLUMNS) for r in range(rows) if side_of(c) == tag]
        mine.sort(key=lambda s: (abs(s[1] - middle), abs(s[0] - axis), s[0] if tag == "p" else -s[0], s[1]))
        for slot, net in zip(mine, feedback):
            slots[slot] = net
        rest = [s for s in mine if s not in slots]
        for slot in rest[:inputs]:
            slots[slot] = f"a{tag}"
    return slots


def place_part(lay, part, dx, dy, mirror=False):
    for polygon in part.cell.polygons:
        polygon = polygon.copy()
        if mirror:
            polygon.mirror((0, 0), (0, 1))
        lay.cell.add(polygon.translate(dx, dy))


def block(groups, nets, right):
    """Rows in tap rings, stacked down from y = 0, with a met1 track a net beside them (right or left)."""
    part = Layout("part")
    width = max(row_width(spec) for _, specs in groups for spec in specs)
    for k, net in enumerate(nets):
        if right:
            x = width + 0.3 + RING_GAP + RING + 1.2 + k * TRACK
        else:
            x = -(0.3 + RING_GAP + RING) - 1.2 - k * TRACK
        part.track(net, snap(x))
    top = 0
    for kind, specs in groups:
        ring, _ = place_group(part, top, specs, kind, "vdd" if kind == "n" else "vss")
        top = ring.y0 - ROW_GAP
    part.bottom = top + ROW_GAP
    part.width = width
    return part


def spec(kind, w, l, gates, strips, lvt=False):
    return dict(kind=kind, w=w, l=l, segments=[(gates, strips)], top=list(dict.fromkeys(strips)),
                bottom=list(dict.fromkeys(gates)), lvt=lvt)


def fingers(kind, width, length, fingers_count, gate, drain, source):
    strips = [drain if k % 2 == 0 else source for k in range(fingers_count + 1)]
    return spec(kind, snap(width / fingers_count), length, [gate] * fingers_count, strips, lvt=True)


def gate_parts(tag, right):
    """One ring a device: the range gates' fingers are tall, so the rings go side by side."""
    f, sa, sb = f"f{tag}", f"sa{tag}", f"sb{tag}"
    (wn_a, wp_a), (wn_b, wp_b) = GEN.GATE_WIDTHS["a"], GEN.GATE_WIDTHS["b"]
    fa, fb = GEN.GATE_FINGERS["a"], GEN.GATE_FINGERS["b"]
    park = DEVICES["park"]
    devices = [
        ("p", fingers("n", wn_a, 0.15, fa, "hib", sa, f), [f, sa, "hib", "vss"]),
        ("p", fingers("n", wn_b, 0.15, fb, "lo", sb, f), [f, sb, "lo", "vss"]),
        ("p", spec("n", park["w"], park["l"], ["hi", "lob"], [sa, "vss", sb]), [sa, sb, "hi", "lob", "vss"]),
        ("n", fingers("p", wp_a, 0.35, fa, "hi", sa, f), [f, sa, "hi", "vdd"]),
        ("n", fingers("p", wp_b, 0.35, fb, "lob", sb, f), [f, sb, "lob", "vdd"]),
    ]
    return [block([(kind, [device])], nets, right) for kind, device, nets in devices]


def inverter_parts():
    n, p = DEVICES["inv_n"], DEVICES["inv_p"]
    nmos = spec("n", n["w"], n["l"], ["hi", "lo"], ["hib", "vss", "lob"])
    pmos = spec("p", p["w"], p["l"], ["hi", "lo"], ["hib", "vdd", "lob"])
    return [block([("p", [nmos])], ["hib", "lob", "hi", "lo", "vss"], False),
            block([("n", [pmos])], ["hib", "lob", "hi", "lo", "vdd"], False)]


def side_by_side(parts, start, right, gap=1.0, fits=None):
    """Offsets that put the parts in a row from start, rightwards (leftwards if right), each moved on
    until fits(part, dx) holds."""
    offsets = []
    x = start
    for part in parts:
        xs = [track["x"] for track in part.tracks.values()]
        low = min(xs + [-(0.3 + RING_GAP + RING)]) - 0.15
        high = max(xs + [part.width + 0.3 + RING_GAP + RING]) + 0.15
        dx = snap(x - high if right else x - low)
        while fits and not fits(part, dx):
            dx = snap(dx - 0.1 if right else dx + 0.1)
        x = dx + low - gap if right else dx + high + gap
        offsets.append(dx)
    return offsets, x


def reset_block(x):
    reset, rb = DEVICES["reset"], DEVICES["rb"]
    rows = [
        spec("n", reset["w"], reset["l"], ["settle"], [x, "vcmi"]),
        spec("n", rb["w"], rb["l"], ["vrb"], [x, "vcmi"]),
    ]
    return block([("p", rows)], [x, "vcmi", "vss", "vrb", "settle"], False)


def land(lay, part, dx, dy, reach, levels=None, mirror=False):
    """Stacks from the part's tracks up to met3 (or as levels says) at global heights, then the part into the top cell,
    turned about its y axis if mirror."""
    for net, y in reach.items():
        track = part.tracks[net]
        stack(part, track["x"], y - dy, 1, (levels or {}).get(net, 3))
        track["ys"].append(y - dy)
    part.draw_tracks()
    place_part(lay, part, dx, dy, mirror)
    sign = -1 if mirror else 1
    return {net: sign * track["x"] + dx for net, track in part.tracks.items()}


def array(lay, rows, slots):
    """MIM units, straps, met2 tracks and the dummy ring; returns the track ends and the strap tops."""
    columns = 2 * COLUMNS
    top_row = rows * PITCH

    # active units and their drops
    tracks = {}
    for (c, r), net in sorted(slots.items(), key=lambda item: (not item[1].startswith("a"), -item[0][1])):
        x, y = c * PITCH, r * PITCH
        mim(lay, x, y, SIDE, margin=MARGIN)
        nets = tracks.setdefault(c, {})
        if net not in nets:
            k = len(nets)
            if k >= len(TRACKS):
                raise ValueError(f"column {c} would need a fourth track")
            nets[net] = dict(x=snap(x + CENTRE + TRACKS[k]), top=y + DROP, layer="met2" if k == 0 else "met1")
        track, drop = nets[net], snap(x + CENTRE + DROPS[list(nets).index(net)])
        if track["layer"] == "met1":
            lay.hline("met1", y + DROP, min(track["x"], drop) - 0.15, max(track["x"], drop) + 0.15)
            lay.via1(drop, y + DROP)
        lay.via2(drop, y + DROP)
        track["top"] = max(track["top"], y + DROP)

    # dummy ring: aligned columns and bottom row, top row shifted half a pitch so the straps pass between
    dummies = [(c * PITCH, -PITCH) for c in range(-1, columns + 1)]
    dummies += [(c * PITCH, r * PITCH) for c in (-1, columns) for r in range(rows)]
    dummies += [(snap((k + 0.5) * PITCH), top_row) for k in range(-2, columns + 1)]
    for x, y in dummies:
        mim(lay, x, y, SIDE, margin=MARGIN)
        lay.rect("met4", x + CENTRE - 0.25, y + DROP - 0.25, x + CENTRE + 0.25, y)
        lay.via3(x + CENTRE, y + DROP)
    low = -PITCH - MARGIN
    lay.rect("met3", -PITCH - MARGIN, low, columns * PITCH + SIDE + MARGIN, low + SIDE + 2 * MARGIN)
    lay.rect("met3", -1.5 * PITCH - MARGIN, top_row - MARGIN, (columns + 0.5) * PITCH + SIDE + MARGIN,
             top_row + SIDE + MARGIN)
    for x in (-PITCH, columns * PITCH):
        lay.rect("met3", x - MARGIN, low, x + SIDE + MARGIN, top_row)

    # straps, from the bottom dummies' margin to above the top row
    straps = {}
    for c in range(columns):
        x = c * PITCH + CENTRE
        lay.vline("met4", x, -PITCH + SIDE + 0.4, top_row + SIDE + MARGIN, STRAP)
        straps[c] = x
    return tracks, straps, low, top_row + SIDE + MARGIN


def build():
    lay = Layout("ccia_capnet")
    per_side = GEN.INPUT_UNITS + FIXED_UNITS + sum(GEN.GROUP_UNITS.values())
    rows = math.ceil(per_side / COLUMNS)
    slots = assign(rows)
    tracks, straps, array_bottom, array_top = array(lay, rows, slots)
    left, right = -1.5 * PITCH - MARGIN, (2 * COLUMNS + 0.5) * PITCH + SIDE + MARGIN
    axis = snap((left + right) / 2)
    spine = snap(left - 0.5)

    # xn bus on met3 just above the array, xp bus on met4 above it
    xn_y = snap(array_top + 1.5)
    xp_y = snap(xn_y + 2.0)
    for c, x in straps.items():
        if side_of(c) == "n":
            lay.rect("met4", x - STRAP / 2, array_top, x + STRAP / 2, xn_y + 0.25)
            lay.via3(x, xn_y)
        else:
            lay.rect("met4", x - STRAP / 2, array_top, x + STRAP / 2, xp_y)

    # reset switches and pseudo-resistors at the top, their rails above them
    # The xn block is drawn as the xp block and turned over about the axis. Drawn with its own tracks
    # on the right instead, it gave settle 0.09 fF more to xn than to xp.
    parts = {"p": reset_block("xp"), "n": reset_block("xn")}
    height = max(-part.bottom for part in parts.values())
    top_block = snap(xp_y + 3.0 + height)
    rails_top = {}
    for k, net in enumerate(["vss", "vcmi", "vrb", "settle"]):
        rails_top[net] = snap(top_block + 2.0 + k * 1.2)
    reset_x = {}
    for tag, part in parts.items():
        dx = snap(2 * PITCH) if tag == "p" else snap(2 * axis - 2 * PITCH)
        reach = dict(rails_top)
        reach[f"x{tag}"] = xp_y if tag == "p" else xn_y
        reset_x[tag] = land(lay, part, dx, top_block, reach, {"xp": 4}, mirror=tag == "n")
    for tag, y, layer in (("p", xp_y, "met4"), ("n", xn_y, "met3")):
        xs = [x for c, x in straps.items() if side_of(c) == tag] + [reset_x[tag][f"x{tag}"]]
        lay.hline(layer, y, min(xs) - 0.5, max(xs) + 0.5, 1.0)
    ends = [x for part in reset_x.values() for x in part.values()]
    for net, y in rails_top.items():
        lay.hline("met3", y, spine if net == "vss" else spine + 1.5, max(ends) + 0.5, 0.5)

    # Collectors under the array, an beside the bottom dummy row, then ap and fn. ap already sees the
    # dummy columns from both outer columns, so an takes the row to even out their load to vss. fn
    # goes beside ap, not fp: the coupling from a to its own side's f loads the bridge about a hundred
    # times over in the high range, and coupling to the other side's f takes some of that back.
    order = ["an", "ap", "fn", "fp", "sap", "san", "sbp", "sbn"]
    collectors = {net: snap(array_bottom - 1.25 - k * 1.2) for k, net in enumerate(order)}
    reach_x = {net: [] for net in order}
    passing = []
    for c, nets in tracks.items():
        for net, track in nets.items():
            y = collectors[net]
            if track["layer"] == "met2":
                lay.vline("met2", track["x"], y - 0.2, track["top"] + 0.2, TRACK_WIDTH)
            else:
                lay.vline("met1", track["x"], y - 0.2, track["top"] + 0.15)
                lay.via1(track["x"], y)
            lay.via2(track["x"], y)
            reach_x[net].append(track["x"])
            passing.append((track["x"], y))

    # A gate's stack onto a collector must miss the met2 tracks that come down past it.
    def fits(part, dx):
        return all(abs(track["x"] + dx - x) > 0.7 for net, track in part.tracks.items() if net in collectors
                   for x, y in passing if y <= collectors[net])

    # range gates and parks under the collectors, inverters between them, rails below
    gate_top = snap(collectors[order[-1]] - 3.0)
    gates = {"p": gate_parts("p", False), "n": gate_parts("n", True)}
    inverters = inverter_parts()
    bottom = min(part.bottom for part in (*gates["p"], *gates["n"], *inverters))
    rails_bottom = {net: snap(gate_top + bottom - 2.0 - k * 1.2)
                    for k, net in enumerate(["vss", "vdd", "lob", "hib", "lo", "hi"])}
    placed = []
    for tag, parts in gates.items():
        start = -3.2 if tag == "p" else 2 * axis + 3.2
        offsets, _ = side_by_side(parts, start, tag == "n", fits=fits)
        placed += [(part, dx, tag) for part, dx in zip(parts, offsets)]
    _, end = side_by_side(inverters, 0, False)
    offsets, _ = side_by_side(inverters, snap(axis - end / 2), False)
    placed += [(part, dx, None) for part, dx in zip(inverters, offsets)]
    ends = []
    for part, dx, tag in placed:
        reach = {net: y for net, y in {**rails_bottom, **collectors}.items() if net in part.tracks}
        xs = land(lay, part, dx, gate_top, reach)
        ends += xs.values()
        for net, x in xs.items():
            if net in collectors:
                reach_x[net].append(x)
    for net, y in collectors.items():
        lay.hline("met3", y, min(reach_x[net]) - 0.5, max(reach_x[net]) + 0.5, 0.5)
    for net, y in rails_bottom.items():
        lay.hline("met3", y, spine if net == "vss" else spine + 1.5, max(ends) + 0.5, 0.5)

    # one vss spine on the left joins both rails and the dummy ring
    lay.vline("met3", spine, rails_bottom["vss"] - 0.25, rails_top["vss"] + 0.25, 1.0)

    # ports
    lay.label("met4", "xp", reset_x["p"]["xp"], xp_y)
    lay.label("met3", "xn", reset_x["n"]["xn"], xn_y)
    for net in ("ap", "an", "fp", "fn"):
        lay.label("met3", net, min(reach_x[net]), collectors[net])
    for net in ("vss", "vdd", "hi", "lo"):
        lay.label("met3", net, spine + 2.0, rails_bottom[net])
    for net in ("vcmi", "vrb", "settle"):
        lay.label("met3", net, spine + 2.0, rails_top[net])
    return lay


def main():
    write_gds(build())


if __name__ == "__main__":
    sys.exit(main())
