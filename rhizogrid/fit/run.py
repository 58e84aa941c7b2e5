"""A fit of one device over corners and lengths. At each corner the transfer sweep gives V_t and the
slope of sqrt(I_DS), the output sweep at |V_t| plus an overdrive gives V_A, and K follows from both.
Corners run side by side in a pool as wide as this process's CPU affinity, one ngspice thread each.
ngspice's columns are signed as the device conducts, so they are fitted as magnitudes and V_t is
signed again."""
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rhizogrid import corners
from rhizogrid.fit import deck, ngspice, squarelaw

# output sweep overdrives, V: V_A is read at the middle one, where a designer would bias the pair and
# the mirror
OVERDRIVES_V = (0.1, 0.2, 0.3)
VA_OVERDRIVE_V = 0.2


class FitFailed(Exception):
    pass


def workers():
    return len(os.sched_getaffinity(0))


def _sign(device):
    return -1.0 if device.polarity == "p" else 1.0


def transfer_fits(device, corner, lengths_um, columns):
    """{L: fit} and {L: curves} from the transfer sweep's columns, V_GS then I_DS for each L."""
    sign = _sign(device)
    vgs = sign * np.asarray(columns[0], dtype=float)
    fits, curves = {}, {}
    for length, current in zip(lengths_um, columns[1:], strict=True):
        ids = sign * np.asarray(current, dtype=float)
        try:
            fits[length] = squarelaw.vt_and_slope(vgs, ids)
        except squarelaw.FitError as exc:
            raise FitFailed(f"{device.name} at {corner}, L {length:g} um: {exc}") from None
        curves[length] = {"vgs_v": vgs, "ids_a": ids}
    return fits, curves


def biases(lengths_um, fits):
    """[(L, |V_GS|)] of the output sweep, each L at |V_t| plus each overdrive."""
    return [(length, fits[length]["vt_v"] + overdrive)
            for length in lengths_um for overdrive in OVERDRIVES_V]


def _record(device, corner, w_um, length, fit, early):
    sign = _sign(device)
    k, k_sat = squarelaw.k_from_slope(fit["slope"], w_um, length, deck.VDS_SAT_V, early["va_v"])
    return {
        "corner": corner, "temp_c": corners.TEMP_C[corner], "l_um": length, "w_um": w_um,
        "vt_v": sign * fit["vt_v"], "k_a_per_v2": k, "k_sat_a_per_v2": k_sat,
        "va_v": early["va_v"], "lambda_per_v": early["lambda_per_v"],
        "window_vgs_v": [sign * v for v in fit["window_v"]], "window_points": fit["points"],
        "r2": fit["r2"], "iterations": fit["iterations"],
        "va_vgs_v": sign * (fit["vt_v"] + VA_OVERDRIVE_V), "va_points": early["points"],
        "va_r2": early["r2"]}


def records(device, corner, w_um, lengths_um, fits, curves, columns):
    """One record for each L from the output sweep's columns, V_DS then I_DS in the order of biases."""
    sign = _sign(device)
    vds = sign * np.asarray(columns[0], dtype=float)
    per_length = len(OVERDRIVES_V)
    if len(columns) != 1 + len(lengths_um) * per_length:
        raise FitFailed(f"{device.name} at {corner}: output sweep has {len(columns) - 1} currents, "
                        f"expected {len(lengths_um) * per_length}")
    out = []
    for n, length in enumerate(lengths_um):
        family = {overdrive: sign * np.asarray(columns[1 + n * per_length + m], dtype=float)
                  for m, overdrive in enumerate(OVERDRIVES_V)}
        try:
            early = squarelaw.early(vds, family[VA_OVERDRIVE_V])
        except squarelaw.FitError as exc:
            raise FitFailed(f"{device.name} at {corner}, L {length:g} um: {exc}") from None
        fit = fits[length]
        out.append(_record(device, corner, w_um, length, fit, early))
        curves[length].update({"vds_v": vds, "family": family, "vt_v": fit["vt_v"],
                               "slope": fit["slope"], "va_v": early["va_v"], "i0_a": early["i0_a"],
                               "g_a_per_v": early["g_a_per_v"], "va_overdrive_v": VA_OVERDRIVE_V})
    return out


def _corner(device, corner, w_um, lengths_um, folder):
    text, vectors = deck.transfer(device, corner, w_um, lengths_um)
    columns = ngspice.run(folder / "transfer", text, "transfer.txt", vectors,
                          deck.points(corners.VDD_V, deck.VGS_STEP_V))
    fits, curves = transfer_fits(device, corner, lengths_um, columns)

    text, vectors = deck.output(device, corner, w_um, biases(lengths_um, fits))
    columns = ngspice.run(folder / "output", text, "output.txt", vectors,
                          deck.points(corners.VDD_V, deck.VDS_STEP_V))
    return records(device, corner, w_um, lengths_um, fits, curves, columns), curves


def fit(device, corner_names, lengths_um, w_um, out):
    """Records for every corner and L, corners in the order given, and the curves for the plots."""
    out = Path(out)
    with ThreadPoolExecutor(max_workers=min(workers(), len(corner_names))) as pool:
        jobs = {corner: pool.submit(_corner, device, corner, w_um, lengths_um,
                                    out / "runs" / device.name / corner)
                for corner in corner_names}
        done = {corner: job.result() for corner, job in jobs.items()}
    return ([record for corner in corner_names for record in done[corner][0]],
            {corner: done[corner][1] for corner in corner_names})
