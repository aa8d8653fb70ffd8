"""Clock coupling of an extracted chopper: python3 layout/coupling.py [CELL] prints each phase's wiring
capacitance to a, b, c and d from build/extracted/CELL.spice (default ccia_chopper)."""

import os
import sys
from collections import defaultdict

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCKS = ["p1", "p1b", "p2", "p2b"]
NODES = ["a", "b", "c", "d"]
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}


def farads(text):
    text = text.lower().removeprefix("c=")
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def coupling(path):
    """Capacitance in fF between every pair of nets, from the C lines of a flat extraction."""
    between = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) >= 4 and words[0][0] in "Cc":
                pair = frozenset(words[1:3])
                between[pair] += farads(words[3]) * 1e15
    return between


def main(argv):
    cell = argv[0] if argv else "ccia_chopper"
    path = os.path.join(ROOT, "build", "extracted", f"{cell}.spice")
    if not os.path.exists(path):
        print(f"error: {os.path.relpath(path, ROOT)} is missing; run make extract first", file=sys.stderr)
        return 1
    between = coupling(path)
    print(f"Wiring capacitance in fF from {os.path.relpath(path, ROOT)} (devices' own overlap not included)")
    print()
    print("| Phase | a | b | c | d | a - b | c - d |")
    print("|---|---|---|---|---|---|---|")
    for clock in CLOCKS:
        values = {node: between[frozenset((clock, node))] for node in NODES}
        cells = [f"{values[node]:.4f}" for node in NODES]
        cells += [f"{values['a'] - values['b']:+.4f}", f"{values['c'] - values['d']:+.4f}"]
        print(f"| {clock} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
