# =============================================================================
# netlist.py   Flattened view of a SPICE netlist's instances
# =============================================================================

import re
from dataclasses import dataclass

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
MIM = "sky130_fd_pr__cap_mim_m3_1"


@dataclass
class Element:
    name: str                # ngspice's flattened name, e.g. c.xdut.xint1.x42.c1
    kind: str                # mim, fet, c
    model: str
    nodes: tuple
    value: float = 0.0       # capacitance of a plain capacitor


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subckts(texts):
    """Subcircuits by lower-case name: (ports, body lines). The first definition wins, as in ngspice."""
    subckts, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                subckts.setdefault(current[0], (current[1], current[2]))
                current = None
            elif current is not None:
                current[2].append(words)
    return subckts


def flatten(subckts, top, instance, connections):
    """Every MIM capacitor, kit MOSFET and plain capacitor below one instance of top."""
    ports, body = subckts[top]
    if len(ports) != len(connections):
        raise ValueError(f"{instance}: {len(connections)} connections for {len(ports)} ports of {top}")
    mapping = dict(zip(ports, connections))

    def node(name):
        if name in ("0", "gnd"):
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    elements = []
    for words in body:
        name = words[0]
        if name.startswith("x"):
            args = [w for w in words[1:] if "=" not in w]
            model, nets = args[-1], [node(n) for n in args[:-1]]
            path = f"{instance}.{name}"
            if model == MIM:
                elements.append(Element(f"c.{path}.c1", "mim", model, tuple(nets)))
            elif model.startswith("sky130_fd_pr__") and "fet" in model:
                elements.append(Element(f"m.{path}.m{model}", "fet", model, tuple(nets)))
            elif model in subckts:
                elements += flatten(subckts, model, path, nets)
        elif name.startswith("c"):
            elements.append(Element(f"{name}", "c", "", (node(words[1]), node(words[2])),
                                    spice_number(words[3])))
    return elements


def capacitors_between(elements, first, second):
    """MIM capacitors with one plate on each of two nets."""
    pair = {first, second}
    return [e for e in elements if e.kind == "mim" and set(e.nodes) == pair]
