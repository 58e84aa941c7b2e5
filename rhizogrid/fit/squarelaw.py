"""Square-law K, V_t and V_A from swept I_DS, after eq. 1 and 2 of *Cryogenic transimpedance amplifier
for micromechanical capacitive sensors* (Sec. III.A):

    I_DS = (K W / 2L) (V_GS - V_t)^2 (1 + lambda V_DS),   V_A = 1 / lambda,   r_o = V_A / I_DS.

Every argument is a magnitude: |V_GS|, |V_DS| and |I_DS| as the device conducts, whatever its polarity;
the caller puts the sign back on V_t. Data that cannot be fitted (NaN, a current of the wrong sign,
too few points in a window, a window that keeps moving) raise FitError, never return a number.
"""
import numpy as np

# the strong-inversion window above V_t, in V: its lower edge clear of weak inversion, its upper edge
# short of where mobility reduction and velocity saturation bend sqrt(I_DS)
WINDOW_V = (0.1, 0.5)
# the saturation range of |V_DS| for the Early tangent, in V: at least twice V_DS,sat of every
# overdrive swept (0.3 V at most), and below V_DD, where impact ionisation bends the curve up
TANGENT_V = (0.6, 1.2)
MAX_ITERATIONS = 10
MIN_POINTS = 5
# a current of the wrong sign beyond this is garbled data; at V_DS = 0 the solver leaves about 1e-32 A
# of either sign, far below it
WRONG_SIGN_A = 1e-15


class FitError(Exception):
    pass


def _checked(v, i, what):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.ndim != 1 or v.shape != i.shape:
        raise FitError(f"{what}: voltage and current are not two columns of equal length")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise FitError(f"{what}: the sweep holds a NaN or an infinity")
    if np.any(np.diff(v) <= 0):
        raise FitError(f"{what}: the swept voltage does not rise at every step")
    return v, i


def _line(x, y):
    """Least-squares y = a + b x; (a, b, r^2)."""
    b, a = np.polyfit(x, y, 1)
    ss_res = float(np.sum((y - (a + b * x)) ** 2))
    ss_tot = float(np.sum((y - np.mean(y)) ** 2))
    r2 = 1.0 - ss_res / ss_tot if ss_tot > 0 else 0.0
    return float(a), float(b), r2


def _window(v, vt):
    lo, hi = vt + WINDOW_V[0], vt + WINDOW_V[1]
    return np.flatnonzero((v >= lo - 1e-9) & (v <= hi + 1e-9))


def first_guess(v, i):
    """V_t where the tangent of sqrt(I_DS) at its steepest point meets the V_GS axis."""
    root = np.sqrt(np.clip(i, 0.0, None))
    slope = np.diff(root) / np.diff(v)
    k = int(np.argmax(slope))
    if slope[k] <= 0:
        raise FitError("transfer sweep: sqrt(I_DS) never rises, so there is no V_t to find")
    return float(v[k] - root[k] / slope[k])


def kvt(vgs, ids):
    """V_t (magnitude) and the slope s of sqrt(I_DS) against |V_GS| in the converged window.

    Returns {vt_v, slope, window_v, points, r2, iterations}; K follows from s as K = 2 L s^2 / W.
    """
    v, i = _checked(vgs, ids, "transfer sweep")
    if np.any(i < -WRONG_SIGN_A):
        raise FitError("transfer sweep: a current of the wrong sign")
    vt = first_guess(v, i)
    index, fit = None, None
    for n in range(MAX_ITERATIONS + 1):
        new = _window(v, vt)
        if new.size < MIN_POINTS:
            raise FitError(f"transfer sweep: {new.size} points in the window {vt + WINDOW_V[0]:.3f} to "
                           f"{vt + WINDOW_V[1]:.3f} V, fewer than {MIN_POINTS}")
        if np.any(i[new] <= 0):
            raise FitError("transfer sweep: a current of zero in the window")
        if index is not None and np.array_equal(new, index):
            a, slope, r2 = fit
            return {"vt_v": vt, "slope": slope, "window_v": [float(v[index[0]]), float(v[index[-1]])],
                    "points": int(index.size), "r2": r2, "iterations": n}
        if n == MAX_ITERATIONS:
            break
        index = new
        fit = _line(v[index], np.sqrt(i[index]))
        a, slope, r2 = fit
        if slope <= 0:
            raise FitError("transfer sweep: sqrt(I_DS) falls with V_GS in the window")
        vt = -a / slope
    raise FitError(f"transfer sweep: the window still moved after {MAX_ITERATIONS} fits")


def early(vds, ids):
    """V_A where the tangent to the saturated I_DS-V_DS curve meets the V_DS axis (positive).

    The tangent is the least-squares line I_DS = i0 + g |V_DS| over TANGENT_V; returns {va_v,
    lambda_per_v, i0_a, g_a_per_v, points, r2}.
    """
    v, i = _checked(vds, ids, "output sweep")
    if np.any(i < -WRONG_SIGN_A):
        raise FitError("output sweep: a current of the wrong sign")
    index = np.flatnonzero((v >= TANGENT_V[0] - 1e-9) & (v <= TANGENT_V[1] + 1e-9))
    if index.size < MIN_POINTS:
        raise FitError(f"output sweep: {index.size} points between {TANGENT_V[0]} and "
                       f"{TANGENT_V[1]} V, fewer than {MIN_POINTS}")
    if np.any(i[index] <= 0):
        raise FitError("output sweep: a current of zero in saturation")
    a, b, r2 = _line(v[index], i[index])
    if b <= 0:
        raise FitError("output sweep: I_DS does not rise with V_DS in saturation, so V_A is not finite")
    va = a / b
    if va <= 0:
        raise FitError(f"output sweep: the tangent meets the V_DS axis at {-va:.3f} V, on the wrong side")
    return {"va_v": va, "lambda_per_v": 1.0 / va, "i0_a": a, "g_a_per_v": b, "points": int(index.size),
            "r2": r2}


def k_of(slope, w_um, l_um, vds_v, va_v):
    """K of eq. 1 in A/V^2: 2 L s^2 / W is K (1 + lambda |V_DS|) at the sweep's |V_DS|, so it is divided
    by that factor; the second figure is 2 L s^2 / W itself (K in saturation at that |V_DS|)."""
    k_sat = 2.0 * l_um * slope ** 2 / w_um
    return k_sat / (1.0 + vds_v / va_v), k_sat
