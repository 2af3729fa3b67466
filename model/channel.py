#!/usr/bin/env python3
# ==========================================================================
# channel.py  package pair model and its SPICE ladder
# ==========================================================================

import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares, nnls

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "benches" / "package_pair.sp"
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# --------------------------------------------------------------------------
# Line
# --------------------------------------------------------------------------

Z_REFERENCE   = 50.0            # ohm, each side
LENGTH        = 20e-3           # m
DELAY         = 6.5e-9          # s/m, 6.5 ps/mm
L_LINE        = Z_REFERENCE * DELAY
C_LINE        = DELAY / Z_REFERENCE
R_DC          = 95.0            # ohm/m, 15 um x 12 um copper
TAN_DELTA     = 0.012
F_LOSS        = 8e9
LOSS_TARGET   = 5.0             # dB of |SDD21| at F_LOSS

# --------------------------------------------------------------------------
# Ladder
# --------------------------------------------------------------------------

SECTIONS      = 40
# Corners of the R-L and R-C branches, spread past the band on both sides
# so that the sqrt(f) and f laws hold from 100 MHz to 25 GHz.
SKIN_CORNERS  = np.logspace(np.log10(20e6), np.log10(200e9), 9)
DIEL_CORNERS  = np.logspace(np.log10(20e6), np.log10(200e9), 9)
FIT_BAND      = (50e6, 60e9)


# --------------------------------------------------------------------------
# The equations
# --------------------------------------------------------------------------

def series_impedance(f, r_skin):
    """Per-metre series impedance, skin term in the (1+j) R_s sqrt(f) form."""
    f = np.asarray(f, dtype=float)
    return R_DC + (1 + 1j) * r_skin * np.sqrt(f) + 2j * np.pi * f * L_LINE


def shunt_admittance(f):
    """Per-metre shunt admittance with G = 2 pi f C tan_delta."""
    omega = 2 * np.pi * np.asarray(f, dtype=float)
    return omega * C_LINE * TAN_DELTA + 1j * omega * C_LINE


def s21_from_abcd(a, b, c, d, z=Z_REFERENCE):
    return 2 / (a + b / z + c * z + d)


def line_s21(f, r_skin):
    """Exact S21 of one side, 50 ohm references, equal to |SDD21| of the pair."""
    z = series_impedance(f, r_skin)
    y = shunt_admittance(f)
    gamma = np.sqrt(z * y)
    z_line = np.sqrt(z / y)
    gl = gamma * LENGTH
    return s21_from_abcd(np.cosh(gl), z_line * np.sinh(gl), np.sinh(gl) / z_line, np.cosh(gl))


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def fit_skin():
    """R_s (ohm/m/sqrt(Hz)) that gives LOSS_TARGET at F_LOSS."""
    return brentq(lambda r: loss_db(line_s21(F_LOSS, r)) - LOSS_TARGET, 1e-6, 1.0, xtol=1e-12)


# --------------------------------------------------------------------------
# Branch fits
# --------------------------------------------------------------------------

def _fit_grid():
    return np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)


def ladder_loss_factor(f):
    """sqrt(1 - (omega tau / 2)^2) for a section of delay tau.

    A lumped LC ladder attenuates 1/sqrt(1 - (omega tau / 2)^2) times more
    than the line whose R and G it carries, so the branch targets are scaled
    down by this factor to give the line's loss up to 25 GHz."""
    x = np.pi * np.asarray(f, dtype=float) * DELAY * LENGTH / SECTIONS
    return np.sqrt(1 - x ** 2)


def _branch(f, corner):
    s = 1j * f / corner
    return s / (1 + s)


def fit_skin_branches(r_skin):
    """Resistances of parallel R-L branches whose sum follows (1+j) R_s sqrt(f)."""
    f = _fit_grid()
    target = (1 + 1j) * r_skin * np.sqrt(f) * ladder_loss_factor(f)
    scale = np.abs(target)
    basis = np.array([_branch(f, corner) for corner in SKIN_CORNERS]).T / scale[:, None]
    matrix = np.vstack([basis.real, basis.imag])
    vector = np.concatenate([(target / scale).real, (target / scale).imag])
    resistances, _ = nnls(matrix, vector)
    return resistances


def fit_dielectric_branches():
    """C0 and the conductances of series R-C branches that follow C (1 - j tan_delta)."""
    f = _fit_grid()
    omega = 2 * np.pi * f
    target = shunt_admittance(f)
    target = target.real * ladder_loss_factor(f) + 1j * target.imag
    # Real and imaginary parts are each fitted to relative error, because
    # G is only tan_delta of the susceptance and would be lost otherwise.
    columns = [1j * omega * C_LINE] + [_branch(f, corner) * C_LINE * 2 * np.pi * corner
                                      for corner in DIEL_CORNERS]
    basis = np.array(columns).T
    matrix = np.vstack([basis.real / target.real[:, None], basis.imag / target.imag[:, None]])
    vector = np.concatenate([np.ones_like(f), np.ones_like(f)])
    solution, _ = nnls(matrix, vector)
    c0 = solution[0] * C_LINE
    conductances = solution[1:] * C_LINE * 2 * np.pi * DIEL_CORNERS
    return c0, conductances


class Ladder:
    """Per-section element values of one side."""

    def __init__(self, r_skin=None):
        self.r_skin = fit_skin() if r_skin is None else r_skin
        self.step = LENGTH / SECTIONS
        self.skin_r = fit_skin_branches(self.r_skin) * self.step
        self.skin_l = self.skin_r / (2 * np.pi * SKIN_CORNERS)
        c0, conductances = fit_dielectric_branches()
        self.c0 = c0 * self.step
        keep = conductances > 0
        self.diel_g = conductances[keep] * self.step
        self.diel_c = self.diel_g / (2 * np.pi * DIEL_CORNERS[keep])
        self.r_dc = R_DC * self.step
        self.l = L_LINE * self.step
        self._refine_skin()
        keep = self.skin_r > 1e-6 * self.skin_r.max()
        self.skin_r, self.skin_l = self.skin_r[keep], self.skin_l[keep]

    def _refine_skin(self):
        """Adjusts the skin branches so that the ladder's S21 meets the line's.

        The branch fit alone leaves about 0.17 dB at 25 GHz, from the ladder's
        own dispersion. Only the skin branches move, so the dielectric
        branches keep their f law."""
        f = np.logspace(8, np.log10(25e9), 60)
        reference = line_s21(f, self.r_skin)
        start = np.log(np.maximum(self.skin_r, 1e-2 * self.skin_r.max()))

        def residual(log_r):
            self.skin_r = np.exp(log_r)
            self.skin_l = self.skin_r / (2 * np.pi * SKIN_CORNERS)
            s21 = self.s21(f)
            return np.concatenate([loss_db(s21) - loss_db(reference), np.angle(s21 / reference)])

        residual(least_squares(residual, start, max_nfev=300).x)

    def section_impedance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)[..., None]
        branches = (s * self.skin_l * self.skin_r / (self.skin_r + s * self.skin_l)).sum(-1)
        return self.r_dc + s[..., 0] * self.l + branches

    def node_admittance(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)[..., None]
        branches = (s * self.diel_c / (1 + s * self.diel_c / self.diel_g)).sum(-1)
        return s[..., 0] * self.c0 + branches

    def s21(self, f):
        """S21 of the ladder by cascade, 50 ohm references."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        z = self.section_impedance(f)
        y = self.node_admittance(f)
        one, zero = np.ones_like(z), np.zeros_like(z)
        shunt_half = np.array([[one, zero], [y / 2, one]])
        shunt = np.array([[one, zero], [y, one]])
        series = np.array([[one, z], [zero, one]])
        total = shunt_half
        for index in range(SECTIONS):
            total = np.einsum("ijn,jkn->ikn", total, series)
            total = np.einsum("ijn,jkn->ikn", total, shunt if index < SECTIONS - 1 else shunt_half)
        return s21_from_abcd(total[0, 0], total[0, 1], total[1, 0], total[1, 1])


# --------------------------------------------------------------------------
# SPICE ladder
# --------------------------------------------------------------------------

def _side_lines(ladder, side, node_in, node_out):
    lines = []

    def node(k):
        return node_in if k == 0 else node_out if k == SECTIONS else f"{side}{k}"

    for k in range(SECTIONS + 1):
        weight = 0.5 if k in (0, SECTIONS) else 1.0
        here = node(k)
        lines.append(f"C{side}{k}     {here} vss {ladder.c0 * weight:.6e}")
        for j, (g, c) in enumerate(zip(ladder.diel_g, ladder.diel_c)):
            lines.append(f"R{side}{k}d{j}   {here} {side}{k}d{j} {1 / (g * weight):.6e}")
            lines.append(f"C{side}{k}d{j}   {side}{k}d{j} vss {c * weight:.6e}")
        if k == SECTIONS:
            break
        chain = [here] + [f"{side}{k}s{j}" for j in range(len(ladder.skin_r) + 1)] + [node(k + 1)]
        lines.append(f"R{side}{k}     {chain[0]} {chain[1]} {ladder.r_dc:.6e}")
        for j, (r, l) in enumerate(zip(ladder.skin_r, ladder.skin_l)):
            lines.append(f"R{side}{k}s{j}   {chain[j + 1]} {chain[j + 2]} {r:.6e}")
            lines.append(f"L{side}{k}s{j}   {chain[j + 1]} {chain[j + 2]} {l:.6e}")
        lines.append(f"L{side}{k}     {chain[-2]} {chain[-1]} {ladder.l:.6e}")
    return lines


def netlist(ladder):
    loss = loss_db(line_s21(F_LOSS, ladder.r_skin))
    head = [
        "* ==========================================================================",
        "* package_pair.sp  lossy 100 ohm package pair",
        "* ==========================================================================",
        "* Generated by python3 model/channel.py. Edit the generator, not this file.",
        "*",
        f"* length        {LENGTH * 1e3:.1f} mm per side, uncoupled 50 ohm lines",
        f"* delay         {DELAY * 1e-3 * 1e12:.2f} ps/mm",
        f"* R_dc          {R_DC:.1f} ohm/m",
        f"* R_s           {ladder.r_skin:.6e} ohm/m/sqrt(Hz), (1+j) R_s sqrt(f)",
        f"* tan_delta     {TAN_DELTA}",
        f"* |SDD21|       {loss:.3f} dB at {F_LOSS / 1e9:.0f} GHz",
        f"* sections      {SECTIONS} a side",
        "*",
        "* Bench model of the package: its elements do not follow rscale, cscale",
        "* or wire.",
        "",
        ".subckt package_pair inp inn outp outn vss",
        "",
        "* positive side",
    ]
    body = _side_lines(ladder, "p", "inp", "outp")
    body += ["", "* negative side"] + _side_lines(ladder, "n", "inn", "outn")
    return "\n".join(head + body + ["", ".ends package_pair", ""])


# --------------------------------------------------------------------------
# Plot
# --------------------------------------------------------------------------

def plot(ladder, path=PLOT):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.linspace(10e6, 25e9, 500)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(f / 1e9, -loss_db(line_s21(f, ladder.r_skin)), label="equations")
    axes.plot(f / 1e9, -loss_db(ladder.s21(f)), "--", label=f"ladder, {SECTIONS} sections")
    marker = -loss_db(line_s21(F_LOSS, ladder.r_skin))
    axes.plot([F_LOSS / 1e9], [marker], "o", color="black")
    axes.annotate(f"{marker:.2f} dB at 8 GHz", (F_LOSS / 1e9, marker),
                  textcoords="offset points", xytext=(8, 8))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|SDD21| (dB)")
    axes.set_xlim(0, 25)
    axes.grid(True, alpha=0.4)
    axes.legend()
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    ladder = Ladder()
    NETLIST.write_text(netlist(ladder))
    plot(ladder)
    f = np.array([F_LOSS])
    print(f"r_skin = {ladder.r_skin:.6e}")
    print(f"loss_equations_8g = {loss_db(line_s21(f, ladder.r_skin))[0]:.4f}")
    print(f"loss_ladder_8g = {loss_db(ladder.s21(f))[0]:.4f}")
    band = np.logspace(8, np.log10(25e9), 300)
    error = np.abs(loss_db(ladder.s21(band)) - loss_db(line_s21(band, ladder.r_skin)))
    print(f"ladder_error_max_db = {error.max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
