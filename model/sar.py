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


def convert(x, weights_p, weights_n, offset=0.0):
    """Codes for differential inputs x (same unit as the weights).

    Decision i compares TOPP - TOPN + offset; a 1 switches plate 9 - i down on P,
    a 0 on N, so both plates only ever fall.
    """
    x = np.asarray(x, dtype=float)
    weights_p = np.asarray(weights_p, dtype=float)
    weights_n = np.asarray(weights_n, dtype=float)
    if weights_p.shape != (9,) or weights_n.shape != (9,):
        raise ValueError("nine plate weights a side, plate 8 first")
    difference = x + offset
    code = np.zeros(x.shape, dtype=int)
    for decision in range(BITS):
        bit = difference > 0
        code = (code << 1) | bit
        if decision < BITS - 1:
            difference = np.where(bit, difference - weights_p[decision], difference + weights_n[decision])
    return code


def code_widths(weights_p, weights_n, offset=0.0, steps_per_lsb=256):
    """Width of every inner code (1..1022) in the converter's own LSB, and that LSB."""
    span = (np.sum(weights_p) + np.sum(weights_n)) / 2
    nominal = span / 511
    x = np.arange(-span - 8 * nominal, span + 8 * nominal, nominal / steps_per_lsb)
    codes = convert(x, weights_p, weights_n, offset)
    if np.any(np.diff(codes) < 0):
        first = np.argmax(np.diff(codes) < 0)
        raise ValueError(f"non-monotonic transfer near x = {x[first]:.4g}")
    if codes[0] != 0 or codes[-1] != 1023:
        raise ValueError("the sweep does not reach both ends of the code range")
    edges = np.searchsorted(codes, np.arange(1, 1024))
    levels = x[edges]
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / 1022
    return widths / lsb, lsb


def carry_steps(widths):
    """The 30 carry code widths from code_widths' output (index 0 is code 1)."""
    widths = np.asarray(widths, dtype=float)
    if widths.shape != (1022,):
        raise ValueError("expected the widths of codes 1..1022")
    return widths[np.array(CARRY_CODES) - 1]
