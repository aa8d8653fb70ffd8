"""Layout of ccia_chopper, four low-Vt transmission gates in one mirrored row: writes build/gds/ccia_chopper.gds."""

import sys

from draw import BUS, RING, RING_GAP, Layout, Ring, gate_finger, snap, strip_contacts, write_gds

# One finger per device, w and l in um as in ip/ccia_chopper.spice. The strips are wider than the
# contact needs, so that a gate pad clears the c or d strip that runs down beside it (pitch 0.78 in
# both rows).
DEVICES = {
    "n": dict(w=16, l=0.15, sd=0.63),
    "p": dict(w=24, l=0.35, sd=0.43),
}

# Left half, from the left edge to the axis: strips and gates of each diffusion. The right half is its
# mirror image with a and b swapped and c and d swapped, so each of c and d has one strip in each row
# with a p1 gate on one side and a p2 gate on the other.
LEFT = [
    ("n", ["a", "c", "b"], ["p1", "p2"]),
    ("p", ["a", "c", "b"], ["p1b", "p2b"]),
]
SWAP = {"a": "b", "b": "a", "c": "d", "d": "c"}

CLOCKS = ["p1", "p2", "p1b", "p2b"]
AXIS_GAP = 1.0       # between the two p diffusions
WELL_GAP = 1.0       # from an n diffusion to the n-well
PORTS = ["a", "b", "c", "d", *CLOCKS]


def mirrored(strips, gates):
    return [SWAP[net] for net in reversed(strips)], list(reversed(gates))


def bus_heights():
    # a and b above the rows, as on the left half; the clocks, then c and d, below them
    top = max(size["w"] for size in DEVICES.values())
    heights = {"a": top + 0.7, "b": top + 0.7 + BUS}
    for k, net in enumerate(CLOCKS):
        heights[net] = -1.1 - k * BUS
    heights["c"] = heights["d"] = -1.1 - len(CLOCKS) * BUS
    return heights


def piece_width(kind, gates):
    size = DEVICES[kind]
    return (len(gates) + 1) * size["sd"] + len(gates) * size["l"]


def diffusion(lay, x, kind, strips, gates, buses):
    """One diffusion from x to the right at y = 0: a and b strips rise to their buses, c and d drop to theirs,
    and every gate has its pad below and drops to its clock bus."""
    size = DEVICES[kind]
    w, l, sd = size["w"], size["l"], size["sd"]
    pitch = sd + l
    width = piece_width(kind, gates)
    lay.rect("diff", x, 0, x + width, w)
    implant = "psdm" if kind == "p" else "nsdm"
    lay.rect(implant, x - 0.125, -0.125, x + width + 0.125, w + 0.125)
    lay.rect("lvtn", x - 0.18, -0.18, x + width + 0.18, w + 0.18)

    # source and drain strips
    for i, net in enumerate(strips):
        cx = x + i * pitch + sd / 2
        low, high = strip_contacts(lay, cx, 0, w)
        if net in ("a", "b"):
            lay.rect("met1", cx - 0.115, low - 0.06, cx + 0.115, buses[net])
        else:
            lay.rect("met1", cx - 0.115, buses[net], cx + 0.115, high + 0.06)
        lay.via1(cx, buses[net])

    # gates, pads below the diffusion
    pad_y = -0.45
    pads = []
    for j, net in enumerate(gates):
        pads.append(gate_finger(lay, x + sd + j * pitch, l, w + 0.15, pad_y, buses[net]))
    lay.rect("npc", pads[0] - 0.185, pad_y - 0.185, pads[-1] + 0.185, pad_y + 0.185)
    return x + width


def build():
    lay = Layout("ccia_chopper")
    buses = bus_heights()

    # left half from the axis outwards, then its mirror image
    (n_kind, n_strips, n_gates), (p_kind, p_strips, p_gates) = LEFT
    p_width = piece_width(p_kind, p_gates)
    n_width = piece_width(n_kind, n_gates)
    p_left = snap(-AXIS_GAP / 2 - p_width)
    well_left = p_left - 0.3 - RING_GAP - RING - 0.18
    n_left = snap(well_left - WELL_GAP - n_width)
    placed = [
        (n_left, n_kind, n_strips, n_gates),
        (p_left, p_kind, p_strips, p_gates),
        (snap(AXIS_GAP / 2), p_kind, *mirrored(p_strips, p_gates)),
        (snap(-n_left - n_width), n_kind, *mirrored(n_strips, n_gates)),
    ]

    # a and b change tracks at the axis, so that the right half is the mirror image of the left
    mirror = {**buses, "a": buses["b"], "b": buses["a"]}
    strip_x = {}
    for x, kind, strips, gates in placed:
        diffusion(lay, x, kind, strips, gates, buses if x < 0 else mirror)
        size = DEVICES[kind]
        for i, net in enumerate(strips):
            strip_x.setdefault(net, []).append(x + i * (size["sd"] + size["l"]) + size["sd"] / 2)

    # buses: the clocks across the whole row, c on the left half and d on the right
    left, right = n_left - 0.3, -n_left + 0.3
    for net in CLOCKS:
        lay.hline("met2", buses[net], left, right)
    for net in ("c", "d"):
        lay.hline("met2", buses[net], min(strip_x[net]) - 0.3, max(strip_x[net]) + 0.3)

    # a and b, b jogging on met2 at the axis and a passing over it on met3 between the two strips next to
    # the axis, where its vias stack on theirs
    low_track, high_track = buses["a"], buses["b"]
    crossing = snap(AXIS_GAP / 2 + DEVICES[p_kind]["sd"] / 2)
    lay.hline("met2", low_track, left, -crossing)
    lay.hline("met2", high_track, crossing, right)
    lay.hline("met2", high_track, left, 0.15)
    lay.hline("met2", low_track, -0.15, right)
    lay.vline("met2", 0, low_track - 0.15, high_track + 0.15)
    lay.via2(-crossing, low_track)
    lay.via2(crossing, high_track)
    lay.rect("met3", -crossing - 0.25, low_track - 0.25, crossing + 0.25, high_track + 0.25)

    # n-well ring around both p diffusions, substrate ring around everything
    low, high = min(buses.values()) - 0.15, max(buses.values()) + 0.15
    well = Ring(lay, p_left - 0.3, low, -p_left + 0.3, high, "n", "vdd")
    outer = Ring(lay, left, well.y0 - 0.18, right, well.y1 + 0.18, "p", "vss")

    # ports
    places = {"a": (left + 0.3, low_track), "b": (right - 0.3, low_track),
              "c": (strip_x["c"][0], buses["c"]), "d": (strip_x["d"][-1], buses["d"])}
    places.update({net: (left + 0.3, buses[net]) for net in CLOCKS})
    for net in PORTS:
        lay.label("met2", net, *places[net])
    lay.label("met1", "vdd", *well.stub)
    lay.label("met1", "vss", *outer.stub)
    return lay


def main():
    write_gds(build())


if __name__ == "__main__":
    sys.exit(main())
