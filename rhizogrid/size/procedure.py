"""Sizes the two-stage Miller op-amp of Fig. 4 of *Cryogenic transimpedance amplifier for
micromechanical capacitive sensors* and the TIA's feedback network, by Allen and Holberg's two-stage
procedure (*CMOS Analog Circuit Design*) on the square law fitted at tt, ss, ff and three crossings,
with the weak-inversion pair by the EKV interpolation. Each step is one function, numbered as the sizing
report numbers it, and design() calls them in order. A step that cannot be met raises DesignError with
the figure that failed.
"""
import math
from typing import NamedTuple

import numpy as np

from rhizogrid import corners, kit, passives
from rhizogrid.fit.report import pick
from rhizogrid.layout.tech.sky130a import rules
from rhizogrid.size import equations as eq

# M1/M2 pair, M3/M4 mirror, M6 second stage; M5 tail, M7 load, M8 bias diode
# The NMOS are lvt because the mirror's 1/f noise is most of the op-amp's e_n at 50 kHz, and lvt gives
# 47 against 85 nV/rtHz (.noise of the op-amp as a follower at tt). The cost is M6's lower V_A, 9 V at 1 um.
PAIR, NMOS, PMOS = "pfet_01v8_lvt", "nfet_01v8_lvt", "pfet_01v8"
CORNERS = ("tt", "ss", "ff")

# crossings checked beyond the three corners
# The tail's headroom is least at 1.62 V with the slowest cold PMOS, which is sf for the lvt pair, and
# the loop margin least hot with cap low, where C_c and R_f(T) are least.
COLD_CORNERS = ("ss_cold", "sf_cold")
HOT_CORNER = "ff_hot"
LOOP_CORNERS = CORNERS + (HOT_CORNER,)
FIT_CORNERS = CORNERS + COLD_CORNERS + (HOT_CORNER,)
# fitted corners of each device, no cold NMOS
DEVICE_CORNERS = {PAIR: FIT_CORNERS, PMOS: FIT_CORNERS, NMOS: LOOP_CORNERS}

# 3 sigma of pair and mirror mismatch, 4 mV of the 6 mV offset limit, leaving room for the systematic
# offset and the 40-sample estimate. The mirror's share is the square law's, over the pair's true gm1.
OFFSET_3SIGMA_V = 4e-3

# The same at every corner. 12 uA keeps the TIA's supply near 70 % of its limit once M6 takes the
# current that p2 and z need, which grows with gm1.
IBIAS_A = 12e-6

# The lvt pair runs in weak inversion at L 1 um, so its gm and V_SG take the EKV interpolation with this
# slope factor (ngspice's I_D against V_SG at sf, -40 C: 33 mV an e-fold).
PAIR_SLOPE = 1.6
# V_A of the lvt PMOS is 1.7 V at 0.5 um against 7 V at 1 um, too little for the first stage's gain.
PAIR_L_MIN_UM = 1.0
# pair's width over its offset budget, tried in turn for the tail's headroom
PAIR_WIDEN = (1.0, 1.25, 1.5, 1.75, 2.0)

# overdrives at tt
# M6's overdrive follows the mirror's through the balance condition, so the mirror's is low for the
# second stage's gain, which the pair's short L needs. Its pole, K V_ov / (4/3 C_ox L^2), falls with it.
MIRROR_VOV_V = 0.2
SOURCE_VOV_V = 0.15         # tail's V_SD,sat comes off the ICMR top
# M5 widened at most this much for the tail's headroom; M8 follows it and M7 grows in proportion
SOURCE_WIDEN_MAX = 2

# lengths
# The sources' V_A at 2 um is several times M6's, so M6 sets the output resistance. M6 at 1 um has a
# quarter of the gate area (C1 in eq. 4) for 20 % less V_A.
L_SOURCE_UM = 2.0
L6_UM = 1.0

# pole placement
# The two-pole model reads the UGF a quarter high against ngspice, hence the GBW margin.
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

# finger steps the rows draw: units of 2, even unit counts for a 1:1 palindrome, the pair in ABBABAAB
PAIR_STEP = 8
MIRROR_STEP = 4
SOURCE_STEP = 4
ROW_STEP = 2

# limits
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


def fingers(w_um, step):
    """(m, w per finger): the fewest fingers no wider than FINGER_MAX_UM, m a multiple of step."""
    m = max(1, math.ceil(round(w_um / FINGER_MAX_UM, 9)))
    m = step * math.ceil(m / step)
    return m, snap_up(w_um / m)


def _device(name, l_um, w_um, step):
    m, w_finger = fingers(w_um, step)
    return {"device": name, "l_um": l_um, "m": m, "w_finger_um": w_finger, "w_um": m * w_finger}


def _w_over_l(device):
    return device["w_um"] / device["l_um"]


def c_ox():
    """Gate capacitance of the 1.8 V devices, F/um2."""
    return EPS_OX / (kit.global_param("sw_tox_lv_nom") * 1e6)


def pair_vsg(square, id1, m1, corner):
    """|V_SG| of a pair device at a corner, by the EKV interpolation on the fitted V_t and K."""
    return abs(square.vt) + eq.overdrive_ekv(id1, square.k, _w_over_l(m1), PAIR_SLOPE,
                                             corners.TEMP_C[corner])


def tail_headroom(pair_fit, source_fit, m1, m5, ibias, vb, corner):
    """{vsg1_v, vdsat5_v, headroom_v}: V_DD,min - V_b - V_SG1 - V_dsat5 at a corner, V_dsat5 by eq. 1."""
    vsg1 = pair_vsg(pair_fit[corner], ibias / 2, m1, corner)
    vdsat5 = eq.overdrive(ibias, source_fit[corner].k, _w_over_l(m5))
    return {"vsg1_v": vsg1, "vdsat5_v": vdsat5, "headroom_v": corners.VDD_MIN_V - vb - vsg1 - vdsat5}


def _pair(pair_fit, mirror_fit, l_um, l_mirror_um):
    """The pair at l_um for the offset budget, from its own and the mirror's Pelgrom terms."""
    a1, a3 = kit.avt_v_um(PAIR), kit.avt_v_um(NMOS)
    k1, k3 = pair_fit["tt"].k, mirror_fit["tt"].k
    sigma = OFFSET_3SIGMA_V / 3
    w1 = 2 * (a1 ** 2 / l_um + a3 ** 2 * k3 * l_um / (k1 * l_mirror_um ** 2)) / sigma ** 2
    return _device(PAIR, l_um, w1, PAIR_STEP)


def _step1_pair(fits, ibias, vb, l_mirror_um):
    """Step 1: the pair's L and W and M5's width for the tail's headroom at the cold corners.

    The longest L is tried first, the pair widened past its offset budget and M5 a step at a time,
    each up to its limit. Where nothing down to PAIR_L_MIN_UM holds at every cold corner, the shortest L
    is kept with both at their limits, and the step says which corner falls short and by how much.
    """
    source_fit = {c: fits[PMOS][c][L_SOURCE_UM] for c in FIT_CORNERS}
    mirror_fit = {c: fits[NMOS][c][l_mirror_um] for c in LOOP_CORNERS}
    base5 = _device(PMOS, L_SOURCE_UM, eq.w_over_l(ibias, source_fit["tt"].k, SOURCE_VOV_V) * L_SOURCE_UM,
                    SOURCE_STEP)
    lengths = sorted((l for l in fits[PAIR]["tt"] if l >= PAIR_L_MIN_UM), reverse=True)
    if not lengths:
        raise DesignError(f"the fit of {PAIR} has no L of {PAIR_L_MIN_UM:g} um or more")
    for l_um in lengths:
        pair_fit = {c: fits[PAIR][c][l_um] for c in FIT_CORNERS}
        budget = _pair(pair_fit, mirror_fit, l_um, l_mirror_um)
        for widen in PAIR_WIDEN:
            m1 = _device(PAIR, l_um, widen * budget["w_um"], PAIR_STEP)
            for m in range(base5["m"], SOURCE_WIDEN_MAX * base5["m"] + 1, SOURCE_STEP):
                m5 = dict(base5, m=m, w_um=m * base5["w_finger_um"])
                headroom = {c: tail_headroom(pair_fit, source_fit, m1, m5, ibias, vb, c)
                            for c in COLD_CORNERS}
                if min(h["headroom_v"] for h in headroom.values()) >= 0:
                    return (pair_fit, m1, m5, base5["m"], headroom, budget,
                            _pair_text(m1, budget, m5, headroom, None))
    short = pick({c: h["headroom_v"] for c, h in headroom.items()}, min)
    return pair_fit, m1, m5, base5["m"], headroom, budget, _pair_text(m1, budget, m5, headroom, (
        f"nothing down to L {PAIR_L_MIN_UM:g} um holds at {short}, whose |V_t| of "
        f"{abs(pair_fit[short].vt):.3f} V leaves too little for V_SG1 and V_dsat5"))


def _pair_text(m1, budget, m5, headroom, shortfall):
    area, budget_area = m1["w_um"] * m1["l_um"], budget["w_um"] * budget["l_um"]
    text = (f"pair: L = {m1['l_um']:g} um, W L = {area:.0f} um2 a side ({budget_area:.0f} um2 for 3 sigma = "
            f"{OFFSET_3SIGMA_V * 1e3:g} mV), M5 at {m5['m']} fingers: the tail keeps "
            + ", ".join(f"{h['headroom_v'] * 1e3:.0f} mV at {c}" for c, h in headroom.items())
            + f" at {corners.VDD_MIN_V:g} V")
    return text + (f"; {shortfall}" if shortfall else "")


def _step2_bias(fit, m1, ibias):
    """Step 2: gm1 at I_bias by the EKV interpolation, with the pair's inversion coefficient."""
    wl1 = _w_over_l(m1)
    id1 = ibias / 2
    gm1, vov1, level = {}, {}, {}
    for c in LOOP_CORNERS:
        temp = corners.TEMP_C[c]
        gm1[c] = eq.gm_ekv(id1, fit.pair[c].k, wl1, PAIR_SLOPE, temp)
        vov1[c] = eq.overdrive_ekv(id1, fit.pair[c].k, wl1, PAIR_SLOPE, temp)
        level[c] = eq.inversion(id1, fit.pair[c].k, wl1, PAIR_SLOPE, temp)
    return vov1, gm1, level, (
        f"I_bias = {ibias * 1e6:g} uA = I5: gm1 = "
        + ", ".join(f"{gm1[c] * 1e6:.0f} uS at {c}" for c in CORNERS)
        + " (inversion coefficient " + ", ".join(f"{level[c]:.2f}" for c in CORNERS) + ")")


def _step3_compensation(gm1, cl, gbw):
    """Step 3: C_c from GBW with margin at the slowest corner."""
    unit = {c: passives.mim_farad(MIM_UNIT_UM, MIM_UNIT_UM, c) for c in LOOP_CORNERS}
    slow = pick({c: gm1[c] / unit[c] for c in CORNERS}, min)
    n_cc = math.floor(gm1[slow] / (2 * math.pi * gbw * GBW_MARGIN * unit[slow]))
    n_cc = max(n_cc, math.ceil(CC_OVER_CL_MIN * cl / unit["tt"]))
    if n_cc < 1:
        raise DesignError("C_c rounds to no MiM unit")
    cc = {c: n_cc * unit[c] for c in LOOP_CORNERS}

    # GBW check
    gb = {c: gm1[c] / cc[c] for c in LOOP_CORNERS}      # rad/s
    if eq.hz(gb[slow]) < gbw:
        raise DesignError(f"GBW {eq.hz(gb[slow]) / 1e6:.2f} MHz at {slow} is under {gbw / 1e6:g} MHz")
    return unit, slow, n_cc, cc, gb, (f"C_c = {n_cc} units of {MIM_UNIT_UM:g} x {MIM_UNIT_UM:g} um "
                                      f"for GBW {GBW_MARGIN:g} x {gbw / 1e6:g} MHz at {slow}")


def _step4_mirror_and_sources(fit, l_um, id1, m5, base_fingers):
    """Step 4: the mirror at its overdrive at tt; M5 from step 1 and M8 equal to it."""
    m3 = _device(NMOS, l_um, eq.w_over_l(id1, fit.mirror["tt"].k, MIRROR_VOV_V) * l_um, MIRROR_STEP)
    wl3 = _w_over_l(m3)
    vov3 = {c: eq.overdrive(id1, fit.mirror[c].k, wl3) for c in LOOP_CORNERS}
    widened = (f", widened from {base_fingers} fingers for the tail's headroom" if m5["m"] > base_fingers
               else "")
    return m3, vov3, (f"M3/M4 at {MIRROR_VOV_V:g} V and L {l_um:g} um, M5/M8 at {SOURCE_VOV_V:g} V "
                      f"and L {L_SOURCE_UM:g} um (overdrives at tt){widened}; M8 = M5, so I5 = I_bias")


def _m6_current(fit, gm1, cc, cl, vov6_tt):
    """I6 for p2 and z at every corner, C1 following M6's width."""
    cox = c_ox()
    i6 = Z_OVER_GB * max(gm1.values()) * vov6_tt / 2
    for _ in range(MAX_PASSES):
        w6 = eq.w_over_l(i6, fit.second["tt"].k, vov6_tt) * L6_UM
        c1 = 2 / 3 * cox * w6 * L6_UM
        need = {c: max(Z_OVER_GB * gm1[c],
                       P2_OVER_GB * gm1[c] * (c1 * cl + cc[c] * (c1 + cl)) / cc[c] ** 2)
                for c in LOOP_CORNERS}
        new = max(need[c] * vov6_tt / (2 * math.sqrt(fit.second[c].k / fit.second["tt"].k))
                  for c in LOOP_CORNERS)
        if abs(new - i6) <= 1e-9 * new:
            return new
        i6 = new
    raise DesignError(f"M6's current did not settle in {MAX_PASSES} passes")


def _step5_second_stage(fit, gm1, cc, cl, vov3, m5, i5):
    """Step 5: M6 from p2 and z, and M7 from M5."""
    # balance condition V_GS6 = V_GS4, no systematic offset
    vov6_tt = fit.mirror["tt"].vt + vov3["tt"] - fit.second["tt"].vt
    if vov6_tt <= 0:
        raise DesignError("the balance condition leaves M6 no overdrive")
    need = _m6_current(fit, gm1, cc, cl, vov6_tt)

    # M7 at M5's finger width, the next even count up, sets I6
    count = ROW_STEP * math.ceil(round(m5["m"] * need / i5 / ROW_STEP, 9))
    m7 = dict(m5, m=count, w_um=count * m5["w_finger_um"])
    i6 = i5 * count / m5["m"]
    m6 = _device(NMOS, L6_UM, eq.w_over_l(i6, fit.second["tt"].k, vov6_tt) * L6_UM, ROW_STEP)
    ratio_error = i6 / need - 1
    return i6, m6, m7, ratio_error, (
        f"M6: I6 = {i6 * 1e6:.1f} uA for p2 >= {P2_OVER_GB:g} GB and z >= {Z_OVER_GB:g} GB, which need "
        f"{need * 1e6:.1f} uA; M7 at {count} fingers of M5's width, so the bias column's ratio is "
        f"{ratio_error * 100:+.2f} % from the need")


def _predict(fit, sizes, ibias, i6, gm1, vov1, vov3, cc, gb, cl, vdd):
    """Each corner's poles, gain, margin and input range by the square law."""
    i5, id1 = ibias, ibias / 2
    wl3, wl5, wl6 = _w_over_l(sizes["M3"]), _w_over_l(sizes["M5"]), _w_over_l(sizes["M6"])
    c1 = 2 / 3 * c_ox() * sizes["M6"]["w_um"] * L6_UM
    frequency = eq.grid_hz()
    s = 2j * np.pi * frequency
    predicted = {}
    for c in LOOP_CORNERS:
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
        vsg1 = pair_vsg(fit.pair[c], id1, sizes["M1"], c)
        predicted[c] = {"temp_c": corners.TEMP_C[c], "gm1_s": gm1[c], "gm3_s": gm3, "gm6_s": gm6,
                        "vov1_v": vov1[c], "vov3_v": vov3[c], "vov5_v": vov5,
                        "a0_vv": a0, "p1_hz": eq.hz(p1), "p2_hz": eq.hz(p2), "z_hz": eq.hz(z),
                        "gbw_hz": eq.hz(gb[c]), "ugf_hz": ugf, "pm_deg": pm, "cc_f": cc[c],
                        "icmr_top_v": vdd - vov5 - vsg1,
                        "icmr_bottom_v": fit.mirror[c].vt + vov3[c] - abs(fit.pair[c].vt)}
    return c1, predicted


def _check_opamp(predicted, vb):
    """RangeError for V_b outside the input range, DesignError for a margin under 60 deg."""
    low = max(predicted[c]["icmr_bottom_v"] for c in CORNERS)
    top = min(predicted[c]["icmr_top_v"] for c in CORNERS)
    if not low <= vb <= top:
        raise RangeError(f"--vb {vb:g} V is outside the input common-mode range {low:.3f} to "
                         f"{top:.3f} V (the range that holds at tt, ss and ff)")
    for c, p in predicted.items():
        if p["pm_deg"] < 60:
            raise DesignError(f"the op-amp's own margin {p['pm_deg']:.1f} deg at {c} is under 60")


def _step6_feedback(predicted, rf, cs, cin, unit):
    """Step 6: R_f as segments, C_f for the loop margin with C_s, hot with cap low too."""
    l_segment = snap_up(passives.xhigh_po_length_um(rf / RF_SEGMENTS, RF_WIDTH_UM))
    rf_at = {c: RF_SEGMENTS * passives.xhigh_po_ohm(RF_WIDTH_UM, l_segment, c, corners.TEMP_C[c])
             for c in LOOP_CORNERS}
    frequency = eq.grid_hz()
    s = 2j * np.pi * frequency

    # fewest C_f units
    for n_cf in range(1, MAX_CF_UNITS + 1):
        loop = {}
        for c in LOOP_CORNERS:
            p = predicted[c]
            a = eq.opamp(s, p["a0_vv"], 2 * np.pi * p["p1_hz"], 2 * np.pi * p["p2_hz"],
                         2 * np.pi * p["z_hz"])
            beta = eq.feedback(s, rf_at[c], n_cf * unit[c], cs + cin)
            loop[c] = eq.margin_deg(frequency, a * beta)
        if min(v[0] for v in loop.values()) >= LOOP_PM_DEG:
            break
    else:
        raise DesignError(f"no C_f of up to {MAX_CF_UNITS} units gives {LOOP_PM_DEG:g} deg of loop margin")

    for c in LOOP_CORNERS:
        predicted[c].update({"rf_ohm": rf_at[c], "cf_f": n_cf * unit[c], "loop_pm_deg": loop[c][0],
                             "loop_ugf_hz": loop[c][1]})
    least = pick({c: loop[c][0] for c in LOOP_CORNERS}, min)
    return l_segment, n_cf, (f"C_f = {n_cf} units for a loop margin of {LOOP_PM_DEG:g} deg or more "
                             f"with C_s {cs * 1e12:g} pF, least at {least} ({loop[least][0]:.1f} deg): "
                             "the zero 1/(2 pi R_f C_f) must lead the loop's crossing where R_f(T) and "
                             "C_c are least and the op-amp fastest")


def _step7_noise(predicted, cs, cin, gm1):
    """Step 7: thermal noise at F_SIGNAL_HZ, R_f at its corner temperature."""
    w = 2 * math.pi * F_SIGNAL_HZ
    for c in LOOP_CORNERS:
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
    l_mirror = max(fits[NMOS]["tt"])
    for device, l in ((NMOS, L6_UM), (PMOS, L_SOURCE_UM)):
        if l not in fits[device]["tt"]:
            raise DesignError(f"the fit of {device} has no L of {l:g} um")

    # pair and tail
    ibias = IBIAS_A
    pair_fit, m1, m5, base_fingers, headroom, budget, step1 = _step1_pair(fits, ibias, vb, l_mirror)
    l_pair = m1["l_um"]
    fit = _Fits(pair=pair_fit,
                mirror={c: fits[NMOS][c][l_mirror] for c in LOOP_CORNERS},
                source={c: fits[PMOS][c][L_SOURCE_UM] for c in FIT_CORNERS},
                second={c: fits[NMOS][c][L6_UM] for c in LOOP_CORNERS})

    # op-amp
    vov1, gm1, level, step2 = _step2_bias(fit, m1, ibias)
    i5 = ibias
    unit, slow, n_cc, cc, gb, step3 = _step3_compensation(gm1, cl, gbw)
    m3, vov3, step4 = _step4_mirror_and_sources(fit, l_mirror, ibias / 2, m5, base_fingers)
    i6, m6, m7, ratio_error, step5 = _step5_second_stage(fit, gm1, cc, cl, vov3, m5, i5)
    sizes = {"M1": m1, "M2": dict(m1), "M3": m3, "M4": dict(m3), "M5": m5, "M6": m6, "M7": m7,
             "M8": dict(m5)}

    # predictions
    c1, predicted = _predict(fit, sizes, ibias, i6, gm1, vov1, vov3, cc, gb, cl, vdd)
    _check_opamp(predicted, vb)

    # feedback network and noise
    cin = 2 / 3 * c_ox() * m1["w_um"] * l_pair / 2     # the pair's two C_gs in series
    l_segment, n_cf, step6 = _step6_feedback(predicted, rf, cs, cin, unit)
    noisy, step7 = _step7_noise(predicted, cs, cin, gm1)

    return {"sizes": sizes, "ibias_a": ibias, "i5_a": i5, "i6_a": i6,
            "cc_units": n_cc, "cf_units": n_cf, "mim_unit_um": MIM_UNIT_UM,
            "rf_segments": RF_SEGMENTS, "rf_w_um": RF_WIDTH_UM, "rf_l_um": l_segment,
            "c1_f": c1, "c2_f": cl, "cin_f": cin, "corners": predicted,
            "headroom": headroom, "pair_inversion": level, "offset_area_um2": budget["w_um"] * budget["l_um"],
            "m5_base_fingers": base_fingers, "bias_ratio_error": ratio_error,
            "steps": [step1, step2, step3, step4, step5, step6, step7],
            "worst": {"gbw": slow, "noise": noisy,
                      "icmr_top": pick({c: predicted[c]["icmr_top_v"] for c in CORNERS}, min),
                      "pm": pick({c: predicted[c]["pm_deg"] for c in CORNERS}, min),
                      "loop_pm": pick({c: predicted[c]["loop_pm_deg"] for c in LOOP_CORNERS}, min),
                      "headroom": pick({c: h["headroom_v"] for c, h in headroom.items()}, min)},
            "input": {"rf_ohm": rf, "cs_f": cs, "vb_v": vb, "cl_f": cl, "gbw_hz": gbw, "vdd_v": vdd}}
