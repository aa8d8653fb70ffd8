#!/usr/bin/env python3
"""Write ip/ccia_capnet.spice: the unit-capacitor arrays, range switches, reset and Rb."""
import pathlib

UNIT = "sky130_fd_pr__cap_mim_m3_1 w=3.715 l=3.715"
INPUT_UNITS = 100
# Cfb is 1 unit in the high range, 1 + 2 in the mid range and 1 + 2 + 7 in the low range.
GROUP_UNITS = {"a": 2, "b": 7}
GATE_WIDTHS = {"a": (3.5, 5.25), "b": (12.5, 19)}


def fet(name, drain, gate, source, body, model, width, length, call):
    area = width * 0.29
    perimeter = 2 * (width + 0.29)
    return [f"* make size {call}",
            f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width:g} L={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nf=1"]


def capacitors(prefix, top, bottom, count):
    return [f"XC{prefix}{index} {top} {bottom} {UNIT}" for index in range(count)]


# Drawn fingers of each range gate. The gates are static, so each is drawn as
# one finger of its whole width: the extraction then holds the same device in
# the same width bin as the schematic. Folding one moves its Vth and on-resistance,
# and then every finger must be its own instance here, sized with RON times the count.
GATE_FINGERS = {"a": 1, "b": 1}


def gate(name, drain, close, source, body, model, width, length, fingers, ron, ratio):
    lines = []
    for finger in range(fingers):
        suffix = str(finger) if fingers > 1 else ""
        call = (f"SWITCH=tg_lvt L=0.15 RON={ron * fingers / 1000:.4g}k VCH=0.3:1.3 CORNER=ss_cold "
                f"RATIO={ratio}")
        lines += fet(f"{name}{suffix}", drain, close, source, body, model, round(width / fingers, 3), length,
                     call)
    return lines


def range_group(tag, group, x, f, units, close, close_b, ron):
    """Units that join Cfb when `close` is high; open, their plates are parked on vss."""
    node = f"s{group}{tag}"
    wn, wp = GATE_WIDTHS[group]
    fingers = GATE_FINGERS[group]
    lines = capacitors(f"sw{group}{tag}", x, node, units)
    lines += gate(f"XMs{group}n{tag}", node, close, f, "vss", "nfet_01v8_lvt", wn, 0.15, fingers, ron, 1.5)
    lines += gate(f"XMs{group}p{tag}", node, close_b, f, "vdd", "pfet_01v8_lvt", wp, 0.35, fingers, ron, 1.5)
    lines += fet(f"XMpark{group}{tag}", node, close_b, "vss", "vss", "nfet_01v8", 1, 0.15,
                 "SWITCH=nfet_std L=0.15 RON=870 VCH=0:0.1 CORNER=ss_cold")
    return lines


def side(tag, x, a, f):
    lines = [f"* input capacitors, {tag} side"]
    lines += capacitors(f"in{tag}", x, a, INPUT_UNITS)
    lines += ["", f"* fixed feedback capacitor, {tag} side"]
    lines += capacitors(f"fb{tag}", x, f, 1)
    lines += ["", f"* range groups, {tag} side"]
    if tag == "p":
        lines += ["* Each gate keeps 1.2 kOhm for nine units, so every group settles its",
                  "* charge with the same time constant. Open groups are parked on vss, not",
                  "* vcm: the off lvt gates to fp leak up to a microamp at ff_hot, which",
                  "* pulled the vcm divider and with it the output common mode to the rail."]
    lines += range_group(tag, "a", x, f, GROUP_UNITS["a"], "hib", "hi", 5400)
    lines += range_group(tag, "b", x, f, GROUP_UNITS["b"], "lo", "lob", 1543)
    lines += ["", f"* reset and Rb, {tag} side"]
    if tag == "p":
        lines += ["* The reset switch is a standard nfet_01v8. At vcmi it still has 1.4 V",
                  "* of gate drive, and when off it leaks less onto xp than the lvt device.",
                  "* Rb gets its gate from a 300-finger replica in ccia_bias, so its",
                  "* forward current is 1/300 of the replica current at every corner."]
    lines += fet(f"XMrst{tag}", x, "settle", "vcmi", "vss", "nfet_01v8", 0.42, 0.15,
                 "SWITCH=nfet_std L=0.15 RON=400k VCH=0.15:0.8 CORNER=ss_cold")
    lines += fet(f"XMrb{tag}", x, "vrb", "vcmi", "vss", "nfet_01v8", 0.42, 4,
                 "DEV=nfet_01v8 L=4 ID=12p GMID=26.48 CORNER=tt")
    return lines


def inverter(out, into):
    return (fet(f"XMinv{out}p", out, into, "vdd", "vdd", "pfet_01v8", 1, 0.15,
                "DEV=pfet_01v8 L=0.15 ID=10u GMID=7.2 CORNER=tt")
            + fet(f"XMinv{out}n", out, into, "vss", "vss", "nfet_01v8", 0.42, 0.15,
                  "DEV=nfet_01v8 L=0.15 ID=10u GMID=5 CORNER=tt"))


def netlist():
    lines = ["* ccia_capnet: written by ip/gen_capnet.py, edit the script and rerun it",
             ".subckt ccia_capnet ap an xp xn fp fn hi lo settle vcmi vrb vdd vss",
             "",
             "* Every unit is its own instance so that each draws its own mismatch.",
             "* The bottom plate (c1, metal3) faces the choppers and the range",
             "* switches, the top plate (c0, capm) faces xp/xn.",
             ""]
    lines += side("p", "xp", "ap", "fp") + [""]
    lines += side("n", "xn", "an", "fn") + [""]
    lines += ["* complements of hi and lo"]
    lines += inverter("hib", "hi") + inverter("lob", "lo")
    lines += [".ends ccia_capnet"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = pathlib.Path(__file__).with_name("ccia_capnet.spice")
    target.write_text(netlist())
