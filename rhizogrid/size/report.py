"""What `size tia` prints and writes: the printed tables, the report doc/sizing.md and tia.json.
Predicted poles are set against ngspice's as ratios, simulated over predicted, as the paper sets
its own (1.4 kHz predicted against 20 kHz measured, a ratio of 14).
"""
import json
from pathlib import Path

from rhizogrid import corners, kit
from rhizogrid.size import cells, procedure

GAP = (("p1_hz", "p1, Hz (eq. 3)"), ("p2_hz", "p2, Hz (eq. 4)"), ("z_hz", "z, Hz (gm6/Cc)"),
       ("a0_vv", "A0, V/V"), ("ugf_hz", "UGF, Hz"), ("pm_deg", "PM, deg"))


def _engineering(v):
    for scale, suffix in ((1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"),
                          (1e-9, "n"), (1e-12, "p"), (1e-15, "f")):
        if abs(v) >= scale:
            return f"{v / scale:.3g}{suffix}"
    return f"{v:.3g}"


def _and(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def size_rows(design):
    rows = [("device", "model", "W um", "L um", "fingers x W um")]
    for name, device in design["sizes"].items():
        rows.append((name, kit.PREFIX + device["device"], f"{device['w_um']:.3f}", f"{device['l_um']:g}",
                     f"{device['m']} x {device['w_finger_um']:.3f}"))
    return rows


def passive_lines(design):
    tt = design["corners"]["tt"]
    unit = design["mim_unit_um"]
    return [f"I_bias = {design['ibias_a'] * 1e6:g} uA (sunk from ibias; I5 = {design['i5_a'] * 1e6:g} uA, "
            f"I6 = {design['i6_a'] * 1e6:.1f} uA)",
            f"C_c = {design['cc_units']} x cap_mim_m3_1 {unit:g} x {unit:g} um = {tt['cc_f'] * 1e12:.3f} pF "
            "at tt",
            f"C_f = {design['cf_units']} x cap_mim_m3_1 {unit:g} x {unit:g} um = {tt['cf_f'] * 1e12:.3f} pF "
            "at tt",
            f"R_f = {design['rf_segments']} x res_xhigh_po w {design['rf_w_um']:g} l "
            f"{design['rf_l_um']:g} um "
            f"= {tt['rf_ohm'] / 1e3:.1f} kOhm at tt, 27 C",
            f"C1 = {design['c1_f'] * 1e15:.0f} fF (M6's gate), C2 = {design['c2_f'] * 1e12:g} pF, "
            f"C_in = {design['cin_f'] * 1e15:.0f} fF (the pair's, at in)"]


def passive_rows(design):
    tt = design["corners"]["tt"]
    unit = design["mim_unit_um"]
    mim = f"cap_mim_m3_1 {unit:g} x {unit:g} um"
    return [("element", "made of", "value at tt"),
            ("I_bias", "sunk from ibias", f"{design['ibias_a'] * 1e6:g} uA"),
            ("I5", "M5, the tail", f"{design['i5_a'] * 1e6:g} uA"),
            ("I6", "M6 and M7", f"{design['i6_a'] * 1e6:.1f} uA"),
            ("C_c", f"{design['cc_units']} x {mim}", f"{tt['cc_f'] * 1e12:.3f} pF"),
            ("C_f", f"{design['cf_units']} x {mim}", f"{tt['cf_f'] * 1e12:.3f} pF"),
            ("R_f", f"{design['rf_segments']} x res_xhigh_po w {design['rf_w_um']:g} l "
             f"{design['rf_l_um']:g} um", f"{tt['rf_ohm'] / 1e3:.1f} kOhm at 27 C"),
            ("C1", "M6's gate", f"{design['c1_f'] * 1e15:.0f} fF"),
            ("C2", "the load", f"{design['c2_f'] * 1e12:g} pF"),
            ("C_in", "the pair, at in", f"{design['cin_f'] * 1e15:.0f} fF")]


def procedure_steps(design):
    """One sentence or two a step, numbered as procedure's _step functions."""
    sizes, worst, given = design["sizes"], design["worst"], design["input"]
    predicted = design["corners"]
    pair, mirror, source = sizes["M1"], sizes["M3"], sizes["M5"]
    unit = design["mim_unit_um"]
    noise = predicted[worst["noise"]]["in_a"]
    headroom = design["headroom"]
    held = [c for c, h in headroom.items() if h["headroom_v"] >= 0]
    short = [c for c, h in headroom.items() if h["headroom_v"] < 0]
    loop = worst["loop_pm"]
    first = (f"The pair M1/M2 is at L = {pair['l_um']:g} um with W L = {pair['w_um'] * pair['l_um']:.0f} um2 "
             f"a side, {pair['w_um'] / design['offset_area_um2'] * pair['l_um']:.2g} times the "
             f"{design['offset_area_um2']:.0f} um2 that {procedure.OFFSET_3SIGMA_V * 1e3:g} mV of offset at "
             "3 sigma needs, and M5 has "
             f"{source['m']} fingers, so that the pair's V_SG leaves the tail its V_dsat at "
             f"{corners.VDD_MIN_V:g} V and -40 C with slow PMOS.")
    if held:
        first += " It holds at " + _and(f"{c} ({headroom[c]['headroom_v'] * 1e3:.0f} mV to spare)"
                                        for c in held) + "."
    if short:
        first += (" It falls short at " + _and(f"{c} by {-headroom[c]['headroom_v'] * 1e3:.0f} mV"
                                               for c in short)
                  + f", where no L down to {procedure.PAIR_L_MIN_UM:g} um, with the pair up to "
                  f"{procedure.PAIR_WIDEN[-1]:g} times and M5 up to {procedure.SOURCE_WIDEN_MAX} times "
                  "wider, leaves room for both, so M5 can leave saturation there.")
    return [
        first,
        f"I_bias = I5 = {design['ibias_a'] * 1e6:g} uA at every corner puts the pair in weak inversion "
        "(inversion coefficient "
        + _and(f"{design['pair_inversion'][c]:.2f} at {c}" for c in procedure.CORNERS)
        + "), so gm1 comes from the EKV interpolation with n = "
        f"{procedure.PAIR_SLOPE:g}: " + _and(f"{predicted[c]['gm1_s'] * 1e6:.0f} uS at {c}"
                                            for c in procedure.CORNERS) + ".",
        f"C_c is {design['cc_units']} units of {unit:g} x {unit:g} um, for a GBW of "
        f"{procedure.GBW_MARGIN:g} x {given['gbw_hz'] / 1e6:g} MHz at {worst['gbw']}, the slowest corner.",
        f"The mirror M3/M4 is set at {procedure.MIRROR_VOV_V:g} V of overdrive with L = "
        f"{mirror['l_um']:g} um, and the sources M5/M8 at {procedure.SOURCE_VOV_V:g} V with L = "
        f"{source['l_um']:g} um (overdrives at tt), M5 then widened from {design['m5_base_fingers']} to "
        f"{source['m']} fingers as step 1 asks. M8 equals M5, so I5 = I_bias.",
        f"M6 carries I6 = {design['i6_a'] * 1e6:.1f} uA, for p2 >= {procedure.P2_OVER_GB:g} GB and "
        f"z >= {procedure.Z_OVER_GB:g} GB at every corner. M7 is drawn in the bias column beside M5 and M8, "
        f"at their finger width, so I6 / I5 is a count of fingers: {sizes['M7']['m']} against "
        f"{source['m']}, {design['bias_ratio_error'] * 100:+.2f} % from the current that p2 and z need.",
        f"C_f is {design['cf_units']} units, for a loop margin of {procedure.LOOP_PM_DEG:g} deg or more "
        f"with C_s = {given['cs_f'] * 1e12:g} pF at the three corners and at {procedure.HOT_CORNER}. The "
        f"margin is least at {loop} ({predicted[loop]['loop_pm_deg']:.1f} deg), where R_f(T) is least, "
        "which moves the feedback zero 1/(2 pi R_f C_f) up, and C_c is least, which speeds the op-amp.",
        f"The thermal noise at {procedure.F_SIGNAL_HZ / 1e3:g} kHz is {noise * 1e12:.3f} pA/rtHz at "
        f"{worst['noise']}, the noisiest corner, against a limit of {procedure.NOISE_MAX_A * 1e12:g} "
        "pA/rtHz."]


def headroom_rows(design):
    rows = [("corner", "V_SG1 V", "V_dsat5 V", "headroom mV")]
    for corner, h in design["headroom"].items():
        rows.append((corner, f"{h['vsg1_v']:.3f}", f"{h['vdsat5_v']:.3f}", f"{h['headroom_v'] * 1e3:.0f}"))
    return rows


def corner_rows(design):
    rows = [("corner", "ICMR V", "R_f kOhm", "in pA/rtHz", "e_n nV/rtHz", "loop PM deg", "Z_t kOhm")]
    for corner, p in design["corners"].items():
        rows.append((corner, f"{p['icmr_bottom_v']:.3f} to {p['icmr_top_v']:.3f}",
                     f"{p['rf_ohm'] / 1e3:.1f}", f"{p['in_a'] * 1e12:.3f}", f"{p['en_v'] * 1e9:.1f}",
                     f"{p['loop_pm_deg']:.1f}", f"{p['zt_ohm'] / 1e3:.1f}"))
    return rows


def gap_rows(design, sims):
    rows = [("corner", "figure", "predicted", "ngspice", "ratio")]
    for corner, p in design["corners"].items():
        measured = sims[corner]["measured"]
        for key, label in GAP:
            rows.append((corner, label, _engineering(p[key]), _engineering(measured[key]),
                         f"{measured[key] / p[key]:.2f}"))
    return rows


def region_rows(sims):
    names = list(next(iter(sims.values()))["regions"])
    rows = [("corner",) + tuple(f"{name} V" for name in names)]
    for corner, sim in sims.items():
        rows.append((corner,) + tuple(f"{sim['regions'][name]:+.3f}" for name in names))
    return rows


def text(rows):
    widths = [max(len(r[i]) for r in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(w) for cell, w in zip(r, widths)).rstrip() for r in rows)


def markdown(rows):
    out = ["| " + " | ".join(rows[0]) + " |", "|" + "---|" * len(rows[0])]
    out += ["| " + " | ".join(r) + " |" for r in rows[1:]]
    return "\n".join(out)


def printed(design, sims):
    return "\n\n".join([text(size_rows(design)), "\n".join(passive_lines(design)),
                        text(corner_rows(design)),
                        "predicted against ngspice (ratio = ngspice / predicted):\n"
                        + text(gap_rows(design, sims)),
                        "saturation margin |V_DS| - V_DSAT per device:\n" + text(region_rows(sims))])


def doc(design, sims, head):
    worst = design["worst"]
    return "\n".join([
        "# Sizing of the TIA", "",
        "Generated by `rhizogrid size tia` (the module rhizogrid.size.report). Rather than edit it, run "
        "the command again.", "",
        "We size the two-stage Miller op-amp of Fig. 4 of *Cryogenic transimpedance amplifier for "
        "micromechanical capacitive sensors* and the feedback network of the TIA, by Allen and Holberg's "
        "two-stage procedure (*CMOS Analog Circuit Design*) on the square law fitted at tt, ss and ff and "
        "at three crossings. "
        "The op-amp has an lvt PMOS input pair (M1/M2) with its bulk on its source, an lvt NMOS mirror "
        "(M3/M4) and second stage (M6), and PMOS current sources (M5 the tail, M7 the load, M8 the bias "
        "diode). C_c and C_f are arrays of equal MiM units, and R_f is a string of equal res_xhigh_po "
        "segments. Each transistor takes a finger count that its layout row can draw (the pair a "
        f"multiple of {procedure.PAIR_STEP}, the mirror of {procedure.MIRROR_STEP}, M5 and M8 of "
        f"{procedure.SOURCE_STEP}, M6 and M7 of {procedure.ROW_STEP}), and each finger is written with the junction areas and perimeters of that row.", "",
        "## Sizes", "", markdown(size_rows(design)), "", markdown(passive_rows(design)), "",
        "## Procedure", ""]
        + [f"{n}. {step}" for n, step in enumerate(procedure_steps(design), 1)] + ["",
        "## Predicted figures per corner", "",
        "The tt corner is at 27 C, ss at 125 C with res and cap high, and ff at -40 C with res and cap low. "
        "ff_hot is ff at 125 C with res and cap low, where the loop margin is least. "
        "R_f follows tc1 and tc2 of its model card. The noise is thermal only (the pair, the mirror "
        "and R_f), at 50 kHz with C_s.", "", markdown(corner_rows(design)), "",
        f"The worst corners are {worst['gbw']} for GBW, {worst['icmr_top']} for the top of the input "
        f"range, {worst['pm']} for the margin of the op-amp alone, {worst['loop_pm']} for the loop "
        f"margin and {worst['noise']} for the noise.", "",
        "## Tail headroom", "",
        f"At {corners.VDD_MIN_V:g} V and -40 C the tail M5 keeps V_DD - V_b - V_SG1 over its "
        "V_dsat. ss_cold is ss and sf_cold is sf, both at -40 C. V_SG1 comes from the fitted V_t and K by "
        "the EKV interpolation and V_dsat5 from eq. 1, so the figures are the square law's, not ngspice's.",
        "", markdown(headroom_rows(design)), "",
        "## Poles against ngspice", "",
        "The predicted poles are eq. 3 and eq. 4 divided by 2 pi, with z = gm6/C_c, and A0 and the "
        "margin come from the two-pole, one-zero model. ngspice runs the ol bench on cells/ota.spice. "
        "Its p1, p2 and z are a least-squares fit of the same model to the AC response up to where |A| "
        "falls under 0.3, and its UGF and margin are read from the response itself. The ratio is "
        "ngspice over predicted.", "",
        markdown(gap_rows(design, sims)), "",
        "## Saturation", "",
        "The table gives the margin of V_DS over V_DSAT (magnitudes, V) of the first finger of each "
        "device at the operating point of the ol bench, from the BSIM4 values of ngspice. Every device "
        "must be in saturation.", "", markdown(region_rows(sims)), "",
        "## Not run here", "",
        "The loop margin, Z_t and noise above are the model's, because ngspice ran the op-amp alone on "
        "the ol bench. The benches of the TIA (loop, zt, noise, offset) and mismatch are not run by "
        "`size`. The pole fit is held against ngspice's .pz at tt only, by the unit tests.", "",
        "## Run", "",
        f"This report was written at {head['run_utc']} UTC from source commit {head['commit']}, with "
        f"{head['ngspice']} and kit {kit.KIT}, by `{head['command']}`. The fits read were "
        f"{_and(head['fits'])}.", ""])


def write_json(path, head, design, sims):
    record = dict(head, design=design, ngspice={corner: {"measured": sim["measured"],
                                                         "regions": sim["regions"], "op": sim["op"]}
                                                for corner, sim in sims.items()},
                  ports=cells.PORTS)
    Path(path).write_text(json.dumps(record, indent=1) + "\n")
