"""SPICE netlist reader"""

import re
from collections import defaultdict, namedtuple

Element = namedtuple("Element", "name kind nets params")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")

# kit devices and the inductor model are leaves of the flattened circuit
PRIMITIVES = {"sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd", "cparasitic", "ind_q12"}
GROUND = {"0", "vss"}


class NetlistError(ValueError):
    pass


def number(text):
    """Value of a SPICE number with its scale suffix (4.8n, 1meg, 25f)."""
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def logical_lines(text):
    """Lines with comments dropped and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def split_params(tokens):
    words, params = [], {}
    for token in tokens:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = value
        else:
            words.append(token.lower())
    return words, params


class Subcircuit:
    def __init__(self, name, ports, params):
        self.name = name
        self.ports = ports
        self.params = params
        self.lines = []


def read_subcircuits(text, source="netlist"):
    """Subcircuit definitions of a SPICE file, by lower-case name."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"{source}: .subckt {tokens[1]} inside {current.name}")
            ports, params = split_params(tokens[2:])
            current = Subcircuit(tokens[1].lower(), ports, params)
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{source}: .ends outside a subcircuit")
            subcircuits[current.name] = current
            current = None
        elif current is not None:
            current.lines.append(line)
    if current is not None:
        raise NetlistError(f"{source}: .subckt {current.name} has no .ends")
    return subcircuits


def parse_element(line):
    tokens = line.split()
    name = tokens[0].lower()
    words, params = split_params(tokens[1:])
    letter = name[0]
    if letter == "x":
        if len(words) < 2:
            raise NetlistError(f"instance without nets or cell: {line!r}")
        return Element(name, words[-1], words[:-1], params)
    if letter in "crl":
        if len(words) < 3:
            raise NetlistError(f"element without a value: {line!r}")
        kind = {"c": "capacitor", "r": "resistor", "l": "inductor"}[letter]
        return Element(name, kind, words[:2], dict(params, value=words[2]))
    return Element(name, letter, words, params)


def flatten(subcircuits, cell, nets=None, prefix="", skip=()):
    """Elements of a cell down to the primitives, inner nets named instance_net."""
    if cell not in subcircuits:
        raise NetlistError(f"no subcircuit {cell}")
    definition = subcircuits[cell]
    nets = nets or {port: port for port in definition.ports}
    if len(nets) != len(definition.ports):
        raise NetlistError(f"{cell}: {len(nets)} nets for {len(definition.ports)} ports")

    def net(name):
        if name in nets:
            name = nets[name]
        elif name not in GROUND:
            return prefix + name
        return "0" if name in GROUND else name

    elements = []
    for line in definition.lines:
        if line.startswith("."):
            continue
        element = parse_element(line)
        if element.name in skip:
            continue
        mapped = [net(name) for name in element.nets]
        if element.kind in subcircuits and element.kind not in PRIMITIVES:
            child = subcircuits[element.kind]
            if len(mapped) != len(child.ports):
                raise NetlistError(f"{element.name}: {len(mapped)} nets for {element.kind}")
            elements += flatten(subcircuits, element.kind, dict(zip(child.ports, mapped)),
                                prefix + element.name + "_")
        else:
            elements.append(Element(prefix + element.name, element.kind, mapped, element.params))
    return elements


def ground(name):
    return name in GROUND


def capacitors_between(elements, first, second, kind="cap_cmim"):
    """Every element of a kind that joins two nets, in either order."""
    pair = {first, second}
    return [element for element in elements
            if element.kind == kind and set(element.nets[:2]) == pair]


def resistor_chain(elements, start, end, kind="rppd"):
    """The resistors of a kind that join two nets, directly or through nets of their own.

    Extraction splits a long resistor into segments joined by nets that touch
    nothing else, so the chain is followed through nets that two resistors share.
    """
    users = defaultdict(list)
    for element in elements:
        for name in set(element.nets[:2] if element.kind == kind else element.nets):
            users[name].append(element)
    found = []
    for first in [element for element in users[start] if element.kind == kind]:
        chain, here, previous = [first], start, None
        while True:
            terminals = chain[-1].nets[:2]
            here = terminals[1] if terminals[0] == here else terminals[0]
            if here == end:
                found.append(chain)
                break
            others = [element for element in users[here] if element is not chain[-1]]
            resistors = [element for element in others if element.kind == kind]
            devices = [element for element in others
                       if element.kind not in (kind, "capacitor", "resistor")]
            if len(resistors) != 1 or devices or resistors[0] in chain:
                break
            chain.append(resistors[0])
    return found


def transistors(elements, gate, channel):
    """MOS fingers with a gate net and a pair of channel nets, drain and source either way."""
    pair = set(channel)
    return [element for element in elements
            if element.kind in ("sg13_lv_nmos", "sg13_lv_pmos")
            and element.nets[1] == gate and set((element.nets[0], element.nets[2])) == pair]


def wiring(elements, parasitic_scale=1.0):
    """Plain capacitors (extracted wiring and cparasitic) by pair of nets, in farads.

    The kit scales cparasitic by its corner factor, and extracted capacitors not.
    """
    total = defaultdict(float)
    for element in elements:
        if element.kind == "capacitor":
            value = number(element.params["value"])
        elif element.kind == "cparasitic":
            value = number(element.params.get("c", "0")) * parasitic_scale
        else:
            continue
        first, second = element.nets[:2]
        if first != second:
            total[tuple(sorted((first, second)))] += value
    return dict(total)
