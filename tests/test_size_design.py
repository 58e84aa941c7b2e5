"""The sizing's equations, pole fit and corner picks against hand calculations, without ngspice."""
import math

import numpy as np
import pytest

from rhizogrid.fit.report import pick
from rhizogrid.size import equations as eq
from rhizogrid.size import fitdata, gap, polefit, procedure, report

TWO_PI = 2 * math.pi


def test_eq3_against_hand_calculation():
    # (4e-6 x 0.07) x (100e-6 x 0.075) / (600e-6 x 1e-12) = 3500 rad/s = 557.0 Hz
    p1 = eq.p1_rad(8e-6, 0.03, 0.04, 100e-6, 0.06, 0.015, 600e-6, 1e-12)
    assert p1 == pytest.approx(3500, rel=1e-9)
    assert eq.hz(p1) == pytest.approx(557.04, rel=1e-4)


def test_eq4_against_hand_calculation():
    # 6e-16 / (0.2 + 2 + 0.1) e-24 = 2.6087e8 rad/s = 41.52 MHz. Eq. 4 is symmetric in C1 and C2, so
    # this value cannot catch a swap of them.
    p2 = eq.p2_rad(600e-6, 1e-12, 0.1e-12, 2e-12)
    assert p2 == pytest.approx(2.6087e8, rel=1e-4)
    assert eq.hz(p2) == pytest.approx(41.52e6, rel=1e-3)
    # missing 2 pi
    assert eq.hz(p2) < p2 / 6


def test_margin_of_a_known_two_pole_loop():
    # x = f_u / 1 MHz solves 1/x^2 = 1 + x^2, so x = 0.786 and the margin is 51.8 deg.
    f = eq.grid_hz(1, 1e9, 400)
    a = eq.opamp(2j * np.pi * f, 1e4, TWO_PI * 100, TWO_PI * 1e6, TWO_PI * 1e15)
    pm, fu = eq.margin_deg(f, a)
    assert fu == pytest.approx(0.786e6, rel=5e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(fu / 1e6)), abs=0.1)


def test_crossing_between_grid_points_is_interpolated():
    # f_u = 150 Hz x 1e4
    f = eq.grid_hz(1, 1e9, 10)
    a = eq.opamp(2j * np.pi * f, 1e4, TWO_PI * 150, 1e18, 1e18)
    pm, fu = eq.margin_deg(f, a)
    assert fu == pytest.approx(1.5e6, rel=1e-3)
    assert pm == pytest.approx(90, abs=0.1)


def test_margin_without_a_crossing_fails():
    f = eq.grid_hz(1, 1e3)
    with pytest.raises(ValueError):
        eq.margin_deg(f, np.full(f.size, 10 + 0j))


def test_feedback_corners_by_hand():
    # 1 at DC, Cf/(Cf+Cin) above
    s = 2j * np.pi * np.array([1e-3, 1e12])
    b = eq.feedback(s, 500e3, 1e-12, 5e-12)
    assert abs(b[0]) == pytest.approx(1, rel=1e-6)
    assert abs(b[1]) == pytest.approx(1 / 6, rel=1e-4)


def test_thermal_noise_by_hand():
    # 2 x 8kT/(3 gm1) x 1.5
    assert eq.thermal_en2(27, 50e-6, 25e-6) * 1e18 == pytest.approx(663.0, rel=1e-3)
    # R_f alone: 4kT/R_f
    assert math.sqrt(eq.tia_in2(27, 500e3, 0.0, 50e3, 5e-12)) * 1e12 == pytest.approx(0.1821, rel=1e-3)


def test_tia_noise_with_the_opamp_by_hand():
    # 3.315e-26 + 1e-14 x (4e-12 + (2 pi 5e4 x 1e-11)^2) = 1.7185e-25 A^2/Hz. With f in place of omega
    # the sum would fall to 0.44 of this.
    assert eq.tia_in2(27, 500e3, 1e-14, 50e3, 10e-12) * 1e24 == pytest.approx(0.17185, rel=1e-3)


@pytest.mark.parametrize("p1, p2, z", [(400.0, 30e6, 50e6), (1e3, 5e6, 200e6), (50.0, 80e6, 40e6)])
def test_pole_fit_recovers_synthetic_response(p1, p2, z):
    f = np.logspace(0, 9, 451)
    h = eq.opamp(2j * np.pi * f, 2e4, TWO_PI * p1, TWO_PI * p2, TWO_PI * z)
    fitted = polefit.fit(f, h)
    assert eq.hz(fitted["p1_rad"]) == pytest.approx(p1, rel=0.01)
    assert eq.hz(fitted["p2_rad"]) == pytest.approx(p2, rel=0.01)
    assert eq.hz(fitted["z_rad"]) == pytest.approx(z, rel=0.01)
    assert fitted["a0"] == pytest.approx(2e4, rel=0.01)


def test_pole_fit_finds_left_half_plane_zero_negative():
    # sign of z read, not assumed
    f = np.logspace(0, 9, 451)
    h = 2e4 * (1 + 2j * np.pi * f / (TWO_PI * 50e6)) / ((1 + 2j * np.pi * f / (TWO_PI * 400))
                                                         * (1 + 2j * np.pi * f / (TWO_PI * 30e6)))
    assert eq.hz(polefit.fit(f, h)["z_rad"]) == pytest.approx(-50e6, rel=0.01)


def _synthetic(n=100):
    f = np.logspace(0, 8, n)
    return f, eq.opamp(2j * np.pi * f, 2e4, TWO_PI * 400, TWO_PI * 30e6, TWO_PI * 50e6)


@pytest.mark.parametrize("spoil", ["nan", "few", "descending", "zero", "shape"])
def test_pole_fit_of_garbled_response_fails(spoil):
    f, h = _synthetic()
    if spoil == "nan":
        h[5] = np.nan
    elif spoil == "few":
        f, h = f[:polefit.MIN_POINTS - 1], h[:polefit.MIN_POINTS - 1]
    elif spoil == "descending":
        f = f[::-1]
    elif spoil == "zero":
        h[3] = 0
    else:
        h = h[:-1]
    says = {"nan": "not finite", "few": "a fit needs", "descending": "ascending", "zero": "zero",
            "shape": "a fit needs"}[spoil]
    with pytest.raises(polefit.PoleFitError, match=says):
        polefit.fit(f, h)


def test_pole_fit_takes_exactly_min_points():
    f, h = _synthetic(polefit.MIN_POINTS)
    assert eq.hz(polefit.fit(f, h)["p1_rad"]) == pytest.approx(400, rel=0.01)


def test_pole_fit_that_does_not_settle_fails(monkeypatch):
    f, h = _synthetic()
    monkeypatch.setattr(polefit, "MAX_PASSES", 1)
    with pytest.raises(polefit.PoleFitError, match="settle"):
        polefit.fit(f, h)


def test_saturation_margins_by_hand():
    # M6 in triode
    margins = gap.regions({"m1_vds": -0.5, "m1_vdsat": -0.2, "m6_vds": 0.1, "m6_vdsat": 0.15}, ["M1", "M6"])
    assert margins == pytest.approx({"M1": 0.3, "M6": -0.05}, abs=1e-12)


def test_band_stops_before_the_floor():
    f = np.array([1.0, 2.0, 3.0, 4.0])
    h = np.array([10, 1, gap.FIT_FLOOR, gap.FIT_FLOOR * 0.999], dtype=complex)
    fb, _ = gap.band(f, h)
    assert list(fb) == [1.0, 2.0, 3.0]
    with pytest.raises(gap.GapError):
        gap.band(f, np.full(4, 1 + 0j))


def _rad(hz):
    return TWO_PI * hz


def test_dominant_drops_dc_loop_and_doublets_in_any_order():
    poles = [-_rad(3e-6), -_rad(500), -_rad(6.1e6), -_rad(40e6), -_rad(70e6)]
    zeros = [-_rad(1e-10), -_rad(6.1e6 * 1.029), _rad(50e6), _rad(140e6), -_rad(150e6)]
    want = {"p1_hz": 500, "p2_hz": 40e6, "z_hz": 50e6}
    for ps, zs in ((poles, zeros), (poles[::-1], zeros[::-1])):
        got = gap.dominant(ps, zs)
        assert got == {k: pytest.approx(v, rel=1e-9) for k, v in want.items()}


def test_dominant_keeps_a_pole_whose_zero_is_just_past_the_doublet_limit():
    poles = [-_rad(500), -_rad(6.1e6), -_rad(40e6)]
    zeros = [-_rad(6.1e6 * 1.031), _rad(50e6)]
    assert gap.dominant(poles, zeros)["p2_hz"] == pytest.approx(6.1e6)


def test_dominant_without_enough_poles_fails_and_without_a_rhp_zero_has_no_z():
    with pytest.raises(gap.GapError, match="leaves 1 poles"):
        gap.dominant([-_rad(500)], [_rad(50e6)])
    assert gap.dominant([-_rad(500), -_rad(40e6)], [-_rad(50e6)])["z_hz"] is None


@pytest.mark.parametrize("how", [min, max])
def test_pick_same_corner_in_both_orders(how):
    values = {"tt": 7.0e6, "ss": 6.2e6, "ff": 10.4e6}
    want = "ss" if how is min else "ff"
    assert pick(values, how) == want
    assert pick(dict(reversed(list(values.items()))), how) == want


def _fits(order):
    from pathlib import Path
    root = Path(__file__).parent / "cases" / "fit"
    out = {}
    for device in (procedure.PAIR, procedure.NMOS, procedure.PMOS):
        table = fitdata.load(root, device, procedure.DEVICE_CORNERS[device], run_missing=False)["table"]
        out[device] = {c: table[c] for c in order if c in table}
    return out


DEFAULT = (500e3, 5e-12, 0.9, 2e-12, 5e6)


@pytest.fixture(scope="module")
def designed():
    return procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT)


def test_design_and_its_worst_corners_do_not_depend_on_corner_order():
    forward = procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT)
    backward = procedure.design(_fits(procedure.FIT_CORNERS[::-1]), *DEFAULT)
    assert forward == backward
    # GBW is slowest at ss (least K, hot, high cap), the input range's top lowest at ff (largest |V_t|),
    # noise highest at ss (R_f hot and low), the loop margin least at ff_hot and the tail's headroom
    # least at sf_cold (slowest cold PMOS).
    worst = forward["worst"]
    assert worst["gbw"] == "ss" and worst["icmr_top"] == "ff" and worst["noise"] == "ss"
    assert worst["loop_pm"] == "ff_hot" and worst["headroom"] == "sf_cold"


def test_design_worst_margins_are_the_least(designed):
    pm = {c: p["pm_deg"] for c, p in designed["corners"].items()}
    loop = {c: p["loop_pm_deg"] for c, p in designed["corners"].items()}
    assert pm == pytest.approx({"tt": 79.43, "ss": 80.72, "ff": 77.97, "ff_hot": 79.41}, abs=0.01)
    assert loop == pytest.approx({"tt": 79.79, "ss": 77.45, "ff": 80.48, "ff_hot": 70.93}, abs=0.01)
    assert designed["worst"]["pm"] == "ff" and designed["worst"]["loop_pm"] == "ff_hot"


def test_cc_floor_of_a_large_load_counts_units_at_tt():
    # 0.22 x 10 pF / 206.045 fF = 10.68, so 11 units. The ss unit (234.06 fF) would give 10 and the GBW
    # alone 9.
    design = procedure.design(_fits(procedure.FIT_CORNERS), 500e3, 5e-12, 0.9, 10e-12, 5e6)
    assert design["cc_units"] == 11


def test_cf_for_the_hot_corner(monkeypatch):
    # Without ff_hot the three corners hold 65 deg with fewer units.
    assert procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT)["cf_units"] == 5
    monkeypatch.setattr(procedure, "LOOP_CORNERS", procedure.CORNERS)
    assert procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT)["cf_units"] < 5


def test_design_noise_at_tt_by_hand(designed):
    # 4kT/R_f = 3.3314e-26, e_n^2 = 2 (8kT/3) / 131.513 uS x (1 + 60.044 / 131.513) = 2.4478e-16, and
    # 1/R_f^2 + (2 pi 5e4 x 6.8174 pF)^2 = 8.6260e-12, with C_s, C_f and the pair at `in`:
    # 3.5425e-26 A^2/Hz.
    tt = designed["corners"]["tt"]
    assert tt["rf_ohm"] * 1e-3 == pytest.approx(497.585, abs=1e-3)
    assert (tt["cf_f"] * 1e12, designed["cin_f"] * 1e12) == pytest.approx((1.0302, 0.7872), abs=1e-4)
    assert tt["en_v"] * 1e9 == pytest.approx(15.644, rel=2e-4)
    assert tt["in_a"] * 1e12 == pytest.approx(0.18822, rel=2e-4)


def test_design_pair_meets_the_offset_budget_by_pelgrom(designed):
    # sigma^2 = (2 / W1 L1) (A1^2 + A3^2 K3 L1^2 / (K1 L3^2)), 4.00 mV at 3 sigma for the budget's
    # 141.8 um2 at L1 = 1 and L3 = 4 um. Without the 2 the budget would be half and read 5.66 mV.
    from rhizogrid import kit
    fits = _fits(procedure.FIT_CORNERS)
    m1, m3 = designed["sizes"]["M1"], designed["sizes"]["M3"]
    l1, l3 = m1["l_um"], m3["l_um"]
    area = designed["offset_area_um2"]
    k1 = fits[procedure.PAIR]["tt"][l1].k
    k3 = fits[procedure.NMOS]["tt"][l3].k
    a1, a3 = kit.avt_v_um(procedure.PAIR), kit.avt_v_um(procedure.NMOS)
    three_sigma_mv = 3e3 * math.sqrt(2 / area * (a1 ** 2 + a3 ** 2 * k3 * l1 ** 2 / (k1 * l3 ** 2)))
    assert 3.8 < three_sigma_mv <= procedure.OFFSET_3SIGMA_V * 1e3
    assert area == pytest.approx(141.84, abs=0.05)
    assert m1["w_um"] * l1 >= area


def test_ekv_meets_the_square_law_in_strong_inversion_and_i_over_n_ut_in_weak():
    k, wl, n = 50e-6, 10.0, 1.6
    # strong: IC near 1e4
    i = 1e4 * 2 * n * n * k * wl * eq.thermal_voltage(27) ** 2
    assert eq.overdrive_ekv(i, k, wl, n, 27) == pytest.approx(eq.overdrive(i, k, wl), rel=0.02)
    assert eq.gm_ekv(i, k, wl, n, 27) == pytest.approx(eq.gm(i, k, wl), rel=0.02)
    # weak: IC near 1e-4, gm = I / (n U_T) with U_T = 25.865 mV at 27 C
    i = 1e-4 * 2 * n * n * k * wl * eq.thermal_voltage(27) ** 2
    assert eq.gm_ekv(i, k, wl, n, 27) == pytest.approx(i / (n * 0.025865), rel=1e-3)
    assert eq.overdrive_ekv(i, k, wl, n, 27) < 0


def test_tail_headroom_by_hand(designed):
    # ss_cold: 1.62 - 0.9 - 0.61897 - 0.09233 = 8.7 mV. V_dsat5 = sqrt(2 x 12 uA / (K5 x 69.92 / 2)).
    fits = _fits(procedure.FIT_CORNERS)
    h = designed["headroom"]["ss_cold"]
    k5 = fits[procedure.PMOS]["ss_cold"][2.0].k
    assert h["vdsat5_v"] == pytest.approx(math.sqrt(2 * 12e-6 / (k5 * 69.92 / 2)), rel=1e-6)
    assert h["headroom_v"] == pytest.approx(1.62 - 0.9 - h["vsg1_v"] - h["vdsat5_v"], abs=1e-12)
    assert h["headroom_v"] * 1e3 == pytest.approx(8.7, abs=0.1)


def test_tail_headroom_widens_until_it_holds(monkeypatch):
    # With ss_cold alone the loop stops at the first pair width and M5 that hold there, and says no
    # shortfall. M5 a step narrower fails there.
    monkeypatch.setattr(procedure, "COLD_CORNERS", ("ss_cold",))
    design = procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT)
    assert design["headroom"]["ss_cold"]["headroom_v"] >= 0
    assert "nothing down to" not in design["steps"][0]
    fits = _fits(procedure.FIT_CORNERS)
    pair_fit = {c: fits[procedure.PAIR][c][1.0] for c in procedure.FIT_CORNERS}
    source_fit = {c: fits[procedure.PMOS][c][2.0] for c in procedure.FIT_CORNERS}
    m1, m5 = design["sizes"]["M1"], design["sizes"]["M5"]
    fewer = m5["m"] - procedure.SOURCE_STEP
    narrower = dict(m5, m=fewer, w_um=fewer * m5["w_finger_um"])
    short = procedure.tail_headroom(pair_fit, source_fit, m1, narrower, 12e-6, 0.9, "ss_cold")
    assert short["headroom_v"] < 0


def test_tail_headroom_short_everywhere_says_where(designed):
    assert designed["sizes"]["M1"]["l_um"] == procedure.PAIR_L_MIN_UM
    assert designed["sizes"]["M5"]["m"] == procedure.SOURCE_WIDEN_MAX * designed["m5_base_fingers"]
    assert designed["headroom"]["sf_cold"]["headroom_v"] < 0
    assert "nothing down to L 1 um holds at sf_cold" in designed["steps"][0]


def test_bias_column_at_one_finger_width_by_hand(designed):
    # M7 at M5's 8.74 um: 8 x 129.75 / 12 = 86.5 fingers, so 88, I6 = 88 / 8 x 12 = 132 uA, +1.73 %
    m5, m7, m8 = (designed["sizes"][name] for name in ("M5", "M7", "M8"))
    assert m5["w_finger_um"] == m7["w_finger_um"] == m8["w_finger_um"] == 8.74
    assert (m5["m"], m7["m"]) == (8, 88)
    assert designed["i6_a"] * 1e6 == pytest.approx(132.0, abs=1e-9)
    assert designed["bias_ratio_error"] * 100 == pytest.approx(1.733, abs=0.001)


def test_m6_current_by_hand(designed):
    # z binds at ff: 12 x 166.50 uS x 0.1575 V / 2 / sqrt(338.7 / 230.3 uA/V^2) = 129.75 uA
    fits = _fits(procedure.FIT_CORNERS)
    second = {c: fits[procedure.NMOS][c][procedure.L6_UM] for c in procedure.LOOP_CORNERS}
    mirror = fits[procedure.NMOS]["tt"][designed["sizes"]["M3"]["l_um"]]
    vov6 = mirror.vt + designed["corners"]["tt"]["vov3_v"] - second["tt"].vt
    ff = designed["corners"]["ff"]
    hand = 12 * ff["gm1_s"] * vov6 / 2 / math.sqrt(second["ff"].k / second["tt"].k)
    assert hand * 1e6 == pytest.approx(129.75, abs=0.01)
    need = designed["i6_a"] / (1 + designed["bias_ratio_error"])
    assert need == pytest.approx(hand, rel=1e-9)
    assert "which need 129.8 uA" in designed["steps"][4]


def test_finger_counts_the_rows_draw(designed):
    sizes = designed["sizes"]
    assert sizes["M1"]["m"] % 8 == 0 and sizes["M3"]["m"] % 4 == 0 and sizes["M5"]["m"] % 4 == 0
    assert sizes["M6"]["m"] % 2 == 0 and sizes["M7"]["m"] % 2 == 0


def _vov6(fits, design):
    """M6's overdrive at tt by the balance condition, from the mirror's V_t and overdrive."""
    mirror = fits[procedure.NMOS]["tt"][design["sizes"]["M3"]["l_um"]]
    return mirror.vt + design["corners"]["tt"]["vov3_v"] - fits[procedure.NMOS]["tt"][procedure.L6_UM].vt


def test_m6_width_and_c1_follow_the_settled_i6(designed):
    # 2 x 132 uA / (230.30 uA/V^2 x 0.15751^2 V^2) x 1 um = 46.205 um, drawn as 6 x 7.705 um, and
    # C1 = 2/3 C_ox W6 L6 = 0.2566 pF. The first guess, 12 x 166.50 uS x 0.15751 V / 2 = 157.35 uA,
    # would draw 6 x 9.18 um and give 0.3057 pF.
    fits = _fits(procedure.FIT_CORNERS)
    k6 = fits[procedure.NMOS]["tt"][procedure.L6_UM].k
    w6 = 2 * designed["i6_a"] / (k6 * _vov6(fits, designed) ** 2) * procedure.L6_UM
    assert w6 == pytest.approx(46.205, abs=1e-3)
    m6 = designed["sizes"]["M6"]
    assert (m6["m"], m6["w_finger_um"]) == procedure.fingers(w6, procedure.ROW_STEP) == (6, 7.705)
    c1 = 2 / 3 * procedure.c_ox() * m6["w_um"] * procedure.L6_UM
    assert designed["c1_f"] * 1e12 == pytest.approx(c1 * 1e12, rel=1e-9)
    assert designed["c1_f"] * 1e12 == pytest.approx(0.2566, abs=1e-4)


def test_m6_current_settles_with_c1_of_its_own_width():
    # A 10 pF load makes p2 bind, so the need depends on C1. The need of 202.96 uA must meet the p2 condition
    # with the C1 of the width it draws itself, not of the first guess's 157.35 uA.
    fits = _fits(procedure.FIT_CORNERS)
    design = procedure.design(fits, 500e3, 5e-12, 0.9, 10e-12, 5e6)
    second = {c: fits[procedure.NMOS][c][procedure.L6_UM] for c in procedure.LOOP_CORNERS}
    vov6 = _vov6(fits, design)
    need = design["i6_a"] / (1 + design["bias_ratio_error"])
    c1 = 2 / 3 * procedure.c_ox() * 2 * need / (second["tt"].k * vov6 ** 2) * procedure.L6_UM ** 2
    cl = design["c2_f"]
    z, p2 = {}, {}
    for c in procedure.LOOP_CORNERS:
        gm1, cc = design["corners"][c]["gm1_s"], design["corners"][c]["cc_f"]
        scale = vov6 / 2 / math.sqrt(second[c].k / second["tt"].k)
        z[c] = procedure.Z_OVER_GB * gm1 * scale
        p2[c] = procedure.P2_OVER_GB * gm1 * (c1 * cl + cc * (c1 + cl)) / cc ** 2 * scale
    assert max(p2.values()) > max(z.values())
    assert need * 1e6 == pytest.approx(max(p2.values()) * 1e6, rel=1e-6)
    assert need * 1e6 == pytest.approx(202.96, abs=0.01)


def test_report_prints_a_headroom_shortfall_as_a_positive_figure(designed, monkeypatch):
    assert designed["headroom"]["sf_cold"]["headroom_v"] * 1e3 == pytest.approx(-45, abs=0.5)
    first = report.procedure_steps(designed)[0]
    assert "It holds at ss_cold (9 mV to spare). It falls short at sf_cold by 45 mV, where" in first

    monkeypatch.setattr(procedure, "COLD_CORNERS", ("ss_cold",))
    first = report.procedure_steps(procedure.design(_fits(procedure.FIT_CORNERS), *DEFAULT))[0]
    assert "It holds at ss_cold (" in first and "short" not in first
