"""Energy drawn from the reference in one SAR conversion, by charge conservation on the top plates."""
import numpy as np

from model import charge

SEARCHES = ("classical", "monotonic")


def binary_array(bits, search):
    """Unit weights of one side, largest first, ending with the dummy unit that never switches.

    The classical search needs 2^(N-1) .. 1, 1 a side; monotonic switching makes its first
    decision before any plate moves, so it needs only 2^(N-2) .. 1, 1.
    """
    check_search(search)
    if isinstance(bits, bool) or int(bits) != bits or bits < 2:
        raise ValueError(f"bits must be a whole number of at least 2, not {bits!r}")
    largest = int(bits) - 1 if search == "classical" else int(bits) - 2
    return [float(2**power) for power in range(largest, -1, -1)] + [1.0]


def check_search(search):
    if search not in SEARCHES:
        raise ValueError(f"unknown search {search!r}, expected one of {SEARCHES}")


def decisions(weights, search):
    """One decision a switched plate; monotonic switching adds the sign decision."""
    return len(weights) - 1 if search == "classical" else len(weights)


def conversion_energies(weights, search, vref=1.0, unit=1.0, inputs_per_code=1):
    """Code and reference energy of each input, inputs evenly spread over the full scale.

    weights: one side's capacitors in units, the plates in switching order and last the
    capacitance that never switches (dummy, parasitic). The full scale is
    ±VREF (Cswitched + Csmallest) / Ctotal, which for a binary array is ±VREF; with one input
    a code each input sits at the middle of its code. Energies are in joules for vref in volts
    and unit in farads, so in C·VREF² with both left at 1.
    """
    check_search(search)
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size < 2:
        raise ValueError("need one or more switched plates and the fixed capacitance, as a list")
    if not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError(f"every capacitor must be finite and positive: {weights}")
    for name, value in (("vref", vref), ("unit", unit)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive, not {value}")
    if int(inputs_per_code) != inputs_per_code or inputs_per_code < 1:
        raise ValueError(f"inputs_per_code must be a whole number of at least 1, not {inputs_per_code!r}")

    switched = weights[:-1]
    span = vref * (switched.sum() + switched.min()) / weights.sum()
    count = 2 ** decisions(weights, search) * int(inputs_per_code)
    inputs = -span + (np.arange(count) + 0.5) * 2 * span / count
    convert = classical if search == "classical" else monotonic
    results = [convert(x, weights * unit, vref) for x in inputs]
    codes, energies = zip(*results)
    return np.array(codes), np.array(energies)


def average_energy(weights, search, vref=1.0, unit=1.0, inputs_per_code=1):
    """Mean reference energy a conversion, every code equally likely."""
    return float(np.mean(conversion_energies(weights, search, vref, unit, inputs_per_code)[1]))


def network(capacitors):
    """Both sides' capacitors, bottom plate to top plate: p0 .. pk on top_p, n0 .. nk on top_n."""
    return [(f"{side}{plate}", f"top_{side}", value)
            for side in "pn" for plate, value in enumerate(capacitors)]


def switch(capacitors, bottoms, tops, new_bottoms, on_reference):
    """Move the bottom plates at once; the reference's charge and the new top plates.

    Only the plates left on the reference draw from it: each takes
    dQ = C (dV_bottom - dV_top), whatever it was tied to before.
    """
    driven = {node: new_bottoms[node] - bottoms[node] for node in bottoms}
    top_steps = charge.node_steps(capacitors, tops, driven)
    delivered = sum(value * (driven[bottom] - top_steps[top])
                    for bottom, top, value in capacitors if bottom in on_reference)
    return delivered, {node: tops[node] + top_steps[node] for node in tops}


def classical(x, capacitors, vref):
    """Classical search: try each plate on VREF, switch it back if the trial was too high.

    Bottom-plate sampling: the bottoms hold VCM ± x/2 and the tops VCM. The N side is the
    complement of the P side, dummies included (P dummy on ground, N dummy on VREF), so
    TOPP - TOPN = VREF (2 D / Ctotal - 1) - x for the P plates D on VREF.
    """
    vcm = vref / 2
    layout = network(capacitors)
    plates = len(capacitors)
    bottoms = {f"p{plate}": vcm + x / 2 for plate in range(plates)}
    bottoms.update({f"n{plate}": vcm - x / 2 for plate in range(plates)})
    tops = {"top_p": vcm, "top_n": vcm}
    bits, energy = [], 0.0
    for trial in range(plates - 1):
        levels = bits + [1] + [0] * (plates - trial - 1)
        on_reference = {f"p{plate}" for plate in range(plates) if levels[plate]}
        on_reference |= {f"n{plate}" for plate in range(plates) if not levels[plate]}
        new_bottoms = {node: vref if node in on_reference else 0.0 for node in bottoms}
        delivered, tops = switch(layout, bottoms, tops, new_bottoms, on_reference)
        energy += vref * delivered
        bottoms = new_bottoms
        bits.append(int(tops["top_p"] < tops["top_n"]))
    return code_of(bits), energy


def monotonic(x, capacitors, vref):
    """Monotonic switching: sample on the tops, then one plate of the higher side falls a decision.

    The bottoms all sit on VREF while the tops take VCM ± x/2; decision i > 0 follows the fall of
    plate i - 1 from VREF to ground on the side found higher, and the last decision moves nothing.
    """
    vcm = vref / 2
    layout = network(capacitors)
    plates = len(capacitors)
    bottoms = {f"{side}{plate}": vref for side in "pn" for plate in range(plates)}
    tops = {"top_p": vcm + x / 2, "top_n": vcm - x / 2}
    on_reference = set(bottoms)
    bits, energy = [], 0.0
    for plate in range(plates):
        bits.append(int(tops["top_p"] > tops["top_n"]))
        if plate == plates - 1:
            break
        on_reference = on_reference - {f"{'p' if bits[-1] else 'n'}{plate}"}
        new_bottoms = {node: vref if node in on_reference else 0.0 for node in bottoms}
        delivered, tops = switch(layout, bottoms, tops, new_bottoms, on_reference)
        energy += vref * delivered
        bottoms = new_bottoms
    return code_of(bits), energy


def code_of(bits):
    code = 0
    for bit in bits:
        code = (code << 1) | bit
    return code
