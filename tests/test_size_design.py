"""The sizing's equations, pole fit and corner picks against hand calculations, without ngspice."""
import math

import numpy as np
import pytest

from rhizogrid.fit.report import pick
from rhizogrid.size import equations as eq
from rhizogrid.size import fitdata, gap, polefit, procedure

TWO_PI = 2 * math.pi


def test_eq3_against_hand_calculation():
    # I5 = 8 uA, lambda2 = 0.03, lambda4 = 0.04, I6 = 100 uA, lambda6 = 0.06, lambda7 = 0.015,
    # gm6 = 600 uS, Cc = 1 pF: (4e-6 * 0.07) * (100e-6 * 0.075) / (600e-6 * 1e-12)
    # = 2.8e-7 * 7.5e-6 / 6e-16 = 3500 rad/s = 557.0 Hz
    p1 = eq.p1_rad(8e-6, 0.03, 0.04, 100e-6, 0.06, 0.015, 600e-6, 1e-12)
    assert p1 == pytest.approx(3500, rel=1e-9)
    assert eq.hz(p1) == pytest.approx(557.04, rel=1e-4)


def test_eq4_against_hand_calculation():
    # gm6 = 600 uS, Cc = 1 pF, C1 = 0.1 pF, C2 = 2 pF:
    # 600e-6 * 1e-12 / (0.2e-24 + 2e-24 + 0.1e-24) = 6e-16 / 2.3e-24 = 2.6087e8 rad/s = 41.52 MHz;
    # C1 and C2 swapped give 6e-16 / (0.2 + 0.1 + 2) e-24, the same: eq. 4 is symmetric in them,
    # so the swap is caught by the value with C2 = C_L, not by symmetry
    p2 = eq.p2_rad(600e-6, 1e-12, 0.1e-12, 2e-12)
    assert p2 == pytest.approx(2.6087e8, rel=1e-4)
    assert eq.hz(p2) == pytest.approx(41.52e6, rel=1e-3)
    # a missing 2 pi would read 2.6e8 as Hz: six times the figure above
    assert eq.hz(p2) < p2 / 6


def test_margin_of_a_known_two_pole_loop():
    # A = 1e4 / ((1 + s/p1)(1 + s/p2)), p1 = 100 Hz, p2 = 1 MHz: |A| = 1 near 0.786 MHz
    # (with x = f_u / 1 MHz, 1 / x^2 = 1 + x^2 in closed form: x^2 = 0.618, x = 0.786), margin
    # 90 - atan(0.786) = 51.8 deg
    f = eq.grid_hz(1, 1e9, 400)
    a = eq.opamp(2j * np.pi * f, 1e4, TWO_PI * 100, TWO_PI * 1e6, TWO_PI * 1e15)
    pm, fu = eq.margin_deg(f, a)
    assert fu == pytest.approx(0.786e6, rel=5e-3)
    assert pm == pytest.approx(90 - math.degrees(math.atan(fu / 1e6)), abs=0.1)


def test_crossing_between_grid_points_is_interpolated():
    # A = 1e4 / (1 + j f / 150 Hz) crosses 1 at 150 x sqrt(1e8 - 1) = 1.500 MHz with 90 deg of margin;
    # at 10 points a decade the nearest grid point below is 1.259 MHz, 16 % low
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
    # beta = (1 + s Rf Cf) / (1 + s Rf (Cf + Cin)): 1 at DC, Cf / (Cf + Cin) far above both corners
    s = 2j * np.pi * np.array([1e-3, 1e12])
    b = eq.feedback(s, 500e3, 1e-12, 5e-12)
    assert abs(b[0]) == pytest.approx(1, rel=1e-6)
    assert abs(b[1]) == pytest.approx(1 / 6, rel=1e-4)


def test_thermal_noise_by_hand():
    # 27 C, gm1 = 50 uS, gm3 = 25 uS: 2 x 8kT/3 / gm1 x 1.5 = 2 x 1.1051e-20 / 5e-5 x 1.5 = 6.630e-16 V^2/Hz
    assert eq.thermal_en2(27, 50e-6, 25e-6) * 1e18 == pytest.approx(663.0, rel=1e-3)
    # R_f alone: 4kT/R = 1.6576e-20 / 5e5 = 3.315e-26 A^2/Hz, 0.1821 pA/rtHz
    assert math.sqrt(eq.tia_in2(27, 500e3, 0.0, 50e3, 5e-12)) * 1e12 == pytest.approx(0.1821, rel=1e-3)


def test_tia_noise_with_the_opamp_by_hand():
    # 27 C, R_f 500 kOhm, e_n^2 = 1e-14 V^2/Hz, 10 pF at `in`, 50 kHz:
    # 3.315e-26 + 1e-14 x (1 / (5e5)^2 + (2 pi 5e4 x 1e-11)^2) = 3.315e-26 + 1e-14 x (4e-12 + 9.870e-12)
    # = 1.7185e-25 A^2/Hz. With f in place of omega the capacitive term falls by (2 pi)^2, and the sum
    # to 0.44 of this
    assert eq.tia_in2(27, 500e3, 1e-14, 50e3, 10e-12) * 1e24 == pytest.approx(0.17185, rel=1e-3)


@pytest.mark.parametrize("p1, p2, z", [(400.0, 30e6, 50e6), (1e3, 5e6, 200e6), (50.0, 80e6, 40e6)])
def test_pole_fit_recovers_synthetic_response(p1, p2, z):
    f = np.logspace(0, 9, 451)
    h = eq.opamp(2j * np.pi * f, 2e4, TWO_PI * p1, TWO_PI * p2, TWO_PI * z)
    r = polefit.fit(f, h)
    assert eq.hz(r["p1_rad"]) == pytest.approx(p1, rel=0.01)
    assert eq.hz(r["p2_rad"]) == pytest.approx(p2, rel=0.01)
    assert eq.hz(r["z_rad"]) == pytest.approx(z, rel=0.01)
    assert r["a0"] == pytest.approx(2e4, rel=0.01)


def test_pole_fit_finds_left_half_plane_zero_negative():
    # a left-half-plane zero comes out negative: the sign of z is read, not assumed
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
    # |V_DS| - |V_DSAT|: M1 0.5 - 0.2 V, M6 0.1 - 0.15 V (in triode)
    r = gap.regions({"m1_vds": -0.5, "m1_vdsat": -0.2, "m6_vds": 0.1, "m6_vdsat": 0.15}, ["M1", "M6"])
    assert r == pytest.approx({"M1": 0.3, "M6": -0.05}, abs=1e-12)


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


def test_dominant_without_enough_poles_or_a_rhp_zero_fails():
    with pytest.raises(gap.GapError):
        gap.dominant([-_rad(500)], [_rad(50e6)])
    with pytest.raises(gap.GapError):
        gap.dominant([-_rad(500), -_rad(40e6)], [-_rad(50e6)])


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
    for dev in (procedure.PAIR, procedure.NMOS, procedure.PMOS):
        table = fitdata.load(root, dev, procedure.CORNERS, run_missing=False)["table"]
        out[dev] = {c: table[c] for c in order}
    return out


DEFAULT = (500e3, 5e-12, 0.9, 2e-12, 5e6)


@pytest.fixture(scope="module")
def designed():
    return procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)


def test_design_and_its_worst_corners_do_not_depend_on_corner_order():
    a = procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)
    b = procedure.design(_fits(("ff", "ss", "tt")), *DEFAULT)
    assert a == b
    # the slow corner for GBW is ss (least K, highest temperature, cap high), the tightest input range
    # top is ff (largest |V_t|), the noisiest ss (R_f hot and low)
    assert a["worst"]["gbw"] == "ss" and a["worst"]["icmr_top"] == "ff" and a["worst"]["noise"] == "ss"


def test_design_worst_margins_are_the_least(designed):
    d = designed
    pm = {c: p["pm_deg"] for c, p in d["corners"].items()}
    loop = {c: p["loop_pm_deg"] for c, p in d["corners"].items()}
    assert pm == pytest.approx({"tt": 78.31, "ss": 78.85, "ff": 77.61}, abs=0.01)
    assert loop == pytest.approx({"tt": 75.14, "ss": 72.83, "ff": 75.45}, abs=0.01)
    assert d["worst"]["pm"] == "ff" and d["worst"]["loop_pm"] == "ss"


def test_cc_floor_of_a_large_load_counts_units_at_tt():
    # 0.22 x 10 pF / 206.045 fF = 10.68, so 11 units; the unit at ss (234.06 fF) would give 10. The GBW
    # alone asks for 7
    d = procedure.design(_fits(("tt", "ss", "ff")), 500e3, 5e-12, 0.9, 10e-12, 5e6)
    assert d["cc_units"] == 11


def test_pair_overdrive_under_the_fit_window_fails(monkeypatch):
    # 0.08 V at tt is under the window's 0.1 V
    monkeypatch.setattr(procedure, "PAIR_VOV_V", 0.08)
    with pytest.raises(procedure.DesignError, match="outside the fit window"):
        procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)


def test_design_noise_at_tt_by_hand(designed):
    # R_f at 27 C 497.585 kOhm, e_n^2 2.972e-16 V^2/Hz, at `in` C_s 5 pF, C_f 0.824 pF and the pair
    # 0.824 pF: 3.331e-26 + 2.972e-16 x (4.039e-12 + (2 pi 5e4 x 6.648e-12)^2) = 3.581e-26 A^2/Hz,
    # 0.1892 pA/rtHz. C_f left out of the sum would read 0.1884
    d = designed
    p = d["corners"]["tt"]
    assert p["rf_ohm"] * 1e-3 == pytest.approx(497.585, abs=1e-3)
    assert (p["cf_f"] * 1e12, d["cin_f"] * 1e12) == pytest.approx((0.824, 0.824), abs=1e-3)
    assert p["in_a"] * 1e12 == pytest.approx(0.18924, rel=2e-4)


def test_design_pair_meets_the_offset_budget_by_pelgrom(designed):
    # pair and mirror referred to the input at L1 = L3, both devices of each counted:
    # sigma^2 = (2 / W1 L1) (A1^2 + A3^2 K3 / K1). The pair at 74.2 x 4 um = 296.8 um2 gives 4.00 mV at
    # 3 sigma; without the 2 the pair would be half as wide and read 5.66 mV here
    from rhizogrid import kit
    fits = _fits(("tt", "ss", "ff"))
    m1, m3 = designed["sizes"]["M1"], designed["sizes"]["M3"]
    assert m1["l_um"] == m3["l_um"]
    area = m1["w_um"] * m1["l_um"]
    k1 = fits[procedure.PAIR]["tt"][m1["l_um"]].k
    k3 = fits[procedure.NMOS]["tt"][m3["l_um"]].k
    a1, a3 = kit.avt_v_um(procedure.PAIR), kit.avt_v_um(procedure.NMOS)
    three_sigma_mv = 3e3 * math.sqrt(2 / area * (a1 ** 2 + a3 ** 2 * k3 / k1))
    assert 3.8 < three_sigma_mv <= procedure.OFFSET_3SIGMA_V * 1e3
    assert area == pytest.approx(296.8, abs=0.05)
