"""A small SPICE netlist reader: subcircuits, their instances, and the DTMOS devices below a top cell."""

PMOS_MODEL = "sg13_lv_pmos"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, [instance token lists])} for every .subckt in the text."""
    subs = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            ports = [w.lower() for w in words[2:] if "=" not in w]
            subs[current] = (ports, [])
        elif key == ".ends":
            current = None
        elif current is not None and key[0] == "x":
            tokens = [w.lower() for w in words if "=" not in w]
            subs[current][1].append(tokens)
    return subs


def dtmos_devices(text, top):
    """Paths and nets of every sg13_lv_pmos with its bulk on its gate, below top.

    Returns a list of (device path as ngspice names it, source net, gate net), where nets
    are full hierarchical names (top ports stay as they are).
    """
    subs = subcircuits(text)
    if top not in subs:
        raise ValueError(f"netlist has no subcircuit {top}")
    found = []

    def walk(cell, prefix, netmap):
        ports, instances = subs[cell]
        for tokens in instances:
            name, model = tokens[0], tokens[-1]
            nets = tokens[1:-1]
            full = [netmap.get(n, f"{prefix}{n}") for n in nets]
            if model == PMOS_MODEL:
                if len(nets) != 4:
                    raise ValueError(f"{cell}.{name}: a PMOS needs four pins")
                drain, gate, source, bulk = nets
                if bulk == gate:
                    found.append((f"{prefix}{name}", full[2], full[1]))
            elif model in subs:
                child_ports = subs[model][0]
                if len(child_ports) != len(nets):
                    raise ValueError(f"{cell}.{name}: {len(nets)} pins for {model}'s {len(child_ports)}")
                walk(model, f"{prefix}{name}.", dict(zip(child_ports, full)))

    walk(top, "", {p: p for p in subs[top][0]})
    return found


def probe(path):
    """ngspice name of the PSP instance inside a kit MOS subcircuit, for @...[ibe] reads."""
    return "@n." + path + ".n" + PMOS_MODEL
