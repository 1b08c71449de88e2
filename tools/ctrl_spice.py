#!/usr/bin/env python3
"""Write hubiq_ctrl's gate-level netlist from the flow as a SPICE subcircuit of kit standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FINAL = ROOT / "build/flow/results/ihp-sg13g2/hubiq_ctrl/base/6_final.v"
OUT = ROOT / "build/ctrl/hubiq_ctrl.spice"
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

PORTS = ["vdd", "vss", "clk", "rst_n", "trim_in4", "trim_in3", "trim_in2", "trim_in1", "trim_in0", "mode_in",
         "test_en_in", "s1", "s2", "s3", "s4", "trim4", "trim3", "trim2", "trim1", "trim0"]
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(RuntimeError):
    """A netlist that can't be mapped onto the kit's cells."""


# kit cells

def read_cells(text):
    """Port order of every subcircuit in a SPICE library."""
    cells = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = [w for w in words[2:] if "=" not in w]
    if not cells:
        raise NetlistError("no subcircuit in the cell library")
    return cells


# structural Verilog

def _strip(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    return re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)


def _statements(text):
    """Statements split at semicolons outside escaped names."""
    statements, current, escaped = [], [], False
    for char in text:
        if escaped:
            escaped = not char.isspace()
        elif char == "\\":
            escaped = True
        elif char == ";":
            statements.append("".join(current).strip())
            current = []
            continue
        current.append(char)
    rest = "".join(current).strip()
    if rest:
        statements.append(rest)
    return statements


NAME = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET = re.compile(rf"^\s*({NAME})\s*(?:\[\s*(\d+)\s*\])?\s*$")


def _bits(name, msb, lsb):
    if msb is None:
        return [name]
    step = -1 if msb >= lsb else 1
    return [f"{name}[{i}]" for i in range(msb, lsb + step, step)]


def _net(text, where):
    text = text.strip()
    if not text:
        return None
    if re.match(r"^\d*'[bBhHdD]", text) or text.startswith("{"):
        raise NetlistError(f"{where}: constant or concatenation '{text}' is not supported")
    match = NET.match(text)
    if not match:
        raise NetlistError(f"{where}: can't read net '{text}'")
    name = match.group(1)
    if name.startswith("\\"):
        name = name[1:]
    return name if match.group(2) is None else f"{name}[{match.group(2)}]"


def read_verilog(text):
    """Module name, port bits in declaration order, and instances as (cell, name, {pin: net})."""
    statements = _statements(_strip(text))
    module = ports = None
    directions = {}
    instances = []
    aliases = []
    for statement in statements:
        words = statement.split(None, 1)
        if not words:
            continue
        key = words[0]
        if key == "module":
            match = re.match(rf"module\s+({NAME})\s*\((.*)\)\s*$", statement, re.S)
            if not match or module is not None:
                raise NetlistError("expected exactly one module header")
            module = match.group(1)
            ports = [p.strip() for p in match.group(2).split(",") if p.strip()]
        elif key in ("input", "output", "inout", "wire"):
            match = re.match(rf"(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.+)$", statement, re.S)
            if not match:
                raise NetlistError(f"can't read declaration '{statement}'")
            msb = None if match.group(2) is None else int(match.group(2))
            lsb = None if match.group(3) is None else int(match.group(3))
            for name in match.group(4).split(","):
                name = name.strip().lstrip("\\")
                if key != "wire":
                    directions[name] = _bits(name, msb, lsb)
        elif key == "assign":
            match = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", statement, re.S)
            if not match:
                raise NetlistError(f"can't read '{statement}'")
            aliases.append((_net(match.group(1), "assign"), _net(match.group(2), "assign")))
        elif key == "endmodule":
            continue
        else:
            match = re.match(rf"({NAME})\s+({NAME})\s*\((.*)\)\s*$", statement, re.S)
            if not match:
                raise NetlistError(f"can't read '{statement[:60]}'")
            cell, name, body = match.group(1), match.group(2).lstrip("\\"), match.group(3)
            pins = {}
            for pin, net in re.findall(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(([^()]*)\)", body):
                if pin in pins:
                    raise NetlistError(f"{name}: pin {pin} connected twice")
                pins[pin] = _net(net, f"{name}.{pin}")
            if not pins and body.strip():
                raise NetlistError(f"{name}: connections by position are not supported")
            instances.append((cell, name, pins))
    if module is None:
        raise NetlistError("no module")
    bits = []
    for port in ports:
        if port.lstrip("\\") not in directions:
            raise NetlistError(f"port {port} has no direction")
        bits += directions[port.lstrip("\\")]
    return module, bits, instances, aliases


# SPICE

def spice_port(bit):
    """trim_in[4] becomes trim_in4."""
    return re.sub(r"\[(\d+)\]$", r"\1", bit)


def convert(verilog, cells, ports=PORTS, source="netlist"):
    module, bits, instances, aliases = read_verilog(verilog)
    names = {bit: spice_port(bit) for bit in bits}
    if sorted(names.values()) != sorted(p for p in ports if p not in SUPPLIES.values()):
        raise NetlistError(f"{module}: ports {sorted(names.values())} differ from the subcircuit's")

    # assign merges two nets; the port, if any, names the node
    merged = {}

    def root(net):
        while net in merged:
            net = merged[net]
        return net

    for left, right in aliases:
        a, b = root(left), root(right)
        if a == b:
            continue
        if a in names and b in names:
            raise NetlistError(f"assign joins ports {a} and {b}")
        if a in names:
            merged[b] = a
        else:
            merged[a] = b

    nodes = {}
    used = set(ports)

    def node(net):
        net = root(net)
        if net in names:
            return names[net]
        if net not in nodes:
            base = "n_" + re.sub(r"[^A-Za-z0-9_]", "_", net)
            candidate, count = base, 1
            while candidate in used:
                count += 1
                candidate = f"{base}_{count}"
            used.add(candidate)
            nodes[net] = candidate
        return nodes[net]

    lines = [f"* {module} in kit standard cells, generated by tools/ctrl_spice.py from {source}",
             "* The deck includes the kit's sg13g2_stdcell.spice.", ""]
    lines.append(f".subckt {module} " + " ".join(ports[:11]))
    for start in range(11, len(ports), 11):
        lines.append("+ " + " ".join(ports[start:start + 11]))
    taken = set()
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"{name}: cell {cell} has no subcircuit in the kit's SPICE library")
        order = cells[cell]
        extra = set(pins) - set(order)
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(sorted(extra))}")
        nets = []
        for pin in order:
            if pin in SUPPLIES:
                nets.append(SUPPLIES[pin])
            elif pin not in pins:
                raise NetlistError(f"{name}: pin {pin} of {cell} is not connected")
            elif pins[pin] is None:
                nets.append(node(f"nc_{name}_{pin}"))
            else:
                nets.append(node(pins[pin]))
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        while instance in taken:
            instance += "_"
        taken.add(instance)
        lines.append(f"{instance} {' '.join(nets)} {cell}")
    lines += [f".ends {module}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=FINAL, help="gate-level Verilog from the flow")
    parser.add_argument("--cells", type=Path, help="the kit's standard-cell SPICE library")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    cells_path = args.cells or Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS
    try:
        if not args.netlist.is_file():
            raise NetlistError(f"{args.netlist}: no netlist; run the flow first (make ctrl)")
        if not cells_path.is_file():
            raise NetlistError(f"{cells_path}: no cell library")
        text = convert(args.netlist.read_text(), read_cells(cells_path.read_text()), source=args.netlist.name)
    except NetlistError as e:
        print(f"ctrl_spice: {e}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
