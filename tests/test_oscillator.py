# ==========================================================================
# test_oscillator.py  f(band, code), DAC figures and coverage
# ==========================================================================

import numpy as np
import pytest

from model import oscillator
from model.oscillator import OscillatorError, Ring, Sources


def linear_table(step_ppm=500.0, band_spacing=0.102, centre=4e9):
    codes = np.arange(256)[None, :] - 128
    bands = np.arange(4)[:, None] - 1
    return centre * (1 + step_ppm * 1e-6 * codes + band_spacing * bands)


# --------------------------------------------------------------------------
# Steps
# --------------------------------------------------------------------------

def test_steps_of_a_known_table():
    table = linear_table()
    assert oscillator.monotonic(table) == 1
    # 2 MHz steps, largest against the lowest frequency (band 0, code 0)
    assert oscillator.step_max_ppm(table) == pytest.approx(2e6 / table[0, 0] * 1e6, rel=1e-9)
    assert oscillator.step_mean_ppm(table) == pytest.approx(500, rel=0.15)


def test_geometric_steps_give_their_ratio():
    # f rising by a fixed ratio a code: the step figure is that ratio, and
    # doubling it doubles the figure
    for ratio_ppm in (500.0, 1000.0):
        table = 4e9 * (1 + ratio_ppm * 1e-6) ** (np.arange(256)[None, :] + 200 * np.arange(4)[:, None])
        assert oscillator.step_max_ppm(table) == pytest.approx(ratio_ppm, rel=1e-9)
        assert oscillator.step_mean_ppm(table) == pytest.approx(ratio_ppm, rel=1e-9)


def test_one_step_back_is_not_monotonic():
    table = linear_table()
    table[2, 100] = table[2, 99] - 1e5
    assert oscillator.monotonic(table) == 0
    assert oscillator.step_max_ppm(table) > 500


@pytest.mark.parametrize("where", [(0, 10), (3, 240)])
def test_largest_step_found_in_any_band(where):
    table = linear_table()
    band, code = where
    table[band, code:] += 3e6
    assert oscillator.step_max_ppm(table) == pytest.approx(5e6 / table[band, code - 1] * 1e6, rel=1e-6)


# --------------------------------------------------------------------------
# Coverage
# --------------------------------------------------------------------------

def test_cover_of_overlapping_bands():
    table = linear_table()
    low, high, contains = oscillator.cover(table)
    assert contains
    assert low == pytest.approx(table[0, 0])
    assert high == pytest.approx(table[3, 255])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0], [2, 0, 3, 1]])
def test_cover_with_a_gap_in_any_band_order(order):
    # Bands 2 and 3 leave a gap above band 1, so the cover stops at band 1's top
    table = linear_table()
    table[2] += 0.2e9
    table[3] += 0.2e9
    low, high, contains = oscillator.cover(table[order])
    assert contains
    assert low == pytest.approx(table[0, 0])
    assert high == pytest.approx(table[1, 255])


def test_cover_without_the_target_fails_to_meet():
    # Everything 25 % slow: the nearest interval is reported and misses 4 GHz
    table = 0.75 * linear_table(band_spacing=0.05)
    low, high, contains = oscillator.cover(table)
    assert not contains
    assert high < 3.8e9
    assert high == pytest.approx(table[3, 255])


def test_cover_takes_the_interval_nearest_the_target():
    # Two islands, neither holding 4 GHz: the upper one is nearer
    table = np.empty((4, 256))
    table[0] = np.linspace(3.0e9, 3.1e9, 256)
    table[1] = np.linspace(3.05e9, 3.2e9, 256)
    table[2] = np.linspace(4.1e9, 4.3e9, 256)
    table[3] = np.linspace(4.2e9, 4.5e9, 256)
    for rows in (table, table[::-1]):
        low, high, contains = oscillator.cover(rows)
        assert not contains
        assert (low, high) == (pytest.approx(4.1e9), pytest.approx(4.5e9))


def test_direct_error_picks_the_worst_row_in_either_order():
    table = linear_table()
    rows = [(1, 128, 4e9 * (1 + 100e-6)), (2, 10, table[2, 10] * (1 - 300e-6))]
    for ordered in (rows, rows[::-1]):
        assert oscillator.direct_error_ppm(table, ordered) == pytest.approx(300, rel=1e-3)


def test_bad_table_fails():
    with pytest.raises(OscillatorError):
        oscillator.figures(np.ones((256, 4)))
    with pytest.raises(OscillatorError):
        oscillator.figures(np.full((4, 256), np.nan))
    with pytest.raises(OscillatorError):
        oscillator.direct_error_ppm(linear_table(), [])


# --------------------------------------------------------------------------
# Operating point
# --------------------------------------------------------------------------

def known_parts():
    # Ring: 2 GHz/mA about 4 GHz at 2 mA, 0.1 V/mA about 0.46 V
    current = np.linspace(1e-3, 3e-3, 12)
    ring = Ring(current, 4e9 + 2e12 * (current - 2e-3), 0.46 + 100 * (current - 2e-3))
    # Sources: 2 mA + 4 uA a code, falling 0.2 mA per volt above 0.46 V
    levels = np.array([0.36, 0.46, 0.56])
    base = 2e-3 + 4e-6 * (np.arange(256)[None, :] - 128) + 0.1e-3 * (np.arange(4)[:, None] - 1)
    current_table = base[:, :, None] - 0.2e-3 * (levels[None, None, :] - 0.46)
    return ring, Sources(current_table, levels), base


def test_solve_meets_the_sources_on_the_ring_line():
    ring, sources, base = known_parts()
    current, voltage, frequency = oscillator.solve(sources, ring)
    # I = base - 0.2e-3 * 100 * (I - 2e-3)  ->  I = (base + 0.04e-3) / 1.02
    expected = (base + 0.02 * 2e-3) / 1.02
    assert np.allclose(current, expected, rtol=1e-9)
    assert np.allclose(voltage, 0.46 + 100 * (expected - 2e-3))
    assert frequency[1, 128] == pytest.approx(4e9, rel=1e-9)
    assert oscillator.monotonic(frequency) == 1


def band_points(sources, offsets_ppm):
    """Stair points of a running ring that runs offsets_ppm[band] apart from
    the known ring at the count's current, at six codes a band."""
    ring, _, _ = known_parts()
    points = []
    for band in range(4):
        for code in (0, 51, 102, 153, 204, 255):
            # the operating point of this band and code on the known ring
            current = oscillator.solve(sources, ring)[0][band, code]
            level = float(ring.v(current))
            points.append((band, code, float(ring.f(current)) * (1 + offsets_ppm[band] * 1e-6), level))
    return points


@pytest.mark.parametrize("offsets", [(300.0, 0.0, -200.0, 100.0), (-200.0, 100.0, 300.0, 0.0)])
def test_band_rings_carry_each_band_own_offset(offsets):
    ring, sources, _ = known_parts()
    plain = oscillator.solve(sources, ring)[2]
    rings = oscillator.band_rings(band_points(sources, offsets), sources)
    _, _, frequency = oscillator.solve(sources, rings)
    for band, offset in enumerate(offsets):
        # every code of the band, the ones between the stair codes too
        assert np.allclose(frequency[band] / plain[band] - 1, offset * 1e-6, atol=5e-6)


def test_band_rings_need_every_band():
    _, sources, _ = known_parts()
    points = [point for point in band_points(sources, (0.0,) * 4) if point[0] != 2]
    with pytest.raises(OscillatorError):
        oscillator.band_rings(points, sources)
    with pytest.raises(OscillatorError):
        oscillator.band_rings([(0, 12.5, 4e9, 0.46)] * 6, sources)


def test_solve_takes_one_ring_or_four():
    ring, sources, _ = known_parts()
    with pytest.raises(OscillatorError):
        oscillator.solve(sources, [ring, ring])
    assert np.allclose(oscillator.solve(sources, [ring] * 4)[2], oscillator.solve(sources, ring)[2])


def test_current_outside_the_ring_sweep_fails():
    ring, sources, _ = known_parts()
    high = Sources(sources.current * 2, sources.levels)
    with pytest.raises(OscillatorError):
        oscillator.solve(high, ring)


def test_ring_that_does_not_rise_fails():
    current = np.linspace(1e-3, 3e-3, 6)
    frequency = np.array([3.0, 3.2, 3.1, 3.5, 3.6, 3.7]) * 1e9
    with pytest.raises(OscillatorError):
        Ring(current, frequency, np.linspace(0.4, 0.5, 6))


def test_ring_fit_through_scatter_and_its_gain():
    # 2 GHz/mA with +/-100 ppm of alternating scatter: the fit keeps the gain
    current = np.linspace(1.5e-3, 2.5e-3, 24)
    frequency = (4e9 + 2e12 * (current - 2e-3)) * (1 + 100e-6 * (-1) ** np.arange(24))
    ring = Ring(current, frequency, 0.46 + 100 * (current - 2e-3))
    assert 50 < ring.fit_ppm < 150
    assert ring.gain_hz_per_a(2e-3) == pytest.approx(2e12, rel=0.01)
    assert ring.f(2e-3) == pytest.approx(4e9, rel=1e-4)


def test_ring_with_an_outlier_fails():
    current = np.linspace(1.5e-3, 2.5e-3, 24)
    frequency = 4e9 + 2e12 * (current - 2e-3)
    frequency[7] *= 1.005
    with pytest.raises(OscillatorError):
        Ring(current, frequency, 0.46 + 100 * (current - 2e-3))
