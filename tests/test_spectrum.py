import numpy as np
import pytest

from model import linearity, spectrum


def quantised_sine(samples=4096, noise=0.0, seed=3):
    cycles = spectrum.coherent_cycles(samples)
    signal, times = spectrum.sine(511.5 * 10 ** (-0.5 / 20), cycles, samples, 500e3)
    values = signal(times) + noise * np.random.default_rng(seed).standard_normal(samples)
    return np.clip(np.floor(values + 512), 0, 1023), cycles


def test_an_ideal_ten_bit_quantiser_gives_its_textbook_sndr():
    codes, cycles = quantised_sine()
    # 6.02 N + 1.76 dB, less the 0.5 dB below full scale
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(61.46, abs=0.25)
    assert spectrum.enob(spectrum.sndr_db(codes, cycles)) == pytest.approx(9.92, abs=0.05)


def test_added_noise_of_one_lsb_costs_what_its_power_says():
    codes, cycles = quantised_sine(noise=1.0)
    # 1/12 + 1 LSB^2 against 1/12: 11.3 dB lower
    assert spectrum.sndr_db(codes, cycles) == pytest.approx(61.46 - 11.3, abs=0.4)


def test_the_cycle_count_is_odd_prime_to_the_record_and_near_half_the_rate():
    cycles = spectrum.coherent_cycles(4096)
    assert cycles % 2 == 1 and 2000 < cycles < 2048


def test_a_record_with_no_signal_or_a_bad_bin_fails():
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(4096, 512.0), 2047)
    codes, cycles = quantised_sine()
    with pytest.raises(ValueError):
        spectrum.sndr_db(codes, 4000)
    with pytest.raises(ValueError):
        spectrum.sndr_db([1.0, np.nan] * 100, 3)


def test_code_linearity_of_one_wide_code_in_both_orders():
    widths = np.ones(10)
    widths[3] = 1.5
    inl, dnl = linearity.code_linearity(widths)
    assert np.max(dnl) == pytest.approx(1.5 / 1.05 - 1)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-12)
    _, reversed_dnl = linearity.code_linearity(widths[::-1])
    assert np.max(reversed_dnl) == pytest.approx(np.max(dnl))


def test_code_linearity_refuses_garbled_widths():
    with pytest.raises(ValueError):
        linearity.code_linearity([1.0])
    with pytest.raises(ValueError):
        linearity.code_linearity([1.0, np.nan, 1.0])
