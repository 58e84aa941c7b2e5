"""What a fit leaves behind: DEVICE.json, the printed table and DEVICE.png; and the corner that is
worst for a figure.

Units are in the key names (vt_v, k_a_per_v2, va_v); the table prints K in uA/V^2.
"""
import json
from pathlib import Path

# the design's worst corner for each figure: least K (least g_m for a current), greatest |V_t| (least
# headroom), least V_A (least gain)
WORST = {"k_a_per_v2": ("least K", min), "vt_v": ("greatest |V_t|", max), "va_v": ("least V_A", min)}


def pick(values, worst):
    """The corner whose value is worst; values is {corner: value}, worst is min or max. A tie goes to
    the corner first in name order, so the pick does not depend on the order of the dict."""
    if not values:
        raise ValueError("no corner to pick from")
    key = (lambda c: (values[c], c)) if worst is min else (lambda c: (-values[c], c))
    return min(values, key=key)


def worst_corners(records):
    """{figure: {L: corner}} over the records' corners."""
    out = {}
    for fig, (_, how) in WORST.items():
        per_l = {}
        for r in records:
            v = abs(r[fig]) if fig == "vt_v" else r[fig]
            per_l.setdefault(r["l_um"], {})[r["corner"]] = v
        out[fig] = {f"{l:g}": pick(vals, how) for l, vals in sorted(per_l.items())}
    return out


UNITS = {"vt_v": "V, signed as the device's", "k_a_per_v2": "A/V^2, eq. 1 (at V_DS = 0)",
         "k_sat_a_per_v2": "A/V^2, 2 L s^2 / W at the transfer sweep's |V_DS|",
         "va_v": "V", "lambda_per_v": "1/V", "window_vgs_v": "V, the converged fit window of V_GS",
         "va_vgs_v": "V, V_GS of the output sweep that gives V_A", "l_um": "um", "w_um": "um",
         "temp_c": "C"}


def write_json(path, head, records, worst):
    doc = dict(head, units=UNITS, worst=worst, points=records)
    Path(path).write_text(json.dumps(doc, indent=1) + "\n")


def table(records):
    rows = [f"{'corner':<7}{'T C':>6}{'L um':>7}{'V_t V':>9}{'K uA/V2':>10}{'V_A V':>8}"
            f"{'lambda 1/V':>11}{'r2':>9}{'pts':>5}"]
    for r in records:
        rows.append(f"{r['corner']:<7}{r['temp_c']:>6g}{r['l_um']:>7g}{r['vt_v']:>9.3f}"
                    f"{r['k_a_per_v2'] * 1e6:>10.1f}{r['va_v']:>8.2f}{r['lambda_per_v']:>11.4f}"
                    f"{r['r2']:>9.5f}{r['window_points']:>5d}")
    return "\n".join(rows)


COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:purple", "fs": "tab:orange"}


def plot(path, device, curves):
    """One row for each L: sqrt(I_DS) against |V_GS| with the fitted lines, and I_DS against |V_DS| with
    the V_A tangents (dashed); one colour per corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np
    ls = sorted(next(iter(curves.values())))
    fig, axes = plt.subplots(len(ls), 2, figsize=(11, 3.4 * len(ls)), squeeze=False)
    for (a, b), l in zip(axes, ls):
        for corner, per_l in curves.items():
            c, col = per_l[l], COLOURS[corner]
            a.plot(c["vgs_v"], np.sqrt(c["ids_a"]) * 1e3, color=col, label=corner)
            x = np.array([c["vt_v"], c["vgs_v"][-1]])
            a.plot(x, c["slope"] * (x - c["vt_v"]) * 1e3, color=col, ls="--", lw=0.8)
            for ov, ids in c["family"].items():
                main = ov == c["va_overdrive_v"]
                b.plot(c["vds_v"], ids * 1e6, color=col, lw=1.6 if main else 0.7,
                       label=f"{corner}: V_A {c['va_v']:.1f} V" if main else None)
            x = np.array([0.0, c["vds_v"][-1]])
            b.plot(x, (c["i0_a"] + c["g_a_per_v"] * x) * 1e6, color=col, ls="--", lw=0.8)
        a.set(xlabel="|V_GS| (V)", ylabel="sqrt(|I_DS|) (sqrt(uA))",
              title=f"{device}, L {l:g} um: transfer at |V_DS| 0.9 V, fit dashed")
        b.set(xlabel="|V_DS| (V)", ylabel="|I_DS| (uA)",
              title="output at |V_t| + 0.1, 0.2 (bold), 0.3 V; tangent dashed")
        for ax in (a, b):
            ax.grid(True, lw=0.3)
            ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
