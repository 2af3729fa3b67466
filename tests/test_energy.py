# ==========================================================================
# test_energy.py  energy per bit from a known current
# ==========================================================================

import numpy as np
import pytest

from model.energy import EnergyError, energy_per_bit


def test_constant_current():
    # 20 mA at 0.7 V and 16 Gb/s: 14 mW / 16e9 = 0.875 pJ
    time = np.linspace(0, 10e-9, 1001)
    current = np.full(time.size, 20e-3)
    assert energy_per_bit(time, current, 0.7, 16e9, 1e-9, 9e-9) == pytest.approx(0.875e-12, rel=1e-9)


def test_window_is_respected():
    time = np.array([0, 5e-9, 5e-9 + 1e-15, 10e-9])
    current = np.array([10e-3, 10e-3, 30e-3, 30e-3])
    assert energy_per_bit(time, current, 0.7, 16e9, 6e-9, 9e-9) == pytest.approx(0.7 * 30e-3 / 16e9, rel=1e-6)
    assert energy_per_bit(time, current, 0.7, 16e9, 1e-9, 4e-9) == pytest.approx(0.7 * 10e-3 / 16e9, rel=1e-6)


def test_bad_inputs_fail():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(EnergyError):
        energy_per_bit(time, np.ones(10), 0.7, 16e9, 0, 1e-9)
    with pytest.raises(EnergyError):
        energy_per_bit(time, np.full(11, np.nan), 0.7, 16e9, 0, 1e-9)
    with pytest.raises(EnergyError):
        energy_per_bit(time, np.ones(11), 0.7, 16e9, 0, 2e-9)
