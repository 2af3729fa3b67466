# ==========================================================================
# oscillator.py  ring frequency against band and DAC code
# ==========================================================================

from dataclasses import dataclass

import numpy as np

TARGET_HZ = 4e9
BANDS = 4
CODES = 256


class OscillatorError(ValueError):
    pass


# --------------------------------------------------------------------------
# Ring and sources
# --------------------------------------------------------------------------

@dataclass
class Ring:
    """Ring frequency F(I) and supply node voltage V(I) against its current.

    Both are cubic fits over the measured points, because points of
    different bands and decks interleave in current and carry the
    measurement's own scatter of about 100 ppm.
    """

    current: np.ndarray
    frequency: np.ndarray
    voltage: np.ndarray
    degree: int = 3
    worst_fit_ppm: float = 2000.0

    def __post_init__(self):
        self.current = np.asarray(self.current, dtype=float)
        self.frequency = np.asarray(self.frequency, dtype=float)
        self.voltage = np.asarray(self.voltage, dtype=float)
        if not (self.current.shape == self.frequency.shape == self.voltage.shape) or \
                self.current.size < self.degree + 3:
            raise OscillatorError(f"ring curves need at least {self.degree + 3} points of current, "
                                  "frequency and voltage")
        if not (np.all(np.isfinite(self.current)) and np.all(np.isfinite(self.frequency))
                and np.all(np.isfinite(self.voltage))):
            raise OscillatorError("ring curves hold a value that is not a number")
        order = np.argsort(self.current)
        self.current, self.frequency, self.voltage = \
            self.current[order], self.frequency[order], self.voltage[order]
        if np.any(np.diff(self.current) <= 0):
            raise OscillatorError("ring currents repeat")
        self.centre = float(np.mean(self.current))
        self.scale = float(np.ptp(self.current))
        x = (self.current - self.centre) / self.scale
        self._f = np.polynomial.Polynomial.fit(x, self.frequency, self.degree, domain=[-1, 1])
        self._v = np.polynomial.Polynomial.fit(x, self.voltage, self.degree, domain=[-1, 1])
        self._df = self._f.deriv()
        residual = (self.frequency - self._f(x)) / self.frequency * 1e6
        self.fit_ppm = float(np.max(np.abs(residual)))
        if self.fit_ppm > self.worst_fit_ppm:
            raise OscillatorError(f"ring frequency departs {self.fit_ppm:.0f} ppm from a smooth F(I)")
        grid = np.linspace(x[0] - 0.02, x[-1] + 0.02, 200)
        if np.any(self._df(grid) <= 0) or np.any(self._v.deriv()(grid) <= 0):
            raise OscillatorError("ring frequency or voltage does not rise with its current")

    def f(self, current):
        return self._f(self._checked(current))

    def v(self, current):
        return self._v(self._checked(current))

    def gain_hz_per_a(self, current):
        return self._df(self._checked(current)) / self.scale

    def _checked(self, current):
        current = np.asarray(current, dtype=float)
        low, high = self.current[0], self.current[-1]
        # The stairs end at the extreme codes, whose current moves a little
        # with VRING, so 2 % of the span is allowed beyond them.
        margin = 0.02 * (high - low)
        if np.any(current < low - margin) or np.any(current > high + margin):
            raise OscillatorError(f"current {np.min(current) * 1e3:.4g} to {np.max(current) * 1e3:.4g} mA "
                                  f"lies outside the ring's measured {low * 1e3:.4g} to {high * 1e3:.4g} mA")
        return (current - self.centre) / self.scale


@dataclass
class Sources:
    """Band, DAC and resting pump current into VRING, I[band, code, level]."""

    current: np.ndarray
    levels: np.ndarray

    def __post_init__(self):
        self.current = np.asarray(self.current, dtype=float)
        self.levels = np.asarray(self.levels, dtype=float)
        if self.current.shape != (BANDS, CODES, self.levels.size) or self.levels.size < 2:
            raise OscillatorError(f"source currents must be {BANDS} x {CODES} x levels, at 2 levels or more")
        if np.any(np.diff(self.levels) <= 0):
            raise OscillatorError("VRING levels must rise")
        if not np.all(np.isfinite(self.current)):
            raise OscillatorError("source currents hold a value that is not a number")

    def at(self, voltage):
        """Current of every band and code at a VRING voltage per code (4 x 256).

        Quadratic through three levels, linear through two, extrapolated by
        at most a quarter of the swept range.
        """
        voltage = np.asarray(voltage, dtype=float)
        span = self.levels[-1] - self.levels[0]
        if np.any(voltage < self.levels[0] - span / 4) or np.any(voltage > self.levels[-1] + span / 4):
            raise OscillatorError(f"VRING {np.min(voltage):.3f} to {np.max(voltage):.3f} V lies outside "
                                  f"the swept {self.levels[0]:.3f} to {self.levels[-1]:.3f} V")
        degree = min(self.levels.size - 1, 2)
        x = self.levels - self.levels.mean()
        flat = self.current.reshape(-1, self.levels.size)
        coefficients = np.polyfit(x, flat.T, degree)
        powers = (voltage.reshape(-1) - self.levels.mean())[None, :] ** np.arange(degree, -1, -1)[:, None]
        return np.sum(coefficients * powers, axis=0).reshape(BANDS, CODES)


# --------------------------------------------------------------------------
# Operating point of every code
# --------------------------------------------------------------------------

def band_rings(points, sources, degree=2):
    """One ring curve a band, against the current that the count gives at each stair point.

    points holds (band, code, frequency, VRING) of the running ring. At one
    current the ring runs up to about 100 ppm apart between bands and codes,
    because the steered DAC units load VRING and the band source gives the
    running ring a little more or less than into a held VRING (oscillator
    notes 18.5). Each band's curve is therefore F and V against the count's
    own current at that band, code and VRING, so that whatever the running
    ring adds, smoothly in code, lies in its curve. Returns four Rings.
    """
    points = np.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 4:
        raise OscillatorError("stair points must be rows of band, code, frequency and VRING")
    rings = []
    for band in range(BANDS):
        mine = points[points[:, 0] == band]
        if mine.shape[0] < degree + 3:
            raise OscillatorError(f"band {band} has {mine.shape[0]} stair points, at least {degree + 3} needed")
        codes = mine[:, 1].astype(int)
        if np.any(codes < 0) or np.any(codes >= CODES) or np.any(codes != mine[:, 1]):
            raise OscillatorError(f"band {band} has a stair code that is not a code")
        counted = np.array([sources.at(np.full((BANDS, CODES), level))[band, code]
                            for code, level in zip(codes, mine[:, 3])])
        rings.append(Ring(counted, mine[:, 2], mine[:, 3], degree=degree))
    return rings


def solve(sources, rings, iterations=40, tolerance=1e-9):
    """Ring current, VRING and frequency of every band and code.

    The sources feed the ring, whose node voltage sets their output
    current, so I = I_src(band, code, V_ring(I)) is iterated from the
    middle level. rings is one Ring for every band or a Ring a band.
    Returns (current, voltage, frequency), each 4 x 256.
    """
    rings = [rings] * BANDS if isinstance(rings, Ring) else list(rings)
    if len(rings) != BANDS:
        raise OscillatorError(f"solve needs one ring or {BANDS}, got {len(rings)}")

    def each(function, current):
        return np.stack([function(ring, row) for ring, row in zip(rings, current)])

    voltage = np.full((BANDS, CODES), sources.levels.mean())
    current = sources.at(voltage)
    for _ in range(iterations):
        # early iterates may stray past the measured ring, the answer may not
        voltage = each(lambda ring, row: ring.v(np.clip(row, ring.current[0], ring.current[-1])), current)
        updated = sources.at(voltage)
        change = np.max(np.abs(updated - current))
        current = updated
        if change < tolerance:
            break
    else:
        raise OscillatorError(f"ring current did not settle, last change {change * 1e6:.3g} uA")
    return current, each(Ring.v, current), each(Ring.f, current)


# --------------------------------------------------------------------------
# Figures
# --------------------------------------------------------------------------

def check_table(table):
    table = np.asarray(table, dtype=float)
    if table.shape != (BANDS, CODES):
        raise OscillatorError(f"frequency table must be {BANDS} x {CODES}, got {table.shape}")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise OscillatorError("frequency table holds a value that is not a positive number")
    return table


def steps_ppm(table):
    """Step of one code against the lower code's frequency, 4 x 255."""
    table = check_table(table)
    return np.diff(table, axis=1) / table[:, :-1] * 1e6


def monotonic(table):
    return int(np.all(steps_ppm(table) > 0))


def step_max_ppm(table):
    return float(np.max(np.abs(steps_ppm(table))))


def step_mean_ppm(table):
    return float(np.mean(steps_ppm(table)))


def lock_point(table):
    """Band and code nearest 4 GHz, in the band where that code is most central."""
    choices = []
    for band in range(4):
        code = int(np.argmin(np.abs(table[band] - TARGET_HZ)))
        choices.append((abs(table[band, code] / TARGET_HZ - 1) > 1e-3, abs(code - 128), band, code))
    _, _, band, code = min(choices)
    return band, code


def cover(table, target=TARGET_HZ):
    """The connected part of the bands' union that holds the target.

    Returns (low, high, contains). When no band reaches the target, the
    connected part nearest it is returned with contains False.
    """
    table = check_table(table)
    spans = sorted((float(min(row[0], row[-1])), float(max(row[0], row[-1]))) for row in table)
    merged = [list(spans[0])]
    for low, high in spans[1:]:
        if low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= target <= high:
            return low, high, True
    low, high = min(merged, key=lambda span: min(abs(span[0] - target), abs(span[1] - target)))
    return low, high, False


def direct_error_ppm(table, direct):
    """Largest |f_model - f_direct| / f_direct over (band, code, f_direct) rows."""
    table = check_table(table)
    if len(direct) == 0:
        raise OscillatorError("no direct transient to compare with")
    errors = [abs(table[band, code] - frequency) / frequency * 1e6 for band, code, frequency in direct]
    return float(max(errors))


def figures(table, direct=None):
    low, high, _ = cover(table)
    result = {"dac_monotonic": monotonic(table),
              "dac_step_max_ppm": step_max_ppm(table),
              "dac_step_mean_ppm": step_mean_ppm(table),
              "cover_low_ghz": low / 1e9,
              "cover_high_ghz": high / 1e9}
    if direct is not None:
        result["dac_direct_error_ppm"] = direct_error_ppm(table, direct)
    return result
