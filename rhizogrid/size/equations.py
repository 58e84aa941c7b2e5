"""Design equations of the two-stage op-amp and the TIA, in SI units with poles in rad/s unless named _hz.
Eq. 1, 3 and 4 are those of *Cryogenic transimpedance amplifier for micromechanical capacitive sensors*
(Sec. III.A and IV), and the phase margin is Allen and Holberg's two-pole, one-zero model (*CMOS Analog
Circuit Design*).
"""
import math

import numpy as np

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
T0_K = 273.15


def w_over_l(i_a, k, vov):
    """W/L that carries i_a at overdrive vov (eq. 1 without its 1 + lambda V_DS)."""
    return 2 * i_a / (k * vov * vov)


def overdrive(i_a, k, wl):
    return math.sqrt(2 * i_a / (k * wl))


def gm(i_a, k, wl):
    return math.sqrt(2 * k * wl * i_a)


def thermal_voltage(temp_c):
    return K_BOLTZMANN * (temp_c + T0_K) / Q_ELECTRON


def inversion(i_a, k, wl, n, temp_c):
    """I_D / I_spec, with I_spec = 2 n^2 K (W/L) U_T^2 so that strong inversion meets eq. 1."""
    ut = thermal_voltage(temp_c)
    return i_a / (2 * n * n * k * wl * ut * ut)


def overdrive_ekv(i_a, k, wl, n, temp_c):
    """V_GS - V_t, 2 n U_T ln(exp(sqrt(IC)) - 1): eq. 1's in strong inversion, negative in weak."""
    ic = inversion(i_a, k, wl, n, temp_c)
    return 2 * n * thermal_voltage(temp_c) * math.log(math.expm1(math.sqrt(ic)))


def gm_ekv(i_a, k, wl, n, temp_c):
    """2 I_D / (n U_T (1 + sqrt(1 + 4 IC))): I_D / (n U_T) in weak inversion, eq. 1's in strong."""
    ic = inversion(i_a, k, wl, n, temp_c)
    return 2 * i_a / (n * thermal_voltage(temp_c) * (1 + math.sqrt(1 + 4 * ic)))


def p1_rad(i5, lam2, lam4, i6, lam6, lam7, gm6, cc):
    """eq. 3: p1 = (I5/2)(lambda2 + lambda4) I6 (lambda6 + lambda7) / (gm6 Cc), rad/s."""
    return (i5 / 2) * (lam2 + lam4) * i6 * (lam6 + lam7) / (gm6 * cc)


def p2_rad(gm6, cc, c1, c2):
    """eq. 4: p2 = gm6 Cc / (C1 C2 + C2 Cc + C1 Cc), C1 and C2 on the first and second stage."""
    return gm6 * cc / (c1 * c2 + c2 * cc + c1 * cc)


def z_rad(gm6, cc):
    """The right-half-plane zero of the Miller capacitor, gm6 / Cc, rad/s."""
    return gm6 / cc


def hz(rad_per_s):
    return rad_per_s / (2 * math.pi)


def gain_vv(gm1, gds2, gds4, gm6, gds6, gds7):
    return gm1 / (gds2 + gds4) * gm6 / (gds6 + gds7)


def opamp(s, a0, p1, p2, z):
    """A(s) of the two-pole op-amp with a right-half-plane zero, all positive rad/s."""
    return a0 * (1 - s / z) / ((1 + s / p1) * (1 + s / p2))


def feedback(s, rf, cf, cin):
    """beta(s) of the TIA, Z_f (R_f parallel C_f) over the capacitance at `in`."""
    return (1 + s * rf * cf) / (1 + s * rf * (cf + cin))


def margin_deg(f_hz, t):
    """(phase margin deg, crossover Hz) of the loop gain t on the ascending grid f_hz."""
    magnitude = np.abs(t)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise ValueError("the loop gain does not cross 1 on the frequency grid")
    n = below[0]
    phase = np.degrees(np.unwrap(np.angle(t)))

    # first crossing, interpolated in log f
    x = np.log10(f_hz)
    a = (0 - np.log10(magnitude[n])) / (np.log10(magnitude[n + 1]) - np.log10(magnitude[n]))
    return 180 + phase[n] + a * (phase[n + 1] - phase[n]), 10 ** (x[n] + a * (x[n + 1] - x[n]))


def grid_hz(lo=1.0, hi=1e10, per_decade=200):
    return np.logspace(math.log10(lo), math.log10(hi), int(per_decade * math.log10(hi / lo)) + 1)


def thermal_en2(temp_c, gm1, gm3):
    """Input-referred white noise of the op-amp, V^2/Hz, from the pair and the mirror."""
    kt = K_BOLTZMANN * (temp_c + T0_K)
    # 8kT/(3 gm) a device, the mirror's referred through (gm3/gm1)^2
    return 2 * (8 * kt / 3) / gm1 * (1 + gm3 / gm1)


def tia_in2(temp_c, rf, en2, f_hz, c_in_total):
    """Input-referred current noise of the TIA, A^2/Hz, from R_f and e_n across the impedance at `in`."""
    kt = K_BOLTZMANN * (temp_c + T0_K)
    w = 2 * math.pi * f_hz
    return 4 * kt / rf + en2 * (1 / rf ** 2 + (w * c_in_total) ** 2)
