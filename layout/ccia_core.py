"""Layout of ccia_core (ccia_ota and ccia_cmfb), hand placed and wired: writes build/gds/ccia_core.gds."""

import sys

from draw import (RING, RING_GAP, ROW_GAP, TRACK, Layout, common_row, meander, mim, place_group, resistor, row_width,
                  snap, split_row, stack, write_gds)

# Devices, w and l per finger in um. A pattern lists the fingers from left to right, A for the xp side
# (fa, o1a, outp) and B for the xn side, so its length is the finger count. Totals must match
# ip/ccia_ota.spice and ip/ccia_cmfb.spice.
DEVICES = {
    "pair":      dict(w=12, l=1, rows=("AABBBBAA", "BBAAAABB")),  # 96 a side, a dummy at each row end
    "tail":      dict(w=8, l=2, pattern="A" * 16),                # 128
    "top":       dict(w=6.75, l=2, pattern="AABBBBAA"),           # 27 a side
    "gm4_top":   dict(w=2.9, l=2, pattern="AB"),
    "gm4_pair":  dict(w=2.325, l=2, pattern="ABBA"),              # 4.65 a side
    "gm4_tail":  dict(w=1.25, l=16, pattern="AB"),
    "gm4_r":     dict(w=0.5, l=560, legs=16),
    "pswitch":   dict(w=1, l=0.35),
    "pcascode":  dict(w=13.5, l=2, pattern="AAAABBBBBBBBAAAA"),   # 108 a side
    "load":      dict(w=10, l=2, pattern="AABBBBAA"),             # 40 a side
    "diode":     dict(w=3.25, l=2),                               # 6.5 each in two fingers
    "driver":    dict(w=5, l=1, pattern="ABBA"),                  # 10 a side
    "ncascode":  dict(w=18, l=4, pattern="AAABBBBBBAAA"),         # 108 a side
    "nswitch":   dict(w=1, l=0.15),
    "sink":      dict(w=4, l=16, rows=("ABBAABB", "BAABBAA")),    # 28 a side
    "cmfb_pair": dict(w=2, l=1),                                  # 4 each in two fingers
    "cmfb_tail": dict(w=4, l=16),
    "miller_r":  dict(w=1, l=30),
    "sense_r":   dict(w=0.5, l=400, legs=16),
    "miller_c":  dict(side=38, units=2),
    "sense_c":   dict(side=5),
}

def row_spec(kind, device, segments, lvt=False, bottom=None):
    size = DEVICES[device]
    top = list(dict.fromkeys(net for _, strips in segments for net in strips))
    bottom = bottom or list(dict.fromkeys(net for gates, _ in segments for net in gates))
    return dict(kind=kind, w=size["w"], l=size["l"], segments=segments, top=top, bottom=bottom, lvt=lvt)


def amplifier_rows():
    def pick(a, b):
        return lambda side: a if side == "A" else b

    def pattern(name):
        return DEVICES[name]["pattern"]

    def dummies(segments):
        return [(["tail", *gates, "tail"], ["tail", *strips, "tail"]) for gates, strips in segments]

    # The gate buses of xp and xn lie between two tail buses, in opposite orders in the two rows.
    pair = [
        row_spec("p", "pair", dummies(common_row(fingers, pick("xp", "xn"), pick("fa", "fb"), "tail")), bottom=order)
        for fingers, order in zip(DEVICES["pair"]["rows"], (["tail", "xp", "xn", "tail"], ["tail", "xn", "xp", "tail"]))
    ]
    tail = row_spec("p", "tail", common_row(pattern("tail"), pick("vbp", "vbp"), pick("tail", "tail"), "vdd"))
    top = row_spec("p", "top", common_row(pattern("top"), pick("cmi", "cmi"), pick("ta", "tb"), "vdd"))
    gm4_top = row_spec("p", "gm4_top", common_row(pattern("gm4_top"), pick("vbp", "vbp"), pick("ta", "tb"), "vdd",
                                                  drain_first=True))
    # Gm4 pair with its drains on the outer strips, so that ta and tb get the same junction area
    gm4_pair = row_spec("n", "gm4_pair", split_row(pattern("gm4_pair"), pick("vrp", "vrn"), pick("ga", "gb"),
                                                   pick("ta", "tb"), mirror=True), lvt=True)
    gm4_tail = row_spec("n", "gm4_tail", common_row(pattern("gm4_tail"), pick("vbn", "vbn"), pick("ga", "gb"), "vss",
                                                    drain_first=True))
    pswitch = row_spec("p", "pswitch", [(["p2", "p1", "p2", "p1"], ["pa", "ta", "pb", "tb", "pa"])], lvt=True)
    pcascode = row_spec("p", "pcascode", split_row(pattern("pcascode"), pick("vbpc", "vbpc"), pick("o1a", "o1b"), pick("pa", "pb")))
    load = row_spec("p", "load", common_row(pattern("load"), pick("vbp", "vbp"), pick("outp", "outn"), "vdd"))
    diode = row_spec("p", "diode", [(["cr", "cmo", "cmo", "cr"], ["cr", "vdd", "cmo", "vdd", "cr"])])
    driver = row_spec("n", "driver", common_row(pattern("driver"), pick("o1a", "o1b"), pick("outp", "outn"), "vss", drain_first=True))
    ncascode = row_spec("n", "ncascode", split_row(pattern("ncascode"), pick("vbnc", "vbnc"), pick("o1a", "o1b"), pick("na", "nb")))
    nswitch = row_spec("n", "nswitch", [(["p2b", "p1b", "p2b", "p1b"], ["na", "fa", "nb", "fb", "na"])])
    cmfb_pair = row_spec("n", "cmfb_pair", [(["vcm", "vsense", "vsense", "vcm"], ["cr", "ct", "cmo", "ct", "cr"])])
    cmfb_tail = row_spec("n", "cmfb_tail", [(["vbn"], ["ct", "vss"])])

    # tap rings from the top down, n-well rings tied to vdd and substrate rings to vss
    upper = {
        "tail": ("n", [tail]), "top": ("n", [top, gm4_top]), "gm4": ("p", [gm4_pair, gm4_tail]),
        "pswitch": ("n", [pswitch]), "pcascode": ("n", [pcascode]), "load": ("n", [load]), "diode": ("n", [diode]),
        "driver": ("p", [driver]), "ncascode": ("p", [ncascode]), "nswitch": ("p", [nswitch]),
        "cmfb_pair": ("p", [cmfb_pair]), "cmfb_tail": ("p", [cmfb_tail]),
    }
    sinks = [
        row_spec("n", "sink", common_row(fingers, pick("vbn", "vbn"), pick("fa", "fb"), "vss", drain_first=True))
        for fingers in DEVICES["sink"]["rows"]
    ]
    return pair, upper, sinks


LEFT = ["vss", "vdd", "tail", "fa", "fb", "na", "nb", "ta", "tb", "pa", "pb", "ct", "cr", "cmo", "cmi",
        "vcm", "vbp", "vbn", "vbnc", "vbpc", "p2b", "p1b", "p2", "p1"]
RIGHT = ["o1a", "o1b", "outp", "outn", "vsense"]
PORTS = ["xp", "xn", "outp", "outn", "p1", "p1b", "p2", "p2b", "vcm", "vbp", "vbn", "vbnc", "vbpc", "vrp", "vrn",
         "cmo", "cmi", "vdd", "vss"]


def build():
    lay = Layout("ccia_core")
    pair, upper, sinks = amplifier_rows()

    # left channel
    x = -(0.3 + RING_GAP + RING) - 1.2
    for net in LEFT:
        width = 1.0 if net in ("vdd", "vss") else 0.3
        x -= width / 2
        lay.track(net, x, width)
        x -= width / 2 + TRACK - 0.3

    # input pair, its own well tied to tail; xp and xn leave upwards on the right
    pair_width = max(row_width(spec) for spec in pair)
    lay.track("xp", pair_width + 0.3 + RING_GAP + RING + 1.8)
    lay.track("xn", pair_width + 0.3 + RING_GAP + RING + 2.4)
    upper_width = max(row_width(spec) for _, specs in upper.values() for spec in specs)
    right = upper_width + 0.3 + RING_GAP + RING + 2.0
    for k, net in enumerate(RIGHT):
        lay.track(net, right + k * 1.0, 0.3, "met3")

    # Gm4 gates end inside its own ring, away from the clock and input tracks, and its sources rise on met3
    # to the resistor above the ring
    gm4_pair, gm4_tail = upper["gm4"][1]
    lay.track("vrp", row_width(gm4_pair) + 1.2)
    lay.track("vrn", row_width(gm4_pair) + 1.8)
    gm4_right = max(row_width(gm4_pair), row_width(gm4_tail)) + 0.3 + RING_GAP + RING
    lay.track("ga", gm4_right + 1.0, 0.3, "met3")
    lay.track("gb", gm4_right + 2.0, 0.3, "met3")

    ring, rows = place_group(lay, 0, pair, "n", "tail")
    shields = (lay.tracks["xp"]["x"] - 0.6, lay.tracks["xn"]["x"] + 0.6)
    ys = [y for row in rows for _, y in row.shields]
    for y in ys:
        lay.hline("met2", y, rows[0].x1 + 0.3, shields[1] + 0.16)
        for x in shields:
            lay.via1(x, y)
    for x in shields:
        lay.vline("met1", x, min(ys) - 0.3, 1.0)

    top = ring.y0 - ROW_GAP
    rings = {}
    for name, (kind, specs) in upper.items():
        rings[name] = place_group(lay, top, specs, kind, "vdd" if kind == "n" else "vss")[0]
        top = rings[name].y0 - ROW_GAP
    rows_bottom = top
    gm4_resistor(lay, rings)

    passives_bottom = passives(lay, right + len(RIGHT) * 1.0 + 3.0)
    place_group(lay, min(rows_bottom, passives_bottom - 3.0), sinks, "p", "vss")

    lay.draw_tracks(reach={"xp": 1.0, "xn": 1.0})
    for net in PORTS:
        track = lay.tracks[net]
        lay.label(track["layer"], net, track["x"], max(track["ys"] + ([1.0] if net in ("xp", "xn") else [])))
    return lay


def gm4_resistor(lay, rings):
    """XRg above the Gm4 ring and right of the rings beside it, both heads down near the ga and gb tracks."""
    size = DEVICES["gm4_r"]
    w, legs = size["w"], size["legs"]
    leg = snap((size["l"] - (legs - 1) * (w + 0.6)) / legs)
    base = rings["gm4"].y1 + 1.5 + 2.16
    beside = [ring.x1 for ring in rings.values() if ring.y0 < base + leg + w + 2.0 and ring.y1 > base - 4.0]
    x = snap(max(beside + [lay.tracks["gb"]["x"]]) + 2.5)
    first, last = meander(lay, x, base, w, size["l"], legs)

    # the gb stub passes below the ga head
    for (hx, hy), net, shift in ((first, "ga", 0.4), (last, "gb", -0.4)):
        lay.via1(hx, hy + shift)
        lay.join(net, hx, hy + shift)


def passives(lay, left):
    """Miller capacitors and nulling resistors, then the CMFB sense network, mirrored about one vertical axis."""
    miller, nulling = DEVICES["miller_c"], DEVICES["miller_r"]
    sense_r, sense_c = DEVICES["sense_r"], DEVICES["sense_c"]
    side = miller["side"]
    axis = snap(left + 2.0 + side + 1.0)

    # Miller capacitors: top plates outp and outn, bottom plates za and zb
    cap_top = -1.0 - (miller["units"] - 1) * (side + 2.0) - side
    for sign in (-1, 1):
        x0 = axis + 2.0 if sign > 0 else axis - 2.0 - side
        mim(lay, x0, cap_top, side, miller["units"])

    # top plates leave at the outer corners, B below A so that its stub passes under A's
    lanes = {-1: cap_top - 4.0, 1: cap_top - 5.5}
    for sign, net in ((-1, "outp"), (1, "outn")):
        ex = axis + sign * (side + 1.0)
        lay.rect("met4", ex - 0.5, lanes[sign] - 0.15, ex + 0.5, cap_top + 0.5)
        lay.join(net, ex, lanes[sign], "met4")

    # nulling resistors below, the za and zb plates reaching their upper heads on met3
    body = nulling["l"] - 0.16
    r_top = cap_top - 9.0
    r_y = r_top - 2.16 - body
    heads = {}
    for sign in (-1, 1):
        rx = axis + sign * 10.0
        low, high = resistor(lay, rx, r_y, nulling["w"], nulling["l"])
        lay.rect("met3", rx - 0.5, high[1], rx + 0.5, cap_top - 0.5)
        stack(lay, rx, high[1], 1, 3)
        heads[sign] = low
    o1 = {-1: ("o1a", 0.0), 1: ("o1b", -2.0)}
    for sign, (net, drop) in o1.items():
        hx, hy = heads[sign]
        lay.rect("met1", hx - 0.145, hy + drop - 0.3, hx + 0.145, hy)
        stack(lay, hx, hy + drop, 1, 4)
        lay.join(net, hx, hy + drop, "met4")

    # sense resistors folded below, vsense heads inside, output heads outside
    legs = sense_r["legs"]
    m_top = r_y - 2.16 - 6.0
    pitch = sense_r["w"] + 0.6
    leg = snap((sense_r["l"] - (legs - 1) * pitch) / legs)
    m_y = m_top - sense_r["w"] - leg
    outer = {}
    for sign in (-1, 1):
        _, outer[sign] = meander(lay, axis + sign * 1.5, m_y, sense_r["w"], sense_r["l"], legs, flip=sign < 0)
    hy = m_y - 2.16 / 2
    lay.rect("met1", axis - 1.5, hy - 0.145, axis + 1.5, hy + 0.145)
    for sign, (net, drop) in ((-1, ("outp", 0.0)), (1, ("outn", -2.0))):
        ox, oy = outer[sign]
        lay.rect("met1", ox - 0.145, oy + drop - 0.3, ox + 0.145, oy)
        stack(lay, ox, oy + drop, 1, 4)
        lay.join(net, ox, oy + drop, "met4")

    # sense capacitors on one vsense plate, which reaches the vsense heads and the vsense track
    c = sense_c["side"]
    c_top = hy - 6.0
    for sign in (-1, 1):
        mim(lay, axis + 3.0 if sign > 0 else axis - 3.0 - c, c_top - c, c)
    lay.rect("met3", axis - 3.0 - c - 1.0, c_top - c - 1.0, axis + 3.0 + c + 1.0, c_top + 1.0)
    lay.rect("met3", axis - 0.5, c_top + 0.5, axis + 0.5, hy)
    stack(lay, axis, hy, 1, 3)
    plate_y = c_top - c / 2
    lay.hline("met3", plate_y, lay.tracks["vsense"]["x"], axis - 3.0 - c - 0.5, 1.0)
    lay.tracks["vsense"]["ys"].append(plate_y)
    lanes = {-1: c_top - c - 4.0, 1: c_top - c - 5.5}
    for sign, net in ((-1, "outp"), (1, "outn")):
        ex = axis + sign * (3.0 + c / 2)
        lay.rect("met4", ex - 0.5, lanes[sign] - 0.15, ex + 0.5, c_top - c + 0.5)
        lay.join(net, ex, lanes[sign], "met4")
    return lanes[1] - 1.0


def main():
    write_gds(build())


if __name__ == "__main__":
    sys.exit(main())
