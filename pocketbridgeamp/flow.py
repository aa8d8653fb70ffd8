"""Figures of the routed control logic from the flow's reports, and its SPICE netlist.

    python3 -m pocketbridgeamp.flow report      slacks at both corners and routing violations
    python3 -m pocketbridgeamp.flow netlist     build/ctrl/ccia_ctrl.spice from the routed Verilog: the
                                                standard cells (ccia_ctrl) and their gate view (ccia_ctrl_gates)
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
# the cells' functions for the gate view; a function is the same at every corner
KIT_LIBERTY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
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


def routed_instances(verilog_text, def_text, kit_text):
    """The routed cells with transistors, each as (instance, cell, pin -> net), and the empty cells left out."""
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

    found = []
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
        connections = {}
        for pin in order:
            if pin in SUPPLIES:
                connections[pin] = SUPPLIES[pin]
            elif pins.get(pin) is not None:
                connections[pin] = net_of(pins[pin])
            else:
                connections[pin] = nodes.fresh(f"open_{spice_name(name)}_{pin}")
        found.append((instance_names.fresh(spice_name(name)), cell, connections))
    return found, left_out, cells, nodes


def spice_netlist(verilog_text, def_text, kit_text, liberty_text, source):
    """Two views of the same routed instances: ccia_ctrl, the kit's standard cells in transistors, and
    ccia_ctrl_gates, each cell as XSPICE gates and flops from its Liberty function."""
    found, left_out, cells, nodes = routed_instances(verilog_text, def_text, kit_text)
    lines = [
        f"* generated by pocketbridgeamp/flow.py (netlist) from {source}",
        f"* cells without transistors left out: {', '.join(f'{count} {master}' for master, count in sorted(left_out.items())) or 'none'}",
        "",
        "* the routed logic in the kit's standard cells",
        ".subckt ccia_ctrl " + " ".join(PORTS) + " vdd vss",
    ]
    for name, cell, connections in found:
        lines.append(f"X{name} {' '.join(connections[pin] for pin in cells[cell]['pins'])} {cell}")
    lines.append(".ends ccia_ctrl")
    lines.append("")
    lines.extend(gate_view(found, liberty_text, nodes))
    return "\n".join(lines) + "\n"


# Gate view


LIBERTY_GROUP = re.compile(r'(\w+)\s*\(([^)]*)\)\s*\{')
LIBERTY_ATTRIBUTE = re.compile(r'(\w+)\s*:\s*"?([^";]*?)"?\s*;')


def group_end(text, opening):
    """Index just past the brace that closes the one at `opening`."""
    depth = 0
    for match in re.finditer(r'"[^"]*"|[{}]', text[opening:]):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return opening + match.end()
    raise FlowError("a Liberty group is not closed")


def liberty_children(body):
    """The simple attributes and the child groups (kind, name, body) of one Liberty group's body."""
    attributes, groups, outside = {}, [], []
    position = 0
    while True:
        match = LIBERTY_GROUP.search(body, position)
        if not match:
            outside.append(body[position:])
            break
        outside.append(body[position:match.start()])
        end = group_end(body, match.end() - 1)
        groups.append((match.group(1), match.group(2).strip().strip('"'), body[match.end():end - 1]))
        position = end
    for match in LIBERTY_ATTRIBUTE.finditer("".join(outside)):
        attributes[match.group(1)] = match.group(2).strip()
    return attributes, groups


def liberty_cell(text, cell):
    """Inputs, output functions and flop of one cell, from the kit's Liberty."""
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', text)
    if not match:
        raise FlowError(f"{cell} is not in the kit's Liberty")
    _, groups = liberty_children(text[match.end():group_end(text, match.end() - 1) - 1])
    inputs, outputs, flop = [], {}, None
    for kind, name, body in groups:
        if kind in ("latch", "statetable", "ff_bank", "latch_bank"):
            raise FlowError(f"{cell}: a {kind} has no gate view")
        if kind == "ff":
            attributes, _ = liberty_children(body)
            if "clear_preset_var1" in attributes or "clear_preset_var2" in attributes:
                raise FlowError(f"{cell}: a flop with both clear and preset has no gate view")
            states = [state.strip().strip('"') for state in name.split(",")]
            flop = {"states": states, **{key: attributes.get(key) for key in ("clocked_on", "next_state", "clear", "preset")}}
            if not flop["clocked_on"] or not re.fullmatch(r"\w+", flop["clocked_on"]) or not flop["next_state"]:
                raise FlowError(f"{cell}: only a flop on the rising edge of one pin has a gate view")
        elif kind == "pin":
            attributes, _ = liberty_children(body)
            direction = attributes.get("direction")
            if direction == "input":
                inputs.append(name)
            elif direction == "output":
                if "function" not in attributes:
                    raise FlowError(f"{cell}: output {name} has no function")
                outputs[name] = attributes["function"]
            else:
                raise FlowError(f"{cell}: pin {name} is {direction}")
    return {"inputs": inputs, "outputs": outputs, "flop": flop}


BOOLEAN_TOKEN = re.compile(r"\s*(?:(\w+)|(.))")


def boolean(text):
    """A Liberty function as (variables in order of first use, evaluator of a name -> 0/1 mapping).

    | and +: or; ^: exclusive or; & and *, or two terms side by side: and; ! before and ' after: not.
    """
    found = [match.groups() for match in BOOLEAN_TOKEN.finditer(text.strip())]
    tokens = [name if name is not None else mark for name, mark in found]
    variables = []
    position = 0

    def peek():
        return tokens[position] if position < len(tokens) else None

    def take():
        nonlocal position
        token = peek()
        position += 1
        return token

    def either():
        terms = [exclusive()]
        while peek() in ("|", "+"):
            take()
            terms.append(exclusive())
        return lambda values: int(any(term(values) for term in terms))

    def exclusive():
        terms = [both()]
        while peek() == "^":
            take()
            terms.append(both())
        return lambda values: sum(term(values) for term in terms) % 2

    def both():
        terms = [negation()]
        while peek() is not None and peek() not in ("|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            terms.append(negation())
        return lambda values: int(all(term(values) for term in terms))

    def negation():
        if peek() == "!":
            take()
            inner = negation()
            return lambda values: 1 - inner(values)
        term = primary()
        while peek() == "'":
            take()
            term = (lambda inner: lambda values: 1 - inner(values))(term)
        return term

    def primary():
        token = take()
        if token == "(":
            inner = either()
            if take() != ")":
                raise FlowError(f"unbalanced function '{text}'")
            return inner
        if token in ("0", "1"):
            return lambda values, constant=int(token): constant
        if token is None or not re.fullmatch(r"[A-Za-z_]\w*", token):
            raise FlowError(f"unreadable function '{text}'")
        if token not in variables:
            variables.append(token)
        return lambda values: values[token]

    evaluate = either()
    if position != len(tokens):
        raise FlowError(f"unreadable function '{text}'")
    return variables, evaluate


def lut_table(variables, evaluate):
    """d_lut's table: entry i is the output with variable k at bit k of i."""
    return "".join(
        str(evaluate({name: (index >> bit) & 1 for bit, name in enumerate(variables)}))
        for index in range(2 ** len(variables))
    )


def gate_view(found, liberty_text, nodes):
    """ccia_ctrl_gates: every routed instance as XSPICE gates and flops with the ports bridged."""
    inputs, outputs = PORTS[:5], PORTS[5:]
    digital = {port: nodes.fresh(f"{port}_d") for port in PORTS}
    tables = {}
    lines = [
        "* The same routed instances as XSPICE gates and flops, each from its cell's Liberty function, for",
        "* the long transient benches. Gates and flops keep XSPICE's 1 ns delays and flops start at 0; the",
        "* bridges switch at vdd/2 and drive the outputs from ground to vdd, so vss must be ground.",
        ".subckt ccia_ctrl_gates " + " ".join(PORTS) + " vdd vss",
        f"ainputs [{' '.join(inputs)}] [{' '.join(digital[port] for port in inputs)}] ccia_ctrl_in",
        f"aoutputs [{' '.join(digital[port] for port in outputs)}] [{' '.join(outputs)}] ccia_ctrl_out",
    ]
    driven = set()
    functions = {}

    def net(name):
        if name in ("vdd", "vss"):
            if name not in digital:
                digital[name] = nodes.fresh(f"{name}_d")
                lines.append(f"a{name}_tie {digital[name]} {'ccia_ctrl_one' if name == 'vdd' else 'ccia_ctrl_zero'}")
            return digital[name]
        return digital.get(name, name)

    def lut(instance, variables, evaluate, out, pins):
        unknown = [variable for variable in variables if variable not in pins]
        if unknown:
            raise FlowError(f"{instance}: a function names {', '.join(unknown)}, which is no input or state")
        table = lut_table(variables, evaluate)
        model = tables.setdefault(table, f"ccia_ctrl_lut{len(tables)}")
        lines.append(f"a{instance} [{' '.join(pins[name] for name in variables)}] {out} {model}")

    for name, cell, connections in found:
        if cell not in functions:
            functions[cell] = liberty_cell(liberty_text, cell)
        view = functions[cell]
        pins = {pin: net(connections[pin]) for pin in view["inputs"]}
        for pin in view["inputs"]:
            if pin not in connections:
                raise FlowError(f"{name}: {cell}'s input {pin} is not in its netlist")
        flop = view["flop"]
        if flop:
            for state in flop["states"]:
                pins[state] = nodes.fresh(f"{name}_{state}")
            data = nodes.fresh(f"{name}_next")
            lut(f"{name}_next", *boolean(flop["next_state"]), data, pins)
            controls = []
            for key in ("preset", "clear"):
                if flop[key]:
                    node = nodes.fresh(f"{name}_{key}")
                    lut(f"{name}_{key}", *boolean(flop[key]), node, pins)
                    controls.append(node)
                else:
                    controls.append("NULL")
            inverse = pins[flop["states"][1]] if len(flop["states"]) > 1 else nodes.fresh(f"{name}_inverse")
            lines.append(
                f"a{name} {data} {pins[flop['clocked_on']]} {controls[0]} {controls[1]} "
                f"{pins[flop['states'][0]]} {inverse} ccia_ctrl_flop"
            )
        for pin, function in view["outputs"].items():
            if pin not in connections:
                raise FlowError(f"{name}: {cell}'s output {pin} is not in its netlist")
            out = net(connections[pin])
            if out in driven:
                raise FlowError(f"{name}: net {out} has two drivers")
            driven.add(out)
            variables, evaluate = boolean(function)
            if variables:
                lut(f"{name}_{pin}", variables, evaluate, out, pins)
            else:
                lines.append(f"a{name}_{pin} {out} {'ccia_ctrl_one' if evaluate({}) else 'ccia_ctrl_zero'}")
    undriven = [port for port in outputs if digital[port] not in driven]
    if undriven:
        raise FlowError(f"no cell drives {', '.join(undriven)}")
    lines += [
        ".model ccia_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2})",
        ".model ccia_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})",
        ".model ccia_ctrl_flop d_dff",
        ".model ccia_ctrl_one d_pullup",
        ".model ccia_ctrl_zero d_pulldown",
    ]
    for table, model in tables.items():
        lines.append(f'.model {model} d_lut(table_values="{table}")')
    lines.append(".ends ccia_ctrl_gates")
    return lines


def transistor_count(spice_text, kit_text):
    """Transistors of ccia_ctrl, the view in standard cells."""
    cells = kit_subcircuits(kit_text)
    body = spice_text.split(".subckt ccia_ctrl ", 1)[-1].split(".ends ccia_ctrl\n", 1)[0]
    return sum(cells[line.split()[-1]]["transistors"] for line in body.splitlines() if line.startswith("X"))


def netlist(verilog, out):
    kit = os.path.expandvars(KIT_SPICE)
    if "$" in kit:
        raise FlowError("PDK_ROOT is not set")
    liberty = os.path.expandvars(KIT_LIBERTY)
    definition = os.path.splitext(verilog)[0] + ".def"
    text = spice_netlist(
        read_text(verilog), read_text(definition), read_text(kit), read_text(liberty), os.path.relpath(verilog, ROOT)
    )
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
