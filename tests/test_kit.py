"""Kit facts read from $PDK_ROOT and from a two-bin case file."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

from rhizogrid import corners, kit

CASES = Path(__file__).parent / "cases"


def test_lvt_pair_lmin():
    # least lmin of the kit's bins
    assert kit.device("pfet_01v8_lvt").l_min_um == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("name,polarity", [("nfet_01v8", "n"), ("pfet_01v8", "p")])
def test_core_minima(name, polarity):
    device = kit.device(name)
    assert device.polarity == polarity and device.model == "sky130_fd_pr__" + name
    assert 0.15 <= device.l_min_um <= 0.5
    assert 0.3 <= device.w_min_um <= 0.5


def test_corners():
    assert {"tt", "ss", "ff", "sf", "fs"} <= set(kit.corner_sections())
    assert kit.model_library().name == "sky130.lib.spice"


def _includes(lines):
    return [line.rsplit("/", 1)[-1].rstrip('"') for line in lines if line.startswith(".include")]


@pytest.mark.parametrize("corner, temperature, passive", [
    ("tt", "27", "nom"), ("ss", "125", "high"), ("ff", "-40", "low"),
    ("ss_cold", "-40", "high"), ("sf_cold", "-40", "nom"), ("ff_hot", "125", "low")])
def test_corner_header_loads_its_passives_at_its_temperature(corner, temperature, passive):
    lines = corners.header(corner)
    assert lines[-1] == f".temp {temperature}"
    files = _includes(lines)
    for kind in ("res", "cap"):
        found = [f for f in files if f.startswith(f"parameters_{kind}_")]
        assert found == [f"parameters_{kind}_{passive}.spice"]

    # a crossing's devices are its process's
    process = corners.section(corner)
    passives = ("parameters_res_", "parameters_cap_", "res_")
    devices = [f for f in files if not f.startswith(passives)]
    assert f"parameters_fet_{process}.spice" in devices and f"{process}.spice" in devices
    assert devices == [f for f in _includes(corners.header(process)) if not f.startswith(passives)]
    assert f"process {process}," in lines[0]


def test_unknown_device():
    with pytest.raises(kit.KitError, match="pfet_01v8_lvt"):
        kit.device("nokit_pfet")


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.device("pfet_01v8")


def test_empty_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.pdk_root()


def test_other_kit(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.pdk_root()


def _fake_kit(monkeypatch, tmp_path, text):
    continuous = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    continuous.mkdir(parents=True)
    if text is not None:
        (continuous / "models_fet.spice").write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return continuous / "models_fet.spice"


def test_min_over_bins(monkeypatch, tmp_path):
    _fake_kit(monkeypatch, tmp_path, (CASES / "models_fet_two_bins.spice").read_text())
    device = kit.device("pfet_01v8_lvt")
    assert (device.l_min_um, device.w_min_um, device.polarity) == (0.35, 0.42, "p")


def test_missing_model_file(monkeypatch, tmp_path):
    path = _fake_kit(monkeypatch, tmp_path, None)
    with pytest.raises(kit.KitError, match=str(path)):
        kit.device("pfet_01v8_lvt")


def test_card_without_lmin(monkeypatch, tmp_path):
    text = (CASES / "models_fet_two_bins.spice").read_text().replace("lmin = 3.5E-7 ", "")
    _fake_kit(monkeypatch, tmp_path, text)
    with pytest.raises(kit.KitError, match="lmin"):
        kit.device("pfet_01v8_lvt")


def test_unreadable_size(monkeypatch, tmp_path):
    text = (CASES / "models_fet_two_bins.spice").read_text().replace("3.5E-7", "{lmin_x}")
    _fake_kit(monkeypatch, tmp_path, text)
    with pytest.raises(kit.KitError, match="lmin_x"):
        kit.device("pfet_01v8_lvt")


def test_device_not_in_file(monkeypatch, tmp_path):
    _fake_kit(monkeypatch, tmp_path, (CASES / "models_fet_two_bins.spice").read_text())
    with pytest.raises(kit.KitError, match="sky130_fd_pr__nfet_01v8"):
        kit.device("nfet_01v8")


def test_cli_without_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", "diffpair",
                             "--device", "pfet_01v8_lvt", "--w", "2", "--l", "1", "--out", str(out)],
                            cwd=tmp_path, env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("rhizogrid: error:") and "PDK_ROOT" in result.stderr
    assert not out.exists() and not (tmp_path / "build").exists()
