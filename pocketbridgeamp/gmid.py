"""gm/ID charts and device sizing from simulated current-density sweeps."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from pocketbridgeamp import spice

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS_FILE = ROOT / "signoff" / "corners.toml"
CHART_SET_FILE = ROOT / "sizing" / "chart_set.txt"
CHART_DIR = ROOT / "build" / "charts"

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "nfet_01v8_lvt": "n",
    "pfet_01v8_lvt": "p",
}
FLAVORS = {
    "lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt"),
    "std": ("nfet_01v8", "pfet_01v8"),
}
SWITCHES = {
    f"{kind}_{flavor}": (kind, flavor)
    for flavor in FLAVORS
    for kind in ("nfet", "pfet", "tg")
}
MIN_WIDTH = 0.42
MIN_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8_lvt": 0.35}

# chart bench
DRAIN_VOLTAGE = 0.9
CHART_WIDTH = 2.0
DECADES = (-11.5, -4.0)
POINTS_PER_DECADE = 20
LOOP_GAIN = 1e4
GATE_LIMIT = 2.2
LOOP_ERROR = 0.01

# switch bench
SWITCH_WIDTH = 2.0
SWITCH_VDS = 1e-3
SWITCH_STEP = 0.01

CHART_COLUMNS = ["jd_a_per_um", "gm_id", "ft_hz", "gm_gds", "vgs", "gm_s", "gds_s", "cgg_f"]
SWITCH_COLUMNS = ["vch", "ron_w_nfet", "ron_w_pfet", "ron_w_tg"]
MIN_ROWS = 20
GROUP_SIZE = 4

NGSPICE_TIMEOUT = 300
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

class SizingError(Exception):
    pass


# inputs

def parse_value(text, name):
    try:
        return spice.number(text)
    except ValueError:
        raise SizingError(f"{name}={text} is not a number (examples: 100u, 6.667e-6, 1k)") from None


def length_name(length):
    try:
        value = float(length)
    except ValueError:
        raise SizingError(f"length L={length} is not a number")
    return f"{value:g}"


def load_corners(path=CORNERS_FILE):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    return {corner["name"]: corner for corner in data["corner"]}


def get_corner(name, path=CORNERS_FILE):
    corners = load_corners(path)
    if name not in corners:
        raise SizingError(f"unknown corner {name} (corners in {path.name}: {', '.join(corners)})")
    return corners[name]


def load_chart_set(path=CHART_SET_FILE):
    entries = []
    for line in Path(path).read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words:
            entries.extend((words[0], length_name(length)) for length in words[1:])
    return entries


def table_name(device, length, corner):
    return f"{device}_L{length_name(length)}_{corner}.csv"


def build_call(device, length, corner):
    return f"make charts DEV={device} L={length_name(length)} CORNER={corner}"


def check_device(device):
    if device in DEVICES or device.removeprefix("switch_") in FLAVORS:
        return
    known = ", ".join(list(DEVICES) + [f"switch_{flavor}" for flavor in FLAVORS])
    raise SizingError(f"unknown device {device} (known: {known})")


def find_table(device, length, corner, chart_dir=CHART_DIR):
    check_device(device)
    get_corner(corner)
    path = Path(chart_dir) / table_name(device, length, corner)
    in_set = (device, length_name(length)) in load_chart_set()
    if not path.exists():
        if not in_set:
            raise SizingError(f"length L={length_name(length)} of {device} is not in "
                              f"sizing/chart_set.txt and has no table; add it or run "
                              f"{build_call(device, length, corner)}")
        raise SizingError(f"missing table {path}; build it with {build_call(device, length, corner)}")
    return path


# ngspice

def run_ngspice(deck_path, text):
    deck_path.parent.mkdir(parents=True, exist_ok=True)
    (deck_path.parent / ".spiceinit").write_text(SPICEINIT)
    deck_path.write_text(text)
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SizingError(f"ngspice ran past {NGSPICE_TIMEOUT} s on {deck_path}")
    if result.returncode != 0:
        raise SizingError(f"ngspice failed on {deck_path} (exit {result.returncode}, see {log_path})")


def read_wrdata(path, expected_rows):
    if not path.exists():
        raise SizingError(f"ngspice wrote no data to {path}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] != expected_rows or not np.all(np.isfinite(data)):
        raise SizingError(f"{path} holds {data.shape[0]} finite rows, expected {expected_rows}; "
                          f"the sweep did not finish")
    return data


def junctions(width):
    return (f"ad={width * 0.29:.4g} as={width * 0.29:.4g} "
            f"pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g} nf=1")


def device_path(index, device):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def sweep_count():
    return int(round((DECADES[1] - DECADES[0]) * POINTS_PER_DECADE)) + 1


def chart_deck(device, benches, corner_name, data_names):
    corner = get_corner(corner_name)
    vdd = float(corner["vdd"])
    nmos = DEVICES[device] == "n"
    source = "0" if nmos else "vdd"
    gate_base = "" if nmos else f"{vdd}+"
    lines = [
        f"* gm/ID chart, {device} at {corner_name}",
        f".lib {KIT_LIB} {corner['process']}",
        f".temp {corner['temp']}",
        "* the weakest feeds are tens of fA, which the default gmin would swamp",
        ".option gmin=1e-15",
        "",
        f"Vsupply vdd 0 {vdd}",
        f"Vdensity x 0 {DECADES[1]}",
    ]
    for index, (length, width) in enumerate(benches, 1):
        feed = f"{width:g}*pow(10,v(x))"
        feed_nodes = f"0 d{index}" if nmos else f"d{index} 0"
        lines += [
            "",
            f"* L = {length} um, W = {width} um",
            f"XM{index} d{index} g{index} {source} {source} sky130_fd_pr__{device} "
            f"W={width:g} L={length} {junctions(width)}",
            f"Bfeed{index} {feed_nodes} I={feed}",
            f"Vhold{index} d{index} 0 {DRAIN_VOLTAGE if nmos else vdd - DRAIN_VOLTAGE:.4g}",
            f"Bservo{index} g{index} 0 V={gate_base}{GATE_LIMIT}*tanh({LOOP_GAIN:g}*i(Vhold{index})/({feed}))",
        ]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    saves = []
    for index in range(1, len(benches) + 1):
        op = device_path(index, device)
        saves.append([f"v(g{index})", f"i(Vhold{index})"] +
                     [f"{op}[{name}]" for name in ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")])
    lines.append("save " + " ".join(vector for group in saves for vector in group))
    # Sweep down from strong inversion: at the weak end the simulator's gmin stepping swamps
    # the feed and the servo can settle on a false point if it starts there.
    lines.append(f"dc Vdensity {DECADES[1]} {DECADES[0]} {-1.0 / POINTS_PER_DECADE:g}")
    for name, group in zip(data_names, saves):
        lines.append(f"wrdata {name} " + " ".join(group))
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def slope(values, points):
    """Five-point derivative on a near-uniform grid, second order at the two ends."""
    result = np.gradient(values, points, edge_order=2)
    step = np.diff(points).mean()
    result[2:-2] = (values[:-4] - 8 * values[1:-3] + 8 * values[3:-1] - values[4:]) / (12 * step)
    return result


def simulate_chart(device, benches, corner_name, work_dir, stem):
    """Run one deck holding a chart bench per (length, width); return one dict of columns per bench."""
    work_dir = Path(work_dir)
    nmos = DEVICES[device] == "n"
    vdd = float(get_corner(corner_name)["vdd"])
    data_names = [f"{stem}_{index}.dat" for index in range(1, len(benches) + 1)]
    run_ngspice(work_dir / f"{stem}.spice", chart_deck(device, benches, corner_name, data_names))

    results = []
    for (length, width), name in zip(benches, data_names):
        data = read_wrdata(work_dir / name, sweep_count())[::-1]
        exponent, gate, hold, gm_model, gds_model, cgg, cgso, cgdo, cgbo = data.T

        # Keep the longest run of densities that the holding source follows: a long device
        # can't take the strong-inversion feed within the gate limit, and a short one at
        # ff_hot leaks more than the weakest feed.
        feed = width * 10.0 ** exponent
        current = feed - hold if nmos else feed + hold
        held = np.abs(current / feed - 1) < LOOP_ERROR
        edges = np.diff(np.concatenate(([0], held.astype(int), [0])))
        starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
        longest = int(np.argmax(ends - starts)) if len(starts) else 0
        kept = slice(starts[longest], ends[longest]) if len(starts) else slice(0, 0)
        if kept.stop - kept.start < MIN_ROWS:
            raise SizingError(f"{device} L={length} followed the feed for only "
                              f"{kept.stop - kept.start} densities at {corner_name}")
        current, gate = current[kept], gate[kept]
        vgs = gate if nmos else vdd - gate

        # The model's gm leaves out the series resistance, so gm/ID comes from the slope of
        # Vgs against ln(ID) at the terminals. gm/gds is the same either way.
        gm_id = 1.0 / slope(vgs, np.log(current))
        density = current / width
        gm = gm_id * current
        gm_gds = np.abs(gm_model[kept]) / np.abs(gds_model[kept])

        # op cgg leaves out the overlap capacitances, so we add them back
        gate_cap = (np.abs(cgg) + np.abs(cgso) + np.abs(cgdo) + np.abs(cgbo))[kept]
        table = {
            "jd_a_per_um": density,
            "gm_id": gm_id,
            "ft_hz": gm / (2 * math.pi * gate_cap),
            "gm_gds": gm_gds,
            "vgs": vgs,
            "gm_s": gm,
            "gds_s": gm / gm_gds,
            "cgg_f": gate_cap,
        }
        results.append(table)
    return results


def switch_pfet_length(flavor, length):
    # pfet_01v8_lvt has no model below 0.35 um, so the lvt pfet stays there when L is shorter
    pfet = FLAVORS[flavor][1]
    return length_name(max(float(length), MIN_LENGTH[pfet]))


def switch_deck(flavor, length, corner_name, data_name):
    corner = get_corner(corner_name)
    vdd = float(corner["vdd"])
    nfet, pfet = FLAVORS[flavor]
    width = SWITCH_WIDTH
    pfet_length = switch_pfet_length(flavor, length)
    lines = [
        f"* switch on-resistance, {flavor} at {corner_name}",
        f".lib {KIT_LIB} {corner['process']}",
        f".temp {corner['temp']}",
        "",
        f"Vsupply vdd 0 {vdd}",
        "Vchannel ch 0 0",
        "",
        "* nfet alone",
        f"Vsense1 b1 ch {SWITCH_VDS:g}",
        f"XM1 b1 vdd ch 0 sky130_fd_pr__{nfet} W={width:g} L={length} {junctions(width)}",
        "",
        "* pfet alone",
        f"Vsense2 b2 ch {SWITCH_VDS:g}",
        f"XM2 b2 0 ch vdd sky130_fd_pr__{pfet} W={width:g} L={pfet_length} {junctions(width)}",
        "",
        "* transmission gate, equal widths",
        f"Vsense3 b3 ch {SWITCH_VDS:g}",
        f"XM3 b3 vdd ch 0 sky130_fd_pr__{nfet} W={width:g} L={length} {junctions(width)}",
        f"XM4 b3 0 ch vdd sky130_fd_pr__{pfet} W={width:g} L={pfet_length} {junctions(width)}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save i(Vsense1) i(Vsense2) i(Vsense3)",
        f"dc Vchannel 0 {vdd} {SWITCH_STEP:g}",
        f"wrdata {data_name} i(Vsense1) i(Vsense2) i(Vsense3)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def simulate_switch(flavor, length, corner_name, work_dir, stem):
    work_dir = Path(work_dir)
    vdd = float(get_corner(corner_name)["vdd"])
    data_name = f"{stem}.dat"
    run_ngspice(work_dir / f"{stem}.spice", switch_deck(flavor, length, corner_name, data_name))
    rows = int(round(vdd / SWITCH_STEP)) + 1
    data = read_wrdata(work_dir / data_name, rows)
    channel = data[:, 0]
    currents = np.maximum(np.abs(data[:, 1:]), 1e-30)
    ron_w = SWITCH_VDS / currents * SWITCH_WIDTH
    return {"vch": channel, "ron_w_nfet": ron_w[:, 0], "ron_w_pfet": ron_w[:, 1],
            "ron_w_tg": ron_w[:, 2]}


def measure_gm(device, length, width, current, corner_name, work_dir, span=0.02, points=41):
    """Current-fed bench with the drain held at 0.9 V; gm = 1/(dVgs/dId) at the given current."""
    corner = get_corner(corner_name)
    vdd = float(corner["vdd"])
    nmos = DEVICES[device] == "n"
    source = "0" if nmos else "vdd"
    feed = "Ifeed 0 d" if nmos else "Ifeed d 0"
    low, high = current * (1 - span), current * (1 + span)
    text = "\n".join([
        f"* current-fed gm bench, {device} at {corner_name}",
        f".lib {KIT_LIB} {corner['process']}",
        f".temp {corner['temp']}",
        "",
        f"Vsupply vdd 0 {vdd}",
        f"Vdrain ref 0 {DRAIN_VOLTAGE if nmos else vdd - DRAIN_VOLTAGE:.4g}",
        f"XM1 d g {source} {source} sky130_fd_pr__{device} W={width:g} L={length} {junctions(width)}",
        f"{feed} {current:.6g}",
        f"Eloop g 0 d ref {LOOP_GAIN:g}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(g)",
        f"dc Ifeed {low:.6g} {high:.6g} {(high - low) / (points - 1):.6g}",
        "wrdata gm_bench.dat v(g)",
        "quit",
        ".endc",
        ".end",
        "",
    ])
    work_dir = Path(work_dir)
    run_ngspice(work_dir / "gm_bench.spice", text)
    data = read_wrdata(work_dir / "gm_bench.dat", points)
    middle = points // 2
    feed_current, gate = data[:, 0], data[:, 1]
    slope = (gate[middle + 1] - gate[middle - 1]) / (feed_current[middle + 1] - feed_current[middle - 1])
    return 1.0 / abs(slope)


# tables

def write_table(path, columns, table):
    rows = np.column_stack([table[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(",".join(columns) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6e}" for value in row) + "\n")


def read_table(path, columns, key):
    path = Path(path)
    if not path.exists():
        raise SizingError(f"missing table {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip().split(",") != columns:
        raise SizingError(f"{path} has a wrong header (expected {','.join(columns)})")
    values = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.strip().split(",")
        if len(fields) != len(columns):
            raise SizingError(f"{path} line {number} has {len(fields)} fields, expected {len(columns)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path} line {number} has a non-numeric field")
        if not all(math.isfinite(value) for value in row):
            raise SizingError(f"{path} line {number} has a non-finite field")
        values.append(row)
    if len(values) < MIN_ROWS:
        raise SizingError(f"{path} has {len(values)} rows, expected at least {MIN_ROWS} (truncated?)")
    data = np.array(values)
    if np.any(np.diff(data[:, columns.index(key)]) <= 0):
        raise SizingError(f"{path} column {key} does not rise monotonically")
    return {name: data[:, index] for index, name in enumerate(columns)}


def plot_chart(path, table, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    density = table["jd_a_per_um"]
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6, 8))
    axes[0].semilogx(density, table["gm_id"])
    axes[0].set_ylabel("g_m/I_D (1/V)")
    axes[1].loglog(density, table["ft_hz"])
    axes[1].set_ylabel("f_T (Hz)")
    axes[2].loglog(density, table["gm_gds"])
    axes[2].set_ylabel("g_m/g_ds")
    axes[2].set_xlabel("I_D/W (A/um)")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.minorticks_off()
    axes[0].set_title(title, fontsize=10)
    figure.subplots_adjust(left=0.14, right=0.96, top=0.95, bottom=0.07, hspace=0.08)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def plot_switch(path, table, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for name, label in (("ron_w_nfet", "nfet"), ("ron_w_pfet", "pfet"), ("ron_w_tg", "tg")):
        axis.semilogy(table["vch"], table[name], label=label)
    axis.set_ylim(top=1e6)
    axis.set_xlabel("channel voltage (V)")
    axis.set_ylabel("Ron*W (Ohm*um)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.minorticks_off()
    axis.legend()
    figure.subplots_adjust(left=0.14, right=0.96, top=0.9, bottom=0.13)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def build_tables(device, lengths, corner_name, chart_dir=CHART_DIR):
    check_device(device)
    corner = get_corner(corner_name)
    chart_dir = Path(chart_dir)
    chart_dir.mkdir(parents=True, exist_ok=True)
    lengths = [length_name(length) for length in lengths]
    condition = f"{corner_name} ({corner['process']}, {corner['vdd']} V, {corner['temp']} C)"

    if device.startswith("switch_"):
        flavor = device.removeprefix("switch_")
        for length in lengths:
            stem = f"{device}_L{length}_{corner_name}"
            table = simulate_switch(flavor, length, corner_name, chart_dir, stem)
            write_table(chart_dir / f"{stem}.csv", SWITCH_COLUMNS, table)
            lengths_text = f"L = {length} um"
            if switch_pfet_length(flavor, length) != length:
                lengths_text += f" (pfet {switch_pfet_length(flavor, length)} um)"
            plot_switch(chart_dir / f"{stem}.png", table, f"{flavor} switches, {lengths_text}, {condition}")
        return

    for length in lengths:
        if float(length) < MIN_LENGTH[device]:
            raise SizingError(f"{device} has no model below L = {MIN_LENGTH[device]:g} um (asked for {length})")
    # A few lengths share one run to save loading the models.
    results = []
    for start in range(0, len(lengths), GROUP_SIZE):
        group = lengths[start:start + GROUP_SIZE]
        stem = f"{device}_L{group[0]}_{corner_name}" if len(group) == 1 else f"{device}_{corner_name}_{start // GROUP_SIZE}"
        results += simulate_chart(device, [(length, CHART_WIDTH) for length in group], corner_name, chart_dir, stem)
    for length, table in zip(lengths, results):
        name = table_name(device, length, corner_name)
        write_table(chart_dir / name, CHART_COLUMNS, table)
        plot_chart(chart_dir / name.replace(".csv", ".png"), table,
                   f"{device}, L = {length} um, {condition}")


def parse_table_name(path):
    match = re.fullmatch(r"(.+)_L([0-9.]+)_([a-z0-9_]+)\.csv", Path(path).name)
    if not match:
        raise SizingError(f"{path} is not a table name of the form DEV_L<L>_<CORNER>.csv")
    device, length, corner = match.groups()
    if length != length_name(length):
        raise SizingError(f"write the length as L={length_name(length)} to name {path}")
    return device, length, corner


# sizing

def round_width(width, up=False):
    grid = 0.05 if width < 10 else 0.5 if width < 100 else 5.0
    steps = width / grid
    steps = math.ceil(steps - 1e-9) if up else math.floor(steps + 0.5)
    return max(round(steps * grid, 6), MIN_WIDTH)


def density_at(table, gm_id):
    density, efficiency = table["jd_a_per_um"], table["gm_id"]
    top, bottom = efficiency.max(), efficiency[-1]
    if not bottom <= gm_id <= top:
        raise SizingError(f"g_m/I_D = {gm_id:g} is outside the table's range "
                          f"{bottom:.3g} to {top:.3g} 1/V")

    # walk down from strong inversion, because junction leakage bends the weak end over when hot
    for index in range(len(density) - 1, 0, -1):
        if efficiency[index - 1] >= gm_id:
            low, high = index - 1, index
            break
    fraction = (gm_id - efficiency[low]) / (efficiency[high] - efficiency[low])
    exponent = math.log10(density[low]) + fraction * (math.log10(density[high]) - math.log10(density[low]))
    return 10.0 ** exponent


def size_device(table, gm_id, gm=None, current=None):
    if (gm is None) == (current is None):
        raise SizingError("give exactly one of GM=... and ID=...")
    if gm_id <= 0:
        raise SizingError(f"GMID={gm_id:g} must be positive")
    density = density_at(table, gm_id)
    if current is None:
        current = gm / gm_id
    width = round_width(current / density)
    return density, current, width


def worst_switch(table, kind, low, high, ratio=None):
    channel = table["vch"]
    if not (channel[0] - 1e-9 <= low < high <= channel[-1] + 1e-9):
        raise SizingError(f"VCH={low:g}:{high:g} is outside the table's 0 to {channel[-1]:g} V")
    if ratio is None:
        column = np.log(table[f"ron_w_{kind}"])
    else:
        # Ron times Wn of a gate whose pfet is ratio times as wide, from the two devices' own columns
        column = -np.log(1 / table["ron_w_nfet"] + ratio / table["ron_w_pfet"])
    points = np.concatenate(([low], channel[(channel > low) & (channel < high)], [high]))
    values = np.exp(np.interp(points, channel, column))
    index = int(np.argmax(values))
    return points[index], values[index]


def size_switch(table, switch, ron, low, high, ratio=None):
    kind = SWITCHES[switch][0]
    if ron <= 0:
        raise SizingError(f"RON={ron:g} must be positive")
    if ratio is not None and (kind != "tg" or ratio <= 0):
        raise SizingError("RATIO=Wp/Wn is positive and only for a transmission gate")
    channel, ron_w = worst_switch(table, kind, low, high, ratio)
    width = round_width(ron_w / ron, up=True)
    return width, channel, ron_w


# command line

def command_charts(args):
    if args.table:
        device, length, corner = parse_table_name(args.table)
        build_tables(device, [length], corner, Path(args.table).parent)
    else:
        build_tables(args.device, args.lengths, args.corner, args.chart_dir)


def command_size(args):
    if args.switch:
        if args.switch not in SWITCHES:
            raise SizingError(f"unknown switch {args.switch} (known: {', '.join(SWITCHES)})")
        if args.ron is None or args.vch is None:
            raise SizingError("the switch form needs RON=... and VCH=low:high")
        kind, flavor = SWITCHES[args.switch]
        pfet = FLAVORS[flavor][1]
        if kind == "pfet" and args.length is not None and float(length_name(args.length)) < MIN_LENGTH[pfet]:
            raise SizingError(f"{pfet} has no model below L = {MIN_LENGTH[pfet]:g} um, "
                              f"so {args.switch} takes L={MIN_LENGTH[pfet]:g} or longer")
        path = args.table or find_table(f"switch_{flavor}", args.length, args.corner, args.chart_dir)
        table = read_table(path, SWITCH_COLUMNS, "vch")
        try:
            low, high = (parse_value(part, "VCH") for part in args.vch.split(":"))
        except ValueError:
            raise SizingError(f"VCH={args.vch} must be low:high in volts")
        ron = parse_value(args.ron, "RON")
        ratio = parse_value(args.ratio, "RATIO") if args.ratio else None
        width, channel, ron_w = size_switch(table, args.switch, ron, low, high, ratio)
        pwidth = width if ratio is None else round_width(ratio * width)
        widths = {"nfet": f"Wn {width:g} um", "pfet": f"Wp {width:g} um",
                  "tg": f"Wn {width:g} um, Wp {pwidth:g} um"}[kind]
        print(f"{widths}, worst Ron*W {ron_w:.4g} Ohm*um at {channel:.3g} V, "
              f"Ron {ron_w / width:.4g} Ohm")
        return

    if args.device is None or args.gmid is None:
        raise SizingError("the device form needs DEV=..., L=..., GMID=... and GM=... or ID=...")
    if args.table:
        path = args.table
    else:
        if args.device not in DEVICES:
            check_device(args.device)
            raise SizingError(f"{args.device} is a switch table; use SWITCH=... for it")
        path = find_table(args.device, args.length, args.corner, args.chart_dir)
    table = read_table(path, CHART_COLUMNS, "jd_a_per_um")
    gm = parse_value(args.gm, "GM") if args.gm else None
    current = parse_value(args.id, "ID") if args.id else None
    density, current, width = size_device(table, parse_value(args.gmid, "GMID"), gm, current)
    print(f"Jd {density * 1e6:.3g} uA/um, ID {current * 1e6:.4g} uA, W {width:g} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    charts = commands.add_parser("charts")
    charts.add_argument("--device")
    charts.add_argument("--lengths", nargs="+")
    charts.add_argument("--corner", default="tt")
    charts.add_argument("--table", help="build the one table of this path")
    charts.add_argument("--chart-dir", default=CHART_DIR)

    size = commands.add_parser("size")
    size.add_argument("--device")
    size.add_argument("--switch")
    size.add_argument("--length")
    size.add_argument("--corner", default="tt")
    size.add_argument("--gm")
    size.add_argument("--id")
    size.add_argument("--gmid")
    size.add_argument("--ron")
    size.add_argument("--vch")
    size.add_argument("--ratio", help="Wp/Wn of a transmission gate (default: equal widths)")
    size.add_argument("--table", help="read this table instead of the chart directory's")
    size.add_argument("--chart-dir", default=CHART_DIR)

    args = parser.parse_args(argv)
    try:
        if args.command == "charts":
            if not args.table and not (args.device and args.lengths):
                raise SizingError("charts needs --device and --lengths, or --table")
            command_charts(args)
        else:
            if not args.table and args.length is None:
                raise SizingError("give the length L=...")
            command_size(args)
    except SizingError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
