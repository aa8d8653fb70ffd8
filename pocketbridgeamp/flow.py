"""Figures of the routed control logic from the flow's reports, and its SPICE netlist.

    python3 -m pocketbridgeamp.flow report      slacks at both corners and routing violations
    python3 -m pocketbridgeamp.flow netlist     build/ctrl/ccia_ctrl.spice from the routed Verilog
"""

import argparse
import glob
import json
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = "build/flow"
DESIGN_DIRS = "sky130hd/ccia_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SOURCES = ["rtl/ccia_ctrl.sv", "flow/*"]

KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
PORTS = ["clk", "rst_n", "range", "mid", "rrl", "settle", "hi", "lo", "freeze", "clear"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


class FlowError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such file; has the flow run (make flow)?")
    with open(path) as handle:
        return handle.read()


# Timing


def corner_slacks(text):
    """Worst slack of each (corner, check) section of the per-corner report."""
    sections = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        header = re.fullmatch(r"==== corner (\S+) (\S+)", line.strip())
        if header:
            current = header.groups()
            if current in sections:
                raise FlowError(f"line {number}: section {' '.join(current)} appears twice")
            sections[current] = []
            continue
        if current is None:
            continue
        corner = re.fullmatch(r"Corner: (\S+)", line.strip())
        if corner and corner.group(1) != current[0]:
            raise FlowError(f"line {number}: a path of corner {corner.group(1)} under {current[0]}")
        if "slack (" in line:
            slack = re.fullmatch(r"\s*(-?\d+\.\d+)\s+slack \((?:MET|VIOLATED)\)\s*", line)
            if not slack:
                raise FlowError(f"line {number}: unreadable slack '{line.strip()}'")
            sections[current].append(float(slack.group(1)))
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if values is None:
                raise FlowError(f"no section for {check} at corner {corner}")
            if not values:
                raise FlowError(f"no timed path for {check} at corner {corner}")
            worst[(corner, check)] = min(values)
    return worst


# Routing


def drc_count(text):
    """Violations listed by detailed routing (an empty report lists none)."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def route_metric(metrics):
    if "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("the routing metrics hold no detailedroute__route__drc_errors")
    value = metrics["detailedroute__route__drc_errors"]
    if not isinstance(value, int) or value < 0:
        raise FlowError(f"detailedroute__route__drc_errors is {value!r}")
    return value


def route_violations(report_text, metrics):
    # The report is empty when routing is clean, so its count must agree with the metric to
    # tell a clean route from a lost report.
    listed = drc_count(report_text)
    counted = route_metric(metrics)
    if listed != counted:
        raise FlowError(f"the DRC report lists {listed} violations and the metrics count {counted}")
    return listed


# Report


def stale_sources(stamp, sources, root):
    stamp_time = os.path.getmtime(stamp)
    found = []
    for pattern in sources:
        for path in glob.glob(os.path.join(root, pattern)):
            if os.path.getmtime(path) > stamp_time:
                found.append(os.path.relpath(path, root))
    return found


def report(work, sources=SOURCES, root=ROOT):
    reports = os.path.join(work, "reports", DESIGN_DIRS)
    logs = os.path.join(work, "logs", DESIGN_DIRS)
    checks_path = os.path.join(reports, "6_corner_checks.rpt")
    slacks = corner_slacks(read_text(checks_path))
    try:
        metrics = json.loads(read_text(os.path.join(logs, "5_2_route.json")))
    except json.JSONDecodeError as error:
        raise FlowError(f"5_2_route.json: {error}") from None
    violations = route_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), metrics)
    stale = stale_sources(checks_path, sources, root)
    if stale:
        raise FlowError(f"changed since the flow ran: {', '.join(stale)} (run make flow)")
    return {
        "setup_slack_ns": min(slacks[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold")] for corner in CORNERS),
        "route_violations": violations,
    }


# Netlist


TOKEN = re.compile(r"\\(\S+)|([A-Za-z_][A-Za-z0-9_$]*(?:\[\d+\])?)|(\d+'[bB][01])|(\S)")


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    found = []
    for match in TOKEN.finditer(text):
        escaped, name, constant, mark = match.groups()
        if escaped is not None:
            found.append(("name", escaped))
        elif name is not None:
            found.append(("name", name))
        elif constant is not None:
            found.append(("constant", constant[-1]))
        else:
            found.append(("mark", mark))
    return found


def statements(found):
    statement = []
    for token in found:
        if token == ("mark", ";"):
            yield statement
            statement = []
        else:
            statement.append(token)
    if any(kind != "name" or value != "endmodule" for kind, value in statement):
        raise FlowError("the Verilog ends inside a statement")
    if statement:
        yield statement


def read_verilog(text, top):
    """Ports, assigns and cell instances of module top in a flat gate-level netlist."""
    found = tokens(text)
    module = None
    instances, assigns, ports = [], [], []
    for statement in statements(found):
        if statement and statement[0] == ("name", "endmodule"):
            statement = statement[1:]
            if module == top:
                module = "done"
        if not statement:
            continue
        words = [value for _, value in statement]
        if words[0] == "module":
            module = words[1]
            continue
        if module != top:
            continue
        if words[0] in ("input", "output", "inout"):
            if "[" in words:
                raise FlowError(f"bus port in '{' '.join(words)}'")
            ports.extend(word for word in words[1:] if word != ",")
        elif words[0] == "wire":
            if "[" in words:
                raise FlowError(f"bus wire in '{' '.join(words)}'")
        elif words[0] == "assign":
            if len(statement) != 4 or words[2] != "=":
                raise FlowError(f"unreadable assign '{' '.join(words)}'")
            assigns.append((statement[1], statement[3]))
        else:
            instances.append(read_instance(statement))
    if module != "done":
        raise FlowError(f"no complete module {top}")
    return ports, assigns, instances


def read_instance(statement):
    words = [value for _, value in statement]
    if len(statement) < 4 or statement[0][0] != "name" or statement[1][0] != "name" or words[2] != "(" or words[-1] != ")":
        raise FlowError(f"unreadable statement '{' '.join(words)}'")
    cell, name = words[0], words[1]
    pins = {}
    body = statement[3:-1]
    position = 0
    while position < len(body):
        if body[position] == ("mark", ","):
            position += 1
            continue
        if body[position] != ("mark", ".") or position + 3 >= len(body):
            raise FlowError(f"{name}: only named pin connections are read")
        pin = body[position + 1][1]
        if body[position + 2] != ("mark", "("):
            raise FlowError(f"{name}: unreadable connection of pin {pin}")
        if body[position + 3] == ("mark", ")"):
            pins[pin] = None
            position += 4
            continue
        if position + 4 >= len(body) or body[position + 4] != ("mark", ")"):
            raise FlowError(f"{name}: pin {pin} connects to an expression")
        pins[pin] = body[position + 3]
        position += 5
    return cell, name, pins


def kit_subcircuits(text):
    """Pin order, device count and transistor count of every subcircuit in the kit's cell netlist."""
    cells = {}
    current = None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"pins": [word for word in words[2:] if "=" not in word], "devices": 0, "transistors": 0}
        elif keyword == ".ends":
            current = None
        elif current and not keyword.startswith("*") and not keyword.startswith("."):
            cells[current]["devices"] += 1
            model = [word for word in words if "=" not in word][-1]
            if "fet" in model:
                cells[current]["transistors"] += 1
    return cells


def def_components(text):
    section = re.search(r"^COMPONENTS \d+ ;(.*?)^END COMPONENTS", text, flags=re.S | re.M)
    if not section:
        raise FlowError("the DEF has no COMPONENTS section")
    return re.findall(r"^\s*-\s+(\S+)\s+(\S+)", section.group(1), flags=re.M)


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class Nodes:
    """Legal, distinct SPICE names for the netlist's nets, with assigned nets merged."""

    def __init__(self, ports):
        self.parent = {}
        self.names = {}
        self.taken = {port.lower(): port for port in ports + ["vdd", "vss"]}
        for port in ports:
            self.names[port] = port

    def root(self, net):
        while self.parent.get(net, net) != net:
            net = self.parent[net]
        return net

    def join(self, left, right):
        left, right = self.root(left), self.root(right)
        if left == right:
            return
        # a port keeps its own name
        if right in self.names and left not in self.names:
            left, right = right, left
        if left in self.names and right in self.names:
            raise FlowError(f"assign joins the ports {left} and {right}")
        self.parent[right] = left

    def name(self, net):
        net = self.root(net)
        if net not in self.names:
            self.names[net] = self.fresh(spice_name(net))
        return self.names[net]

    def fresh(self, base):
        candidate, count = base, 1
        while candidate.lower() in self.taken:
            candidate = f"{base}_{count}"
            count += 1
        self.taken[candidate.lower()] = candidate
        return candidate


def spice_netlist(verilog_text, def_text, kit_text, source):
    ports, assigns, instances = read_verilog(verilog_text, "ccia_ctrl")
    if sorted(ports) != sorted(PORTS):
        raise FlowError(f"the routed module's ports are {', '.join(ports)}")
    cells = kit_subcircuits(kit_text)
    nodes = Nodes(PORTS)

    def net_of(token):
        kind, value = token
        if kind == "constant":
            return "vdd" if value == "1" else "vss"
        return nodes.name(value)

    for left, right in assigns:
        if left[0] != "name" or right[0] != "name":
            raise FlowError("an assign to or from a constant is not read")
        nodes.join(left[1], right[1])

    # Cells that write_verilog leaves out must hold no transistor.
    placed = {}
    for _, master in def_components(def_text):
        placed[master] = placed.get(master, 0) + 1
    listed = {}
    for cell, _, _ in instances:
        listed[cell] = listed.get(cell, 0) + 1
    left_out = {}
    for master, count in placed.items():
        extra = count - listed.get(master, 0)
        if extra < 0 or (extra and master not in cells):
            raise FlowError(f"the DEF places {count} {master} and the Verilog lists {listed.get(master, 0)}")
        if extra and cells[master]["devices"]:
            raise FlowError(f"{extra} {master} of the DEF, which holds transistors, are not in the Verilog")
        if extra:
            left_out[master] = extra
    for master in listed:
        if master not in placed:
            raise FlowError(f"{master} is in the Verilog but not placed in the DEF")

    lines = [
        f"* generated by pocketbridgeamp/flow.py (netlist) from {source}",
        f"* cells without transistors left out: {', '.join(f'{count} {master}' for master, count in sorted(left_out.items())) or 'none'}",
        "",
        ".subckt ccia_ctrl " + " ".join(PORTS) + " vdd vss",
    ]
    instance_names = Nodes([])
    for cell, name, pins in instances:
        if cell not in cells:
            raise FlowError(f"{name}: {cell} is not a cell of the kit's SPICE")
        if cells[cell]["devices"] == 0:
            continue
        order = cells[cell]["pins"]
        unknown = set(pins) - set(order)
        if unknown:
            raise FlowError(f"{name}: {cell} has no pin {', '.join(sorted(unknown))}")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                connections.append(net_of(pins[pin]))
            else:
                connections.append(nodes.fresh(f"open_{spice_name(name)}_{pin}"))
        lines.append(f"X{instance_names.fresh(spice_name(name))} {' '.join(connections)} {cell}")
    lines.append(".ends ccia_ctrl")
    return "\n".join(lines) + "\n"


def transistor_count(spice_text, kit_text):
    cells = kit_subcircuits(kit_text)
    return sum(cells[line.split()[-1]]["transistors"] for line in spice_text.splitlines() if line.startswith("X"))


def netlist(verilog, out):
    kit = os.path.expandvars(KIT_SPICE)
    if "$" in kit:
        raise FlowError("PDK_ROOT is not set")
    definition = os.path.splitext(verilog)[0] + ".def"
    text = spice_netlist(read_text(verilog), read_text(definition), read_text(kit), os.path.relpath(verilog, ROOT))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    return transistor_count(text, read_text(kit))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pocketbridgeamp.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    report_parser = commands.add_parser("report")
    report_parser.add_argument("--work", default=WORK)
    netlist_parser = commands.add_parser("netlist")
    netlist_parser.add_argument("--verilog", default=f"{WORK}/results/{DESIGN_DIRS}/6_final.v")
    netlist_parser.add_argument("--out", default="build/ctrl/ccia_ctrl.spice")
    args = parser.parse_args(argv)
    try:
        if args.command == "report":
            figures = report(args.work)
            print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
            print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
            print(f"route_violations = {figures['route_violations']}")
        else:
            count = netlist(args.verilog, args.out)
            print(f"{args.out}: {count} transistors")
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
