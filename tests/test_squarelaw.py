"""The square-law fit on synthetic data of known K, V_t and V_A, and on garbled sweeps."""
import math

import numpy as np
import pytest

from rhizogrid.fit import deck, run, squarelaw
from rhizogrid.kit import Device

NMOS = Device("nfet_01v8", "n", "m", 0.42, 0.15)
PMOS = Device("pfet_01v8_lvt", "p", "m", 0.42, 0.35)
W, L = 10.0, 1.0


def ids(vgs, vds, k, vt, va, l=L):
    """eq. 1 of *Cryogenic transimpedance amplifier for micromechanical capacitive sensors* in
    magnitudes, with the triode region below V_DS,sat and no current below V_t."""
    vov = np.clip(vgs - vt, 0.0, None)
    sat = np.minimum(vds, vov)
    return k * W / l * (vov * sat - sat ** 2 / 2) * (1 + vds / va)


def sweeps(device, k, vt, va, step=deck.VGS_STEP_V, subthreshold=True):
    """Transfer and output columns signed as ngspice writes them, the output in the order of run.biases."""
    sign = -1.0 if device.polarity == "p" else 1.0
    vgs = np.arange(0, round(1.8 / step) + 1) * step
    current = ids(vgs, deck.VDS_SAT_V, k, vt, va)
    if subthreshold:
        # weak-inversion tail, negligible in window
        current = current + np.where(vgs < vt, 1e-9 * np.exp((vgs - vt) / 0.04), 0.0)
    transfer = [sign * vgs, sign * current]
    vds = np.arange(0, 181) * deck.VDS_STEP_V
    output = [sign * vds] + [sign * ids(vt + overdrive, vds, k, vt, va) for overdrive in run.OVERDRIVES_V]
    return transfer, output


def fitted(device, transfer, output):
    fits, curves = run.transfer_fits(device, "tt", [L], transfer)
    return run.records(device, "tt", W, [L], fits, curves, output)[0]


@pytest.mark.parametrize("device, vt", [(NMOS, 0.55), (PMOS, 0.45)])
def test_synthetic_square_law_recovered(device, vt):
    k, va = 120e-6, 8.0
    record = fitted(device, *sweeps(device, k, vt, va))
    sign = -1 if device.polarity == "p" else 1
    assert record["vt_v"] == pytest.approx(sign * vt, rel=1e-3)
    assert record["k_a_per_v2"] == pytest.approx(k, rel=1e-3)
    assert record["va_v"] == pytest.approx(va, rel=1e-3)
    assert record["lambda_per_v"] == pytest.approx(1 / va, rel=1e-3)
    # k_sat = K(1 + V_DS/V_A)
    assert record["k_sat_a_per_v2"] == pytest.approx(k * (1 + deck.VDS_SAT_V / va), rel=1e-3)
    low, high = sorted(abs(v) for v in record["window_vgs_v"])
    assert low == pytest.approx(vt + 0.1, abs=deck.VGS_STEP_V)
    assert high == pytest.approx(vt + 0.5, abs=deck.VGS_STEP_V)
    assert all(math.copysign(1, v) == sign for v in record["window_vgs_v"])
    # 81 points, V_t on the grid
    assert record["window_points"] == 81 and record["r2"] > 0.999999


def test_each_length_reads_its_own_output_columns():
    # Without its step per L, a column index reads the 1 um curves twice (8 and 8 V).
    k, vt, lengths, early_v = 100e-6, 0.5, [1.0, 2.0], {1.0: 8.0, 2.0: 16.0}
    vgs = np.arange(0, round(1.8 / deck.VGS_STEP_V) + 1) * deck.VGS_STEP_V
    transfer = [vgs] + [ids(vgs, deck.VDS_SAT_V, k, vt, early_v[l], l) for l in lengths]
    vds = np.arange(0, 181) * deck.VDS_STEP_V
    fits, curves = run.transfer_fits(NMOS, "tt", lengths, transfer)
    output = [vds] + [ids(vt + overdrive, vds, k, vt, early_v[l], l)
                      for l in lengths for overdrive in run.OVERDRIVES_V]
    records = run.records(NMOS, "tt", W, lengths, fits, curves, output)
    assert [record["l_um"] for record in records] == lengths
    assert [record["va_v"] for record in records] == pytest.approx([8.0, 16.0], rel=1e-3)
    assert [record["k_a_per_v2"] for record in records] == pytest.approx([k, k], rel=1e-3)


def test_vt_sign_follows_the_device_not_the_data():
    nmos = fitted(NMOS, *sweeps(NMOS, 100e-6, 0.5, 10.0))
    pmos = fitted(PMOS, *sweeps(PMOS, 100e-6, 0.5, 10.0))
    assert nmos["vt_v"] == pytest.approx(-pmos["vt_v"]) and nmos["vt_v"] > 0


def test_pmos_columns_read_as_nmos_are_refused():
    transfer, output = sweeps(PMOS, 100e-6, 0.5, 10.0)
    with pytest.raises(run.FitFailed, match="does not rise"):
        fitted(NMOS, transfer, output)


def test_current_of_the_wrong_sign_is_refused():
    transfer, output = sweeps(NMOS, 100e-6, 0.5, 10.0)
    with pytest.raises(run.FitFailed, match="transfer sweep: a current of the wrong sign"):
        fitted(NMOS, [transfer[0], -transfer[1]], output)
    with pytest.raises(run.FitFailed, match="output sweep: a current of the wrong sign"):
        fitted(NMOS, transfer, [output[0]] + [-c for c in output[1:]])


def test_nan_in_sweep_is_an_error():
    transfer, output = sweeps(NMOS, 100e-6, 0.5, 10.0)
    transfer[1][150] = float("nan")
    with pytest.raises(run.FitFailed, match="NaN"):
        fitted(NMOS, transfer, output)
    transfer, output = sweeps(NMOS, 100e-6, 0.5, 10.0)
    output[2][90] = float("nan")
    with pytest.raises(run.FitFailed, match="NaN"):
        fitted(NMOS, transfer, output)


@pytest.mark.parametrize("current, refused", [(-1.1e-15, True), (-0.9e-15, False)])
def test_negative_current_just_past_the_limit(current, refused):
    transfer, output = sweeps(NMOS, 100e-6, 0.5, 10.0, subthreshold=False)
    transfer[1][0] = current
    output[2][0] = current
    if refused:
        with pytest.raises(run.FitFailed, match="wrong sign"):
            fitted(NMOS, transfer, output)
    else:
        assert fitted(NMOS, transfer, output)["vt_v"] == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("step, vt, refused", [(0.1, 0.5, False), (0.1, 0.45, True)])
def test_window_of_five_points_fits_and_of_four_fails(step, vt, refused):
    # V_t off the grid: 4 points
    v = np.arange(0, 19) * step
    i = ids(v, deck.VDS_SAT_V, 100e-6, vt, 10.0)
    if refused:
        with pytest.raises(squarelaw.FitError, match="4 points in the window"):
            squarelaw.vt_and_slope(v, i)
    else:
        fit = squarelaw.vt_and_slope(v, i)
        assert fit["points"] == 5 and fit["vt_v"] == pytest.approx(vt, rel=1e-3)


@pytest.mark.parametrize("step, refused", [(0.15, False), (0.2, True)])
def test_tangent_of_five_points_fits_and_of_four_fails(step, refused):
    v = np.arange(0, round(1.8 / step) + 1) * step
    i = ids(0.7, v, 100e-6, 0.5, 10.0)
    if refused:
        with pytest.raises(squarelaw.FitError, match="4 points"):
            squarelaw.early(v, i)
    else:
        fit = squarelaw.early(v, i)
        assert fit["points"] == 5 and fit["va_v"] == pytest.approx(10.0, rel=1e-3)


def test_repeated_voltage_step_is_an_error():
    v = np.arange(0, 361) * 0.005
    v[200] = v[199]
    with pytest.raises(squarelaw.FitError, match="does not rise at every step"):
        squarelaw.vt_and_slope(v, ids(v, deck.VDS_SAT_V, 100e-6, 0.5, 10.0))


def test_zero_current_in_saturation_is_an_error():
    # 0.9 V, inside the tangent
    v = np.arange(0, 181) * 0.01
    i = ids(0.7, v, 100e-6, 0.5, 10.0)
    i[90] = 0.0
    with pytest.raises(squarelaw.FitError, match="a current of zero in saturation"):
        squarelaw.early(v, i)


def test_biases_run_over_the_overdrives_within_each_length():
    biases = run.biases([1.0, 2.0], {1.0: {"vt_v": 0.5}, 2.0: {"vt_v": 0.6}})
    assert [l for l, _ in biases] == [1.0, 1.0, 1.0, 2.0, 2.0, 2.0]
    assert [v for _, v in biases] == pytest.approx([0.6, 0.7, 0.8, 0.7, 0.8, 0.9], abs=1e-9)


def test_flat_or_falling_output_is_an_error():
    v = np.arange(0, 181) * 0.01
    with pytest.raises(squarelaw.FitError, match="does not rise"):
        squarelaw.early(v, np.full_like(v, 1e-5))


def test_no_conduction_is_an_error():
    v = np.arange(0, 361) * 0.005
    with pytest.raises(squarelaw.FitError, match="never rises"):
        squarelaw.vt_and_slope(v, np.zeros_like(v))


def test_columns_of_unequal_length_are_an_error():
    with pytest.raises(squarelaw.FitError, match="equal length"):
        squarelaw.vt_and_slope([0.0, 0.1, 0.2], [0.0, 1e-6])


def _degraded(theta):
    # mobility reduction moves the window
    v = np.arange(0, 361) * 0.005
    vov = np.clip(v - 0.5, 0.0, None)
    return v, 100e-6 * vov ** 2 / (1 + theta * vov)


@pytest.mark.parametrize("limit, refused", [(3, True), (4, False)])
def test_window_settling_at_the_iteration_limit(monkeypatch, limit, refused):
    # settles after 4 fits
    monkeypatch.setattr(squarelaw, "MAX_ITERATIONS", limit)
    v, i = _degraded(2.0)
    if refused:
        with pytest.raises(squarelaw.FitError, match="still moved after 3 fits"):
            squarelaw.vt_and_slope(v, i)
    else:
        assert squarelaw.vt_and_slope(v, i)["iterations"] == 4


def test_window_that_never_settles_is_an_error():
    v, i = _degraded(3.0)
    with pytest.raises(squarelaw.FitError, match="still moved after 10 fits"):
        squarelaw.vt_and_slope(v, i)
