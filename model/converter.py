"""The converter as its equations: the charge on both branches, monotonic switching, the comparator
along the falling common mode, sampled and comparator noise, droop and the calibration."""
from dataclasses import dataclass
from functools import cached_property

import numpy as np

from model import calibration, charge, sar

BOLTZMANN = 1.380649e-23
MIM_DENSITY = 2e-15
MIM_MATCHING = 0.0047
SIDES = ("p", "n")
PLATE_BITS = tuple(range(8, -1, -1))
MAIN_UNITS = (8, 4, 2, 1)
SUB_UNITS = (16, 8, 4, 2, 1)
TRIM_CODES = 8
BITS = 10


def top(side):
    return f"top{side}"


def sub(side):
    return f"sub{side}"


def plate(side, bit):
    return f"b{side}{bit}"


@dataclass
class Branches:
    """Capacitors between nets (topp, subp, bp8 ... bp0, the trim nodes), per side.

    plates[side] lists that side's plate nets, most significant first; trim_nodes maps
    (side, bit) to the net between a trim capacitor and its switch; units are the indices of
    the drawn unit capacitors, the ones that take mismatch.
    """
    capacitors: list
    plates: dict
    trim_nodes: dict
    units: tuple = ()

    def weights(self, trim=0):
        """Top-plate rise per volt of plate rise, {side: array over its plates}; off trim nodes float."""
        floating = [top(side) for side in self.plates] + [sub(side) for side in self.plates]
        floating += [node for (side, bit), node in sorted(self.trim_nodes.items()) if not (trim >> bit) & 1]
        sources = [net for side in self.plates for net in self.plates[side]]
        steps = charge.step_matrix(self.capacitors, floating, sources)
        return {side: np.array([steps[floating.index(top(side)), sources.index(net)] for net in nets])
                for side, nets in self.plates.items()}

    def sampled_capacitance(self, side):
        """Capacitance that the top plate's sampling switch sees, the sub plate already floating."""
        direct = to_sub = sub_rest = 0.0
        for node_a, node_b, value in self.capacitors:
            nets = {node_a, node_b}
            if nets == {top(side), sub(side)}:
                to_sub += value
            elif top(side) in nets:
                direct += value
            elif sub(side) in nets:
                sub_rest += value
        return direct + to_sub * sub_rest / (to_sub + sub_rest)

    def drawn(self, rng):
        """A mismatch draw: each unit scaled by its own normal deviate, sigma from its area."""
        capacitors = list(self.capacitors)
        for index in self.units:
            node_a, node_b, value = capacitors[index]
            sigma = MIM_MATCHING / np.sqrt(value / MIM_DENSITY)
            capacitors[index] = (node_a, node_b, value * (1 + sigma * rng.standard_normal()))
        return Branches(capacitors, self.plates, self.trim_nodes, self.units)


def bridge_branch(side, main_units, sub_units, unit, bridge, top_parasitic=0.0, sub_parasitic=0.0,
                  trim_units=(), trim_node=0.0):
    """One branch from unit capacitors: main plates on the top plate, sub plates behind the bridge,
    parasitics to ground, and trim capacitors from the sub plate to nodes that a switch grounds."""
    capacitors, units, plates, trim_nodes = [], [], [], {}
    bits = list(range(len(main_units) + len(sub_units) - 1, -1, -1))
    for bit, count in zip(bits, list(main_units) + list(sub_units)):
        plates.append(plate(side, bit))
        plate_top = top(side) if bit >= len(sub_units) else sub(side)
        for _ in range(count):
            units.append(len(capacitors))
            capacitors.append((plate_top, plate(side, bit), unit))
    capacitors.append((top(side), sub(side), bridge))
    capacitors.append((top(side), "0", top_parasitic))
    capacitors.append((sub(side), "0", sub_parasitic))
    for bit, value in enumerate(trim_units):
        node = f"t{side}{bit}"
        trim_nodes[(side, bit)] = node
        capacitors.append((sub(side), node, value))
        capacitors.append((node, "0", trim_node))
    return capacitors, units, plates, trim_nodes


def product_branches(unit, bridge, top_parasitic, sub_parasitic, trim_unit, trim_node):
    """Both branches of this converter: 8-4-2-1 main units, 16 to 1 sub units, trim of 1, 2 and 4 units."""
    capacitors, units, plates, trim_nodes = [], [], {}, {}
    for side in SIDES:
        caps, own_units, plates[side], own_trim = bridge_branch(
            side, MAIN_UNITS, SUB_UNITS, unit, bridge, top_parasitic, sub_parasitic,
            (trim_unit, 2 * trim_unit, 4 * trim_unit), trim_node)
        units += [len(capacitors) + index for index in own_units]
        capacitors += caps
        trim_nodes.update(own_trim)
    return Branches(capacitors, plates, trim_nodes, tuple(units))


def weight_table(branches):
    """Plate weights at every trim code, [code][side][plate], top-plate rise per volt."""
    table = []
    for code in range(TRIM_CODES):
        weights = branches.weights(code)
        table.append([weights[side] for side in SIDES])
    return np.array(table)


def array_in_lsb(table, vref=1.0, steps_per_lsb=8):
    """What calibration weighs: main LSB and sub plates of both sides in each code's own LSB.

    The LSB comes from the two end transitions, so a coarse sweep serves.
    """
    rows = {"main_p": [], "sub_p": [], "main_n": [], "sub_n": []}
    for weights_p, weights_n in vref * np.asarray(table):
        _, lsb = sar.code_widths(weights_p, weights_n, steps_per_lsb=steps_per_lsb)
        rows["main_p"].append(weights_p[3] / lsb)
        rows["sub_p"].append(weights_p[4:] / lsb)
        rows["main_n"].append(weights_n[3] / lsb)
        rows["sub_n"].append(weights_n[4:] / lsb)
    return calibration.Array(rows["main_p"], rows["sub_p"], rows["main_n"], rows["sub_n"])


@dataclass
class Comparator:
    """Offset (added to TOPP - TOPN) and input noise, both in volts, against the common mode."""
    common: np.ndarray
    offset: np.ndarray
    noise: np.ndarray

    def offset_at(self, common):
        return np.interp(common, self.common, self.offset)

    def noise_at(self, common):
        return np.interp(common, self.common, self.noise)

    def plus(self, common, offset):
        """The same comparator with a further offset curve added, on both curves' points."""
        points = np.union1d(self.common, common)
        return Comparator(points, self.offset_at(points) + np.interp(points, common, offset), self.noise_at(points))


@dataclass
class Converter:
    """weights[code][side][plate] as weight_table gives them; sampled_noise is the rms kT/C on each
    top plate, droop what TOPP - TOPN loses over one conversion at a full-scale input (volts),
    settle the sampling switch's time constant and track the time it has."""
    weights: np.ndarray
    vref: float
    vcm: float
    comparator: Comparator
    sampled_noise: float = 0.0
    droop: float = 0.0
    settle: float = 0.0
    track: float = 500e-9

    def plates(self, trim):
        return self.vref * self.weights[trim][0], self.vref * self.weights[trim][1]

    def full_scale(self, trim):
        """Differential input that reaches the last code, in volts."""
        weights_p, weights_n = self.plates(trim)
        return (np.sum(weights_p) + np.sum(weights_n)) / 2

    def decider(self, rng=None, held=0.0):
        """The comparison at each decision: droop grows with the held input through the conversion."""
        full_scale = self.full_scale(TRIM_CODES // 2)

        def decide(top_p, top_n, decision):
            common = (top_p + top_n) / 2
            difference = top_p - top_n - self.droop * held / full_scale * decision / (BITS - 1)
            difference = difference + self.comparator.offset_at(common)
            if rng is not None:
                difference = difference + self.comparator.noise_at(common) * rng.standard_normal(np.shape(top_p))
            return difference > 0
        return decide

    def convert(self, x, trim, rng=None):
        """Codes of held differential inputs; with rng, sampled and comparator noise are drawn."""
        x = np.asarray(x, dtype=float)
        common = np.full(x.shape, self.vcm)
        if rng is not None:
            noise_p = self.sampled_noise * rng.standard_normal(x.shape)
            noise_n = self.sampled_noise * rng.standard_normal(x.shape)
            x, common = x + noise_p - noise_n, common + (noise_p + noise_n) / 2
        return sar.convert(x, *self.plates(trim), decide=self.decider(rng, x), common=common)

    def track_input(self, signal, times, trim):
        """What the top plates hold at each sampling edge: the input through the switch's time
        constant, plus what is left of the previous conversion's end level."""
        held = signal(times - self.settle)
        if self.settle <= 0:
            return held
        remains = np.exp(-self.track / self.settle)
        _, top_p, top_n = sar.convert(held, *self.plates(trim), decide=self.decider(held=held), common=self.vcm,
                                      tops=True)
        previous = np.roll(top_p - top_n, 1)
        previous[0] = held[0]
        return held + (previous - signal(times - self.track - self.settle)) * remains

    def widths(self, trim, steps_per_lsb=256):
        """Code widths 1..1022 in the converter's own LSB, without noise, and that LSB."""
        return sar.code_widths(*self.plates(trim), steps_per_lsb=steps_per_lsb, decide=self.decider(),
                               common=self.vcm, reach=float(np.max(np.abs(self.comparator.offset))))

    def calibration_common(self):
        return trial_common(self.vcm, *self.plates(TRIM_CODES // 2))

    @cached_property
    def calibration_array(self):
        """The array as calibration weighs it, and the LSB at the middle trim code."""
        _, lsb = self.widths(TRIM_CODES // 2, steps_per_lsb=8)
        return array_in_lsb(self.weights, self.vref), lsb

    def calibrate(self, rng=None):
        """The controller's calibration on this array, offset at its common mode, noise drawn."""
        array, lsb = self.calibration_array
        common = self.calibration_common()
        offset = float(self.comparator.offset_at(common)) / lsb
        sigma = float(self.comparator.noise_at(common)) / lsb

        def decide(difference):
            noise = sigma * rng.standard_normal() if rng is not None else 0.0
            return difference + noise >= 0
        return calibration.calibrate_array(array, offset, decide)


def trial_common(vcm, weights_p, weights_n):
    """Top plates' common mode in a calibration trial at the middle trim code, from that code's
    bit weights: one side's main LSB and the other side's sub-DAC are down."""
    return vcm - (weights_p[3] + np.sum(weights_n[4:])) / 2


def trim_widths(converter, steps_per_lsb=64):
    """Code widths at every trim code, [code][1..1022], without noise."""
    return np.array([converter.widths(code, steps_per_lsb=steps_per_lsb)[0] for code in range(TRIM_CODES)])


def ideal_code(converter, widths=None):
    """Trim code, between codes, at which the mean carry step is one LSB, and the mean carry
    step at each code; widths as trim_widths gives them, or computed here."""
    widths = trim_widths(converter) if widths is None else widths
    means = [np.mean(sar.carry_steps(code_widths)) for code_widths in widths]
    if not np.all(np.diff(means) > 0):
        raise ValueError("the mean carry step does not rise with the trim code")
    return float(np.interp(1.0, means, np.arange(TRIM_CODES))), means


def offset_bounds(decisions):
    """Comparator offset (added to TOPP - TOPN) that every decision allows: a 1 says
    difference + offset > 0. Returns (low, high); high < low when noise turned a decision."""
    ones = [-difference for difference, bit in decisions if bit]
    zeros = [-difference for difference, bit in decisions if not bit]
    if not ones or not zeros:
        raise ValueError("the decisions bound the offset from one side only")
    return max(ones), min(zeros)
