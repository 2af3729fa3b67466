# ==========================================================================
# statistical.py  statistical eye, bathtub and timing margin
# ==========================================================================

import numpy as np
from scipy.special import log_ndtr, ndtri

from model.eye import EyeError, crossings, mean_phase
from model.prbs import PERIOD, prbs7
from model.pulse import check_pulse, superpose
from model.tx import UI

TARGET_BER = 1e-12
NOISE_V = 1e-3
JITTER_UI = 0.01
PHASES = 512

# Timing budget items that the block simulations here do not measure
APERTURE_UI = 0.050
SPACING_UI = 2 * 1.5e-12 / UI


# --------------------------------------------------------------------------
# Bathtub
# --------------------------------------------------------------------------

def cursors(pulse_time, pulse, phases, ui=UI, span=None):
    """Pulse sampled at phase + k*ui for every phase, k from -pre to post.

    Returns (k, matrix of phases x k)."""
    pulse_time, pulse = check_pulse(pulse_time, pulse)
    first = int(np.floor(pulse_time[0] / ui)) - 1
    last = int(np.ceil(pulse_time[-1] / ui)) + 1
    k = np.arange(first, last + 1) if span is None else np.arange(-span[0], span[1] + 1)
    instants = phases[:, None] + k[None, :] * ui
    return k, np.interp(instants, pulse_time, pulse, left=0.0, right=0.0)


def aligned(pulse_time, pulse, ui=UI):
    """Pulse time less the whole UIs of its delay, so its main lobe falls in the first UI.

    Phases in this module are then taken modulo one UI."""
    pulse_time, pulse = check_pulse(pulse_time, pulse)
    lobe = pulse_time[pulse >= 0.5 * np.max(pulse)]
    return pulse_time - np.floor((lobe[0] + lobe[-1]) / 2 / ui) * ui


def _patterns(k):
    """Symbols (+1/-1) at offsets k for every start of the PRBS7 period."""
    bits = np.array(prbs7(PERIOD, 0x7F))
    symbols = 2.0 * bits - 1.0
    # the bit under decision is at offset 0; offset k is the bit k UI earlier
    index = (np.arange(PERIOD)[:, None] - k[None, :]) % PERIOD
    return symbols[index]


def error_rate(pulse_time, pulse, ui=UI, noise_v=NOISE_V, jitter_ui=JITTER_UI, phases=PHASES,
               threshold_v=0.0):
    """Error rate against the sampling phase over one UI and a half either side.

    ISI is that of every position in the PRBS7 period, the noise is
    Gaussian at the sampler input, and random jitter moves the sampling
    phase. Returns (phase in UI from the bit's transmitter edge, rate).
    """
    if noise_v <= 0 or jitter_ui < 0:
        raise EyeError("noise must be positive and jitter not negative")
    pulse_time = aligned(pulse_time, pulse, ui)
    grid = np.arange(-phases, 2 * phases) / phases
    k, matrix = cursors(pulse_time, pulse, grid * ui, ui)
    symbols = _patterns(k)
    signal = matrix @ symbols.T
    main = symbols[:, k == 0][:, 0] if np.any(k == 0) else None
    if main is None:
        raise EyeError("pulse response does not span its own bit")
    # error when the decision differs from the bit under decision
    log_rate = log_ndtr(-(signal - threshold_v) * main[None, :] / noise_v)
    rate = np.mean(np.exp(log_rate), axis=1)
    if jitter_ui > 0:
        half = int(np.ceil(8 * jitter_ui * phases))
        offsets = np.arange(-half, half + 1) / phases
        weights = np.exp(-0.5 * (offsets / jitter_ui) ** 2)
        weights /= weights.sum()
        rate = np.convolve(rate, weights, mode="same")
    inside = (grid >= -0.5) & (grid <= 1.5)
    return grid[inside], rate[inside]


def opening(phase, rate, centre, target=TARGET_BER):
    """Phases either side of centre where the rate first exceeds the target."""
    phase = np.asarray(phase)
    rate = np.asarray(rate)
    middle = int(np.argmin(np.abs(phase - centre)))
    if rate[middle] > target:
        return centre, centre
    left = middle
    while left > 0 and rate[left - 1] <= target:
        left -= 1
    right = middle
    while right + 1 < rate.size and rate[right + 1] <= target:
        right += 1
    if left == 0 or right == rate.size - 1:
        raise EyeError("the bathtub does not close within the phases searched")
    return float(phase[left]), float(phase[right])


def height(pulse_time, pulse, phase_ui, ui=UI, noise_v=NOISE_V, target=TARGET_BER):
    """Vertical opening at a phase, at the target rate, from ISI and noise."""
    pulse_time = aligned(pulse_time, pulse, ui)
    k, matrix = cursors(pulse_time, pulse, np.array([phase_ui * ui]), ui)
    symbols = _patterns(k)
    signal = (matrix @ symbols.T)[0]
    ones = signal[symbols[:, k == 0][:, 0] > 0]
    zeros = signal[symbols[:, k == 0][:, 0] < 0]
    # each level is taken at the rate of the pattern share that sets it
    margin = noise_v * -ndtri(target * PERIOD)
    return float((ones.min() - margin) - (zeros.max() + margin))


# --------------------------------------------------------------------------
# Margin
# --------------------------------------------------------------------------

def mean_crossing_phase(pulse_time, pulse, ui=UI):
    """Mean zero crossing of a PRBS7 waveform, in UI after the transmitter's bit edges."""
    bits = prbs7(3 * PERIOD, 0x7F)
    time, voltage = superpose(pulse_time, pulse, bits, 0.0, ui)
    found = crossings(time, voltage, PERIOD * ui, 2 * PERIOD * ui)
    if found.size == 0:
        raise EyeError("the waveform never crosses zero")
    return mean_phase(found, ui) / ui


def margin(pulse_time, pulse, dither_ui, ui=UI, noise_v=NOISE_V, jitter_ui=JITTER_UI):
    """Timing margin at 1e-12 about the loop's lock phase.

    The data samplers sit half a UI after the mean crossing. The symmetric
    opening about that phase at 1e-12 (ISI, noise and random jitter) is
    reduced by the loop's dither (peak to peak), the sampler aperture and
    the phase spacing error of the clocks.
    """
    phase, rate = error_rate(pulse_time, pulse, ui, noise_v, jitter_ui)
    crossing = mean_crossing_phase(pulse_time, pulse, ui)
    best = phase[np.argmin(rate)]
    sampling = crossing + 0.5 + np.round(best - crossing - 0.5)
    left, right = opening(phase, rate, sampling)
    symmetric = 2 * min(sampling - left, right - sampling)
    return {"phase": phase, "rate": rate, "sampling_ui": sampling, "left_ui": left, "right_ui": right,
            "width_ui": right - left, "symmetric_ui": symmetric,
            "height_v": height(pulse_time, pulse, sampling, ui, noise_v),
            "margin_ui": symmetric - dither_ui - APERTURE_UI - SPACING_UI}


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def bathtub_plot(path, phase, rate, sampling_ui=None, title=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=100)
    axes.semilogy(phase, np.maximum(rate, 1e-30), color="tab:blue", linewidth=1)
    axes.axhline(TARGET_BER, color="tab:red", linewidth=0.7, linestyle="--")
    if sampling_ui is not None:
        axes.axvline(sampling_ui, color="tab:green", linewidth=0.7)
    axes.set_ylim(1e-18, 1)
    if sampling_ui is not None:
        # the bit's own eye; a UI away from the sampling phase the neighbours are sampled
        axes.set_xlim(sampling_ui - 0.75, sampling_ui + 0.75)
    axes.set_xlabel("sampling phase after the bit edge, less whole UIs of delay (UI)")
    axes.set_ylabel("error rate (model estimate)")
    if title:
        axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

    # A palette keeps the committed plot small
    from PIL import Image
    Image.open(path).convert("RGB").quantize(colors=16).save(path, optimize=True)
