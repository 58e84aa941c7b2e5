"""Square-law K, V_t and V_A from swept I_DS, after eq. 1 and 2 of *Cryogenic transimpedance amplifier
for micromechanical capacitive sensors* (Sec. III.A):

    I_DS = (K W / 2L) (V_GS - V_t)^2 (1 + lambda V_DS),   V_A = 1 / lambda,   r_o = V_A / I_DS.

Every argument is a magnitude as the device conducts, so the caller signs V_t again. Data that cannot
be fitted raise FitError rather than return a number.
"""
import numpy as np

# Strong-inversion window above V_t, V: clear of weak inversion, and short of where mobility
# reduction and velocity saturation bend sqrt(I_DS).
WINDOW_V = (0.1, 0.5)
# Early tangent's |V_DS|, V: twice V_DS,sat of the largest overdrive (0.3 V), and under V_DD, where
# impact ionisation bends the curve up.
TANGENT_V = (0.6, 1.2)
MAX_ITERATIONS = 10
MIN_POINTS = 5
# Wrong-sign current beyond this is garbled data. At V_DS = 0 the solver leaves about 1e-32 A.
WRONG_SIGN_A = 1e-15


class FitError(Exception):
    pass


def _checked(v, i, sweep):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise FitError(f"{sweep}: voltage and current are not two columns of equal length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError(f"{sweep}: the sweep holds a NaN or an infinity")
    if np.any(np.diff(v) <= 0):
        raise FitError(f"{sweep}: the swept voltage does not rise at every step")
    return v, i


def _line(x, y):
    """Least-squares y = a + b x; (a, b, r^2)."""
    b, a = np.polyfit(x, y, 1)
    ss_res = float(np.sum((y - (a + b * x)) ** 2))
    ss_tot = float(np.sum((y - np.mean(y)) ** 2))
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else 0.0
    return float(a), float(b), r2


def _between(v, low, high):
    return np.flatnonzero((v >= low - 1e-9) & (v <= high + 1e-9))


def first_guess(v, i):
    """V_t where the tangent of sqrt(I_DS) at its steepest point meets the V_GS axis."""
    root = np.sqrt(np.clip(i, 0.0, None))
    slope = np.diff(root) / np.diff(v)
    steepest = int(np.argmax(slope))
    if slope[steepest] <= 0:
        raise FitError("transfer sweep: sqrt(I_DS) never rises, so there is no V_t to find")
    return float(v[steepest] - root[steepest] / slope[steepest])


def vt_and_slope(vgs, ids):
    """|V_t| and the slope s of sqrt(I_DS) against |V_GS| in the converged window."""
    v, i = _checked(vgs, ids, "transfer sweep")
    if np.any(i < -WRONG_SIGN_A):
        raise FitError("transfer sweep: a current of the wrong sign")
    vt = first_guess(v, i)
    fitted, line = None, None
    for n in range(MAX_ITERATIONS + 1):
        window = _between(v, vt + WINDOW_V[0], vt + WINDOW_V[1])
        if window.size < MIN_POINTS:
            raise FitError(f"transfer sweep: {window.size} points in the window {vt + WINDOW_V[0]:.3f} "
                           f"to {vt + WINDOW_V[1]:.3f} V, fewer than {MIN_POINTS}")
        if np.any(i[window] <= 0):
            raise FitError("transfer sweep: a current of zero in the window")

        # settled
        if fitted is not None and np.array_equal(window, fitted):
            _, slope, r2 = line
            return {"vt_v": vt, "slope": slope, "window_v": [float(v[fitted[0]]), float(v[fitted[-1]])],
                    "points": int(fitted.size), "r2": r2, "iterations": n}
        if n == MAX_ITERATIONS:
            break

        fitted = window
        line = _line(v[fitted], np.sqrt(i[fitted]))
        a, slope, r2 = line
        if slope <= 0:
            raise FitError("transfer sweep: sqrt(I_DS) falls with V_GS in the window")
        vt = -a / slope
    raise FitError(f"transfer sweep: the window still moved after {MAX_ITERATIONS} fits")


def early(vds, ids):
    """V_A where the least-squares tangent I_DS = i0 + g |V_DS| over TANGENT_V meets the V_DS axis."""
    v, i = _checked(vds, ids, "output sweep")
    if np.any(i < -WRONG_SIGN_A):
        raise FitError("output sweep: a current of the wrong sign")
    tangent = _between(v, *TANGENT_V)
    if tangent.size < MIN_POINTS:
        raise FitError(f"output sweep: {tangent.size} points between {TANGENT_V[0]} and "
                       f"{TANGENT_V[1]} V, fewer than {MIN_POINTS}")
    if np.any(i[tangent] <= 0):
        raise FitError("output sweep: a current of zero in saturation")
    a, b, r2 = _line(v[tangent], i[tangent])
    if b <= 0:
        raise FitError("output sweep: I_DS does not rise with V_DS in saturation, so V_A is not finite")
    va = a / b
    if va <= 0:
        raise FitError(f"output sweep: the tangent meets the V_DS axis at {-va:.3f} V, on the wrong side")
    return {"va_v": va, "lambda_per_v": 1.0 / va, "i0_a": a, "g_a_per_v": b, "points": int(tangent.size),
            "r2": r2}


def k_from_slope(slope, w_um, l_um, vds_v, va_v):
    """K of eq. 1 and 2 L s^2 / W, both in A/V^2."""
    # 2 L s^2 / W is K (1 + lambda |V_DS|) at the sweep's |V_DS|, not K.
    k_sat = 2.0 * l_um * slope ** 2 / w_um
    return k_sat / (1.0 + vds_v / va_v), k_sat
