"""Wiring capacitance of the drawn blocks in the top level's net names: python3 layout/coupling.py
[--out FILE] prints, or writes as markdown, the chopper's clock coupling and the input network's
table from build/extracted/*.spice."""

import argparse
import os
import subprocess
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}

# each drawn instance of the top level, with its ports renamed to the top level's nets
PLACED = {
    "CHin": ("ccia_chopper", {"a": "inp", "b": "inn", "c": "ap", "d": "an",
                              "p1": "pi1", "p1b": "pi1b", "p2": "pi2", "p2b": "pi2b"}),
    "CHfb": ("ccia_chopper", {"a": "outn", "b": "outp", "c": "fp", "d": "fn",
                              "p1": "pi1", "p1b": "pi1b", "p2": "pi2", "p2b": "pi2b"}),
    "capnet": ("ccia_capnet", {}),
    "core": ("ccia_core", {}),
}
LINES = ["pi1", "pi1b", "pi2", "pi2b", "p1", "p1b", "p2", "p2b", "settle", "hi", "lo"]
PAIRS = [("xp", "xn"), ("ap", "an"), ("fp", "fn")]
OUTPUTS = ["fp", "fn", "outp", "outn"]


def farads(text):
    text = text.lower().removeprefix("c=")
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def coupling(path):
    """Capacitance in fF between every pair of nets, from the C lines of a flat extraction."""
    between = defaultdict(float)
    ports = None
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words and words[0].lower() == ".subckt":
                ports = words[2:]
            if len(words) >= 4 and words[0][0] in "Cc":
                between[frozenset(words[1:3])] += farads(words[3]) * 1e15
    if ports is None:
        raise ValueError(f"{path}: no .subckt line")
    return between, ports


def top_level(extracted):
    """Coupling between top-level nets, summed over the drawn instances; nets inside a block keep the block's name."""
    total = defaultdict(float)
    for instance, (cell, rename) in PLACED.items():
        between, ports = extracted[cell]
        for pair, value in between.items():
            nets = [rename.get(net, net) if net in ports else f"{instance}.{net}" for net in pair]
            if len(set(nets)) == 2:
                total[frozenset(nets)] += value
    return total


def fmt(value):
    return f"{value:.3f}"


def network_table(total):
    lines = ["| Line | " + " | ".join(f"{p} | {n} | {p} - {n}" for p, n in PAIRS) + " |",
             "|---|" + "---|---|---|" * len(PAIRS)]
    for line in LINES:
        cells = []
        for positive, negative in PAIRS:
            a, b = total[frozenset((line, positive))], total[frozenset((line, negative))]
            cells += [fmt(a), fmt(b), f"{a - b:+.3f}"]
        lines.append(f"| {line} | " + " | ".join(cells) + " |")
    return lines


def output_table(total):
    lines = ["| From | " + " | ".join(OUTPUTS) + " |", "|---|" + "---|" * len(OUTPUTS)]
    for net in ("xp", "xn"):
        lines.append(f"| {net} | " + " | ".join(fmt(total[frozenset((net, other))]) for other in OUTPUTS) + " |")
    return lines


def chopper_table(between):
    lines = ["| Phase | a | b | c | d | a - b | c - d |", "|---|---|---|---|---|---|---|"]
    for clock in ("p1", "p1b", "p2", "p2b"):
        values = [between[frozenset((clock, node))] for node in "abcd"]
        lines.append(f"| {clock} | " + " | ".join(f"{value:.4f}" for value in values)
                     + f" | {values[0] - values[1]:+.4f} | {values[2] - values[3]:+.4f} |")
    return lines


def report(extracted, source):
    total = top_level(extracted)
    return "\n".join([
        f"Wiring capacitance in fF between the nets of the drawn blocks, from their extractions ({source}).",
        "The devices' own overlap capacitance is in their models and not in these figures.",
        "",
        "ccia_chopper alone, by its ports:",
        "",
        *chopper_table(extracted["ccia_chopper"][0]),
        "",
        "Each switching line to the input network's pairs, summed over CHin, CHfb, ccia_capnet and ccia_core:",
        "",
        *network_table(total),
        "",
        "xp and xn to the feedback and output nets:",
        "",
        *output_table(total),
    ]) + "\n"


def commit():
    result = subprocess.run(["git", "-C", ROOT, "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "-C", ROOT, "status", "--porcelain", "ip", "layout"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError("no git commit to name")
    return result.stdout.strip() + (" with local changes to ip/ or layout/" if dirty.stdout.strip() else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/coupling.py")
    parser.add_argument("--out", help="markdown file to write instead of printing")
    args = parser.parse_args(argv)
    extracted = {}
    for cell in sorted({cell for cell, _ in PLACED.values()}):
        path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
        if not os.path.exists(path):
            print(f"error: {os.path.relpath(path, ROOT)} is missing; run make extract first", file=sys.stderr)
            return 1
        extracted[cell] = coupling(path)
    if not args.out:
        print(report(extracted, "build/extracted"), end="")
        return 0
    text = (f"<!-- Generated by layout/coupling.py (make coupling); edit that script, not this file. -->\n"
            f"# Coupling in the drawn input network\n\n"
            + report(extracted, f"`make extract` at commit {commit()}"))
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"wrote {os.path.relpath(args.out, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
