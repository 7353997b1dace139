"""The controller's calibration rule, as rtl/sar_ctrl.sv runs it, on an array's own weights.

One measurement is one conversion period. In LSB, a main LSB weighs 32 + E(n) at trim code n, E
being the carry step less one LSB, and the comparator adds its offset o.

1. Offset, one period at code 4: a SAR on the sub-DAC alone (sign and five bits, one decision
   each) gives r = floor(o), held to -10..10, so 0 <= v = o - r < 1 inside that range.
2. A-search, three periods of nine votes: P switches its main LSB down and k = 1 - r sub units
   (up while k > 0), N its whole sub-DAC down; the comparator sees -E(n) + v, and a binary search
   on the majority finds n_A, the highest code with E(n) <= v.
3. B-search, the mirror (N's main LSB, k = 1 + r units on N, P's sub-DAC): it sees E(n) + v and
   finds n_B, the highest code with E(n) < -v.
4. A pair that ends at code 0 or 7, or whose codes lie 4 or more apart, runs again one unit of
   offset code further (r + 1 when n_A >= n_B, else r - 1, held to -10..10); the pair that stays
   off the ends, else the tighter one, else the first, is kept with its offset code.
5. Confirmation, one period a search of the kept pair: each search's result rests on one
   decision taken at a higher bit (the code just above an odd result, the result itself when it
   is even); that code is tried again with nine votes, and only six of nine against that
   decision overturn it. The result becomes that code when kept, one below when not.
6. TRIM = round((n_A + n_B) / 2), halves up: v cancels between the two.

So CAL_DONE rises 10 periods after the reset's release, or 16 when the second pair runs. Eleven
raised units lift a sub plate from VREF by 11 VREF / 32.4, to 1.61 V: under the 1.62 V supply.
"""
import math
from dataclasses import dataclass, field
from typing import Callable, Dict, List, Optional, Sequence, Tuple

MAIN_UNIT = 32
SUB_UNITS = 31
OFFSET_LIMIT = 10
TRIM_CODES = 8
SUB_WEIGHTS = (16, 8, 4, 2, 1)
OFFSET_STEP_TRIM = 4
VOTES = 9
MAJORITY = VOTES // 2 + 1
# votes of nine against a search's decision that overturn it at confirmation
OVERTURN = 6

Pair = Tuple[int, int]


def ideal_comparator(difference: float) -> bool:
    # a tie decides 1, so that the offset step returns floor(o)
    return difference >= 0


@dataclass
class Calibration:
    offset_code: int
    first_pair: Pair
    second_pair: Optional[Pair]
    kept_pair: Pair
    confirmed_pair: Pair
    trim: int
    measurements: int


@dataclass
class Ask:
    """One decision or one trial: the comparator's input less its offset, in LSB, decided votes
    times; the rule reads the count of ones only as ones >= cut. period counts measurements from
    the offset step (0); trim is the code under test in that period."""
    seen: float
    votes: int
    cut: int
    period: int
    trim: int


def _check_code(name: str, value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise TypeError(f"{name} must be an integer trim code, got {value!r}")
    if not 0 <= value < TRIM_CODES:
        raise ValueError(f"{name} = {value} is outside 0..{TRIM_CODES - 1}")
    return value


def clamp_offset(code: int) -> int:
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, code))


def off_the_ends(pair: Pair) -> bool:
    return all(0 < code < TRIM_CODES - 1 for code in pair)


def needs_second_pair(pair: Pair) -> bool:
    n_a, n_b = pair
    return not off_the_ends(pair) or abs(n_a - n_b) >= 4


def second_offset_code(pair: Pair, offset_code: int) -> int:
    # n_A >= n_B: v is high, one unit more takes it down
    return clamp_offset(offset_code + 1 if pair[0] >= pair[1] else offset_code - 1)


def keeps_second(first: Pair, second: Pair) -> bool:
    if off_the_ends(first) != off_the_ends(second):
        return off_the_ends(second)
    return abs(second[0] - second[1]) < abs(first[0] - first[1])


def choose_pair(first: Pair, second: Optional[Pair]) -> Pair:
    if second is not None and keeps_second(first, second):
        return second
    return first


def confirm_code(result: int) -> int:
    """Code whose decision at a higher bit a search's result rests on, within 1..7."""
    _check_code("result", result)
    return min(TRIM_CODES - 1, max(1, result + 1 if result % 2 else result))


def keep_votes_needed(result: int) -> int:
    """Votes for keeping that the confirmation needs: the search kept that code when it is the result."""
    return VOTES - OVERTURN + 1 if confirm_code(result) == result else OVERTURN


def confirmed(result: int, keep: bool) -> int:
    code = confirm_code(result)
    return code if keep else code - 1


def trim_of(pair: Pair) -> int:
    n_a, n_b = (_check_code("n_a", pair[0]), _check_code("n_b", pair[1]))
    return (n_a + n_b + 1) // 2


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


@dataclass
class _Record:
    offset_code: int = 0
    pairs: List[Pair] = field(default_factory=list)
    kept: Optional[Pair] = None
    confirmed: Optional[Pair] = None
    trim: Optional[int] = None
    periods: int = 0


def steps(array: Array, record: _Record):
    """The rule as a generator: it yields an Ask for each decision or trial and is sent the count
    of ones that the comparator gave; what it found goes into record."""
    # offset step, one decision a bit
    code, seen = 0, 0
    for weight_p, weight_n in zip(tuple(array.sub_p[OFFSET_STEP_TRIM]) + (0,), tuple(array.sub_n[OFFSET_STEP_TRIM]) + (0,)):
        bit = (yield Ask(seen, 1, 1, 0, OFFSET_STEP_TRIM)) >= 1
        code = 2 * code + bit
        seen += -weight_p if bit else weight_n
    offset_code = clamp_offset(code - 32)
    record.offset_code = offset_code
    period = 1

    def search(side, r, start):
        found = 0
        for index, bit in enumerate((4, 2, 1)):
            n = found | bit
            seen = array.seen_a(n, r) if side == "a" else array.seen_b(n, r)
            ones = yield Ask(seen, VOTES, MAJORITY, start + index, n)
            # A keeps a code on a majority of ones, B on a majority of zeros
            if (ones >= MAJORITY) == (side == "a"):
                found = n
        return found

    n_a = yield from search("a", offset_code, period)
    n_b = yield from search("b", offset_code, period + 3)
    period += 6
    first = (n_a, n_b)
    record.pairs.append(first)
    kept, kept_code = first, offset_code
    if needs_second_pair(first):
        second_code = second_offset_code(first, offset_code)
        n_a = yield from search("a", second_code, period)
        n_b = yield from search("b", second_code, period + 3)
        period += 6
        second = (n_a, n_b)
        record.pairs.append(second)
        if keeps_second(first, second):
            kept, kept_code = second, second_code
    record.kept = kept

    # confirmation of each search's result
    results = []
    for side, result in zip("ab", kept):
        code = confirm_code(result)
        seen = array.seen_a(code, kept_code) if side == "a" else array.seen_b(code, kept_code)
        needed = keep_votes_needed(result)
        # A keeps on ones, B on zeros
        cut = needed if side == "a" else VOTES - needed + 1
        ones = yield Ask(seen, VOTES, cut, period, code)
        period += 1
        keep = ones >= cut if side == "a" else ones < cut
        results.append(confirmed(result, keep))
    record.confirmed = tuple(results)
    record.trim = trim_of(record.confirmed)
    record.periods = period


def _result(record: _Record) -> Calibration:
    second = record.pairs[1] if len(record.pairs) > 1 else None
    return Calibration(record.offset_code, record.pairs[0], second, record.kept, record.confirmed,
                       record.trim, record.periods)


def _check_offset(offset) -> float:
    if math.isnan(float(offset)):
        raise ValueError("offset must be a number")
    return offset


def calibrate_array(array: Array, offset: float,
                    decide: Callable[[float], bool] = ideal_comparator,
                    asks: Optional[List[Ask]] = None) -> Calibration:
    """Whole calibration on an array's own weights; offset is the comparator's, in LSB. decide is
    called once a vote with the comparator's whole input; asks, if given, collects each Ask."""
    offset = _check_offset(offset)
    record = _Record()
    rule = steps(array, record)
    try:
        ask = next(rule)
        while True:
            if asks is not None:
                asks.append(ask)
            ones = sum(bool(decide(ask.seen + offset)) for _ in range(ask.votes))
            ask = rule.send(ones)
    except StopIteration:
        pass
    return _result(record)


def calibrate(carry_error: Sequence[float], offset: float,
              decide: Callable[[float], bool] = ideal_comparator) -> Calibration:
    """Whole calibration. carry_error[n] is E(n) in LSB, offset the comparator offset in LSB."""
    if len(carry_error) != TRIM_CODES:
        raise ValueError(f"carry_error needs {TRIM_CODES} values, got {len(carry_error)}")
    errors = [float(value) for value in carry_error]
    if any(math.isnan(value) for value in errors):
        raise ValueError("carry_error must be numbers")
    return calibrate_array(Array.ideal(errors), offset, decide)


def _normal_cdf(x: float) -> float:
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def _at_least(cut: int, votes: int, p_one: float) -> float:
    """Probability of cut or more ones in votes independent decisions."""
    return sum(math.comb(votes, k) * p_one ** k * (1.0 - p_one) ** (votes - k) for k in range(cut, votes + 1))


def trim_probabilities(array: Array, offset: float, sigma: float, floor: float = 1e-15) -> Dict[int, float]:
    """Exact probability of each trim code under Gaussian comparator noise of sigma LSB (rms),
    independent from vote to vote, by walking every branch of the rule. Branches less likely than
    floor are dropped; their total comes back under the key None, so that no mass is lost unseen."""
    offset = _check_offset(offset)
    if not sigma > 0:
        raise ValueError("sigma must be positive")
    found: Dict[Optional[int], float] = {}

    def walk(answers, probability):
        record = _Record()
        rule = steps(array, record)
        try:
            ask = next(rule)
            for ones in answers:
                ask = rule.send(ones)
        except StopIteration:
            found[record.trim] = found.get(record.trim, 0.0) + probability
            return
        p_yes = _at_least(ask.cut, ask.votes, _normal_cdf((ask.seen + offset) / sigma))
        for ones, branch in ((ask.cut, p_yes), (ask.cut - 1, 1.0 - p_yes)):
            if probability * branch < floor:
                found[None] = found.get(None, 0.0) + probability * branch
            elif branch > 0:
                walk(answers + [ones], probability * branch)

    walk([], 1.0)
    return found
