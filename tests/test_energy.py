import numpy as np
import pytest

from model import energy, sar


def test_ten_bit_array_gives_the_published_energies():
    monotonic = energy.average_energy(energy.binary_array(10, "monotonic"), "monotonic")
    classical = energy.average_energy(energy.binary_array(10, "classical"), "classical")
    assert monotonic == pytest.approx(255.5, abs=0.05)
    assert classical == pytest.approx(1363.3, abs=0.05)


def test_one_input_lands_in_each_code():
    for search in energy.SEARCHES:
        codes, _ = energy.conversion_energies(energy.binary_array(6, search), search)
        assert list(codes) == list(range(64))


def test_three_bit_monotonic_by_hand():
    # 2 of 4 units fall: VREF/2 on the 2 still on VREF = 1; then VREF/4 on 1 unit (same side) or 3 (other)
    codes, energies = energy.conversion_energies([2, 1, 1], "monotonic")
    assert list(codes) == list(range(8))
    assert energies == pytest.approx([1.25, 1.25, 1.75, 1.75, 1.75, 1.75, 1.25, 1.25])


def test_two_bit_classical_by_hand():
    # trial: 2 units a side on VREF under a VREF/2 rise = 2; keep: 1/4 + 1/4; switch back: 5/4 + 5/4
    codes, energies = energy.conversion_energies([2, 1, 1], "classical")
    assert list(codes) == list(range(4))
    assert energies == pytest.approx([4.5, 4.5, 2.5, 2.5])


@pytest.mark.parametrize("bits", range(2, 9))
def test_closed_forms_of_both_searches(bits):
    monotonic = sum(2.0 ** (bits - 2 - step) for step in range(1, bits))
    classical = sum(2.0 ** (bits + 1 - 2 * step) * (2**step - 1) for step in range(1, bits + 1))
    assert energy.average_energy(energy.binary_array(bits, "monotonic"), "monotonic") == pytest.approx(monotonic)
    assert energy.average_energy(energy.binary_array(bits, "classical"), "classical") == pytest.approx(classical)


def test_energy_follows_the_code_not_the_input_within_it():
    for search in energy.SEARCHES:
        weights = energy.binary_array(4, search)
        _, once = energy.conversion_energies(weights, search)
        codes, spread = energy.conversion_energies(weights, search, inputs_per_code=5)
        assert list(codes) == list(np.repeat(np.arange(16), 5))
        assert spread == pytest.approx(np.repeat(once, 5))


def test_energy_scales_as_vref_squared_and_as_the_unit():
    for search in energy.SEARCHES:
        weights = energy.binary_array(3, search)
        plain = energy.average_energy(weights, search)
        assert energy.average_energy(weights, search, vref=2.0) == pytest.approx(4 * plain)
        assert energy.average_energy(weights, search, unit=3.0) == pytest.approx(3 * plain)
        assert energy.average_energy(weights, search, vref=1.2, unit=34e-15) == pytest.approx(
            1.2**2 * 34e-15 * plain)


def test_the_products_plate_weights_with_a_unit_dummy_match_the_binary_array():
    weights = list(sar.ideal_weights()) + [1.0]
    assert energy.average_energy(weights, "monotonic") == pytest.approx(255.5, abs=0.05)


@pytest.mark.parametrize("weights", [[], [1.0], [2.0, -1.0, 1.0], [2.0, float("nan"), 1.0],
                                     [2.0, 0.0, 1.0], [[2.0, 1.0], [1.0, 1.0]]])
def test_a_garbled_array_fails(weights):
    for search in energy.SEARCHES:
        with pytest.raises(ValueError):
            energy.conversion_energies(weights, search)


def test_an_unknown_search_or_reference_fails():
    with pytest.raises(ValueError):
        energy.conversion_energies([2.0, 1.0, 1.0], "conventional")
    with pytest.raises(ValueError):
        energy.binary_array(10, "")
    with pytest.raises(ValueError):
        energy.binary_array(1, "monotonic")
    with pytest.raises(ValueError):
        energy.conversion_energies([2.0, 1.0, 1.0], "monotonic", vref=float("nan"))
    with pytest.raises(ValueError):
        energy.conversion_energies([2.0, 1.0, 1.0], "classical", unit=0.0)
