"""The cdac instance of a converter run as a capacitor network, and the top-plate step it gives."""
from dataclasses import dataclass

from benches import netlist
from model import charge, converter

# the comparator bench's cin_ff at tt, in reset; it only scales both top-plate steps alike
COMPARATOR_INPUT_F = 7.6e-15
SIDES = {"p": ("topp", "subp"), "n": ("topn", "subn")}
MAIN_BITS = (8, 7, 6, 5)
SUB_BITS = (4, 3, 2, 1, 0)


@dataclass
class Network:
    capacitors: list
    trim_nodes: dict
    groups: dict
    parasitics: dict
    units: tuple = ()


def instance_of(subcircuit, name):
    for instance in subcircuit.instances:
        if instance.name == name:
            return instance
    raise KeyError(f"no instance {name} in {subcircuit.name}")


def converter_network(subcircuits, capacitances, devices, top="xadc", cell="raja_bridge",
                      comparator_input=COMPARATOR_INPUT_F):
    """Capacitors of the cdac, the sampling switches' top-plate junctions and the comparator.

    top is the converter's instance path and cell its subcircuit; with top "" the cdac and
    the switches sit in the deck itself.
    """
    parent = subcircuits[cell]

    def path(name):
        return f"{top}.{name}" if top else name

    dac = instance_of(parent, "xdac")
    leaves = netlist.flatten(subcircuits, dac.model, path("xdac"), dac.nodes)

    mims, others = [], []
    for leaf in leaves:
        if leaf.kind == "mim":
            mims.append((leaf.nodes[0], leaf.nodes[1], netlist.shown(capacitances, leaf, "capacitance")))
        elif leaf.kind == "c":
            others.append((leaf.nodes[0], leaf.nodes[1], netlist.shown(capacitances, leaf, "capacitance")))
        elif leaf.kind == "mos":
            drain, _, source, body = leaf.nodes
            others.append((drain, body, netlist.shown(devices, leaf, "capbd")))
            others.append((source, body, netlist.shown(devices, leaf, "capbs")))

    trim_nodes = {}
    for leaf in leaves:
        if leaf.kind == "mos" and leaf.nodes[1] in ("trim0", "trim1", "trim2"):
            for node in (leaf.nodes[0], leaf.nodes[2]):
                for side, (_, sub) in SIDES.items():
                    if any({node, sub} == {a, b} for a, b, _ in mims):
                        trim_nodes[(side, int(leaf.nodes[1][-1]))] = node
    if len(trim_nodes) != 6:
        raise ValueError(f"found {len(trim_nodes)} of the 6 trim nodes")

    # switch junctions and comparator input on each top plate
    for switch, top_plate in (("xswp", SIDES["p"][0]), ("xswn", SIDES["n"][0])):
        instance = instance_of(parent, switch)
        for leaf in netlist.flatten(subcircuits, instance.model, path(switch), instance.nodes):
            if leaf.kind == "mos" and top_plate in (leaf.nodes[0], leaf.nodes[2]):
                parameter = "capbd" if leaf.nodes[0] == top_plate else "capbs"
                others.append((top_plate, leaf.nodes[3], netlist.shown(devices, leaf, parameter)))
        others.append((top_plate, "0", comparator_input))

    return Network(mims + others, trim_nodes, capacitor_groups(mims, trim_nodes), parasitics(others, trim_nodes),
                   tuple(range(len(mims))))


def capacitor_groups(mims, trim_nodes):
    """Drawn capacitance of each bit, bridge and trim bank, by the nets the capacitors join."""
    groups = {}
    for side, (top, sub) in SIDES.items():
        for bit in MAIN_BITS:
            groups[f"{side}{bit}"] = ({top}, {f"b{side}{bit}"})
        for bit in SUB_BITS:
            groups[f"{side}{bit}"] = ({sub}, {f"b{side}{bit}"})
        groups[f"{side}bridge"] = ({sub}, {top})
        for bit in range(3):
            groups[f"{side}trim{bit}"] = ({sub}, {trim_nodes[(side, bit)]})
    sums = {}
    for name, (one, other) in groups.items():
        members = [value for a, b, value in mims if (a in one and b in other) or (b in one and a in other)]
        if not members:
            raise ValueError(f"no capacitor in group {name}")
        sums[name] = sum(members)
    return sums


def parasitics(own, trim_nodes):
    """Everything on each top and sub plate besides the drawn capacitors, and top-to-sub coupling."""
    plates = {f"b{side}{bit}" for side in SIDES for bit in MAIN_BITS + SUB_BITS}
    result = {}
    for side, (top, sub) in SIDES.items():
        result[f"coupling_{side}"] = sum(value for a, b, value in own if {a, b} == {top, sub})
        for name, node in (("top", top), ("sub", sub)):
            other = top if node == sub else sub
            touching = [(b if a == node else a, value) for a, b, value in own if node in (a, b)]
            result[f"{name}_fringe_{side}"] = sum(value for net, value in touching if net in plates)
            result[f"{name}_{side}"] = sum(value for net, value in touching
                                           if net not in plates and net != other)
        for bit in range(3):
            node = trim_nodes[(side, bit)]
            result[f"trim_node_{side}{bit}"] = sum(value for a, b, value in own if node in (a, b))
    return result


def branches(network):
    """The network as the model's two branches, plates named as in the converter."""
    plates = {side: [converter.plate(side, bit) for bit in converter.PLATE_BITS] for side in converter.SIDES}
    return converter.Branches(network.capacitors, plates, network.trim_nodes, network.units)


def top_step(network, trim_code, plate_steps):
    """TOPP - TOPN step for bottom-plate steps {net: volts}; off trim nodes float."""
    floating = [node for pair in SIDES.values() for node in pair]
    for (side, bit), node in network.trim_nodes.items():
        if not (trim_code >> bit) & 1:
            floating.append(node)
    steps = charge.node_steps(network.capacitors, floating, plate_steps)
    return steps["topp"] - steps["topn"]
