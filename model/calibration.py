import math
from dataclasses import dataclass
from typing import Callable, Optional, Sequence, Tuple

MAIN_UNIT = 32
SUB_UNITS = 31
OFFSET_LIMIT = 7
TRIM_CODES = 8
SUB_WEIGHTS = (16, 8, 4, 2, 1)

Pair = Tuple[int, int]


def ideal_comparator(difference: float) -> bool:
    # a tie decides 1, so that the offset step returns floor(o)
    return difference >= 0


@dataclass
class Calibration:
    offset_code: int
    first_pair: Pair
    second_pair: Optional[Pair]
    trim: int
    measurements: int


def _check_code(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer trim code, got {value!r}")
    if not 0 <= value < TRIM_CODES:
        raise ValueError(f"{name} = {value} is outside 0..{TRIM_CODES - 1}")
    return value


def off_the_ends(pair: Pair) -> bool:
    return all(0 < code < TRIM_CODES - 1 for code in pair)


def needs_second_pair(pair: Pair) -> bool:
    n_a, n_b = pair
    return not off_the_ends(pair) or n_a - n_b >= 4


def choose_pair(first: Pair, second: Optional[Pair]) -> Pair:
    if second is None:
        return first
    if off_the_ends(first) != off_the_ends(second):
        return first if off_the_ends(first) else second
    if abs(second[0] - second[1]) < abs(first[0] - first[1]):
        return second
    return first


def choose_trim(n_a: int, n_b: int, n_a2: Optional[int] = None, n_b2: Optional[int] = None) -> int:
    first = (_check_code("n_a", n_a), _check_code("n_b", n_b))
    if (n_a2 is None) != (n_b2 is None):
        raise ValueError("the second pair needs both n_a2 and n_b2")
    second = None
    if n_a2 is not None:
        if not needs_second_pair(first):
            raise ValueError(f"the pair {first} does not call for a second pair")
        second = (_check_code("n_a2", n_a2), _check_code("n_b2", n_b2))
    n_a, n_b = choose_pair(first, second)
    return (n_a + n_b + 1) // 2


def majority(decide: Callable[[float], bool], difference: float) -> bool:
    return sum(bool(decide(difference)) for _ in range(3)) >= 2


def measure_offset(offset: float, decide: Callable[[float], bool] = ideal_comparator,
                   sub_p: Sequence[float] = SUB_WEIGHTS, sub_n: Sequence[float] = SUB_WEIGHTS) -> int:
    code = 0
    difference = offset
    for weight_p, weight_n in zip(tuple(sub_p) + (0,), tuple(sub_n) + (0,)):
        bit = bool(decide(difference))
        code = 2 * code + bit
        difference += -weight_p if bit else weight_n
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, code - 32))


def search(keep: Callable[[int], bool]) -> int:
    code = 0
    for bit in (4, 2, 1):
        if keep(code | bit):
            code |= bit
    return code


def raised_units(units: int, sub: Sequence[float]) -> float:
    """Weight of |units| sub units picked from the binary sub plates, signed as units."""
    picked = sum(weight for weight, size in zip(sub, SUB_WEIGHTS) if abs(units) & size)
    return picked if units >= 0 else -picked


class Array:
    """What the comparator sees in each trial, from the plate weights at every trim code.

    main_lsb_p[n], sub_p[n] (five plates, 16 first) and their N twins are in LSB.
    """

    def __init__(self, main_lsb_p, sub_p, main_lsb_n, sub_n):
        self.main_lsb_p, self.sub_p = list(main_lsb_p), [list(row) for row in sub_p]
        self.main_lsb_n, self.sub_n = list(main_lsb_n), [list(row) for row in sub_n]
        for table in (self.main_lsb_p, self.sub_p, self.main_lsb_n, self.sub_n):
            if len(table) != TRIM_CODES:
                raise ValueError(f"every weight table needs {TRIM_CODES} trim codes")
        if any(len(row) != len(SUB_WEIGHTS) for row in self.sub_p + self.sub_n):
            raise ValueError("five sub plates a side")

    @classmethod
    def ideal(cls, carry_error: Sequence[float]):
        main = [MAIN_UNIT + error for error in carry_error]
        sub = [list(SUB_WEIGHTS)] * len(carry_error)
        return cls(main, sub, main, sub)

    # A: P main LSB down, 1 - r units up on P, N sub-DAC down; sees -E(n) + v
    def seen_a(self, n: int, offset_code: int) -> float:
        return (-self.main_lsb_p[n] + raised_units(1 - offset_code, self.sub_p[n])
                + sum(self.sub_n[n]))

    # B: the mirror; sees E(n) + v
    def seen_b(self, n: int, offset_code: int) -> float:
        return (self.main_lsb_n[n] - raised_units(1 + offset_code, self.sub_n[n])
                - sum(self.sub_p[n]))


def search_pair(array: Array, offset: float, offset_code: int,
                decide: Callable[[float], bool] = ideal_comparator) -> Pair:
    n_a = search(lambda n: majority(decide, array.seen_a(n, offset_code) + offset))
    n_b = search(lambda n: not majority(decide, array.seen_b(n, offset_code) + offset))
    return n_a, n_b


def calibrate_array(array: Array, offset: float,
                    decide: Callable[[float], bool] = ideal_comparator) -> Calibration:
    """Whole calibration on an array's own weights; offset is the comparator's, in LSB."""
    if math.isnan(float(offset)):
        raise ValueError("offset must be a number")
    # the offset step runs at trim code 4
    offset_code = measure_offset(offset, decide, array.sub_p[4], array.sub_n[4])
    first = search_pair(array, offset, offset_code, decide)
    second = None
    if needs_second_pair(first):
        # one unit higher, held at the clamp so that no more than 8 units are raised
        second = search_pair(array, offset, min(offset_code + 1, OFFSET_LIMIT), decide)
    trim = choose_trim(*first, *(second or (None, None)))
    measurements = 1 + 6 * (2 if second else 1)
    return Calibration(offset_code, first, second, trim, measurements)


def calibrate(carry_error: Sequence[float], offset: float,
              decide: Callable[[float], bool] = ideal_comparator) -> Calibration:
    """Whole calibration. carry_error[n] is E(n) in LSB, offset the comparator offset in LSB."""
    if len(carry_error) != TRIM_CODES:
        raise ValueError(f"carry_error needs {TRIM_CODES} values, got {len(carry_error)}")
    errors = [float(value) for value in carry_error]
    if any(math.isnan(value) for value in errors):
        raise ValueError("carry_error must be numbers")
    return calibrate_array(Array.ideal(errors), offset, decide)
