"""Phase diffusion, Lorentzian spectrum and 1/f^3 corner from sensitivities and noise densities.

Densities are single-sided, in A^2/Hz. A fast node's sensitivity h(x) is the
lasting carrier phase step per coulomb injected at phase x, so
Gamma(x) = h(x) q_max. A generator that reaches several nodes, with real cross densities X_ij(x) between the currents that it
drives into each node while all of them are held, diffuses the phase at

    D = < sum_ij h_i X_ij h_j > / 2        (rad^2/s)

where < > is the mean over one period. The Lorentzian of D is the spectrum of
equation (17) of the amplitude-to-phase noise reference, Section 2.4, in
physical units:

    L(f) = (D / 4 pi^2) / ((D / 4 pi)^2 + f^2)

A flicker generator b(x)/f reaches the phase through its mean over the period,
c = < sum_i s_i h_i sqrt(b_ii) > with s_i the sign of its cross density, and
adds c^2 / (8 pi^2 f^3). A slow node with sensitivity K(f) (Hz per ampere)
and current density S(f) adds |K(f)|^2 S(f) / (2 f^2); its white floor W, the
part of S at the offset not named as flicker, counts in D as 2 pi^2 K^2 W.
The 1/f^3 corner is where the rest of L(f), above the Lorentzian of D, meets
that Lorentzian. With only 1/f^3 parts it is C / (2 D), C the sum of every c^2;
a slow node behind a filter is read on its spectrum instead.
"""

import numpy as np


class NoiseError(ValueError):
    pass


def period_mean(values):
    return float(np.mean(np.asarray(values, dtype=float)))


def port_diffusion(h, densities):
    """Each port's part of D for one generator; the parts add up to D.

    h has a row per port and a column per phase point; densities[i, j] is the
    real cross density of the generator's currents into ports i and j.
    """
    h = np.asarray(h, dtype=float)
    return 0.5 * np.mean(np.einsum("ip,ijp,jp->ip", h, np.asarray(densities, dtype=float), h), axis=1)


def port_flicker_weight(h, densities):
    """c of one flicker generator, its ports signed against the port it reaches most."""
    h = np.asarray(h, dtype=float)
    densities = np.asarray(densities, dtype=float)
    own = np.clip(np.einsum("iip->ip", densities), 0, None)
    reference = int(np.argmax(own.sum(axis=1)))
    signs = np.sign(densities[reference])
    signs[reference] = 1.0
    return period_mean(np.sum(h * signs * np.sqrt(own), axis=0))


def white_diffusion(h_plus, h_minus, plus, minus, cross):
    return float(np.sum(port_diffusion([h_plus, h_minus], [[plus, cross], [cross, minus]])))


def flicker_weight(h_plus, h_minus, plus, minus, cross):
    """c of one flicker generator; plus and minus are b(x), the density times frequency."""
    return port_flicker_weight([h_plus, h_minus], [[plus, cross], [cross, minus]])


def cross_density(plus, minus, difference):
    """Real part of the cross density of one generator into two shorted nodes.

    difference is the density of (i+ - i-), so |a - b|^2 = |a|^2 + |b|^2 - 2 Re(a b*).
    """
    return 0.5 * (plus + minus - difference)


def split_flicker(low, high, f_low, f_high):
    """b and w of S(f) = w + b/f from the densities at two low frequencies."""
    if not f_low < f_high:
        raise NoiseError("the two low frequencies must be in rising order")
    b = (low - high) / (1 / f_low - 1 / f_high)
    b = np.clip(b, 0, None)
    return b, high - b / f_high


def slow_diffusion(sensitivity, white):
    """D of a slow node: K^2 W / (2 f^2) equals D / (4 pi^2 f^2)."""
    return 2 * np.pi ** 2 * sensitivity ** 2 * white


def slow_part(sensitivity, density, offset):
    """L(f) of a slow node: |K|^2 S / (2 f^2), for a sensitivity in Hz per unit and a density in unit^2/Hz."""
    return np.abs(sensitivity) ** 2 * np.asarray(density, dtype=float) / (2 * np.asarray(offset, dtype=float) ** 2)


def corner_on(frequency, rest, diffusion):
    """The 1/f^3 corner read on L(f): the highest frequency where the rest of L(f) reaches the Lorentzian of D.

    Between two analysed frequencies the ratio of the two is interpolated on
    log scales; beyond the first or the last it is taken to fall as 1/f, as it
    does for a 1/f^3 rest. A part with no rest above the Lorentzian has none.
    """
    if diffusion <= 0:
        raise NoiseError("no white phase diffusion: the densities are missing or zero")
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the corner needs two or more frequencies in rising order")
    rest = np.asarray(rest, dtype=float)
    if not np.any(rest > 0):
        return 0.0
    ratio = np.clip(rest / lorentzian(diffusion, frequency), 1e-30, None)
    above = np.nonzero(ratio >= 1)[0]
    if len(above) == 0:
        return float(frequency[0] * ratio[0])
    last = int(above[-1])
    if last == len(frequency) - 1:
        return float(frequency[-1] * ratio[-1])
    low, high = np.log(ratio[last]), np.log(ratio[last + 1])
    return float(frequency[last] * (frequency[last + 1] / frequency[last]) ** (low / (low - high)))


def lorentzian(diffusion, offset):
    return (diffusion / (4 * np.pi ** 2)) / ((diffusion / (4 * np.pi)) ** 2 + np.asarray(offset, dtype=float) ** 2)


def flicker_part(weight_squared, offset):
    return weight_squared / (8 * np.pi ** 2 * np.asarray(offset, dtype=float) ** 3)


def spectrum(diffusion, weight_squared, offset):
    """L(f) as a ratio: the Lorentzian of the white diffusion plus the 1/f^3 part."""
    return lorentzian(diffusion, offset) + flicker_part(weight_squared, offset)


def corner(diffusion, weight_squared):
    if diffusion <= 0:
        raise NoiseError("no white phase diffusion: the densities are missing or zero")
    return weight_squared / (2 * diffusion)


def dbc(ratio):
    return float(10 * np.log10(ratio))


def split_level(parts, offset):
    """L(offset) of each part, for parts of (D, R) with R its L above the Lorentzian at the offset.

    The Lorentzian of the whole D is shared in proportion to each part's D, so
    the parts add up exactly, and each equals the part's own Lorentzian wherever
    the offset is far above the half width.
    """
    diffusion = sum(d for d, _ in parts.values())
    if diffusion <= 0:
        raise NoiseError("no white phase diffusion: the densities are missing or zero")
    white = lorentzian(diffusion, offset)
    return {name: white * d / diffusion + r for name, (d, r) in parts.items()}
