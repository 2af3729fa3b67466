# ==========================================================================
# polarity.py  phase slopes of the proportional loop
# ==========================================================================

import numpy as np

from model.eye import crossing_times
from model.loop import WORD_SLOTS, LaneModel, LoopParams

TARGET_HZ = 4e9
CLOCKS = 4                    # data clocks, one sample each a UI in turn
MAX_FIT_BITS = 48
# The model's lock phase may sit 0.1 UI from the lane's own, so a fit stops
# that far from it, before the votes start to cancel.
LOCK_MARGIN_UI = 0.1
MIN_FIT_BITS = 16


class PolarityError(ValueError):
    pass


# --------------------------------------------------------------------------
# Sampling phase
# --------------------------------------------------------------------------

def sampling_phases(time, clocks, threshold, sampling_delay, first_lock, ui, start):
    """Phase of each data sampling instant after start against its bit's lock instant.

    A sampling instant is a rising clock pin edge plus the effective
    sampling delay. Bit n locks at first_lock + n*ui. Returns the phases
    in UI (late positive), the index of the clock that made each sample
    and the bit it belongs to, one sample a bit in time order.
    """
    if len(clocks) != CLOCKS:
        raise PolarityError(f"need {CLOCKS} data clocks, got {len(clocks)}")
    if ui <= 0:
        raise PolarityError("unit interval must be positive")
    instants, owners = [], []
    for index, clock in enumerate(clocks):
        edges = crossing_times(time, clock, threshold) + sampling_delay
        edges = edges[edges >= start]
        if edges.size < 2:
            raise PolarityError(f"data clock {index} has {edges.size} sampling instants after the start")
        instants.append(edges)
        owners.append(np.full(edges.size, index))
    instants = np.concatenate(instants)
    owners = np.concatenate(owners)
    order = np.argsort(instants)
    instants, owners = instants[order], owners[order]

    # Every UI holds exactly one data sample, so a gap or a pair means a
    # clock edge was lost or doubled and the bit count would slip.
    spacing = np.diff(instants) / ui
    if np.any(spacing < 0.5) or np.any(spacing > 1.5):
        worst = spacing[np.argmax(np.abs(spacing - 1))]
        raise PolarityError(f"data sampling instants {worst:.2f} UI apart, not one sample a UI")
    if np.any(owners[CLOCKS:] != owners[:-CLOCKS]):
        raise PolarityError("the data clocks do not sample in a fixed turn")

    position = (instants - first_lock) / ui
    first_bit = int(np.round(position[0]))
    bit = first_bit + np.arange(instants.size)
    return position - bit, owners, bit


# --------------------------------------------------------------------------
# Slope fit
# --------------------------------------------------------------------------

def fit_window(phases, start, max_bits=MAX_FIT_BITS, margin=LOCK_MARGIN_UI, min_bits=MIN_FIT_BITS):
    """First and last + 1 sample of the fit: from start, at most max_bits,
    ended where the phase first comes within margin of lock, in whole ring
    periods."""
    phases = np.asarray(phases, dtype=float)
    if max_bits > MAX_FIT_BITS:
        raise PolarityError(f"a fit spans at most {MAX_FIT_BITS} bits")
    if phases.ndim != 1 or not np.all(np.isfinite(phases)):
        raise PolarityError("phases must be finite values, one a bit")
    side = np.sign(phases[0])
    if abs(phases[0]) < margin:
        raise PolarityError(f"the run starts {phases[0]:+.3f} UI from lock, inside the {margin} UI margin")
    stop = min(start + max_bits, phases.size)
    if stop - start < min_bits:
        raise PolarityError(f"{phases.size} bits leave {max(stop - start, 0)} after bit {start} for the fit")
    reached = np.nonzero(side * phases[start:stop] < margin)[0]
    if reached.size:
        stop = start + int(reached[0])
    stop = start + (stop - start) // CLOCKS * CLOCKS
    if stop - start < min_bits:
        raise PolarityError(f"the phase comes within {margin} UI of lock {stop - start} bits into "
                            f"the fit, fewer than {min_bits}")
    return start, stop


def phase_slope(phases, owners, start, max_bits=MAX_FIT_BITS, margin=LOCK_MARGIN_UI,
                min_bits=MIN_FIT_BITS):
    """Slope of the phase in UI per bit over fit_window(), and the window.

    Each data clock gets its own intercept, so the static spacing errors of
    the four phases do not tilt the line.
    """
    phases = np.asarray(phases, dtype=float)
    owners = np.asarray(owners)
    if owners.shape != phases.shape:
        raise PolarityError("one clock index is needed for every phase")
    first, stop = fit_window(phases, start, max_bits, margin, min_bits)
    bits = np.arange(first, stop)
    clocks = owners[first:stop]
    design = np.column_stack([bits - bits.mean()] + [(clocks == index).astype(float)
                                                     for index in np.unique(clocks)])
    solution, _, rank, _ = np.linalg.lstsq(design, phases[first:stop], rcond=None)
    if rank < design.shape[1]:
        raise PolarityError("the fit window does not separate the slope from the clock offsets")
    return float(solution[0]), (first, stop)


def slope_difference(early, late):
    """Early slope less late slope: positive where the loop pulls both runs toward lock.

    Each run is (start phase, slope); the one that starts earlier is taken
    as early whatever the order given.
    """
    (early_start, early_slope), (late_start, late_slope) = sorted([early, late], key=lambda run: run[0])
    if not early_start < 0 < late_start:
        raise PolarityError(f"start phases {early_start:+.3f} and {late_start:+.3f} UI do not lie "
                            "either side of lock")
    return early_slope - late_slope


# --------------------------------------------------------------------------
# Ring near the data rate
# --------------------------------------------------------------------------

def near_target(points, ring, target=TARGET_HZ, codes=256):
    """Band, code and ring current nearest the target frequency.

    points holds (band, code, current) of the ring fed by each band and
    code. The DAC current runs straight between the codes given, and
    ring.f() turns it into frequency. Of the bands whose codes reach the
    target within 1000 ppm, the one whose code lies most central wins.
    """
    choices = []
    for band in sorted({point[0] for point in points}):
        found = sorted((code, current) for point_band, code, current in points if point_band == band)
        if len(found) < 2:
            raise PolarityError(f"band {band} has {len(found)} ring points, at least 2 are needed")
        steps, currents = zip(*found)
        current = np.interp(np.arange(codes), steps, currents)
        frequency = ring.f(current)
        code = int(np.argmin(np.abs(frequency - target)))
        error = abs(frequency[code] / target - 1)
        choices.append((error > 1e-3, abs(code - codes // 2), error, band, code, float(current[code])))
    if not choices:
        raise PolarityError("no ring points")
    far, _, error, band, code, current = min(choices)
    if far:
        raise PolarityError(f"no band reaches {target / 1e9:.3f} GHz, the nearest is {error * 1e6:.0f} ppm off")
    return band, code, current


# --------------------------------------------------------------------------
# Model
# --------------------------------------------------------------------------

def model_params(kp_ppm, rpcr_ui, latency_ui, eye_mv, eye_width_ui, sampling_delay_ui):
    """Loop parameters of a ring at exactly the data rate, with no noise,
    jitter or sampler offset, as the transistor runs see them."""
    return LoopParams(f_table=np.full((4, 256), TARGET_HZ), kp_ppm=kp_ppm, latency_ui=latency_ui,
                      rpcr_ui=rpcr_ui, offsets_mv=[0.0] * 8, trim_mv=[0.0] * 63, eye_mv=eye_mv,
                      noise_mv=0.0, jitter_ui=0.0, sampling_delay_ui=sampling_delay_ui,
                      eye_width_ui=min(max(eye_width_ui, 0.05), 1.0), source="polarity bench")


def model_phases(params, bits, start_ui, count):
    """Data sampling phases of the loop model from start_ui, with the
    proportional path closed from the first bit, and the slot of each in
    the ring period."""
    lane = LaneModel(params, 0.0, pattern=bits, phase_ui=start_ui)
    positions = []
    for _ in range(-(-count // WORD_SLOTS)):
        lane.word(0, 0, True, False, [0] * 8)
        positions.append(lane.positions.copy())
    slots = np.arange(count)
    return np.concatenate(positions)[:count] - 0.5 - slots, slots % CLOCKS
