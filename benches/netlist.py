"""Reading a run's netlist and ngspice's `show` tables, to find each device's nets and value."""
import re
from dataclasses import dataclass, field

# ngspice's show command cuts device names to this many characters
SHOW_WIDTH = 21


@dataclass
class Instance:
    name: str
    nodes: list
    model: str


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


@dataclass
class Leaf:
    """A device that ngspice simulates, with its full name and its nets in the caller's scope."""
    name: str
    kind: str
    nodes: list
    model: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(" $ ")[0].split("\t$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def read_subcircuits(text):
    """Every .subckt block of a netlist, by lower-case name; the deck's own top level is ""."""
    subcircuits, current, control = {"": Subcircuit("", [])}, None, False
    for line in logical_lines(text):
        tokens = line.lower().split()
        if tokens[0] in (".control", ".endc"):
            control = tokens[0] == ".control"
        elif control:
            continue
        elif tokens[0] == ".subckt":
            if current is not None:
                raise ValueError(f".subckt {tokens[1]} opens inside {current.name}")
            current = Subcircuit(tokens[1], [token for token in tokens[2:] if "=" not in token])
        elif tokens[0] == ".ends":
            if current is None:
                raise ValueError(".ends with no .subckt open")
            subcircuits[current.name] = current
            current = None
        elif not tokens[0].startswith("."):
            (current or subcircuits[""]).instances.append(parse_instance(tokens))
    if current is not None:
        raise ValueError(f".subckt {current.name} is never closed")
    return subcircuits


def parse_instance(tokens):
    name = tokens[0]
    plain = [token for token in tokens[1:] if "=" not in token]
    if name.startswith("x"):
        if len(plain) < 2:
            raise ValueError(f"instance {name} has no subcircuit name")
        return Instance(name, plain[:-1], plain[-1])
    if name[0] in "crl":
        if len(plain) < 3:
            raise ValueError(f"{name} needs two nodes and a value")
        return Instance(name, plain[:2], name[0])
    return Instance(name, plain, name[0])


def flatten(subcircuits, cell, path, ports=None):
    """Leaf devices of one instance of cell at path, nets named in the instance's own ports."""
    definition = subcircuits[cell]
    mapping = dict(zip(definition.ports, ports or definition.ports))
    leaves = []

    def net(node):
        return mapping.get(node, node if node in ("0", "gnd") or not path else f"{path}.{node}")

    for instance in definition.instances:
        nodes = [net(node) for node in instance.nodes]
        where = f"{path}.{instance.name}" if path else instance.name
        if instance.name.startswith("x") and instance.model in subcircuits:
            leaves += flatten(subcircuits, instance.model, where, nodes)
        elif instance.name.startswith("x") and "cap_mim" in instance.model:
            leaves.append(Leaf(f"c.{where}.c1", "mim", nodes[:2], instance.model))
        elif instance.name.startswith("x") and "fet" in instance.model:
            leaves.append(Leaf(f"m.{where}.m{instance.model}", "mos", nodes[:4], instance.model))
        elif instance.name.startswith("c"):
            leaves.append(Leaf(f"c.{where}", "c", nodes, "c"))
        else:
            leaves.append(Leaf(f"{instance.name[0]}.{where}", "other", nodes, instance.model))
    return leaves


def read_show(text):
    """ngspice show tables: {device name as shown: {parameter: value}}."""
    devices, columns = {}, []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) < 2 or tokens[0].startswith("*") or ":" in tokens[0]:
            continue
        label, values = tokens[0], tokens[1:]
        if label == "device":
            columns = values
            for name in columns:
                # two devices whose names are cut to the same string can't be told apart
                devices[name] = None if name in devices else {}
        elif label != "model":
            if len(values) != len(columns):
                raise ValueError(f"show row {label!r} has {len(values)} values for {len(columns)} devices")
            for name, value in zip(columns, values):
                if devices[name] is not None:
                    devices[name][label] = float(value)
    if not devices:
        raise ValueError("no device in the show table")
    return devices


def shown(devices, leaf, parameter):
    """A leaf device's parameter from read_show's table, found by its name as show cuts it."""
    short = leaf.name[:SHOW_WIDTH]
    if short in devices and devices[short] is None:
        raise KeyError(f"{leaf.name}: another device is shown under the same cut name {short}")
    entry = devices.get(short)
    if entry is None or parameter not in entry:
        raise KeyError(f"{leaf.name}: no {parameter} in the show table")
    return entry[parameter]


def mismatch_drawn(deck):
    """Whether the run draws device mismatch, from the switch that its header sets."""
    found = {float(value) for value in re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", deck, re.M | re.I)}
    if len(found) != 1:
        raise ValueError(f"expected one setting of MC_MM_SWITCH in the run's deck, found {sorted(found)}")
    return found.pop() != 0
