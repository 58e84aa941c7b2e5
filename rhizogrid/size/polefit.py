"""Least-squares fit of the two-pole, one-zero op-amp A(s) = a0 (1 + b s) / (1 + a1 s + a2 s^2) to
an AC response, by Sanathanan and Koerner's iteration: each pass solves the linear problem
H (1 + a1 s + a2 s^2) = a0 (1 + b s) weighted by 1 / |previous denominator| and 1 / |H|, so that
the error minimised tends to the relative error of H itself. s is scaled by 2 pi 1 MHz to keep the
columns of the least-squares matrix of one order.

Returns p1 < p2 (rad/s, the poles' magnitudes), z (rad/s, positive for a right-half-plane zero)
and a0. A fit whose poles are not both real and in the left half-plane, or that has not settled
within MAX_PASSES, is an error, never a number.
"""
import math

import numpy as np

MAX_PASSES = 50
SETTLED = 1e-9          # relative change of a1, a2 and b between passes
MIN_POINTS = 10
W_SCALE = 2 * math.pi * 1e6


class PoleFitError(ValueError):
    pass


def fit(f_hz, h):
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if f.shape != h.shape or f.size < MIN_POINTS:
        raise PoleFitError(f"{f.size} points ({h.size} values); a fit needs {MIN_POINTS} or more, "
                           "one value a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise PoleFitError("the response holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PoleFitError("frequencies must be positive and ascending")
    if np.any(h == 0):
        raise PoleFitError("the response is zero at some frequency")
    s = 2j * np.pi * f / W_SCALE
    x = np.zeros(4)                     # a1, a2, a0, a0 b
    for n in range(1, MAX_PASSES + 1):
        den = 1 + x[0] * s + x[1] * s * s
        wt = 1 / (np.abs(den) * np.abs(h))
        m = np.column_stack([-h * s, -h * s * s, np.ones_like(s), s]) * wt[:, None]
        rhs = h * wt
        new, *_ = np.linalg.lstsq(np.vstack([m.real, m.imag]), np.concatenate([rhs.real, rhs.imag]),
                                  rcond=None)
        change = np.max(np.abs(new - x) / np.maximum(np.abs(new), 1e-300))
        x = new
        if change < SETTLED:
            break
    else:
        raise PoleFitError(f"the fit did not settle in {MAX_PASSES} passes")
    a1, a2, a0, a0b = x
    roots = np.roots([a2, a1, 1.0])
    if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots.real)) or np.any(roots.real >= 0):
        raise PoleFitError(f"the fitted poles {roots * W_SCALE} are not two real left-half-plane poles")
    p1, p2 = sorted(-roots.real * W_SCALE)
    if a0b == 0:
        raise PoleFitError("the fitted zero is at infinity")
    # 1 + b s = 0 at s = -1/b: a right-half-plane zero z = -1/b > 0
    z = -a0 / a0b * W_SCALE
    return {"p1_rad": p1, "p2_rad": p2, "z_rad": z, "a0": a0, "passes": n}
