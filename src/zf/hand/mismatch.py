"""Mismatch of a current mirror by hand, from the kit's Pelgrom coefficients (kit.mos_mismatch).

A mirror whose reference device takes a fixed current: a threshold shift d_R of the reference raises the
common gate voltage by d_R, one d_O of the output lowers its overdrive, so dI_O / I_O = (gm/I)_O (d_R - d_O);
a current-factor error of either device moves I_O by its own relative size. Each sigma is the kit's
coefficient over sqrt(m W L) (um^2), and copies drawn as separate instances average as one device of their
total area. The kit also draws dw and dl once per instance (not scaled by area); this estimate leaves them
out, so a Monte Carlo of the same mirror reads at least this sigma.
"""
from __future__ import annotations

import math


def sigma_vth(coef: dict, w_um: float, l_um: float, m: float = 1) -> float:
    """Sigma (V) of one device's threshold: delvto / sqrt(m W L)."""
    return coef["delvto"] / math.sqrt(m * w_um * l_um)


def sigma_beta(coef: dict, w_um: float, l_um: float, m: float = 1) -> float:
    """Relative sigma of one device's current factor: factuo / sqrt(m W L)."""
    return coef["factuo"] / math.sqrt(m * w_um * l_um)


def mirror_sigma(coef: dict, gm_over_i_out: float, ref: tuple, out: tuple) -> float:
    """Relative sigma of a mirror's output current. ref, out: (W um, L um, copies) of the reference and output
    devices (copies: m, or separate instances of one size); gm_over_i_out: the output device's gm / I (1/V)
    at its operating point."""
    vth = math.hypot(sigma_vth(coef, *ref), sigma_vth(coef, *out))
    beta = math.hypot(sigma_beta(coef, *ref), sigma_beta(coef, *out))
    return math.hypot(gm_over_i_out * vth, beta)
