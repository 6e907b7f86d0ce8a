# ----------------------------------------------------------------------------
# gate_netlist.py : flow's gate netlist as a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .errors import MeasureError

MODULE    = "edelna_seq"
SUBCKT    = "edelna_seq_gates"
PORTS     = ("en", "clk", "rst_n", "code[0]", "code[1]", "code[2]", "code[3]",
             "pd", "fc", "charge_all", "code_q[0]", "code_q[1]", "code_q[2]",
             "code_q[3]", "ready")
RAILS     = {"VDD": "vddd", "VSS": "vss"}
CONSTANTS = {"1'b0": "vss", "1'b1": "vddd"}
# Kit cells that hold no device, which the flow may still list
EMPTY     = re.compile(r"sg13g2_fill_\d+$")
# Pins that a cell drives, so that the netlist may leave them open
OUTPUTS   = {"X", "Y", "Z", "Q", "Q_N", "L_HI", "L_LO"}

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET        = re.compile(rf"^(?:({IDENTIFIER})(?:\s*\[(\d+)\])?|(1'b[01]))$")
PIN        = re.compile(r"\.([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*([^()]*?)\s*\)")
INSTANCE   = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)\s+({IDENTIFIER})\s*\((.*)\)$",
                        re.DOTALL)


# ============================================================================
# Kit cells
# ============================================================================

def cell_pins(text):
    """Dict of subcircuit name to its pin list, from a SPICE library."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise MeasureError("the cell library holds no subcircuit")
    return cells


# ============================================================================
# Verilog netlist
# ============================================================================

def _net_name(expression, where):
    match = NET.match(expression)
    if not match:
        raise MeasureError(f"{where}: cannot read net {expression!r}")
    if match.group(3):
        return match.group(3)
    name = match.group(1).lstrip("\\")
    return f"{name}[{match.group(2)}]" if match.group(2) is not None else name


def _bits(declaration, where):
    match = re.match(r"^(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.*)$", declaration,
                     re.DOTALL)
    names = [name.strip() for name in match.group(3).split(",") if name.strip()]
    if not names:
        raise MeasureError(f"{where}: declaration without a name")
    if match.group(1) is None:
        return [name.lstrip("\\") for name in names]
    high, low = int(match.group(1)), int(match.group(2))
    step = 1 if high >= low else -1
    return [f"{name.lstrip(chr(92))}[{bit}]" for name in names
            for bit in range(low, high + step, step)]


def read_verilog(text):
    """Ports, instances and aliases of a flat structural Verilog module.

    Returns (ports, instances, aliases): ports maps each port bit to its
    direction, instances is a list of (cell, name, {pin: net or None}) and
    aliases a list of net pairs joined by assign.
    """
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    modules = re.findall(r"\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b",
                         text, re.DOTALL)
    if len(modules) != 1:
        raise MeasureError(f"{len(modules)} modules in the netlist, expected 1")
    name, _, body = modules[0]
    if name != MODULE:
        raise MeasureError(f"the netlist's module is {name}, not {MODULE}")

    ports, instances, aliases = {}, [], []
    for number, statement in enumerate(body.split(";"), start=1):
        statement = statement.strip()
        if not statement:
            continue
        where = f"statement {number}"
        keyword = statement.split(None, 1)[0]
        rest = statement[len(keyword):].strip()
        if keyword in ("input", "output", "inout"):
            for bit in _bits(rest, where):
                ports[bit] = keyword
        elif keyword == "wire":
            _bits(rest, where)
        elif keyword == "assign":
            left, equals, right = rest.partition("=")
            if not equals:
                raise MeasureError(f"{where}: assign without '='")
            aliases.append((_net_name(left.strip(), where),
                            _net_name(right.strip(), where)))
        else:
            match = INSTANCE.match(statement)
            if not match:
                raise MeasureError(f"{where}: cannot read {statement[:60]!r}")
            cell, instance, connections = match.groups()
            pins = {}
            for pin, net in PIN.findall(connections):
                if pin in pins:
                    raise MeasureError(f"{where}: pin {pin} given twice")
                pins[pin] = _net_name(net, where) if net else None
            leftover = PIN.sub("", connections).replace(",", "").strip()
            if leftover:
                raise MeasureError(f"{where}: cannot read {leftover[:60]!r}")
            instances.append((cell, instance.lstrip("\\"), pins))
    if not instances:
        raise MeasureError("the netlist holds no cell")
    return ports, instances, aliases


# ============================================================================
# SPICE subcircuit
# ============================================================================

def _spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def _port_node(port):
    return re.sub(r"\[(\d+)\]$", r"\1", port)


def gate_subcircuit(verilog, library, source="6_final.v"):
    """Text of subcircuit SUBCKT, a kit-cell instance for every gate."""
    ports, instances, aliases = read_verilog(verilog)
    if set(ports) != set(PORTS):
        extra = sorted(set(ports) - set(PORTS))
        missing = sorted(set(PORTS) - set(ports))
        raise MeasureError(f"the module's ports differ from the benches' "
                           f"(extra: {' '.join(extra) or 'none'}, "
                           f"missing: {' '.join(missing) or 'none'})")
    cells = cell_pins(library)

    # nets joined by assign share the name of the port or rail among them
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    def rank(net):
        return (net not in CONSTANTS, net not in ports, net)

    for left, right in aliases:
        a, b = sorted((root(left), root(right)), key=rank)
        if a != b:
            if (a in ports or a in CONSTANTS) and (b in ports or b in CONSTANTS):
                raise MeasureError(f"assign joins {a} and {b}, which needs a cell")
            parent[b] = a

    nodes = {}

    def node(net):
        net = root(net)
        if net in CONSTANTS:
            return CONSTANTS[net]
        if net in ports:
            result = _port_node(net)
        else:
            result = "n_" + _spice_name(net)
        if nodes.setdefault(result.lower(), net) != net:
            raise MeasureError(f"nets {nodes[result.lower()]} and {net} both "
                               f"become node {result}")
        return result

    port_nodes = [_port_node(port) for port in PORTS]
    for port in PORTS:
        node(port)

    lines = [f"* {SUBCKT}.spice, generated by measure/gate_netlist.py from "
             f"{source}; do not edit",
             "",
             f".subckt {SUBCKT} {' '.join(port_nodes)} vddd vss"]
    names = set()
    kept = 0
    for cell, instance, pins in instances:
        if EMPTY.match(cell):
            continue
        if cell not in cells:
            raise MeasureError(f"{instance}: no cell {cell} in the kit library")
        unknown = sorted(set(pins) - set(cells[cell]))
        if unknown:
            raise MeasureError(f"{instance}: {cell} has no pin {' '.join(unknown)}")
        name = "x" + _spice_name(instance)
        if name.lower() in names:
            raise MeasureError(f"two instances become {name}")
        names.add(name.lower())
        fields = []
        for pin in cells[cell]:
            if pin in RAILS:
                fields.append(RAILS[pin])
            elif pins.get(pin) is not None:
                fields.append(node(pins[pin]))
            elif pin in OUTPUTS:
                fields.append(f"{name}_{pin.lower()}_open")
            else:
                raise MeasureError(f"{instance}: input {pin} of {cell} is open")
        lines.append(f"{name} {' '.join(fields)} {cell}")
        kept += 1
    if not kept:
        raise MeasureError("the netlist holds only cells without devices")

    driven = {node(port) for port in PORTS if ports[port] == "output"}
    used = {field for line in lines[3:] for field in line.split()[1:-1]}
    undriven = sorted(driven - used)
    if undriven:
        raise MeasureError(f"outputs {' '.join(undriven)} reach no cell")
    lines += [f".ends {SUBCKT}", ""]
    return "\n".join(lines)


def main(argv=None):
    options = argparse.ArgumentParser(
        description=f"Write the flow's gate netlist as SPICE subcircuit {SUBCKT}.")
    options.add_argument("verilog", type=Path, help="the flow's 6_final.v")
    options.add_argument("library", type=Path, help="the kit's sg13g2_stdcell.spice")
    options.add_argument("output", type=Path)
    arguments = options.parse_args(argv)
    try:
        texts = [path.read_text() for path in (arguments.verilog, arguments.library)]
        result = gate_subcircuit(*texts, source=arguments.verilog.name)
    except OSError as error:
        print(f"gate_netlist: {error.filename}: cannot read ({error.strerror})",
              file=sys.stderr)
        return 1
    except MeasureError as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
