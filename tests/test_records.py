import numpy as np
import pytest

from benches import adc_post


def record_with(code, done_at):
    time = np.linspace(0, 4e-6, 4001)
    record = {name: np.zeros_like(time) for name in adc_post.SIGNALS}
    record["time"] = time
    record["done"] = np.where(time > done_at, 1.8, 0.0)
    for bit in range(10):
        record[f"d{bit}"] = np.where(time > done_at - 1e-9, 1.8 * ((code >> bit) & 1), 0.0)
    record["inp_src"] = np.full_like(time, 0.9)
    record["inn_src"] = np.full_like(time, 0.6)
    return record


def test_code_and_input_are_read_at_done():
    inputs, codes = adc_post.conversions(record_with(0b1000000101, 1.2e-6), [0.5e-6], 0.9)
    assert list(codes) == [517]
    assert inputs[0] == pytest.approx(0.3)


def test_rising_and_falling_edges_are_told_apart():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert list(adc_post.crossings(time, wave, 0.9)) == [1.0, 4.0]
    assert list(adc_post.crossings(time, wave, 0.9, rising=False)) == [3.0]


def test_a_missing_done_fails():
    with pytest.raises(RuntimeError):
        adc_post.conversions(record_with(5, 3.5e-6), [0.5e-6], 0.9)


def test_a_garbled_record_fails(tmp_path):
    path = tmp_path / "adc.dat"
    path.write_text("0 1 0 1\n1 1 1 1\n")
    with pytest.raises(ValueError):
        adc_post.read_record(path)
