"""Kit devices of a SPICE hierarchy, with the flat node on each terminal."""

KIT_TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}

GROUND = {"0", "gnd!"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def parse_subcircuits(text):
    """Map of subcircuit name to (ports, instances); an instance is (name, nodes, cell)."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            if len(words) < 2:
                raise NetlistError(f"unnamed subcircuit: {line!r}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = words[1]
            subcircuits[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            current = None
        elif words[0].startswith("x") and current is not None:
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise NetlistError(f"instance without nodes: {line!r}")
            subcircuits[current][1].append((words[0], positional[:-1], positional[-1]))
    if current is not None:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits


def kit_devices(subcircuits, top, top_nodes, prefix):
    """Every kit device below top: (path, kind, {terminal: flat node})."""
    if top not in subcircuits:
        raise NetlistError(f"subcircuit {top} is not defined")
    ports, instances = subcircuits[top]
    if len(ports) != len(top_nodes):
        raise NetlistError(f"{prefix}: {top} has {len(ports)} ports, given {len(top_nodes)} nodes")
    mapping = dict(zip(ports, top_nodes))

    def flat(node):
        if node in GROUND:
            return "0"
        if node in mapping:
            return mapping[node]
        return f"{prefix}.{node}"

    devices = []
    for name, nodes, cell in instances:
        path = f"{prefix}.{name}"
        flat_nodes = [flat(node) for node in nodes]
        if cell in KIT_TERMINALS:
            terminals = KIT_TERMINALS[cell]
            if len(flat_nodes) != len(terminals):
                raise NetlistError(f"{path}: {cell} takes {len(terminals)} nodes")
            devices.append((path, cell, dict(zip(terminals, flat_nodes))))
        elif cell in subcircuits:
            devices += kit_devices(subcircuits, cell, flat_nodes, path)
    return devices
