"""A fit's JSON file, printed table and plot, and the worst corner of each figure."""
import json
from pathlib import Path

import numpy as np

from rhizogrid.fit import deck, run

# least K gives the least g_m at a current, greatest |V_t| the least headroom, least V_A the least gain
WORST = {"k_a_per_v2": ("least K", min), "vt_v": ("greatest |V_t|", max), "va_v": ("least V_A", min)}


def pick(values, worst):
    """The corner of the worst value; a tie goes to the first name, whatever the dict's order."""
    if not values:
        raise ValueError("no corner to pick from")
    sign = 1 if worst is min else -1
    return min(values, key=lambda corner: (sign * values[corner], corner))


def worst_corners(records):
    """{figure: {L: corner}} over the records' corners."""
    out = {}
    for figure, (_, worst) in WORST.items():
        by_length = {}
        for record in records:
            value = abs(record[figure]) if figure == "vt_v" else record[figure]
            by_length.setdefault(record["l_um"], {})[record["corner"]] = value
        out[figure] = {f"{length:g}": pick(values, worst) for length, values in sorted(by_length.items())}
    return out


UNITS = {"vt_v": "V, signed as the device's", "k_a_per_v2": "A/V^2, eq. 1 (at V_DS = 0)",
         "k_sat_a_per_v2": "A/V^2, 2 L s^2 / W at the transfer sweep's |V_DS|",
         "va_v": "V", "lambda_per_v": "1/V", "window_vgs_v": "V, the converged fit window of V_GS",
         "va_vgs_v": "V, V_GS of the output sweep that gives V_A", "l_um": "um", "w_um": "um",
         "temp_c": "C"}


def write_json(path, header, records, worst):
    doc = dict(header, units=UNITS, worst=worst, points=records)
    Path(path).write_text(json.dumps(doc, indent=1) + "\n")


def table(records):
    rows = [f"{'corner':<7}{'T C':>6}{'L um':>7}{'V_t V':>9}{'K uA/V2':>10}{'V_A V':>8}"
            f"{'lambda 1/V':>11}{'r2':>9}{'pts':>5}"]
    for record in records:
        rows.append(f"{record['corner']:<7}{record['temp_c']:>6g}{record['l_um']:>7g}"
                    f"{record['vt_v']:>9.3f}{record['k_a_per_v2'] * 1e6:>10.1f}{record['va_v']:>8.2f}"
                    f"{record['lambda_per_v']:>11.4f}{record['r2']:>9.5f}{record['window_points']:>5d}")
    return "\n".join(rows)


COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange",
           "ss_cold": "tab:cyan", "sf_cold": "tab:pink", "ff_hot": "tab:brown"}


def _plot_corner(transfer_axis, output_axis, corner, curve):
    colour = COLOURS[corner]

    # transfer and fitted line
    transfer_axis.plot(curve["vgs_v"], np.sqrt(curve["ids_a"]) * 1e3, color=colour, label=corner)
    x = np.array([curve["vt_v"], curve["vgs_v"][-1]])
    transfer_axis.plot(x, curve["slope"] * (x - curve["vt_v"]) * 1e3, color=colour, ls="--", lw=0.8)

    # output family and V_A tangent
    for overdrive, ids in curve["family"].items():
        main = overdrive == curve["va_overdrive_v"]
        output_axis.plot(curve["vds_v"], ids * 1e6, color=colour, lw=1.6 if main else 0.7,
                         label=f"{corner}: V_A {curve['va_v']:.1f} V" if main else None)
    x = np.array([0.0, curve["vds_v"][-1]])
    output_axis.plot(x, (curve["i0_a"] + curve["g_a_per_v"] * x) * 1e6, color=colour, ls="--", lw=0.8)


def transfer_title(device, length):
    return f"{device}, L {length:g} um: transfer at |V_DS| {deck.VDS_SAT_V:g} V, fit dashed"


def output_title():
    overdrives = [f"{v:g} (bold)" if v == run.VA_OVERDRIVE_V else f"{v:g}" for v in run.OVERDRIVES_V]
    return f"output at |V_t| + {', '.join(overdrives)} V; tangent dashed"


def plot(path, device, curves):
    """One row for each L: sqrt(I_DS) against |V_GS|, I_DS against |V_DS|, a colour per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    lengths = sorted(next(iter(curves.values())))
    figure, axes = plt.subplots(len(lengths), 2, figsize=(11, 3.4 * len(lengths)), squeeze=False)
    for (transfer_axis, output_axis), length in zip(axes, lengths):
        for corner, by_length in curves.items():
            _plot_corner(transfer_axis, output_axis, corner, by_length[length])
        transfer_axis.set(xlabel="|V_GS| (V)", ylabel="sqrt(|I_DS|) (sqrt(uA))",
                          title=transfer_title(device, length))
        output_axis.set(xlabel="|V_DS| (V)", ylabel="|I_DS| (uA)",
                        title=output_title())
        for axis in (transfer_axis, output_axis):
            axis.grid(True, lw=0.3)
            axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
