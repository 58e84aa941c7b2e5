"""Precision poly resistor arrays (resarray)."""
import re
import subprocess
import sys

import pytest

from rhizogrid import corners, passives
from rhizogrid.fit import ngspice
from rhizogrid.layout.promises import read


def draw(out, *args):
    run = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", "resarray", *args, "--out",
                          str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def test_value_formula_written_out():
    # 20 kOhm as 2 segments of 1.41 um at tt, 25 C: rs = 2000 Ohm/sq, wc = 1.41 - 0.056 = 1.354 um,
    # one head 188.2 / (1.354 + 1.41) = 68.09 Ohm; a segment of 10 kOhm needs a body of
    # 10000 - 2 x 68.09 = 9863.8 Ohm, l = 9863.8 x 1.354 / 2000 + 0.0592 = 6.737 um, drawn 6.735;
    # drawn: 2 x (2000 x (6.735 - 0.0592) / 1.354 + 2 x 68.09) = 2 x (9860.9 + 136.2) = 19994 Ohm.
    # A head missed is 1.4 % off, a factor 2 in squares 100 %.
    assert passives.head_ohm(1.41) == pytest.approx(68.090, rel=1e-4)
    assert passives.segment_length_um(20e3, 1.41, 2) == 6.735
    assert 2 * passives.xhigh_po_ohm(1.41, 6.735) == pytest.approx(19994.1, rel=1e-4)


def test_views_of_the_rf_array(tmp_path):
    out = draw(tmp_path, "--r", "500k", "--w", "0.69", "--segments", "8", "--dummies", "1",
               "--name", "rf")
    text = (out / "rf.spice").read_text()
    active = re.findall(r"^XR_\d+ (\S+) (\S+) sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815$", text,
                        re.MULTILINE)
    # a-to-b chain, 7 inner nodes
    assert len(active) == 8 and active[0][0] == "a" and active[-1][1] == "b"
    assert all(active[i][1] == active[i + 1][0] for i in range(7))
    assert len(re.findall(r"^XRdummy_\d+ sub sub sub ", text, re.MULTILINE)) == 2
    data = read(out / "rf.json")
    assert data["ports"] == ["a", "b", "sub"] and data["params"]["l"] == 19.815
    assert [(d["kind"], d["place"], d["tie"]) for d in data["promises"]["dummies"]] == \
        [("poly", "left end", "sub"), ("poly", "right end", "sub")]
    assert [(r["kind"], r["net"]) for r in data["promises"]["rings"]] == [("ptap", "sub")]


def test_drawn_value_by_ngspice(tmp_path):
    # the kit's card, not the formula
    out = draw(tmp_path / "v", "--r", "20k", "--w", "1.41", "--segments", "2", "--name", "r")
    deck = ["* the written array, 10 mV across"] + corners.header("tt") + [
        f'.include "{out / "r.spice"}"', "Va a 0 0.01", "X1 a 0 0 r", ".control", "op",
        "let r = 0.01 / -i(va)", 'echo "r_ohm = $&r"', ".endc", ".end", ""]
    ohms = ngspice.measure(tmp_path / "sim", "\n".join(deck), ["r_ohm"])["r_ohm"]
    assert ohms == pytest.approx(20e3, rel=0.01)
    assert ohms == pytest.approx(2 * passives.xhigh_po_ohm(1.41, 6.735), rel=0.002)


def test_three_segments_without_dummies(tmp_path):
    out = draw(tmp_path, "--r", "30k", "--w", "0.35", "--segments", "3", "--dummies", "0",
               "--name", "r3")
    text = (out / "r3.spice").read_text()
    assert "Rdummy" not in text and read(out / "r3.json")["promises"]["dummies"] == []
    assert len(re.findall(r"^XR_\d+ .* sky130_fd_pr__res_xhigh_po_0p35 ", text, re.MULTILINE)) == 3


def test_ptap_guard_ring_on_the_substrate_net(tmp_path):
    draw(tmp_path, "--r", "20k", "--w", "1.41", "--segments", "2", "--dummies", "1", "--ring", "ptap",
         "--name", "rr")
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "check", "promises", tmp_path / "rr.gds",
                             tmp_path / "rr.json"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
