"""Allen and Holberg's two-stage procedure (*CMOS Analog Circuit Design*), in the order the
architecture fixes, on the square law fitted at tt, ss and ff. The op-amp is that of Fig. 4 of
*Cryogenic transimpedance amplifier for micromechanical capacitive sensors*: M1/M2 pfet_01v8_lvt pair
with its bulk on its source, M3/M4 nfet_01v8_lvt mirror, M5 pfet_01v8 tail, M6 nfet_01v8_lvt second
stage, M7 pfet_01v8 load, M8 pfet_01v8 diode of the bias mirror; C_c a MiM array.

Each step's choice is a constant below with its reason. A step that cannot be met raises
DesignError with the figure that failed; V_b outside the input range raises RangeError.
"""
import math

import numpy as np

from rhizogrid import corners, kit, passives
from rhizogrid.fit import squarelaw
from rhizogrid.fit.report import pick
from rhizogrid.layout.tech.sky130a import rules
from rhizogrid.size import equations as eq

# the NMOS are lvt: at 50 kHz the mirror's 1/f noise is most of the op-amp's e_n, and the kit's
# nfet_01v8_lvt has about half the e_n of nfet_01v8 at the same sizes (ngspice .noise of the op-amp as a
# follower at tt: 47 against 85 nV/rtHz), for a second stage of lower V_A (9 V at 1 um, fit at tt)
PAIR, NMOS, PMOS = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
CORNERS = ("tt", "ss", "ff")

# 3 sigma of the pair's and the mirror's V_t mismatch, referred to the input, by this square law: 4 mV
# of the offset row's 6 mV. ngspice's 40 samples read about a quarter more (the pair's gm1 in moderate
# inversion is under the square law's, so the mirror's share is larger), and the systematic offset
# takes the rest
OFFSET_3SIGMA_V = 4e-3
# the pair's overdrive at tt: low for gm/I, the tail's headroom and the mirror's share of the offset
# and of the 1/f noise (both fall as the pair's W/L rises at a given current), yet at ff (largest K,
# least overdrive) still on the fit window's lower edge, where the square law holds
PAIR_VOV_V = 0.12
# the mirror's overdrive at tt: at a fixed L and current its referred mismatch does not depend on it,
# while its pole, K V_ov / (4/3 C_ox L^2), rises with it, away from p2
MIRROR_VOV_V = 0.35
# the PMOS current sources' overdrive at tt: the tail's V_SD,sat comes off the input range's top
SOURCE_VOV_V = 0.15
# the PMOS current sources at 2 um, where the fit's V_A is several times M6's, so the second stage's
# output resistance is M6's; M6 at 1 um, a quarter of the gate area of 2 um (C1 in eq. 4) for 20 %
# less V_A (the fit at tt)
L_SOURCE_UM = 2.0
L6_UM = 1.0
# GBW at the slowest corner is the specification's times this (the square law reads g_m high in
# moderate inversion; the pole gap is printed)
GBW_MARGIN = 1.5
# p2 >= 3 GB and z >= 12 GB at every corner: 90 - atan(1/3) - atan(1/12) = 67 deg of the op-amp's own
# margin by the two-pole, one-zero model. ngspice's p2 and z fall well short of eq. 4 and gm6/C_c (the
# sizing report's gap table); z at 12 GB rather than A and Holberg's 10 keeps ngspice's own margin
# over 65 deg at ff
P2_OVER_GB = 3.0
Z_OVER_GB = 12.0
# A and Holberg's floor, C_c >= 0.22 C_L (p2 >= 2.2 GB with z = 10 GB)
CC_OVER_CL_MIN = 0.22
# the TIA loop's margin by the model, at every corner: the row's 60 deg and 5 for the layout
LOOP_PM_DEG = 65.0
# the feedback network as the layout draws it: R_f in 8 equal res_xhigh_po segments 0.69 um wide
# (one of the kit's fixed widths), C_f and C_c in square cap_mim_m3_1 units of MIM_UNIT_UM
RF_WIDTH_UM = 0.69
RF_SEGMENTS = 8
MIM_UNIT_UM = 10.0
MAX_CF_UNITS = 40
# the bias current the bench sinks from `ibias`, a round value: the tail current, rounded up
IBIAS_STEP_A = 0.5e-6
# fingers: none wider than this, so that the layout's rows stay short
FINGER_MAX_UM = 10.0
MAX_PASSES = 50
F_SIGNAL_HZ = 50e3          # the sensor's resonance (specification: noise and zt at 50 kHz)
NOISE_MAX_A = 0.3e-12       # the specification's noise row, A/rtHz
EPS_OX = 3.9 * 8.854e-18    # F/um, SiO2


class DesignError(Exception):
    pass


class RangeError(DesignError):
    pass


def snap_up(v_um):
    """The next size up on the manufacturing grid (rules.GRID nm)."""
    g = rules.GRID / 1000
    return math.ceil(round(v_um / g, 6)) * g


def fingers(w_um, even=False):
    """(m, w per finger): the fewest fingers no wider than FINGER_MAX_UM, snapped up to the grid."""
    m = max(1, math.ceil(round(w_um / FINGER_MAX_UM, 9)))
    if even and m % 2:
        m += 1
    return m, snap_up(w_um / m)


def _device(name, l_um, w_um, even=False):
    m, wf = fingers(w_um, even)
    return {"device": name, "l_um": l_um, "m": m, "w_finger_um": wf, "w_um": m * wf}


def c_ox():
    """Gate capacitance per area of the 1.8 V devices, F/um2 (the kit's sw_tox_lv_nom)."""
    return EPS_OX / (kit.global_param("sw_tox_lv_nom") * 1e6)


def design(fits, rf, cs, vb, cl, gbw, vdd=corners.VDD_V):
    """fits: {device: {corner: {L: Square}}}. Returns the sizes and every predicted figure."""
    lmax = max(fits[PAIR]["tt"])
    for dev, l in ((NMOS, L6_UM), (PMOS, L_SOURCE_UM), (NMOS, lmax)):
        if l not in fits[dev]["tt"]:
            raise DesignError(f"the fit of {dev} has no L of {l:g} um")
    sq = {(dev, c, l): fits[dev][c][l] for dev in fits for c in CORNERS for l in fits[dev][c]}
    f1 = {c: sq[PAIR, c, lmax] for c in CORNERS}
    f3 = {c: sq[NMOS, c, lmax] for c in CORNERS}
    f5 = {c: sq[PMOS, c, L_SOURCE_UM] for c in CORNERS}
    f6 = {c: sq[NMOS, c, L6_UM] for c in CORNERS}
    steps = []

    # 1. the pair's width from the offset budget: pair and mirror referred to the input,
    # sigma^2 = (2/W1) (A1^2/L1 + A3^2 K3 L1 / (K1 L3^2)) at equal currents and lengths L1 = L3
    a1, a3 = kit.avt_v_um(PAIR), kit.avt_v_um(NMOS)
    k1, k3 = f1["tt"].k, f3["tt"].k
    sigma = OFFSET_3SIGMA_V / 3
    w1 = 2 * (a1 ** 2 / lmax + a3 ** 2 * k3 * lmax / (k1 * lmax ** 2)) / sigma ** 2
    m1 = _device(PAIR, lmax, w1, even=True)
    wl1 = m1["w_um"] / lmax
    steps.append(f"pair: W L = {m1['w_um'] * lmax:.0f} um2 a side for 3 sigma = "
                 f"{OFFSET_3SIGMA_V * 1e3:g} mV (pair and mirror), L = {lmax:g} um")

    # 2. I_bias and gm1: the pair at PAIR_VOV_V at tt; I_bias = I5 rounded up
    i5 = 2 * (k1 / 2 * wl1 * PAIR_VOV_V ** 2)            # 2 I_D1, eq. 1
    ibias = math.ceil(round(i5 / IBIAS_STEP_A, 9)) * IBIAS_STEP_A
    i5, id1 = ibias, ibias / 2
    vov1 = {c: eq.overdrive(id1, f1[c].k, wl1) for c in CORNERS}
    for c, v in vov1.items():
        if not squarelaw.WINDOW_V[0] <= v <= squarelaw.WINDOW_V[1]:
            raise DesignError(f"the pair's overdrive {v:.3f} V at {c} is outside the fit window "
                              f"{squarelaw.WINDOW_V[0]:g} to {squarelaw.WINDOW_V[1]:g} V")
    gm1 = {c: 2 * id1 / vov1[c] for c in CORNERS}
    steps.append(f"I_bias = {ibias * 1e6:g} uA = I5: the pair at {PAIR_VOV_V:g} V of overdrive at tt ("
                 + ", ".join(f"{vov1[c]:.3f} V at {c}" for c in CORNERS) + ", inside the fit window)")

    # 3. C_c from GBW with margin at the slowest corner (least gm1 over the unit's capacitance there)
    unit = {c: passives.mim_f(MIM_UNIT_UM, MIM_UNIT_UM, c) for c in CORNERS}
    slow = pick({c: gm1[c] / unit[c] for c in CORNERS}, min)
    n_cc = math.floor(gm1[slow] / (2 * math.pi * gbw * GBW_MARGIN * unit[slow]))
    n_cc = max(n_cc, math.ceil(CC_OVER_CL_MIN * cl / unit["tt"]))
    if n_cc < 1:
        raise DesignError("C_c rounds to no MiM unit")
    cc = {c: n_cc * unit[c] for c in CORNERS}
    gb = {c: gm1[c] / cc[c] for c in CORNERS}           # rad/s
    if eq.hz(gb[slow]) < gbw:
        raise DesignError(f"GBW {eq.hz(gb[slow]) / 1e6:.2f} MHz at {slow} is under {gbw / 1e6:g} MHz")
    steps.append(f"C_c = {n_cc} units of {MIM_UNIT_UM:g} x {MIM_UNIT_UM:g} um for GBW "
                 f"{GBW_MARGIN:g} x {gbw / 1e6:g} MHz at {slow}")

    # the mirror and the PMOS sources at their overdrives at tt
    m3 = _device(NMOS, lmax, eq.w_over_l(id1, k3, MIRROR_VOV_V) * lmax, even=False)
    wl3 = m3["w_um"] / lmax
    wl5 = eq.w_over_l(i5, f5["tt"].k, SOURCE_VOV_V)
    m5 = _device(PMOS, L_SOURCE_UM, wl5 * L_SOURCE_UM)
    wl5 = m5["w_um"] / L_SOURCE_UM
    m8 = dict(m5)
    steps.append(f"M3/M4 at {MIRROR_VOV_V:g} V and L {lmax:g} um, M5/M8 at {SOURCE_VOV_V:g} V and "
                 f"L {L_SOURCE_UM:g} um (overdrives at tt); M8 = M5, so I5 = I_bias")

    # 4. M6 from p2 and z, its current density from the balance condition V_GS6 = V_GS4 (no
    # systematic offset), at tt; C1 is M6's gate (2/3 C_ox W L), C2 the load
    vov3 = {c: eq.overdrive(id1, f3[c].k, wl3) for c in CORNERS}
    vov6_tt = f3["tt"].vt + vov3["tt"] - f6["tt"].vt
    if vov6_tt <= 0:
        raise DesignError("the balance condition leaves M6 no overdrive")
    cox = c_ox()
    i6 = Z_OVER_GB * max(gm1.values()) * vov6_tt / 2
    for n in range(1, MAX_PASSES + 1):
        w6 = eq.w_over_l(i6, f6["tt"].k, vov6_tt) * L6_UM
        c1 = 2 / 3 * cox * w6 * L6_UM
        need = {c: max(Z_OVER_GB * gm1[c],
                       P2_OVER_GB * gm1[c] * (c1 * cl + cc[c] * (c1 + cl)) / cc[c] ** 2)
                for c in CORNERS}
        new = max(need[c] * vov6_tt / (2 * math.sqrt(f6[c].k / f6["tt"].k)) for c in CORNERS)
        if abs(new - i6) <= 1e-9 * new:
            break
        i6 = new
    else:
        raise DesignError(f"M6's current did not settle in {MAX_PASSES} passes")
    i6 = math.ceil(round(i6 / 1e-6, 9)) * 1e-6
    m6 = _device(NMOS, L6_UM, eq.w_over_l(i6, f6["tt"].k, vov6_tt) * L6_UM)
    wl6 = m6["w_um"] / L6_UM
    # M7 carries I6 from the same gate as M5: (W/L)7 = (W/L)5 I6 / I5
    m7 = _device(PMOS, L_SOURCE_UM, wl5 * i6 / i5 * L_SOURCE_UM)
    steps.append(f"M6: I6 = {i6 * 1e6:.0f} uA for p2 >= {P2_OVER_GB:g} GB and z >= {Z_OVER_GB:g} GB; "
                 "M7 from (W/L)5 I6 / I5")

    # predictions per corner
    c1 = 2 / 3 * cox * m6["w_um"] * L6_UM
    cin = 2 / 3 * cox * m1["w_um"] * lmax / 2      # the pair's two C_gs in series, seen from `in`
    pred = {}
    f = eq.grid_hz()
    s = 2j * np.pi * f
    for c in CORNERS:
        gm6 = eq.gm(i6, f6[c].k, wl6)
        gm3 = eq.gm(id1, f3[c].k, wl3)
        lam2, lam4, lam6, lam7 = f1[c].lam, f3[c].lam, f6[c].lam, f5[c].lam
        p1 = eq.p1_rad(i5, lam2, lam4, i6, lam6, lam7, gm6, cc[c])
        p2 = eq.p2_rad(gm6, cc[c], c1, cl)
        z = eq.z_rad(gm6, cc[c])
        a0 = eq.gain_vv(gm1[c], id1 * lam2, id1 * lam4, gm6, i6 * lam6, i6 * lam7)
        pm, ugf = eq.margin_deg(f, eq.opamp(s, a0, p1, p2, z))
        vov5 = eq.overdrive(i5, f5[c].k, wl5)
        vsg1 = abs(f1[c].vt) + vov1[c]
        pred[c] = {"temp_c": corners.TEMP_C[c], "gm1_s": gm1[c], "gm3_s": gm3, "gm6_s": gm6,
                   "vov1_v": vov1[c], "vov3_v": vov3[c], "vov5_v": vov5,
                   "a0_vv": a0, "p1_hz": eq.hz(p1), "p2_hz": eq.hz(p2), "z_hz": eq.hz(z),
                   "gbw_hz": eq.hz(gb[c]), "ugf_hz": ugf, "pm_deg": pm, "cc_f": cc[c],
                   "icmr_top_v": vdd - vov5 - vsg1,
                   "icmr_bottom_v": f3[c].vt + vov3[c] - abs(f1[c].vt)}
    low = max(p["icmr_bottom_v"] for p in pred.values())
    top = min(p["icmr_top_v"] for p in pred.values())
    if not low <= vb <= top:
        raise RangeError(f"--vb {vb:g} V is outside the input common-mode range {low:.3f} to "
                         f"{top:.3f} V (the range that holds at tt, ss and ff)")
    for c, p in pred.items():
        if p["pm_deg"] < 60:
            raise DesignError(f"the op-amp's own margin {p['pm_deg']:.1f} deg at {c} is under 60")

    # 5. R_f as segments, C_f for the loop margin with C_s
    l_seg = snap_up(passives.xhigh_po_length_um(rf / RF_SEGMENTS, RF_WIDTH_UM))
    rf_c = {c: RF_SEGMENTS * passives.xhigh_po_ohm(RF_WIDTH_UM, l_seg, c, corners.TEMP_C[c])
            for c in CORNERS}
    for n_cf in range(1, MAX_CF_UNITS + 1):
        loop = {}
        for c in CORNERS:
            p = pred[c]
            a = eq.opamp(s, p["a0_vv"], 2 * np.pi * p["p1_hz"], 2 * np.pi * p["p2_hz"],
                         2 * np.pi * p["z_hz"])
            beta = eq.feedback(s, rf_c[c], n_cf * unit[c], cs + cin)
            loop[c] = eq.margin_deg(f, a * beta)
        if min(v[0] for v in loop.values()) >= LOOP_PM_DEG:
            break
    else:
        raise DesignError(f"no C_f of up to {MAX_CF_UNITS} units gives {LOOP_PM_DEG:g} deg of loop margin")
    steps.append(f"C_f = {n_cf} units for a loop margin of {LOOP_PM_DEG:g} deg or more with C_s "
                 f"{cs * 1e12:g} pF")

    # 6. noise at 50 kHz, R_f at its temperature (its card's tc1 and tc2), thermal only
    for c in CORNERS:
        cf = n_cf * unit[c]
        en2 = eq.thermal_en2(corners.TEMP_C[c], gm1[c], pred[c]["gm3_s"])
        in2 = eq.tia_in2(corners.TEMP_C[c], rf_c[c], en2, F_SIGNAL_HZ, cs + cf + cin)
        w = 2 * math.pi * F_SIGNAL_HZ
        pred[c].update({"rf_ohm": rf_c[c], "cf_f": cf, "loop_pm_deg": loop[c][0],
                        "loop_ugf_hz": loop[c][1], "en_v": math.sqrt(en2),
                        "in_a": math.sqrt(in2),
                        "zt_ohm": rf_c[c] / math.sqrt(1 + (w * rf_c[c] * cf) ** 2)})
    noisy = pick({c: pred[c]["in_a"] for c in CORNERS}, max)
    steps.append(f"noise at {F_SIGNAL_HZ / 1e3:g} kHz, thermal only: {pred[noisy]['in_a'] * 1e12:.3f} "
                 f"pA/rtHz at {noisy}, the noisiest corner, against {NOISE_MAX_A * 1e12:g}")
    if pred[noisy]["in_a"] > NOISE_MAX_A:
        raise DesignError(f"noise {pred[noisy]['in_a'] * 1e12:.3f} pA/rtHz at {noisy} is over "
                          f"{NOISE_MAX_A * 1e12:g}")

    sizes = {"M1": m1, "M2": dict(m1), "M3": m3, "M4": dict(m3), "M5": m5, "M6": m6, "M7": m7, "M8": m8}
    return {"sizes": sizes, "ibias_a": ibias, "i5_a": i5, "i6_a": i6,
            "cc_units": n_cc, "cf_units": n_cf, "mim_unit_um": MIM_UNIT_UM,
            "rf_segments": RF_SEGMENTS, "rf_w_um": RF_WIDTH_UM, "rf_l_um": l_seg,
            "c1_f": c1, "c2_f": cl, "cin_f": cin, "corners": pred, "steps": steps,
            "worst": {"gbw": slow, "noise": noisy,
                      "icmr_top": pick({c: pred[c]["icmr_top_v"] for c in CORNERS}, min),
                      "pm": pick({c: pred[c]["pm_deg"] for c in CORNERS}, min),
                      "loop_pm": pick({c: pred[c]["loop_pm_deg"] for c in CORNERS}, min)},
            "input": {"rf_ohm": rf, "cs_f": cs, "vb_v": vb, "cl_f": cl, "gbw_hz": gbw, "vdd_v": vdd}}
