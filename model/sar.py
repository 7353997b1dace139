"""Monotonic SAR conversion on the two top plates, and the code widths it gives."""
import numpy as np

BITS = 10
MAIN_UNITS = {8: 8, 7: 4, 6: 2, 5: 1}
SUB_UNITS = {4: 16, 3: 8, 2: 4, 1: 2, 0: 1}
CARRY_CODES = sorted([64 * j - 1 for j in range(1, 16)] + [64 * j for j in range(1, 16)])


def ideal_weights(error_lsb=0.0):
    """Plate weights in LSB, plate 8 first: main units weigh 32 + E, sub units 1."""
    main = [units * (32.0 + error_lsb) for units in MAIN_UNITS.values()]
    return np.array(main + [float(units) for units in SUB_UNITS.values()])


def convert(x, weights_p, weights_n, offset=0.0, decide=None, common=0.0, tops=False):
    """Codes for differential inputs x (same unit as the weights).

    Decision i compares TOPP - TOPN + offset; a 1 switches plate 9 - i down on P,
    a 0 on N, so both plates only ever fall. The plates start at common +- x/2, and
    decide(top_p, top_n, decision) may stand for the comparison (an offset that follows
    the common mode, noise). With tops, the final plate levels come back too.
    """
    x = np.asarray(x, dtype=float)
    weights_p = np.asarray(weights_p, dtype=float)
    weights_n = np.asarray(weights_n, dtype=float)
    if weights_p.shape != (9,) or weights_n.shape != (9,):
        raise ValueError("nine plate weights a side, plate 8 first")
    top_p, top_n = common + x / 2, common - x / 2
    code = np.zeros(x.shape, dtype=int)
    for decision in range(BITS):
        if decide is None:
            bit = top_p - top_n + offset > 0
        else:
            bit = np.asarray(decide(top_p, top_n, decision), dtype=bool)
        code = (code << 1) | bit
        if decision < BITS - 1:
            top_p = np.where(bit, top_p - weights_p[decision], top_p)
            top_n = np.where(bit, top_n, top_n - weights_n[decision])
    return (code, top_p, top_n) if tops else code


def classical(x, weights):
    """Codes of a single-ended classical search: each bit is tried and kept if the input reaches
    the level of the trial, weights most significant first."""
    x = np.asarray(x, dtype=float)
    level = np.zeros(x.shape)
    code = np.zeros(x.shape, dtype=int)
    for weight in np.asarray(weights, dtype=float):
        keep = x >= level + weight
        level = np.where(keep, level + weight, level)
        code = (code << 1) | keep
    return code


def transition_levels(convert_codes, low, high, last=1023, steps=256):
    """Input at which each code 1..last begins, from a fine sweep over [low, high]."""
    nominal = (high - low) / last
    x = np.arange(low - 8 * nominal, high + 8 * nominal, nominal / steps)
    codes = convert_codes(x)
    if np.any(np.diff(codes) < 0):
        first = np.argmax(np.diff(codes) < 0)
        raise ValueError(f"non-monotonic transfer near x = {x[first]:.4g}")
    if codes[0] != 0 or codes[-1] != last:
        raise ValueError("the sweep does not reach both ends of the code range")
    return x[np.searchsorted(codes, np.arange(1, last + 1))]


def code_widths(weights_p, weights_n, offset=0.0, steps_per_lsb=256, decide=None, common=0.0, reach=0.0):
    """Width of every inner code (1..1022) in the converter's own LSB, and that LSB.

    reach widens the sweep beyond the full scale at both ends, for an offset that decide adds.
    """
    span = (np.sum(weights_p) + np.sum(weights_n)) / 2 + abs(offset) + reach
    levels = transition_levels(
        lambda x: convert(x, weights_p, weights_n, offset, decide, common), -span, span, steps=steps_per_lsb)
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / 1022
    return widths / lsb, lsb


def carry_steps(widths):
    """The 30 carry code widths from code_widths' output (index 0 is code 1)."""
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (1022,):
        raise ValueError("expected the widths of codes 1..1022")
    return widths[np.array(CARRY_CODES) - 1]
