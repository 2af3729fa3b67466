# ==========================================================================
# test_statistical.py  deterministic and statistical eyes of known pulses
# ==========================================================================

import numpy as np
import pytest
from scipy.special import ndtri

from model import pulse as pulse_eye
from model import statistical
from model.eye import EyeError
from model.prbs import PERIOD, prbs7
from model.tx import UI

STEP = 0.25e-12


def trapezoid(amplitude, rise, delay=100e-12, post=0.0):
    """Half the response to a lone one: a bit of full amplitude with linear
    edges of the given 0-100 % rise, optionally a post-cursor a UI later."""
    time = np.arange(-2 * UI, 12 * UI, STEP)
    up = np.clip((time - delay) / rise + 0.5, 0, 1)
    down = np.clip((time - delay - UI) / rise + 0.5, 0, 1)
    shape = amplitude * (up - down)
    if post:
        shape += post * (np.clip((time - delay - UI) / rise + 0.5, 0, 1) -
                         np.clip((time - delay - 2 * UI) / rise + 0.5, 0, 1))
    return time, shape


# --------------------------------------------------------------------------
# Deterministic eye
# --------------------------------------------------------------------------

def test_deterministic_eye_of_a_clean_pulse():
    # 0.1 V either side, 20 ps edges: height 0.2 V, open over the whole UI
    time, shape = trapezoid(0.1, 20e-12)
    found = pulse_eye.deterministic_eye(time, shape)
    assert found["height"] == pytest.approx(0.2, abs=1e-3)
    assert found["width"] == pytest.approx(1.0, abs=0.01)


def test_deterministic_eye_with_a_post_cursor():
    # A 25 mV post-cursor closes the eye by 2 x 25 mV and skews nothing at 0 V
    # for long runs, so the height is 0.2 - 0.05 V
    time, shape = trapezoid(0.1, 20e-12, post=0.025)
    found = pulse_eye.deterministic_eye(time, shape)
    assert found["height"] == pytest.approx(0.15, abs=2e-3)


def test_superposition_matches_the_bits():
    time, shape = trapezoid(0.1, 10e-12, delay=0.0)
    bits = [1, 0, 0, 1, 1, 0, 1, 0]
    wave_time, voltage = pulse_eye.superpose(time, shape, bits, 1e-9)
    centres = 1e-9 + (np.arange(len(bits)) + 0.5) * UI
    levels = np.interp(centres, wave_time, voltage)
    assert np.allclose(levels, 0.1 * (2 * np.array(bits) - 1), atol=1e-9)


def test_agreement_in_percent():
    assert pulse_eye.agreement_pct(0.24, 0.3) == pytest.approx(20.0)
    assert pulse_eye.agreement_pct(0.36, 0.3) == pytest.approx(20.0)


@pytest.mark.parametrize("time, shape", [
    (np.arange(4) * 1e-12, np.ones(4)),
    (np.arange(10) * 1e-12, np.full(10, np.nan)),
    (np.arange(10)[::-1] * 1e-12, np.ones(10)),
    (np.arange(10) * 1e-12, np.zeros(10)),
])
def test_bad_pulse_fails(time, shape):
    with pytest.raises(EyeError):
        pulse_eye.deterministic_eye(time, shape)


# --------------------------------------------------------------------------
# Statistical eye
# --------------------------------------------------------------------------

def transitions():
    bits = np.array(prbs7(PERIOD, 0x7F))
    return np.count_nonzero(bits != np.roll(bits, 1))


def test_bathtub_of_sharp_edges_is_set_by_jitter():
    # With 1 ps edges every error is a transition crossed by jitter, at a
    # rate share of transitions/127, half of them on each side of a bit.
    time, shape = trapezoid(0.1, 1e-12)
    phase, rate = statistical.error_rate(time, shape, jitter_ui=0.01, phases=1024)
    share = transitions() / PERIOD
    distance = 0.01 * -ndtri(1e-12 / (share / 2))
    centre = phase[np.argmin(rate)]
    left, right = statistical.opening(phase, rate, centre)
    assert right - left == pytest.approx(1 - 2 * distance, abs=0.004)


def test_bathtub_width_doubles_its_loss_with_double_jitter():
    time, shape = trapezoid(0.1, 1e-12)
    widths = []
    for jitter in (0.01, 0.02):
        phase, rate = statistical.error_rate(time, shape, jitter_ui=jitter, phases=1024)
        left, right = statistical.opening(phase, rate, phase[np.argmin(rate)])
        widths.append(right - left)
    assert 1 - widths[1] == pytest.approx(2 * (1 - widths[0]), rel=0.05)


def test_height_at_the_centre_from_noise_and_isi():
    # 0.1 V with a 20 mV post-cursor: worst levels 80 mV either side, less
    # the noise margin at 1e-12 for one pattern in 127
    time, shape = trapezoid(0.1, 20e-12, post=0.02)
    noise = 2e-3
    phase, rate = statistical.error_rate(time, shape, noise_v=noise)
    found = statistical.height(time, shape, phase[np.argmin(rate)], noise_v=noise)
    expected = 2 * (0.08 - noise * -ndtri(1e-12 * PERIOD))
    assert found == pytest.approx(expected, abs=1e-4)


def test_margin_subtracts_the_budget_items():
    time, shape = trapezoid(0.1, 1e-12)
    found = statistical.margin(time, shape, dither_ui=0.05)
    assert found["margin_ui"] == pytest.approx(found["symmetric_ui"] - 0.05 - statistical.APERTURE_UI
                                               - statistical.SPACING_UI)
    # sharp edges on a 100 ps delay: the crossing sits at 100 ps, so the
    # data samplers sit half a UI later, in the middle of the opening
    assert found["symmetric_ui"] == pytest.approx(found["width_ui"], abs=0.01)


def test_dither_shrinks_the_margin_one_for_one():
    time, shape = trapezoid(0.1, 10e-12)
    small = statistical.margin(time, shape, dither_ui=0.02)["margin_ui"]
    large = statistical.margin(time, shape, dither_ui=0.06)["margin_ui"]
    assert small - large == pytest.approx(0.04)


def test_zero_noise_fails():
    time, shape = trapezoid(0.1, 10e-12)
    with pytest.raises(EyeError):
        statistical.error_rate(time, shape, noise_v=0.0)
