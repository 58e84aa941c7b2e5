"""Sizes the two-stage Miller op-amp of Fig. 4 of *Cryogenic transimpedance amplifier for
micromechanical capacitive sensors* and the TIA's feedback network, by Allen and Holberg's two-stage
procedure (*CMOS Analog Circuit Design*) on the square law fitted at tt, ss and ff. Each step is one
function, numbered as the sizing report numbers it, and design() calls them in order. A step that
cannot be met raises DesignError with the figure that failed.
"""
import math
from typing import NamedTuple

import numpy as np

from rhizogrid import corners, kit, passives
from rhizogrid.fit import squarelaw
from rhizogrid.fit.report import pick
from rhizogrid.layout.tech.sky130a import rules
from rhizogrid.size import equations as eq

# M1/M2 pair, M3/M4 mirror, M6 second stage; M5 tail, M7 load, M8 bias diode
# The NMOS are lvt because the mirror's 1/f noise is most of the op-amp's e_n at 50 kHz, and lvt gives
# 47 against 85 nV/rtHz (.noise of the op-amp as a follower at tt). The cost is M6's lower V_A, 9 V at 1 um.
PAIR, NMOS, PMOS = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
CORNERS = ("tt", "ss", "ff")

# 3 sigma of pair and mirror mismatch, 4 mV of the 6 mV offset limit. ngspice's 40 samples read about a
# quarter more, since gm1 in moderate inversion is under the square law's, and the systematic offset
# takes the rest.
OFFSET_3SIGMA_V = 4e-3

# overdrives at tt
# The pair's is low for gm/I, the tail's headroom and the mirror's share of offset and 1/f noise,
# yet at ff (largest K) it still sits on the fit window's lower edge.
PAIR_VOV_V = 0.12
# At a fixed L and current the mirror's referred mismatch does not depend on it, while its pole
# K V_ov / (4/3 C_ox L^2) rises with it, away from p2.
MIRROR_VOV_V = 0.35
SOURCE_VOV_V = 0.15         # tail's V_SD,sat comes off the ICMR top

# lengths
# The sources' V_A at 2 um is several times M6's, so M6 sets the output resistance. M6 at 1 um has a
# quarter of the gate area (C1 in eq. 4) for 20 % less V_A.
L_SOURCE_UM = 2.0
L6_UM = 1.0

# pole placement
# The square law reads gm high in moderate inversion, hence the GBW margin.
GBW_MARGIN = 1.5
# p2 at 3 GB and z at 12 GB leave 67 deg by the two-pole, one-zero model. ngspice's p2 and z fall well
# short of eq. 4 and gm6/C_c, and z at 12 GB rather than Allen and Holberg's 10 keeps ngspice's margin
# over 65 deg at ff.
P2_OVER_GB = 3.0
Z_OVER_GB = 12.0
CC_OVER_CL_MIN = 0.22       # Allen and Holberg's floor
LOOP_PM_DEG = 65.0          # 60 deg and 5 for the layout

# feedback network as drawn
RF_WIDTH_UM = 0.69          # a fixed width of res_xhigh_po
RF_SEGMENTS = 8
MIM_UNIT_UM = 10.0
MAX_CF_UNITS = 40

# limits
IBIAS_STEP_A = 0.5e-6       # I_bias rounded up to this
FINGER_MAX_UM = 10.0        # short layout rows
MAX_PASSES = 50
F_SIGNAL_HZ = 50e3          # sensor resonance
NOISE_MAX_A = 0.3e-12       # A/rtHz
EPS_OX = 3.9 * 8.854e-18    # F/um, SiO2


class DesignError(Exception):
    pass


class RangeError(DesignError):
    """V_b outside the input common-mode range."""


class _Fits(NamedTuple):
    pair: dict
    mirror: dict
    source: dict
    second: dict


def snap_up(v_um):
    """The next size up on the manufacturing grid."""
    grid_um = rules.GRID / 1000
    return math.ceil(round(v_um / grid_um, 6)) * grid_um


def fingers(w_um, even=False):
    """(m, w per finger): the fewest fingers no wider than FINGER_MAX_UM."""
    m = max(1, math.ceil(round(w_um / FINGER_MAX_UM, 9)))
    if even and m % 2:
        m += 1
    return m, snap_up(w_um / m)


def _device(name, l_um, w_um, even=False):
    m, w_finger = fingers(w_um, even)
    return {"device": name, "l_um": l_um, "m": m, "w_finger_um": w_finger, "w_um": m * w_finger}


def _w_over_l(device):
    return device["w_um"] / device["l_um"]


def c_ox():
    """Gate capacitance of the 1.8 V devices, F/um2."""
    return EPS_OX / (kit.global_param("sw_tox_lv_nom") * 1e6)


def _step1_pair(fit, l_um):
    """Step 1: the pair's width from the offset budget."""
    a1, a3 = kit.avt_v_um(PAIR), kit.avt_v_um(NMOS)
    k1, k3 = fit.pair["tt"].k, fit.mirror["tt"].k
    sigma = OFFSET_3SIGMA_V / 3

    # pair and mirror mismatch, input-referred
    w1 = 2 * (a1 ** 2 / l_um + a3 ** 2 * k3 * l_um / (k1 * l_um ** 2)) / sigma ** 2
    m1 = _device(PAIR, l_um, w1, even=True)
    return m1, (f"pair: W L = {m1['w_um'] * l_um:.0f} um2 a side for 3 sigma = "
                f"{OFFSET_3SIGMA_V * 1e3:g} mV (pair and mirror), L = {l_um:g} um")


def _step2_bias(fit, m1):
    """Step 2: I_bias and gm1 from the pair's overdrive at tt."""
    wl1 = _w_over_l(m1)
    i5 = 2 * (fit.pair["tt"].k / 2 * wl1 * PAIR_VOV_V ** 2)
    ibias = math.ceil(round(i5 / IBIAS_STEP_A, 9)) * IBIAS_STEP_A
    id1 = ibias / 2

    # overdrive inside the fit window
    vov1 = {c: eq.overdrive(id1, fit.pair[c].k, wl1) for c in CORNERS}
    for c, v in vov1.items():
        if not squarelaw.WINDOW_V[0] <= v <= squarelaw.WINDOW_V[1]:
            raise DesignError(f"the pair's overdrive {v:.3f} V at {c} is outside the fit window "
                              f"{squarelaw.WINDOW_V[0]:g} to {squarelaw.WINDOW_V[1]:g} V")
    gm1 = {c: 2 * id1 / vov1[c] for c in CORNERS}
    return ibias, vov1, gm1, (
        f"I_bias = {ibias * 1e6:g} uA = I5: the pair at {PAIR_VOV_V:g} V of overdrive at tt ("
        + ", ".join(f"{vov1[c]:.3f} V at {c}" for c in CORNERS) + ", inside the fit window)")


def _step3_compensation(gm1, cl, gbw):
    """Step 3: C_c from GBW with margin at the slowest corner."""
    unit = {c: passives.mim_farad(MIM_UNIT_UM, MIM_UNIT_UM, c) for c in CORNERS}
    slow = pick({c: gm1[c] / unit[c] for c in CORNERS}, min)
    n_cc = math.floor(gm1[slow] / (2 * math.pi * gbw * GBW_MARGIN * unit[slow]))
    n_cc = max(n_cc, math.ceil(CC_OVER_CL_MIN * cl / unit["tt"]))
    if n_cc < 1:
        raise DesignError("C_c rounds to no MiM unit")
    cc = {c: n_cc * unit[c] for c in CORNERS}

    # GBW check
    gb = {c: gm1[c] / cc[c] for c in CORNERS}           # rad/s
    if eq.hz(gb[slow]) < gbw:
        raise DesignError(f"GBW {eq.hz(gb[slow]) / 1e6:.2f} MHz at {slow} is under {gbw / 1e6:g} MHz")
    return unit, slow, n_cc, cc, gb, (f"C_c = {n_cc} units of {MIM_UNIT_UM:g} x {MIM_UNIT_UM:g} um "
                                      f"for GBW {GBW_MARGIN:g} x {gbw / 1e6:g} MHz at {slow}")


def _step4_mirror_and_sources(fit, l_um, id1, i5):
    """Step 4: the mirror and the PMOS sources at their overdrives at tt."""
    m3 = _device(NMOS, l_um, eq.w_over_l(id1, fit.mirror["tt"].k, MIRROR_VOV_V) * l_um, even=False)
    wl3 = _w_over_l(m3)
    vov3 = {c: eq.overdrive(id1, fit.mirror[c].k, wl3) for c in CORNERS}
    wl5 = eq.w_over_l(i5, fit.source["tt"].k, SOURCE_VOV_V)
    m5 = _device(PMOS, L_SOURCE_UM, wl5 * L_SOURCE_UM)
    return m3, vov3, m5, (f"M3/M4 at {MIRROR_VOV_V:g} V and L {l_um:g} um, M5/M8 at {SOURCE_VOV_V:g} "
                          f"V and L {L_SOURCE_UM:g} um (overdrives at tt); M8 = M5, so I5 = I_bias")


def _m6_current(fit, gm1, cc, cl, vov6_tt):
    """I6 for p2 and z at every corner, C1 following M6's width."""
    cox = c_ox()
    i6 = Z_OVER_GB * max(gm1.values()) * vov6_tt / 2
    for _ in range(MAX_PASSES):
        w6 = eq.w_over_l(i6, fit.second["tt"].k, vov6_tt) * L6_UM
        c1 = 2 / 3 * cox * w6 * L6_UM
        need = {c: max(Z_OVER_GB * gm1[c],
                       P2_OVER_GB * gm1[c] * (c1 * cl + cc[c] * (c1 + cl)) / cc[c] ** 2)
                for c in CORNERS}
        new = max(need[c] * vov6_tt / (2 * math.sqrt(fit.second[c].k / fit.second["tt"].k))
                  for c in CORNERS)
        if abs(new - i6) <= 1e-9 * new:
            return i6
        i6 = new
    raise DesignError(f"M6's current did not settle in {MAX_PASSES} passes")


def _step5_second_stage(fit, gm1, cc, cl, vov3, m5, i5):
    """Step 5: M6 from p2 and z, and M7 from M5."""
    # balance condition V_GS6 = V_GS4, no systematic offset
    vov6_tt = fit.mirror["tt"].vt + vov3["tt"] - fit.second["tt"].vt
    if vov6_tt <= 0:
        raise DesignError("the balance condition leaves M6 no overdrive")
    i6 = math.ceil(round(_m6_current(fit, gm1, cc, cl, vov6_tt) / 1e-6, 9)) * 1e-6
    m6 = _device(NMOS, L6_UM, eq.w_over_l(i6, fit.second["tt"].k, vov6_tt) * L6_UM)

    # M7 on M5's gate
    m7 = _device(PMOS, L_SOURCE_UM, _w_over_l(m5) * i6 / i5 * L_SOURCE_UM)
    return i6, m6, m7, (f"M6: I6 = {i6 * 1e6:.0f} uA for p2 >= {P2_OVER_GB:g} GB and z >= "
                        f"{Z_OVER_GB:g} GB; M7 from (W/L)5 I6 / I5")


def _predict(fit, sizes, ibias, i6, gm1, vov1, vov3, cc, gb, cl, vdd):
    """Each corner's poles, gain, margin and input range by the square law."""
    i5, id1 = ibias, ibias / 2
    wl3, wl5, wl6 = _w_over_l(sizes["M3"]), _w_over_l(sizes["M5"]), _w_over_l(sizes["M6"])
    c1 = 2 / 3 * c_ox() * sizes["M6"]["w_um"] * L6_UM
    frequency = eq.grid_hz()
    s = 2j * np.pi * frequency
    predicted = {}
    for c in CORNERS:
        gm6 = eq.gm(i6, fit.second[c].k, wl6)
        gm3 = eq.gm(id1, fit.mirror[c].k, wl3)
        lam2, lam4, lam6, lam7 = fit.pair[c].lam, fit.mirror[c].lam, fit.second[c].lam, fit.source[c].lam

        # two-pole, one-zero model
        p1 = eq.p1_rad(i5, lam2, lam4, i6, lam6, lam7, gm6, cc[c])
        p2 = eq.p2_rad(gm6, cc[c], c1, cl)
        z = eq.z_rad(gm6, cc[c])
        a0 = eq.gain_vv(gm1[c], id1 * lam2, id1 * lam4, gm6, i6 * lam6, i6 * lam7)
        pm, ugf = eq.margin_deg(frequency, eq.opamp(s, a0, p1, p2, z))

        # input range
        vov5 = eq.overdrive(i5, fit.source[c].k, wl5)
        vsg1 = abs(fit.pair[c].vt) + vov1[c]
        predicted[c] = {"temp_c": corners.TEMP_C[c], "gm1_s": gm1[c], "gm3_s": gm3, "gm6_s": gm6,
                        "vov1_v": vov1[c], "vov3_v": vov3[c], "vov5_v": vov5,
                        "a0_vv": a0, "p1_hz": eq.hz(p1), "p2_hz": eq.hz(p2), "z_hz": eq.hz(z),
                        "gbw_hz": eq.hz(gb[c]), "ugf_hz": ugf, "pm_deg": pm, "cc_f": cc[c],
                        "icmr_top_v": vdd - vov5 - vsg1,
                        "icmr_bottom_v": fit.mirror[c].vt + vov3[c] - abs(fit.pair[c].vt)}
    return c1, predicted


def _check_opamp(predicted, vb):
    """RangeError for V_b outside the input range, DesignError for a margin under 60 deg."""
    low = max(p["icmr_bottom_v"] for p in predicted.values())
    top = min(p["icmr_top_v"] for p in predicted.values())
    if not low <= vb <= top:
        raise RangeError(f"--vb {vb:g} V is outside the input common-mode range {low:.3f} to "
                         f"{top:.3f} V (the range that holds at tt, ss and ff)")
    for c, p in predicted.items():
        if p["pm_deg"] < 60:
            raise DesignError(f"the op-amp's own margin {p['pm_deg']:.1f} deg at {c} is under 60")


def _step6_feedback(predicted, rf, cs, cin, unit):
    """Step 6: R_f as segments, C_f for the loop margin with C_s."""
    l_segment = snap_up(passives.xhigh_po_length_um(rf / RF_SEGMENTS, RF_WIDTH_UM))
    rf_at = {c: RF_SEGMENTS * passives.xhigh_po_ohm(RF_WIDTH_UM, l_segment, c, corners.TEMP_C[c])
             for c in CORNERS}
    frequency = eq.grid_hz()
    s = 2j * np.pi * frequency

    # fewest C_f units
    for n_cf in range(1, MAX_CF_UNITS + 1):
        loop = {}
        for c in CORNERS:
            p = predicted[c]
            a = eq.opamp(s, p["a0_vv"], 2 * np.pi * p["p1_hz"], 2 * np.pi * p["p2_hz"],
                         2 * np.pi * p["z_hz"])
            beta = eq.feedback(s, rf_at[c], n_cf * unit[c], cs + cin)
            loop[c] = eq.margin_deg(frequency, a * beta)
        if min(v[0] for v in loop.values()) >= LOOP_PM_DEG:
            break
    else:
        raise DesignError(f"no C_f of up to {MAX_CF_UNITS} units gives {LOOP_PM_DEG:g} deg of loop margin")

    for c in CORNERS:
        predicted[c].update({"rf_ohm": rf_at[c], "cf_f": n_cf * unit[c], "loop_pm_deg": loop[c][0],
                             "loop_ugf_hz": loop[c][1]})
    return l_segment, n_cf, (f"C_f = {n_cf} units for a loop margin of {LOOP_PM_DEG:g} deg or more "
                             f"with C_s {cs * 1e12:g} pF")


def _step7_noise(predicted, cs, cin, gm1):
    """Step 7: thermal noise at F_SIGNAL_HZ, R_f at its corner temperature."""
    w = 2 * math.pi * F_SIGNAL_HZ
    for c in CORNERS:
        p = predicted[c]
        en2 = eq.thermal_en2(corners.TEMP_C[c], gm1[c], p["gm3_s"])
        in2 = eq.tia_in2(corners.TEMP_C[c], p["rf_ohm"], en2, F_SIGNAL_HZ, cs + p["cf_f"] + cin)
        p.update({"en_v": math.sqrt(en2), "in_a": math.sqrt(in2),
                  "zt_ohm": p["rf_ohm"] / math.sqrt(1 + (w * p["rf_ohm"] * p["cf_f"]) ** 2)})
    noisy = pick({c: predicted[c]["in_a"] for c in CORNERS}, max)
    if predicted[noisy]["in_a"] > NOISE_MAX_A:
        raise DesignError(f"noise {predicted[noisy]['in_a'] * 1e12:.3f} pA/rtHz at {noisy} is over "
                          f"{NOISE_MAX_A * 1e12:g}")
    return noisy, (f"noise at {F_SIGNAL_HZ / 1e3:g} kHz, thermal only: "
                   f"{predicted[noisy]['in_a'] * 1e12:.3f} pA/rtHz at {noisy}, the noisiest corner, "
                   f"against {NOISE_MAX_A * 1e12:g}")


def design(fits, rf, cs, vb, cl, gbw, vdd=corners.VDD_V):
    """fits: {device: {corner: {L: Square}}}; the sizes and every predicted figure."""
    l_max = max(fits[PAIR]["tt"])
    for device, l in ((NMOS, L6_UM), (PMOS, L_SOURCE_UM), (NMOS, l_max)):
        if l not in fits[device]["tt"]:
            raise DesignError(f"the fit of {device} has no L of {l:g} um")
    fit = _Fits(pair={c: fits[PAIR][c][l_max] for c in CORNERS},
                mirror={c: fits[NMOS][c][l_max] for c in CORNERS},
                source={c: fits[PMOS][c][L_SOURCE_UM] for c in CORNERS},
                second={c: fits[NMOS][c][L6_UM] for c in CORNERS})

    # op-amp
    m1, step1 = _step1_pair(fit, l_max)
    ibias, vov1, gm1, step2 = _step2_bias(fit, m1)
    i5 = ibias
    unit, slow, n_cc, cc, gb, step3 = _step3_compensation(gm1, cl, gbw)
    m3, vov3, m5, step4 = _step4_mirror_and_sources(fit, l_max, ibias / 2, i5)
    i6, m6, m7, step5 = _step5_second_stage(fit, gm1, cc, cl, vov3, m5, i5)
    sizes = {"M1": m1, "M2": dict(m1), "M3": m3, "M4": dict(m3), "M5": m5, "M6": m6, "M7": m7,
             "M8": dict(m5)}

    # predictions
    c1, predicted = _predict(fit, sizes, ibias, i6, gm1, vov1, vov3, cc, gb, cl, vdd)
    _check_opamp(predicted, vb)

    # feedback network and noise
    cin = 2 / 3 * c_ox() * m1["w_um"] * l_max / 2      # the pair's two C_gs in series
    l_segment, n_cf, step6 = _step6_feedback(predicted, rf, cs, cin, unit)
    noisy, step7 = _step7_noise(predicted, cs, cin, gm1)

    return {"sizes": sizes, "ibias_a": ibias, "i5_a": i5, "i6_a": i6,
            "cc_units": n_cc, "cf_units": n_cf, "mim_unit_um": MIM_UNIT_UM,
            "rf_segments": RF_SEGMENTS, "rf_w_um": RF_WIDTH_UM, "rf_l_um": l_segment,
            "c1_f": c1, "c2_f": cl, "cin_f": cin, "corners": predicted,
            "steps": [step1, step2, step3, step4, step5, step6, step7],
            "worst": {"gbw": slow, "noise": noisy,
                      "icmr_top": pick({c: predicted[c]["icmr_top_v"] for c in CORNERS}, min),
                      "pm": pick({c: predicted[c]["pm_deg"] for c in CORNERS}, min),
                      "loop_pm": pick({c: predicted[c]["loop_pm_deg"] for c in CORNERS}, min)},
            "input": {"rf_ohm": rf, "cs_f": cs, "vb_v": vb, "cl_f": cl, "gbw_hz": gbw, "vdd_v": vdd}}
