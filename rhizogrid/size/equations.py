"""The design equations: the square law of eq. 1 and the two-stage op-amp's poles, eq. 3 and 4, of
*Cryogenic transimpedance amplifier for micromechanical capacitive sensors* (Sec. III.A and IV), with
Allen and Holberg's phase margin of the two-pole, one-zero op-amp (*CMOS Analog Circuit Design*, the
two-stage op-amp). SI units throughout: A, V, F, S, rad/s; a pole in Hz is named so.
"""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
T0_K = 273.15


def w_over_l(i_a, k, vov):
    """W/L that carries i_a at overdrive vov (eq. 1 without its 1 + lambda V_DS)."""
    return 2 * i_a / (k * vov * vov)


def overdrive(i_a, k, wl):
    return math.sqrt(2 * i_a / (k * wl))


def gm(i_a, k, wl):
    return math.sqrt(2 * k * wl * i_a)


def p1_rad(i5, lam2, lam4, i6, lam6, lam7, gm6, cc):
    """eq. 3: p1 = (I5/2)(lambda2 + lambda4) I6 (lambda6 + lambda7) / (gm6 Cc), rad/s."""
    return (i5 / 2) * (lam2 + lam4) * i6 * (lam6 + lam7) / (gm6 * cc)


def p2_rad(gm6, cc, c1, c2):
    """eq. 4: p2 = gm6 Cc / (C1 C2 + C2 Cc + C1 Cc), rad/s; C1 and C2 load the first and the second
    stage's output."""
    return gm6 * cc / (c1 * c2 + c2 * cc + c1 * cc)


def z_rad(gm6, cc):
    """The right-half-plane zero of the Miller capacitor, gm6 / Cc, rad/s."""
    return gm6 / cc


def hz(rad_per_s):
    return rad_per_s / (2 * math.pi)


def gain_vv(gm1, gds2, gds4, gm6, gds6, gds7):
    return gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7)


def opamp(s, a0, p1, p2, z):
    """A(s) of the two-pole, one-right-half-plane-zero op-amp (p1, p2, z in rad/s, positive)."""
    return a0 * (1 - s / z) / ((1 + s / p1) * (1 + s / p2))


def feedback(s, rf, cf, cin):
    """beta(s) of the TIA: the divider of Z_f (R_f parallel C_f) over the capacitance at `in`."""
    return (1 + s * rf * cf) / (1 + s * rf * (cf + cin))


def margin_deg(f_hz, t):
    """Phase margin of the loop gain t sampled on the ascending grid f_hz: 180 deg plus the
    unwrapped phase where |t| first falls through 1, interpolated in log f. ValueError when |t|
    does not cross 1 on the grid."""
    mag = np.abs(t)
    below = np.nonzero((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if below.size == 0:
        raise ValueError("the loop gain does not cross 1 on the frequency grid")
    n = below[0]
    phase = np.degrees(np.unwrap(np.angle(t)))
    x = np.log10(f_hz)
    a = (0 - np.log10(mag[n])) / (np.log10(mag[n + 1]) - np.log10(mag[n]))
    return 180 + phase[n] + a * (phase[n + 1] - phase[n]), 10 ** (x[n] + a * (x[n + 1] - x[n]))


def grid_hz(lo=1.0, hi=1e10, per_decade=200):
    return np.logspace(math.log10(lo), math.log10(hi), int(per_decade * math.log10(hi / lo)) + 1)


def thermal_en2(temp_c, gm1, gm3):
    """Input-referred white noise of the two-stage op-amp, V^2/Hz: both halves of the pair and of
    the mirror, 8kT/(3 gm) each, the mirror's referred through (gm3/gm1)^2."""
    kt = K_BOLTZMANN * (temp_c + T0_K)
    return 2 * (8 * kt / 3) / gm1 * (1 + gm3 / gm1)


def tia_in2(temp_c, rf, en2, f_hz, c_in_total):
    """Input-referred current noise of the TIA, A^2/Hz: R_f's 4kT/R_f, and e_n across the impedance
    at `in` (R_f parallel with C_s, C_f and the op-amp's input)."""
    kt = K_BOLTZMANN * (temp_c + T0_K)
    w = 2 * math.pi * f_hz
    return 4 * kt / rf + en2 * (1 / rf ** 2 + (w * c_in_total) ** 2)
