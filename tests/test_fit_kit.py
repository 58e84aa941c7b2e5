"""`rhizogrid fit` on the kit against ngspice's own operating point at tt and L = 1 um."""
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


def _op_deck(device, record):
    """BSIM4's operating point at the fit window's centre (X1) and at the V_A bias (X2)."""
    sign = -1 if device.polarity == "p" else 1
    centre = sum(abs(v) for v in record["window_vgs_v"]) / 2
    vector = f"@m.x{{}}.m{device.model}"
    return centre, "\n".join([
        "* second measurement: BSIM4's operating point at the fit's window centre and V_A bias",
        f".lib {kit.model_library()} {CORNER}",
        f".temp {corners.TEMP_C[CORNER]:g}",
        f"Vd d 0 {sign * 0.9}",
        f"Vg1 g1 0 {sign * centre:.6f}",
        f"Vg2 g2 0 {record['va_vgs_v']:.6f}",
        f"X1 d g1 0 0 {device.model} w={W:g} l={L:g}",
        f"X2 d g2 0 0 {device.model} w={W:g} l={L:g}",
        ".control", "op",
        f"print {vector.format(1)}[vth] {vector.format(1)}[id] {vector.format(2)}[id] "
        f"{vector.format(2)}[gds]",
        ".endc", ".end", ""])


@pytest.fixture(scope="module")
def fitted(tmp_path_factory):
    """Every device fitted by the command as a user types it, all at once; then each one's op deck."""
    root = tmp_path_factory.mktemp("fit")

    # fits
    fits = {name: _popen([sys.executable, "-m", "rhizogrid.cli", "fit", "--device", name,
                          "--corners", CORNER, "--l", f"{L:g}", "--w", f"{W:g}", "--out", str(root / "out")],
                         root)
            for name in kit.DEVICES}
    out = {}
    for name, process in fits.items():
        stdout, stderr = process.communicate()
        assert process.returncode == 0, stderr
        out[name] = {"stdout": stdout, "json": json.loads((root / "out" / f"{name}.json").read_text())}

    # operating points
    ops = {}
    for name in kit.DEVICES:
        centre, text = _op_deck(kit.device(name), out[name]["json"]["points"][0])
        folder = root / "op" / name
        folder.mkdir(parents=True)
        (folder / "op.sp").write_text(text)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        ops[name] = (centre, _popen(["ngspice", "-b", "op.sp"], folder))
    for name, (centre, process) in ops.items():
        stdout, stderr = process.communicate()
        assert process.returncode == 0, stdout + stderr
        values = {}
        for line in stdout.splitlines():
            if line.startswith("@m.x"):
                vector, value = line.split("=")
                values[(vector.strip()[4], vector.split("[")[1].split("]")[0])] = float(value)
        assert len(values) == 4, stdout
        out[name].update(centre=centre, op=values)
    return out


# tolerances catch 2x and sign

@pytest.mark.parametrize("name", kit.DEVICES)
def test_vt_against_bsim4_vth(fitted, name):
    sign = -1 if kit.device(name).polarity == "p" else 1
    vt = fitted[name]["json"]["points"][0]["vt_v"]
    assert vt * sign > 0
    # ngspice vth: positive for PMOS
    assert vt == pytest.approx(sign * fitted[name]["op"][("1", "vth")], abs=0.15)


@pytest.mark.parametrize("name", kit.DEVICES)
def test_k_against_the_simulated_current(fitted, name):
    record = fitted[name]["json"]["points"][0]
    vov = fitted[name]["centre"] - abs(record["vt_v"])
    model = record["k_a_per_v2"] * W / (2 * L) * vov ** 2 * (1 + 0.9 / record["va_v"])
    assert model == pytest.approx(abs(fitted[name]["op"][("1", "id")]), rel=0.10)


@pytest.mark.parametrize("name", kit.DEVICES)
def test_va_against_id_over_gds(fitted, name):
    record = fitted[name]["json"]["points"][0]
    op = fitted[name]["op"]
    # I_D/g_ds = V_A + V_DS
    assert record["va_v"] == pytest.approx(abs(op[("2", "id")]) / op[("2", "gds")] - 0.9, rel=0.25)


def test_written_files(fitted):
    written = fitted["pfet_01v8_lvt"]["json"]
    assert written["generator"].startswith("written by `rhizogrid fit --device pfet_01v8_lvt")
    assert written["units"]["k_a_per_v2"].startswith("A/V^2") and written["transfer_vds_v"] == -0.9
    points = [(point["corner"], point["l_um"], point["temp_c"]) for point in written["points"]]
    assert points == [("tt", 1.0, 27.0)]
    lines = fitted["pfet_01v8_lvt"]["stdout"].splitlines()
    assert lines[1].split()[:4] == ["corner", "T", "C", "L"] and lines[2].split()[:3] == ["tt", "27", "1"]


def test_a_failed_run_is_an_error(tmp_path):
    # 25 um: beyond every model bin
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "fit", "--device", "nfet_01v8",
                             "--corners", "tt", "--l", "25", "--out", str(tmp_path / "out")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 1 and "could not find a valid modelname" in result.stderr, result.stderr
    assert not (tmp_path / "out" / "nfet_01v8.json").exists()
    assert not (tmp_path / "out" / "nfet_01v8.png").exists()
