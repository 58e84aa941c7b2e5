"""`rhizogrid prim row`: the fingers of one device in one row, and its views."""
import subprocess
import sys

import pytest

from rhizogrid.layout.prims import row
from rhizogrid.layout.promises import read

# CLI arguments by cell
CELLS = {
    "least": ["--device", "nfet_01v8_lvt", "--w", "0.42", "--l", "0.35", "--nf", "2", "--dummies", "0"],
    "nlvt": ["--device", "nfet_01v8_lvt", "--w", "1", "--l", "0.5", "--nf", "4", "--dummies", "1"],
    "nlvt_gp": ["--device", "nfet_01v8_lvt", "--w", "1", "--l", "0.5", "--nf", "4", "--dummies", "1",
                "--ring", "ptap"],
    "p_gn": ["--device", "pfet_01v8", "--w", "2", "--l", "2", "--nf", "6", "--dummies", "2",
             "--ring", "ntap"],
}


def cli(*args):
    return subprocess.run([sys.executable, "-m", "rhizogrid.cli", *map(str, args)], capture_output=True,
                          text=True)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("rows")
    for name, args in CELLS.items():
        result = cli("prim", "row", *args, "--name", name, "--out", out)
        assert result.returncode == 0, result.stderr
    return out


def subcircuit(path):
    """(ports, device lines) of a one-subcircuit netlist."""
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0][0] == ".subckt" and lines[-1] == [".ends"]
    return lines[0][2:], lines[1:-1]


def test_least_row_writes_its_three_views(drawn):
    assert sorted(path.name for path in drawn.glob("least.*")) == ["least.gds", "least.json", "least.spice"]
    ports, devices = subcircuit(drawn / "least.spice")
    assert ports == ["d", "g", "s", "b"]
    assert len(devices) == 2
    for device in devices:
        assert device[5:] == ["sky130_fd_pr__nfet_01v8_lvt", "W=0.42", "L=0.35", "nf=1"]
    assert sorted(device[1:5] for device in devices) == [["d", "g", "s", "b"]] * 2


def test_dummies_tie_to_the_source(drawn):
    _, devices = subcircuit(drawn / "nlvt.spice")
    assert [device[1:5] for device in devices] == \
        [["s", "s", "s", "b"]] + [["d", "g", "s", "b"]] * 4 + [["s", "s", "s", "b"]]


def test_promises_name_the_dummies_and_the_body_ring(drawn):
    data = read(drawn / "nlvt.json")
    assert data["prim"] == "row" and data["ports"] == ["d", "g", "s", "b"]
    dummies = data["promises"]["dummies"]
    assert [(d["kind"], d["place"], d["count"], d["tie"]) for d in dummies] == \
        [("mos", "left end", 1, "s"), ("mos", "right end", 1, "s")]
    assert [(r["kind"], r["net"]) for r in data["promises"]["rings"]] == [("ptap", "b")]


def test_least_row_promises_no_dummy(drawn):
    data = read(drawn / "least.json")
    assert data["promises"]["dummies"] == []
    assert [(r["kind"], r["net"]) for r in data["promises"]["rings"]] == [("ptap", "b")]


def test_ptap_guard_around_an_nmos_row_is_on_its_body(drawn):
    data = read(drawn / "nlvt_gp.json")
    assert data["ports"] == ["d", "g", "s", "b"]
    assert [(r["kind"], r["net"]) for r in data["promises"]["rings"]] == [("ptap", "b"), ("ptap", "b")]


def test_ntap_guard_around_a_pmos_row_is_the_last_port(drawn):
    data = read(drawn / "p_gn.json")
    assert data["ports"] == ["d", "g", "s", "b", "well"]
    assert [(r["kind"], r["net"]) for r in data["promises"]["rings"]] == [("ntap", "b"), ("ntap", "well")]
    assert [d["count"] for d in data["promises"]["dummies"]] == [2, 2]
    ports, devices = subcircuit(drawn / "p_gn.spice")
    assert ports == data["ports"] and len(devices) == 6 + 2 * 2


@pytest.mark.parametrize("name", list(CELLS))
def test_promises_rule_passes(drawn, name):
    result = cli("check", "promises", drawn / f"{name}.gds", drawn / f"{name}.json")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "MISSING" not in result.stdout


# the engine, as other code calls it

def params(**changes):
    base = dict(device="nfet_01v8_lvt", w=0.42, l=0.35, nf=2, dummies=0, name="r")
    base.update(changes)
    return base


def test_spec_takes_the_cli_parameters():
    spec = row.spec(params(ring="ntap"))
    assert (spec.w, spec.l, spec.nf, spec.pattern, spec.dummies) == (420, 350, 2, "A", 0)
    assert spec.ports == ["d", "g", "s", "b", "well"] and row.PORTS == ["d", "g", "s", "b"]


def test_build_views_writes_into_the_folder(tmp_path):
    paths = row.build_views(params(), tmp_path)
    assert sorted(path.name for path in paths.values()) == ["r.gds", "r.json", "r.spice"]
    assert read(paths["json"])["params"] == params()


@pytest.mark.parametrize("changes,says", [(dict(l=0.345), "poly.1b"),
                                          (dict(device="pfet_01v8_hvt"), "no MOS template"),
                                          (dict(nf=3), "nf is even")])
def test_build_refuses(tmp_path, changes, says):
    with pytest.raises(ValueError, match=says):
        row.build_views(params(**changes), tmp_path)
    assert list(tmp_path.iterdir()) == []
