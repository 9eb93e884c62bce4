import numpy as np
import pytest

from pam4lane.energy import energy_per_bit

T = np.array([0.0, 1e-9, 2.5e-9, 4e-9, 7e-9, 10e-9, 12e-9])


def test_constant_currents():
    # 1.8 V at 2 mA and 0.6 V at 1 mA for 10 ns is 42 pJ, over 254 bits.
    supplies = [(1.8, np.full(T.size, -2e-3)), (0.6, np.full(T.size, -1e-3))]
    assert energy_per_bit(T, supplies, 0.0, 10e-9, 254) == pytest.approx(42e-12 / 254, rel=1e-9)
    assert energy_per_bit(T, supplies[:1], 2e-9, 10e-9, 8) == pytest.approx(1.8 * 2e-3 * 8e-9 / 8, rel=1e-9)


def test_ramp_between_grid_points():
    # Current grows as 1 mA/ns, so the energy is v * k * (t1^2 - t0^2) / 2.
    current = -1e6 * T
    t0, t1 = 1.7e-9, 8.2e-9
    expected = 1.2 * 1e6 * (t1**2 - t0**2) / 2
    assert energy_per_bit(T, [(1.2, current)], t0, t1, 1) == pytest.approx(expected, rel=1e-9)


def test_voltage_waveform_and_returned_current():
    # A supply that takes back charge lowers the total, without making it negative.
    supplies = [(np.full(T.size, 1.8), np.full(T.size, -2e-3)), (0.6, np.full(T.size, 1e-3))]
    assert energy_per_bit(T, supplies, 0.0, 10e-9, 1) == pytest.approx((3.6e-3 - 0.6e-3) * 10e-9)


def test_swapped_sign_fails():
    supplies = [(1.8, np.full(T.size, 2e-3))]
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(T, supplies, 0.0, 10e-9, 254)


@pytest.mark.parametrize("t0, t1, bits, size", [
    (5e-9, 5e-9, 10, 7),
    (6e-9, 5e-9, 10, 7),
    (-1e-9, 5e-9, 10, 7),
    (0.0, 13e-9, 10, 7),
    (0.0, 10e-9, 0, 7),
    (0.0, 10e-9, -4, 7),
    (0.0, 10e-9, 10, 6),
])
def test_bad_arguments_fail(t0, t1, bits, size):
    supplies = [(1.8, np.full(size, -2e-3))]
    with pytest.raises(ValueError):
        energy_per_bit(T, supplies, t0, t1, bits)


def test_missing_or_garbled_supply_fails():
    with pytest.raises(ValueError):
        energy_per_bit(T, [], 0.0, 10e-9, 10)
    current = np.full(T.size, -2e-3)
    current[3] = np.nan
    with pytest.raises(ValueError):
        energy_per_bit(T, [(1.8, current)], 0.0, 10e-9, 10)
