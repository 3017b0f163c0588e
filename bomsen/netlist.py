"""Read a flat view of an xschem deck: kit devices and plain elements with ngspice's names."""

import re
from dataclasses import dataclass, field

from bomsen.kits import BomsenError, kit_facts

TOKEN = re.compile(r"""(?:[^\s'"{]|'[^']*'|"[^"]*"|\{[^}]*\})+""")


class NetlistError(BomsenError):
    pass


@dataclass
class Leaf:
    path: str                     # instance path, "xdut.xm2" or "cloadn"
    model: str                    # kit subcircuit, or the element letter for plain elements
    nodes: dict                   # terminal -> flat node name
    params: dict = field(default_factory=dict)


def logical_lines(text):
    """Join continuations and drop comments and the control block."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
        if control:
            control = not lowered.startswith(".endc")
            continue
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def tokens(line):
    words = TOKEN.findall(line)
    merged = []
    for word in words:
        if merged and (word.startswith("=") or merged[-1].endswith("=")):
            merged[-1] += word
        else:
            merged.append(word)
    return merged


def split_instance(words):
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            params[name.lower()] = value
    return positional, params


def parse(text):
    """Subcircuits by name (ports, lines) and the top level's lines."""
    subcircuits, top, inside = {}, [], None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside is not None:
                raise NetlistError(f"subcircuit {words[1]} opens inside {inside}")
            positional, _ = split_instance(words[2:])
            inside = words[1].lower()
            subcircuits[inside] = {"ports": [port.lower() for port in positional], "lines": []}
        elif keyword == ".ends":
            if inside is None:
                raise NetlistError(".ends with no open subcircuit")
            inside = None
        elif keyword == ".end":
            break
        elif not keyword.startswith("."):
            (subcircuits[inside]["lines"] if inside else top).append(words)
    if inside is not None:
        raise NetlistError(f"subcircuit {inside} has no .ends")
    return subcircuits, top


def flatten(text, kit):
    """Every kit device and every plain R and C element of the deck, with flat node names."""
    devices = kit_facts(kit)["devices"]
    subcircuits, top = parse(text)
    leaves = []

    def walk(lines, path, nodes):
        def node(name):
            name = name.lower()
            if name == "0" or name in nodes:
                return nodes.get(name, "0")
            return ".".join([*path, name])

        for words in lines:
            name = words[0].lower()
            positional, params = split_instance(words[1:])
            here = ".".join([*path, name])
            if name[0] == "x":
                if not positional:
                    raise NetlistError(f"instance {here} names no subcircuit")
                model, pins = positional[-1].lower(), positional[:-1]
                if model in devices:
                    terminals = devices[model]["terminals"]
                    if len(pins) != len(terminals):
                        raise NetlistError(f"{here}: {model} takes {len(terminals)} nodes, got {len(pins)}")
                    leaves.append(Leaf(here, model, {t: node(p) for t, p in zip(terminals, pins)}, params))
                elif model in subcircuits:
                    ports = subcircuits[model]["ports"]
                    if len(pins) != len(ports):
                        raise NetlistError(f"{here}: {model} takes {len(ports)} nodes, got {len(pins)}")
                    walk(subcircuits[model]["lines"], [*path, name], {p: node(q) for p, q in zip(ports, pins)})
                else:
                    raise NetlistError(f"{here}: subcircuit {model} is neither the deck's nor a device of {kit}")
            elif name[0] in "rc":
                if len(positional) < 3:
                    raise NetlistError(f"{here}: element needs two nodes and a value")
                leaves.append(Leaf(here, name[0], {"a": node(positional[0]), "b": node(positional[1])}, params))

    walk(top, [], {})
    return leaves


def ngspice_name(path):
    """ngspice's name for a plain element: inside a subcircuit, its letter comes first."""
    parts = path.split(".")
    return path if len(parts) == 1 else f"{parts[-1][0]}.{path}"
