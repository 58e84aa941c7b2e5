"""Least-squares fit of A(s) = a0 (1 + b s) / (1 + a1 s + a2 s^2) to an AC response, by Sanathanan and
Koerner's iteration. Each pass solves H (1 + a1 s + a2 s^2) = a0 (1 + b s) weighted by 1 / |previous
denominator| and 1 / |H|, so that the error minimised tends to the relative error of H. A fit whose
poles are not two real left-half-plane poles, or that does not settle, raises PoleFitError.
"""
import math

import numpy as np

MAX_PASSES = 50
SETTLED = 1e-9          # relative change of a1, a2 and b between passes
MIN_POINTS = 10
# s scaled by 2 pi 1 MHz, which keeps the columns of the least-squares matrix of one order
W_SCALE = 2 * math.pi * 1e6


class PoleFitError(ValueError):
    pass


def fit(f_hz, h):
    """p1 < p2 and z (rad/s, z positive in the right half-plane) and a0."""
    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)

    # input checks
    if f.shape != h.shape or f.size < MIN_POINTS:
        raise PoleFitError(f"{f.size} points ({h.size} values); a fit needs {MIN_POINTS} or more, "
                           "one value a frequency")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise PoleFitError("the response holds a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise PoleFitError("frequencies must be positive and ascending")
    if np.any(h == 0):
        raise PoleFitError("the response is zero at some frequency")

    # weighted passes
    s = 2j * np.pi * f / W_SCALE
    x = np.zeros(4)                     # a1, a2, a0, a0 b
    for n in range(1, MAX_PASSES + 1):
        denominator = 1 + x[0] * s + x[1] * s * s
        weight = 1 / (np.abs(denominator) * np.abs(h))
        matrix = np.column_stack([-h * s, -h * s * s, np.ones_like(s), s]) * weight[:, None]
        rhs = h * weight
        new, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                  np.concatenate([rhs.real, rhs.imag]), rcond=None)
        change = np.max(np.abs(new - x) / np.maximum(np.abs(new), 1e-300))
        x = new
        if change < SETTLED:
            break
    else:
        raise PoleFitError(f"the fit did not settle in {MAX_PASSES} passes")

    # poles and zero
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
