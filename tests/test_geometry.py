"""Geometry against netlist (issue 2, Tests): gates, port labels, subcell names, and the check itself.

Each primitive is built by the CLI into a temporary folder; the GDS is then measured with klayout.db
apart from the generator's own list of fingers (rhizogrid.checks.gates).
"""
import json
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rhizogrid.checks.gates import GateCheckError, compare, gds_gates, spice_gates
from rhizogrid.layout.promises import PromiseError, read

# name -> CLI arguments; the first is the op-amp's input pair (Makefile, `pair`)
CELLS = {
    "pair_lvt": ["diffpair", "--device", "pfet_01v8_lvt", "--w", "10", "--l", "1", "--nf", "6",
                 "--pattern", "ABBA", "--dummies", "2"],
    "pair_n": ["diffpair", "--device", "nfet_01v8", "--w", "0.42", "--l", "0.15", "--nf", "2",
               "--pattern", "BAAB", "--dummies", "1"],
    "pair_p": ["diffpair", "--device", "pfet_01v8", "--w", "2", "--l", "0.5", "--nf", "4",
               "--pattern", "ABBA", "--dummies", "2"],
    "mirror_11": ["mirror", "--device", "nfet_01v8", "--w", "2", "--l", "2", "--ratio", "1:1"],
    "mirror_12": ["mirror", "--device", "nfet_01v8", "--w", "2", "--l", "2", "--ratio", "1:2"],
    "mirror_23": ["mirror", "--device", "nfet_01v8", "--w", "2", "--l", "2", "--ratio", "2:3"],
    "mirror_lvt": ["mirror", "--device", "pfet_01v8_lvt", "--w", "2", "--l", "1", "--ratio", "1:1:2"],
}
LABELS = {(67, 5): 67, (68, 5): 68, (69, 5): 69}    # li1, met1, met2 label -> the same metal's pin, /16


def prim(out, name, args):
    r = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", *args, "--name", name,
                        "--out", str(out)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / name


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("prims")
    return {name: prim(out, name, args) for name, args in CELLS.items()}


def top_of(gds):
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    return layout, top


def subcells(gds):
    """Subcell name -> its shapes, layer by layer (the subcells hold no instances)."""
    layout, top = top_of(gds)
    return {c.name: sorted((str(layout.get_info(li)), str(s)) for li in layout.layer_indexes()
                           for s in c.shapes(li).each())
            for c in layout.each_cell() if c.cell_index() != top.cell_index()}


def ports(spice):
    (line,) = [l for l in spice.read_text().splitlines() if l.lower().startswith(".subckt")]
    return line.split()[2:]


@pytest.mark.parametrize("name", CELLS)
def test_gates_match_netlist(built, name):
    gds, net = gds_gates(built[name].with_suffix(".gds")), spice_gates(built[name].with_suffix(".spice"))
    assert compare(gds, net) == [], (gds, net)
    # dummies included: 2 x dummies + units x nf fingers, the units being the pattern drawn
    args = dict(zip(CELLS[name][1::2], CELLS[name][2::2]))
    pattern = json.loads(built[name].with_suffix(".json").read_text())["params"]["pattern"]
    fingers = 2 * int(args.get("--dummies", 2)) + len(pattern) * int(args.get("--nf", 2))
    assert sum(t["count"] for t in gds.values()) == fingers


# ---------------------------------------------------------------- ports, labels, subcells

@pytest.mark.parametrize("name", CELLS)
def test_every_port_labelled_on_a_pin(built, name):
    layout, top = top_of(built[name].with_suffix(".gds"))
    texts, pins = [], {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        if (info.layer, info.datatype) in LABELS:
            texts += [(s.text_string, info.layer, s.text_pos)
                      for s in top.shapes(li).each(db.Shapes.STexts)]
        if info.datatype == 16 and info.layer in LABELS.values():
            pins[info.layer] = db.Region(top.shapes(li))
    for port in ports(built[name].with_suffix(".spice")):
        at = [(layer, pos) for text, layer, pos in texts if text == port]
        assert at, f"port {port} has no label in {top.name}"
        # LVS reads a label on the metal it sits on: a pin of that same metal holds its position
        for layer, pos in at:
            assert any(p.inside(pos) for p in pins.get(layer, db.Region()).each()), \
                f"label {port} at {pos} on {layer}/5 has no {layer}/16 pin under it"


def test_subcell_names_follow_parameters(tmp_path):
    base = CELLS["pair_lvt"][:]
    l2 = base[:]
    l2[l2.index("--l") + 1] = "2"
    one = subcells(prim(tmp_path / "a", "pair", base).with_suffix(".gds"))
    same = subcells(prim(tmp_path / "b", "other", base).with_suffix(".gds"))
    longer = subcells(prim(tmp_path / "c", "pair", l2).with_suffix(".gds"))
    assert set(one) == set(same) and one == same
    mos = lambda cells: {n for n in cells if n.startswith("mos")}
    assert mos(one) and mos(longer) and not mos(one) & mos(longer)
    # a name shared by different builds must hold the same shapes, or two cells placed in one
    # block would clash on it
    for n in set(one) & set(longer):
        assert one[n] == longer[n], n


def test_shared_subcell_names_hold_equal_shapes(built):
    seen = {}
    for name, stem in built.items():
        for cell, shapes in subcells(stem.with_suffix(".gds")).items():
            first = seen.setdefault(cell, (name, shapes))
            assert first[1] == shapes, f"subcell {cell} differs between {first[0]} and {name}"


# ---------------------------------------------------------------- the promise file

def test_promise_file_reads_back(built, tmp_path):
    stem = built["pair_lvt"]
    data = read(stem.with_suffix(".json"))
    assert data["cell"] == "pair_lvt" and data["ports"] == ports(stem.with_suffix(".spice"))
    garbled = tmp_path / "pair_lvt.json"
    garbled.write_text(stem.with_suffix(".json").read_text()[:-20])
    with pytest.raises(PromiseError):
        read(garbled)


# ---------------------------------------------------------------- the check itself

def tally(area, count=1, kind="nfet_01v8"):
    return {kind: {"count": count, "area_um2": area}}


@pytest.mark.parametrize("area,fails", [(1.0101, True), (1.0099, False)])
def test_compare_at_one_percent(area, fails):
    assert bool(compare(tally(1.0), tally(area))) is fails
    assert bool(compare(tally(area), tally(1.0))) is fails


@pytest.mark.parametrize("a,b", [(tally(1.0, 2), tally(1.0, 3)), (tally(1.0), tally(2.0)),
                                 (tally(1.0), tally(1.0, kind="pfet_01v8")),
                                 (tally(1.0), {})])
def test_compare_reports_both_orders(a, b):
    assert compare(a, b) and compare(b, a)


GARBLED = {
    "no_w": ".subckt p d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 L=0.15 nf=1\n.ends\n",
    "no_ends": ".subckt p d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n",
    "no_subckt": "X1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15\n",
    "two_subckts": ".subckt p d\n.ends\n.subckt q d\n.ends\n",
    "w_in_metres": ".subckt p d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 W=1m L=0.15\n.ends\n",
    "nf_zero": ".subckt p d g s b\nX1 d g s b sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=0\n.ends\n",
    "not_a_kit_device": ".subckt p d g s b\nX1 d g s b mystery W=1 L=0.15\n.ends\n",
    "other_element": ".subckt p d g s b\nR1 d s 1k\n.ends\n",
}


def test_garbled_case_file():
    with pytest.raises(GateCheckError, match="garbled_pair.spice:6"):
        spice_gates(Path(__file__).parent / "cases" / "garbled_pair.spice")


@pytest.mark.parametrize("case", GARBLED)
def test_garbled_netlist(tmp_path, case):
    path = tmp_path / "p.spice"
    path.write_text(GARBLED[case])
    with pytest.raises(GateCheckError):
        spice_gates(path)


def test_netlist_units_and_multipliers(tmp_path):
    path = tmp_path / "p.spice"
    path.write_text("* two forms of W and L, nf and m\n.subckt p d g s b\n"
                    "X1 d g s b sky130_fd_pr__nfet_01v8 W=1u L=0.5u nf=2 m=3\n"
                    "X2 d g s b sky130_fd_pr__nfet_01v8\n+ W=2 L=0.5\n.ends\n.end\n")
    assert spice_gates(path) == tally(1 * 0.5 * 6 + 2 * 0.5, count=7)


def test_missing_files(tmp_path):
    with pytest.raises(GateCheckError):
        spice_gates(tmp_path / "none.spice")
    with pytest.raises(GateCheckError):
        gds_gates(tmp_path / "none.gds")


def gds_with(tmp_path, *layers, tops=1):
    """A 1 x 0.5 um gate (poly 66/20 across diff 65/20) under the given layers, 1 nm dbu."""
    layout = db.Layout()
    layout.dbu = 0.001
    cells = [layout.create_cell(f"t{i}") for i in range(tops)]
    shapes = {(65, 20): db.Box(0, 0, 1000, 2000), (66, 20): db.Box(-200, 500, 1200, 1000)}
    shapes.update({ld: db.Box(-500, -500, 1500, 2500) for ld in layers})
    for ld, box in shapes.items():
        cells[0].shapes(layout.layer(*ld)).insert(box)
    path = tmp_path / "g.gds"
    layout.write(str(path))
    return path


def test_gds_kinds(tmp_path):
    assert gds_gates(gds_with(tmp_path, (93, 44))) == tally(0.5)
    assert gds_gates(gds_with(tmp_path, (64, 20), (94, 20))) == tally(0.5, kind="pfet_01v8")
    assert gds_gates(gds_with(tmp_path, (64, 20), (94, 20), (125, 44))) == \
        tally(0.5, kind="pfet_01v8_lvt")


@pytest.mark.parametrize("layers", [(), ((64, 20),), ((94, 20),), ((93, 44), (125, 44))])
def test_gds_gate_of_no_device(tmp_path, layers):
    with pytest.raises(GateCheckError, match=r"gate at \(0\.500, 0\.750\) um"):
        gds_gates(gds_with(tmp_path, *layers))


def test_gds_gate_partly_implanted(tmp_path):
    path = gds_with(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.top_cell().shapes(layout.layer(93, 44)).insert(db.Box(-500, -500, 500, 2500))
    layout.write(str(path))
    with pytest.raises(GateCheckError, match="93/44 part"):
        gds_gates(path)


@pytest.mark.parametrize("tops", [0, 2])
def test_gds_top_cells(tmp_path, tops):
    path = gds_with(tmp_path, (93, 44), tops=2) if tops else tmp_path / "empty.gds"
    if not tops:
        db.Layout().write(str(path))
    with pytest.raises(GateCheckError, match="top cell"):
        gds_gates(path)
