"""Every transistor in ip/ carries the sizing call that gives its drawn width."""

import re
from pathlib import Path

import pytest

from pocketbridgeamp import gmid

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^X\S+\s.*?sky130_fd_pr__([np]fet_01v8(?:_lvt)?)\s+W=([\d.]+)\s+L=([\d.]+)", re.IGNORECASE)


def transistors():
    found = []
    for path in sorted((ROOT / "ip").glob("*.spice")):
        previous = ""
        for number, line in enumerate(path.read_text().splitlines(), 1):
            match = DEVICE.match(line)
            if match:
                found.append((f"{path.name}:{number}", previous, match.group(1), float(match.group(2)), float(match.group(3))))
            if line.strip():
                previous = line
    return found


def call_width(call, device):
    words = dict(word.split("=", 1) for word in call.split()[3:])
    corner = words.get("CORNER", "tt")
    if "SWITCH" in words:
        kind, flavor = gmid.SWITCHES[words["SWITCH"]]
        table = gmid.read_table(gmid.find_table(f"switch_{flavor}", words["L"], corner), gmid.SWITCH_COLUMNS, "vch")
        low, high = (gmid.parse_value(part, "VCH") for part in words["VCH"].split(":"))
        ratio = gmid.parse_value(words["RATIO"], "RATIO") if "RATIO" in words else None
        width, _, _ = gmid.size_switch(table, words["SWITCH"], gmid.parse_value(words["RON"], "RON"), low, high, ratio)
        if kind == "tg" and device.startswith("pfet"):
            # An lvt gate's table pairs the nfet at the call's length with the pfet at 0.35 um,
            # the shortest that pfet_01v8_lvt is modelled at, so that is the pfet's drawn length.
            pfet_width = width if ratio is None else gmid.round_width(ratio * width)
            return pfet_width, float(gmid.switch_pfet_length(flavor, words["L"]))
        return width, float(words["L"])
    if words["DEV"] != device:
        raise gmid.SizingError(f"the call sizes {words['DEV']}, the netlist draws {device}")
    table = gmid.read_table(gmid.find_table(words["DEV"], words["L"], corner), gmid.CHART_COLUMNS, "jd_a_per_um")
    gm = gmid.parse_value(words["GM"], "GM") if "GM" in words else None
    current = gmid.parse_value(words["ID"], "ID") if "ID" in words else None
    _, _, width = gmid.size_device(table, gmid.parse_value(words["GMID"], "GMID"), gm, current)
    return width, float(words["L"])


@pytest.mark.parametrize("place, call, device, width, length", transistors(), ids=lambda value: str(value))
def test_call_gives_the_drawn_width(place, call, device, width, length):
    assert call.startswith("* make size "), f"{place}: no sizing call above the transistor"
    sized, call_length = call_width(call, device)
    assert call_length == pytest.approx(length), f"{place}: call at L={call_length}, drawn L={length}"
    assert sized == pytest.approx(width, rel=0.05, abs=0.05), f"{place}: call gives W={sized}, drawn W={width}"
