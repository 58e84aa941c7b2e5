"""`rhizogrid fit` on the kit, held against a second measurement at one point for each device: ngspice's
own operating point, in a deck written here, at tt and L = 1 um.

- V_t against BSIM4's vth at the window's centre: the device's sign, within 0.15 V. ngspice gives vth in
  the n-channel sense (positive for a PMOS), so it is signed by the polarity here.
- K through eq. 1, K W / 2L (V_GS - V_t)^2 (1 + |V_DS| / V_A), against I_D there: within 10 %.
- V_A against I_D / g_ds - |V_DS| at the bias of the V_A tangent (eq. 1 gives I_D / g_ds = V_A + V_DS):
  within 25 %.
Each tolerance catches a factor of 2 and a sign.
"""
import json
import os
import subprocess
import sys

import pytest

from rhizogrid import corners, kit

W, L, CORNER = 10.0, 1.0, "tt"


def _popen(args, cwd):
    return subprocess.Popen(args, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))


def _op_deck(dev, rec):
    s = -1 if dev.polarity == "p" else 1
    centre = sum(abs(v) for v in rec["window_vgs_v"]) / 2
    m = f"@m.x{{}}.m{dev.model}"
    return centre, "\n".join([
        "* second measurement: BSIM4's operating point at the fit's window centre and V_A bias",
        f".lib {kit.model_library()} {CORNER}",
        f".temp {corners.TEMP_C[CORNER]:g}",
        f"Vd d 0 {s * 0.9}",
        f"Vg1 g1 0 {s * centre:.6f}",
        f"Vg2 g2 0 {rec['va_vgs_v']:.6f}",
        f"X1 d g1 0 0 {dev.model} w={W:g} l={L:g}",
        f"X2 d g2 0 0 {dev.model} w={W:g} l={L:g}",
        ".control", "op",
        f"print {m.format(1)}[vth] {m.format(1)}[id] {m.format(2)}[id] {m.format(2)}[gds]",
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Every device fitted by the command as a user types it, all at once; then each one's op deck."""
    root = tmp_path_factory.mktemp("fit")
    procs = {d: _popen([sys.executable, "-m", "rhizogrid.cli", "fit", "--device", d, "--corners", CORNER,
                        "--l", f"{L:g}", "--w", f"{W:g}", "--out", str(root / "out")], root)
             for d in kit.DEVICES}
    out = {}
    for d, p in procs.items():
        stdout, stderr = p.communicate()
        assert p.returncode == 0, stderr
        out[d] = {"stdout": stdout, "json": json.loads((root / "out" / f"{d}.json").read_text())}
    ops = {}
    for d in kit.DEVICES:
        dev = kit.device(d)
        rec = out[d]["json"]["points"][0]
        centre, text = _op_deck(dev, rec)
        folder = root / "op" / d
        folder.mkdir(parents=True)
        (folder / "op.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        ops[d] = (centre, _popen(["ngspice", "-b", "op.sp"], folder))
    for d, (centre, p) in ops.items():
        stdout, stderr = p.communicate()
        assert p.returncode == 0, stdout + stderr
        vals = {}
        for line in stdout.splitlines():
            if line.startswith("@m.x"):
                name, value = line.split("=")
                vals[(name.strip()[4], name.split("[")[1].split("]")[0])] = float(value)
        assert len(vals) == 4, stdout
        out[d].update(centre=centre, op=vals)
    return out


@pytest.mark.parametrize("name", kit.DEVICES)
def test_vt_against_bsim4_vth(fitted, name):
    dev = kit.device(name)
    sign = -1 if dev.polarity == "p" else 1
    vt = fitted[name]["json"]["points"][0]["vt_v"]
    assert vt * sign > 0
    assert vt == pytest.approx(sign * fitted[name]["op"][("1", "vth")], abs=0.15)


@pytest.mark.parametrize("name", kit.DEVICES)
def test_k_against_the_simulated_current(fitted, name):
    r = fitted[name]["json"]["points"][0]
    vov = fitted[name]["centre"] - abs(r["vt_v"])
    model = r["k_a_per_v2"] * W / (2 * L) * vov ** 2 * (1 + 0.9 / r["va_v"])
    assert model == pytest.approx(abs(fitted[name]["op"][("1", "id")]), rel=0.10)


@pytest.mark.parametrize("name", kit.DEVICES)
def test_va_against_id_over_gds(fitted, name):
    r = fitted[name]["json"]["points"][0]
    op = fitted[name]["op"]
    assert r["va_v"] == pytest.approx(abs(op[("2", "id")]) / op[("2", "gds")] - 0.9, rel=0.25)


def test_written_files(fitted):
    j = fitted["pfet_01v8_lvt"]["json"]
    assert j["generator"].startswith("written by `rhizogrid fit --device pfet_01v8_lvt")
    assert j["units"]["k_a_per_v2"].startswith("A/V^2") and j["transfer_vds_v"] == -0.9
    assert [(p["corner"], p["l_um"], p["temp_c"]) for p in j["points"]] == [("tt", 1.0, 27.0)]
    lines = fitted["pfet_01v8_lvt"]["stdout"].splitlines()
    assert lines[1].split()[:4] == ["corner", "T", "C", "L"] and lines[2].split()[:3] == ["tt", "27", "1"]


def test_a_failed_run_is_an_error(tmp_path):
    # L 25 um is longer than every bin of the kit's models: ngspice finds no model and stops
    r = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "fit", "--device", "nfet_01v8", "--corners",
                        "tt", "--l", "25", "--out", str(tmp_path / "out")], cwd=tmp_path,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "could not find a valid modelname" in r.stderr, r.stderr
    assert not (tmp_path / "out" / "nfet_01v8.json").exists()
    assert not (tmp_path / "out" / "nfet_01v8.png").exists()
