"""The sizing's equations, pole fit and corner picks against hand calculations, without ngspice."""
import math

import numpy as np
import pytest

from rhizogrid.fit.report import pick
from rhizogrid.size import equations as eq
from rhizogrid.size import fitdata, gap, polefit, procedure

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
    for device in (procedure.PAIR, procedure.NMOS, procedure.PMOS):
        table = fitdata.load(root, device, procedure.CORNERS, run_missing=False)["table"]
        out[device] = {c: table[c] for c in order}
    return out


DEFAULT = (500e3, 5e-12, 0.9, 2e-12, 5e6)


@pytest.fixture(scope="module")
def designed():
    return procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)


def test_design_and_its_worst_corners_do_not_depend_on_corner_order():
    forward = procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)
    backward = procedure.design(_fits(("ff", "ss", "tt")), *DEFAULT)
    assert forward == backward
    # GBW is slowest at ss (least K, hot, high cap), the input range's top lowest at ff (largest |V_t|)
    # and noise highest at ss (R_f hot and low).
    worst = forward["worst"]
    assert worst["gbw"] == "ss" and worst["icmr_top"] == "ff" and worst["noise"] == "ss"


def test_design_worst_margins_are_the_least(designed):
    pm = {c: p["pm_deg"] for c, p in designed["corners"].items()}
    loop = {c: p["loop_pm_deg"] for c, p in designed["corners"].items()}
    assert pm == pytest.approx({"tt": 78.31, "ss": 78.85, "ff": 77.61}, abs=0.01)
    assert loop == pytest.approx({"tt": 75.14, "ss": 72.83, "ff": 75.45}, abs=0.01)
    assert designed["worst"]["pm"] == "ff" and designed["worst"]["loop_pm"] == "ss"


def test_cc_floor_of_a_large_load_counts_units_at_tt():
    # 0.22 x 10 pF / 206.045 fF = 10.68, so 11 units. The ss unit (234.06 fF) would give 10 and the GBW
    # alone 7.
    design = procedure.design(_fits(("tt", "ss", "ff")), 500e3, 5e-12, 0.9, 10e-12, 5e6)
    assert design["cc_units"] == 11


def test_pair_overdrive_under_the_fit_window_fails(monkeypatch):
    # under the window's 0.1 V
    monkeypatch.setattr(procedure, "PAIR_VOV_V", 0.08)
    with pytest.raises(procedure.DesignError, match="outside the fit window"):
        procedure.design(_fits(("tt", "ss", "ff")), *DEFAULT)


def test_design_noise_at_tt_by_hand(designed):
    # 3.331e-26 + 2.972e-16 x (4.039e-12 + (2 pi 5e4 x 6.648e-12)^2) = 3.581e-26 A^2/Hz, with C_s, C_f
    # and the pair at `in`. Without C_f it would read 0.1884 pA/rtHz.
    tt = designed["corners"]["tt"]
    assert tt["rf_ohm"] * 1e-3 == pytest.approx(497.585, abs=1e-3)
    assert (tt["cf_f"] * 1e12, designed["cin_f"] * 1e12) == pytest.approx((0.824, 0.824), abs=1e-3)
    assert tt["in_a"] * 1e12 == pytest.approx(0.18924, rel=2e-4)


def test_design_pair_meets_the_offset_budget_by_pelgrom(designed):
    # sigma^2 = (2 / W1 L1) (A1^2 + A3^2 K3 / K1) at L1 = L3, 4.00 mV at 3 sigma for 296.8 um2. Without
    # the 2 the pair would be half as wide and read 5.66 mV here.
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
