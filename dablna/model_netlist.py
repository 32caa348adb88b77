"""The receive path's parts as the model sees them, read from the netlists.

dablna_analog is flattened through lna_core, lna_stack and lna_buffer down to kit devices and
schematic cells. Each transistor that touches a node of the model is a Device; each plain
capacitor is taken at its value; every other part is a passive block: the parts joined by a
net that the model does not hold (the self-test path behind its switches, for example) form
one block, whose admittance matrix at the model's nodes a block simulation measures.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

# nets of dablna_analog (and below) that the model holds as nodes; their names in the model
MODEL_NODES = {
    "rfin": "rfin", "g1": "g1", "s1": "s1", "d1": "d1", "x": "x", "d2": "d2", "rfout": "rfout",
    "xcore.xstack.g2": "g2", "xcore.xbuffer.src": "src",
    # the gate of the follower's current source: its 1.3 pF decoupling holds it near ground,
    # but M4's Cgd to the follower's output moves it by a few percent, as much as 0.3 dB
    "xcore.vb4": "vb4",
    # between the two halves of the follower's current source: the lower one, in triode,
    # degenerates the upper one, which sets the sink's output conductance at src
    "xcore.xbuffer.m4m": "m4m",
}
SUPPLIES = {"vdd": "vdd", "vss": "0", "0": "0"}
# pins of dablna_analog that the benches drive from ideal sources in receive mode
CONTROL_PINS = ["en_bias", "en_lna", "en_st", "en_sb", "en_term", "en_det", "az", "strobe",
                "code0", "code1", "code2", "code3", "code4"]
# pins of dablna_analog with a termination of their own in the benches (benches/sparam.sp)
TERMINATED_PINS = {"tone": "rtone_{b} tone 0 50",
                   "vth": "vvth_{b} vth_src 0 20m\nrvth_{b} vth_src vth 1k",
                   "cmp": "ccmp_{b} cmp 0 2f"}
DESCEND = ("lna_core", "lna_stack", "lna_buffer", "lna_bias")
DRIVERS = "drivers"
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")


class NetlistError(Exception):
    pass


def read_subckts(*texts):
    """name -> (pins, body lines) from SPICE texts; continuation lines joined, comments dropped."""
    subckts = {}
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split(";")[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
        current = None
        for line in lines:
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                pins = [w for w in words[2:] if "=" not in w]
                current = (words[1], pins, [])
            elif key == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subckts[current[0]] = (current[1], current[2])
                current = None
            elif current is not None:
                current[2].append(line)
    return subckts


@dataclass
class Leaf:
    name: str            # instance path
    kind: str            # "mos", "cap", "part"
    model: str           # kit device or subckt name, or "" for a plain capacitor
    nets: list           # hierarchical net names, in the order of the line
    params: str          # the rest of the line
    value: float = 0.0   # a plain capacitor's value


def _instance(line):
    words = line.split()
    nets, params = [], []
    for word in words[1:]:
        (params if "=" in word or params else nets).append(word)
    model = nets.pop()
    return words[0], nets, model, " ".join(params)


def _spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
             "meg": 1e6, "g": 1e9, "t": 1e12, None: 1}[match.group(2)]
    return float(match.group(1)) * scale


def flatten(subckts, top="dablna_analog"):
    """Leaves of top, with nets named from top's level down (xcore.xstack.g2)."""
    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    leaves = []

    def walk(cell, prefix, netmap):
        pins, body = subckts[cell]

        def net(name):
            if name == "0":
                return "0"
            return netmap.get(name, prefix + name)

        for line in body:
            first = line[0].lower()
            if first == "c":
                words = line.split()
                leaves.append(Leaf(prefix + words[0], "cap", "", [net(words[1]), net(words[2])],
                                   "", _spice_number(words[3])))
            elif first == "x":
                name, nets, model, params = _instance(line)
                mapped = [net(n) for n in nets]
                if model in DESCEND:
                    if model not in subckts:
                        raise NetlistError(f"no subcircuit {model}")
                    sub_pins = subckts[model][0]
                    if len(sub_pins) != len(nets):
                        raise NetlistError(f"{name}: {len(nets)} nets for {model}'s {len(sub_pins)} pins")
                    walk(model, f"{prefix}{name}.", dict(zip(sub_pins, mapped)))
                else:
                    kind = "mos" if model in TRANSISTORS else "part"
                    leaves.append(Leaf(prefix + name, kind, model, mapped, params))
            elif first in "rlv":
                words = line.split()
                leaves.append(Leaf(prefix + words[0], "other", first, [net(words[1]), net(words[2])],
                                   " ".join(words[3:])))
            else:
                raise NetlistError(f"{cell}: a line the model does not read: {line}")

    walk(top, "", {})
    return leaves


def model_net(net):
    """The model's node for a net, "0" for a supply or a bias net inside the core, None otherwise."""
    if net in MODEL_NODES:
        return MODEL_NODES[net]
    if net in SUPPLIES:
        return SUPPLIES[net]
    if "." in net:              # inside lna_core: bias nets and dummies, at AC ground
        return "0"
    return None


@dataclass
class Transistor:
    name: str
    role: str
    model: str
    nets: list          # hierarchical d g s b
    nodes: list         # model nodes d g s
    params: str         # the line's parameters without m
    m: int


@dataclass
class Block:
    name: str
    ports: list                         # model nodes
    lines: list                         # instance lines with nets renamed to pins
    pins: list = field(default_factory=list)


ROLES = {("d1", "g1"): "m1", ("d2", "g2"): "m2", ("vdd", "d2"): "m3", ("src", "vb4"): "m4"}


def _role(nodes):
    d, g, _ = nodes
    return ROLES.get((d, g))


def parts(subckts):
    """The model's transistors, plain capacitors and passive blocks."""
    leaves = flatten(subckts)
    transistors, capacitors, blocks = [], [], []
    drivers = [leaf for leaf in leaves if leaf.model == DRIVERS]
    driver_nets = {n for leaf in drivers for n in leaf.nets}

    grouped = []
    for leaf in leaves:
        mapped = [model_net(n) for n in leaf.nets]
        if leaf.kind == "mos":
            # a driver's output holds a gate at AC ground
            mapped = ["0" if n is None and net in driver_nets else n
                      for n, net in zip(mapped, leaf.nets)]
            d, g, s, _ = mapped
            if not any(n not in (None, "0", "vdd") for n in (d, g, s)):
                continue
            nodes = ["0" if n == "vdd" else n for n in (d, g, s)]
            if None in nodes:
                raise NetlistError(f"{leaf.name}: a terminal on a net the model does not hold")
            words = leaf.params.split()
            m = [w for w in words if w.lower().startswith("m=")]
            rest = " ".join(w for w in words if not w.lower().startswith("m="))
            nets = list(leaf.nets[:4])
            role = _role(["vdd" if mapped[0] == "vdd" else nodes[0], nodes[1], nodes[2]])
            if role is None:
                # an extractor may name a symmetric device's source its drain
                role = _role(["vdd" if mapped[2] == "vdd" else nodes[2], nodes[1], nodes[0]])
                if role is not None:
                    nodes = [nodes[2], nodes[1], nodes[0]]
                    nets = [nets[2], nets[1], nets[0], nets[3]]
            transistors.append(Transistor(leaf.name, role, leaf.model, nets,
                                          nodes, rest, int(float(m[0][2:])) if m else 1))
        elif leaf.kind == "cap":
            a, b = ("0" if n in (None, "vdd") else n for n in mapped)
            if a != b:
                capacitors.append((leaf.name, a, b, leaf.value))
        elif leaf.kind == "part" and leaf.model != DRIVERS:
            grouped.append(leaf)
        elif leaf.kind == "other":
            if any(n not in (None, "0", "vdd") for n in mapped):
                raise NetlistError(f"{leaf.name}: a plain R, L or V on the model's nodes")

    # join the parts that share a net the model does not hold (not a driver output)
    parent = list(range(len(grouped)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    owner = {}
    for i, leaf in enumerate(grouped):
        for n in leaf.nets:
            if model_net(n) is None and n not in driver_nets and n not in CONTROL_PINS:
                if n in owner:
                    parent[find(i)] = find(owner[n])
                else:
                    owner[n] = i
    groups = {}
    for i in range(len(grouped)):
        groups.setdefault(find(i), []).append(grouped[i])

    for members in groups.values():
        ports = []
        for leaf in members:
            for n in leaf.nets:
                node = model_net(n)
                if node not in (None, "0", "vdd") and node not in ports:
                    ports.append(node)
        if not ports:
            continue
        name = "_".join(leaf.name.replace(".", "_") for leaf in members[:2])
        if len(members) > 2:
            name += f"_and_{len(members) - 2}"
        blocks.append(_block(name, ports, members, drivers))
    return transistors, capacitors, blocks


def _block(name, ports, members, drivers):
    pins = [f"p{k}" for k in range(len(ports))]
    pin_of = dict(zip(ports, pins))
    uses = {n for leaf in members for n in leaf.nets} - set(SUPPLIES)
    lines = []

    def rename(n):
        node = model_net(n)
        if node in pin_of:
            return pin_of[node]
        if node == "0":
            return "0"
        if node == "vdd":
            return "vdd"
        return n.replace(".", "_")

    for leaf in members:
        lines.append(f"{leaf.name.replace('.', '_')} {' '.join(rename(n) for n in leaf.nets)} "
                     f"{leaf.model} {leaf.params}".rstrip())
    for drv in drivers:
        if uses & set(drv.nets):
            lines.append(f"{drv.name} {' '.join(rename(n) for n in drv.nets)} {drv.model}")
    used_pins = [p for p in CONTROL_PINS if any(p in line.split()[1:-1] for line in lines)]
    for pin, text in TERMINATED_PINS.items():
        if any(pin in line.split()[1:] for line in lines):
            lines.extend(text.format(b=name).splitlines())
    return Block(name, ports, lines, used_pins)


def read_project(netlist_path, root):
    """Subcircuits of the signoff netlist and of the project's lna_core and dablna_analog."""
    texts = [Path(netlist_path).read_text()]
    for cell in ("lna_core", "dablna_analog"):
        texts.append((Path(root) / "cells" / f"{cell}.spice").read_text())
    return read_subckts(*texts)
