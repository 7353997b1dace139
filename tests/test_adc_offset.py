import numpy as np
import pytest

from benches import adc_post

HALF = 0.9


def record_of(decisions, period=100e-9):
    """A record in which each decision begins with the given TOPP - TOPN and ends as given."""
    time = np.arange(0, (len(decisions) + 1) * period, 0.5e-9)
    record = {name: np.zeros_like(time) for name in ("topp", "topn", "dly_out", "valid", "outp")}
    record["time"] = time
    for index, (difference, bit) in enumerate(decisions):
        begin = index * period + 10e-9
        during = (time >= begin - 5e-9) & (time < begin + 50e-9)
        record["topp"][during] = 0.5 + difference / 2
        record["topn"][during] = 0.5 - difference / 2
        record["dly_out"][(time >= begin) & (time < begin + 20e-9)] = 1.8
        record["valid"][(time >= begin + 5e-9) & (time < begin + 20e-9)] = 1.8
        record["outp"][(time >= begin + 4e-9) & (time < begin + 30e-9)] = 1.8 if bit else 0.0
    return record


def test_decisions_read_the_difference_as_each_begins():
    record = record_of([(0.004, True), (-0.001, False), (0.002, True)])
    found = adc_post.decisions(record, 0.0, 1.0, HALF)
    assert [bit for _, _, bit in found] == [True, False, True]
    assert [difference for difference, _, _ in found] == pytest.approx([0.004, -0.001, 0.002])
    assert [common for _, common, _ in found] == pytest.approx([0.5] * 3)


def test_the_offset_sits_between_the_decisions_in_both_orders():
    found = [(0.001, 0.5, True), (-0.003, 0.5, False), (-0.0005, 0.5, True), (0.004, 0.5, True)]
    offset, bracket, common = adc_post.measured_offset(found)
    # a 1 at -0.5 mV needs offset > 0.5 mV, a 0 at -3 mV needs offset < 3 mV
    assert (offset, bracket, common) == pytest.approx((0.00175, 0.0025, 0.5))
    assert adc_post.measured_offset(found[::-1]) == pytest.approx((0.00175, 0.0025, 0.5))


def test_no_decision_in_the_window_fails():
    record = record_of([(0.004, True)])
    with pytest.raises(RuntimeError):
        adc_post.decisions(record, 0.5e-6, 1.0e-6, HALF)


def test_a_decision_against_its_sign_is_found_in_both_orders():
    # a 1 at -0.3 mV and a 0 at +0.2 mV went against their sign; the rest followed it
    found = [(0.004, 0.5, True), (-0.0003, 0.4, True), (-0.002, 0.3, False), (0.0002, 0.2, False)]
    assert adc_post.against_sign(found) == pytest.approx((0.0003, 2))
    assert adc_post.against_sign(found[::-1]) == pytest.approx((0.0003, 2))


def test_decisions_that_follow_their_sign_give_zero():
    found = [(0.004, 0.5, True), (-0.0003, 0.4, False), (0.0, 0.3, True)]
    assert adc_post.against_sign(found) == (0.0, 0)


def test_a_wrong_sign_is_read_from_the_record():
    record = record_of([(0.004, True), (-0.001, True), (0.002, False), (-0.003, False)])
    largest, count = adc_post.against_sign(adc_post.decisions(record, 0.0, 1.0, HALF))
    assert (largest, count) == pytest.approx((0.002, 2))


def test_no_decision_to_judge_fails():
    with pytest.raises(ValueError):
        adc_post.against_sign([])
