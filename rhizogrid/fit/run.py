"""A fit of one device over corners and lengths: per corner, the transfer sweep gives V_t and the
slope of sqrt(I_DS), then the output sweep at |V_t| + overdrive gives V_A, and K follows from both.

Corners run in a pool of as many workers as this process may use (its CPU affinity); each worker runs
its corner's two decks one after the other, one ngspice thread each, in the corner's own folder.
The columns come from ngspice signed as the device conducts (a PMOS's V_GS, V_DS and I_DS negative);
they are turned into magnitudes for the fit and V_t is signed again.
"""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rhizogrid import corners
from rhizogrid.fit import deck, ngspice, squarelaw

# overdrives of the output sweep, in V: the middle one gives V_A (an overdrive a designer would bias the
# pair and the mirror at), the other two are drawn beside it
OVERDRIVES_V = (0.1, 0.2, 0.3)
VA_OVERDRIVE_V = 0.2


class FitFailed(Exception):
    pass


def workers():
    return len(os.sched_getaffinity(0))


def _sign(device):
    return -1.0 if device.polarity == "p" else 1.0


def transfer_fits(device, corner, ls_um, cols):
    """{L: kvt fit} and {L: curves} from the transfer sweep's columns (V_GS, then I_DS for each L)."""
    s = _sign(device)
    vgs = s * np.asarray(cols[0], dtype=float)
    fits, curves = {}, {}
    for l, i in zip(ls_um, cols[1:], strict=True):
        ids = s * np.asarray(i, dtype=float)
        try:
            fits[l] = squarelaw.kvt(vgs, ids)
        except squarelaw.FitError as exc:
            raise FitFailed(f"{device.name} at {corner}, L {l:g} um: {exc}") from None
        curves[l] = {"vgs_v": vgs, "ids_a": ids}
    return fits, curves


def biases(ls_um, fits):
    """[(L, |V_GS|)] of the output sweep: every L at |V_t| plus each overdrive."""
    return [(l, fits[l]["vt_v"] + ov) for l in ls_um for ov in OVERDRIVES_V]


def records(device, corner, w_um, ls_um, fits, curves, cols):
    """One record for each L from the output sweep's columns (V_DS, then I_DS in the order of biases)."""
    s = _sign(device)
    vds = s * np.asarray(cols[0], dtype=float)
    if len(cols) != 1 + len(ls_um) * len(OVERDRIVES_V):
        raise FitFailed(f"{device.name} at {corner}: output sweep has {len(cols) - 1} currents, "
                        f"expected {len(ls_um) * len(OVERDRIVES_V)}")
    out = []
    for n, l in enumerate(ls_um):
        family = {ov: s * np.asarray(cols[1 + n * len(OVERDRIVES_V) + m], dtype=float)
                  for m, ov in enumerate(OVERDRIVES_V)}
        try:
            va = squarelaw.early(vds, family[VA_OVERDRIVE_V])
        except squarelaw.FitError as exc:
            raise FitFailed(f"{device.name} at {corner}, L {l:g} um: {exc}") from None
        f = fits[l]
        k, k_sat = squarelaw.k_of(f["slope"], w_um, l, deck.VDS_SAT_V, va["va_v"])
        out.append({
            "corner": corner, "temp_c": corners.TEMP_C[corner], "l_um": l, "w_um": w_um,
            "vt_v": s * f["vt_v"], "k_a_per_v2": k, "k_sat_a_per_v2": k_sat,
            "va_v": va["va_v"], "lambda_per_v": va["lambda_per_v"],
            "window_vgs_v": [s * v for v in f["window_v"]], "window_points": f["points"],
            "r2": f["r2"], "iterations": f["iterations"],
            "va_vgs_v": s * (f["vt_v"] + VA_OVERDRIVE_V), "va_points": va["points"], "va_r2": va["r2"]})
        curves[l].update({"vds_v": vds, "family": family, "vt_v": f["vt_v"], "slope": f["slope"],
                          "va_v": va["va_v"], "i0_a": va["i0_a"], "g_a_per_v": va["g_a_per_v"],
                          "va_overdrive_v": VA_OVERDRIVE_V})
    return out


def _corner(device, corner, w_um, ls_um, folder):
    text, vectors = deck.transfer(device, corner, w_um, ls_um)
    cols = ngspice.run(folder / "transfer", text, "transfer.txt", vectors,
                       deck.points(corners.VDD_V, deck.VGS_STEP_V))
    fits, curves = transfer_fits(device, corner, ls_um, cols)
    text, vectors = deck.output(device, corner, w_um, biases(ls_um, fits))
    cols = ngspice.run(folder / "output", text, "output.txt", vectors,
                       deck.points(corners.VDD_V, deck.VDS_STEP_V))
    return records(device, corner, w_um, ls_um, fits, curves, cols), curves


def fit(device, corner_names, ls_um, w_um, out):
    """Records for every corner and L (corner order as given, then L), and the curves for the plots."""
    out = Path(out)
    with ThreadPoolExecutor(max_workers=min(workers(), len(corner_names))) as pool:
        jobs = {c: pool.submit(_corner, device, c, w_um, ls_um, out / "runs" / device.name / c)
                for c in corner_names}
        done = {c: j.result() for c, j in jobs.items()}
    return ([r for c in corner_names for r in done[c][0]], {c: done[c][1] for c in corner_names})
