"""MiM capacitor arrays (capmim)."""
import subprocess
import sys

import klayout.db as db
import pytest

from rhizogrid import corners, passives
from rhizogrid.fit import ngspice
from rhizogrid.layout.prims import centroid
from rhizogrid.layout.prims.pattern import PatternError
from rhizogrid.layout.promises import read


def draw(out, *args):
    run = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", "capmim", *args, "--out",
                          str(out)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def swap(rows):
    return [row.translate(str.maketrans("AB", "BA")) for row in rows]


@pytest.mark.parametrize("counts", [[1, 4], [2, 2], [7, 4], [2, 4, 2], [7], [3]])
def test_grid_holds_its_counts_on_one_centroid(counts):
    rows = centroid.grid(counts)
    assert centroid.check(rows, counts) == rows


@pytest.mark.parametrize("counts", [[1, 4], [7, 4], [6, 1], [2, 4]])
def test_grid_in_both_orders_is_the_same_up_to_naming(counts):
    assert centroid.grid(counts) == swap(centroid.grid(counts[::-1]))


def test_shape_takes_the_smallest_grid():
    # aspect ratio at most 2
    assert centroid._shape(5, True) == (3, 3)
    assert centroid._shape(4, False) == (2, 2)
    assert centroid._shape(2, False) == (1, 2)
    assert centroid._shape(11, True) == (3, 5)


def test_pattern_just_off_centroid_is_refused():
    with pytest.raises(PatternError, match="centroid"):
        centroid.check(centroid.parse("..B/BAB/.B."), [1, 4])


def _shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes, labels = {}, {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # Kept as strings, because a Region is empty once its layout is freed.
        polygons = sorted(str(p) for p in db.Region(top.begin_shapes_rec(index)).merged().each())
        if polygons:
            shapes[(info.layer, info.datatype)] = polygons
        cursor = top.begin_shapes_rec(index)
        while not cursor.at_end():
            if cursor.shape().is_text():
                text = cursor.shape().text
                labels[text.string] = (text.x, text.y)
            cursor.next()
    return shapes, labels


def test_layout_in_both_orders_is_the_same_up_to_naming(tmp_path):
    a = draw(tmp_path / "a", "--unit", "2x2", "--groups", "1,4", "--name", "m")
    b = draw(tmp_path / "b", "--unit", "2x2", "--groups", "4,1", "--name", "m")
    (shapes_a, labels_a), (shapes_b, labels_b) = _shapes(a / "m.gds"), _shapes(b / "m.gds")
    assert shapes_a.keys() >= {(70, 20), (71, 20), (89, 44), (69, 20)}
    assert shapes_a == shapes_b
    rename = {"top1": "top2", "top2": "top1", "bot1": "bot2", "bot2": "bot1", "tie": "tie"}
    assert {rename[k]: v for k, v in labels_a.items()} == labels_b


def test_views_of_a_1_to_4_array(tmp_path):
    out = draw(tmp_path, "--unit", "10x10", "--groups", "1,4", "--name", "m")
    text = (out / "m.spice").read_text()
    # top plate first, kit pin order
    assert text.count("top1 bot1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10") == 1
    assert text.count("top2 bot2 sky130_fd_pr__cap_mim_m3_1 W=10 L=10") == 4
    # 4 fillers + 16 ring
    assert text.count("tie tie sky130_fd_pr__cap_mim_m3_1") == 20
    data = read(out / "m.json")
    assert data["ports"] == ["top1", "bot1", "top2", "bot2", "tie"]
    dummies = data["promises"]["dummies"]
    assert len(dummies) == 20 and {d["kind"] for d in dummies} == {"mim"}
    assert sum(d["place"].startswith("ring") for d in dummies) == 16
    assert {d["tie"] for d in dummies} == {"tie"}
    assert all(round(d["box_um"][2] - d["box_um"][0], 3) == 10 for d in dummies)


def test_no_dummy_no_tie_port(tmp_path):
    out = draw(tmp_path, "--unit", "2x2", "--groups", "2,2", "--dummies", "0", "--name", "m")
    assert read(out / "m.json")["ports"] == ["top1", "bot1", "top2", "bot2"]
    assert ".subckt m top1 bot1 top2 bot2\n" in (out / "m.spice").read_text()
    assert "tie" not in (out / "m.spice").read_text().split("\n", 1)[1]


def test_group_value_by_card_by_formula_and_by_ngspice(tmp_path):
    # 2 fF/um2 x (2 + 0.15)^2
    assert passives.mim_farad(2, 2, "tt") * 1e15 == pytest.approx(9.245, rel=1e-4)
    out = draw(tmp_path / "v", "--unit", "2x2", "--groups", "2,2", "--name", "m")
    deck = ["* one kit unit, and group 1 of the written array"] + corners.header("tt") + [
        f'.include "{out / "m.spice"}"',
        "Vu u 0 dc 0 ac 1", "XC u 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2",
        "Vg g 0 dc 0 ac 1", "Xm g 0 0 0 0 m",
        ".control", "ac lin 1 1meg 1meg",
        "let cu = imag(-i(vu)) / (2 * pi * 1e6)", "let cg = imag(-i(vg)) / (2 * pi * 1e6)",
        'echo "c_unit = $&cu"', 'echo "c_group = $&cg"', ".endc", ".end", ""]
    values = ngspice.measure(tmp_path / "sim", "\n".join(deck), ["c_unit", "c_group"])
    assert values["c_unit"] * 1e15 == pytest.approx(passives.mim_farad(2, 2, "tt") * 1e15, rel=0.005)
    # each unit is half the group
    assert values["c_group"] * 1e15 == pytest.approx(2 * values["c_unit"] * 1e15, rel=0.005)


@pytest.mark.parametrize("corner, femtofarads", [("ss", 234.06), ("ff", 179.96)])
def test_unit_at_the_slow_and_fast_corners_by_hand(corner, femtofarads):
    # ss takes the high cap corner, 2.23 fF/um2 x (10 + 0.245)^2 um2 = 234.06 fF, and ff the low one,
    # 1.78 fF/um2 x (10 + 0.055)^2 um2 = 179.96 fF.
    assert passives.mim_farad(10, 10, corner) * 1e15 == pytest.approx(femtofarads, abs=0.01)
