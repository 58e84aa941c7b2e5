"""The promises rule."""
import json
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rhizogrid.checks import promises as rule
from rhizogrid.checks.geometry import METALS, Geometry
from rhizogrid.layout.tech.sky130a.layers import gds

CASES = Path(__file__).parent / "cases" / "promises"

DRAW = {
    "dp": ["diffpair", "--device", "nfet_01v8", "--w", "0.42", "--l", "0.15", "--nf", "2",
           "--pattern", "BAAB", "--dummies", "1", "--ring", "ntap"],
    "dp2": ["diffpair", "--device", "nfet_01v8", "--w", "0.42", "--l", "0.15", "--nf", "2",
            "--pattern", "BAAB", "--dummies", "2", "--ring", "ntap"],
    "mim": ["capmim", "--unit", "2x2", "--groups", "1", "--dummies", "1"],
    "res": ["resarray", "--r", "20k", "--w", "1.41", "--segments", "2", "--dummies", "1"],
    "gp": ["guardring", "--kind", "ptap", "--box", "0,0,10,10"],
    "gn": ["guardring", "--kind", "ntap", "--box", "0,0,10,10"],
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("drawn")
    for name, args in DRAW.items():
        result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", *args, "--name", name,
                                 "--out", str(out)], capture_output=True, text=True)
        assert result.returncode == 0, result.stderr
    return out


def run(gds_path, json_path):
    lines = []
    found, missing = rule.check(gds_path, json_path, out=lines.append)
    return found, missing, lines


def broken(drawn, tmp_path, name, edit):
    """A copy of NAME's views in tmp_path with its GDS flattened and edited by edit(layout, top)."""
    layout = db.Layout()
    layout.read(str(drawn / f"{name}.gds"))
    top = layout.cell(name)
    top.flatten(-1, True)
    edit(layout, top)
    layout.write(str(tmp_path / f"{name}.gds"))
    shutil.copy(drawn / f"{name}.json", tmp_path)
    return run(tmp_path / f"{name}.gds", tmp_path / f"{name}.json")


def erased(drawn, tmp_path, name, layer, box_nm):
    """broken() with one box of layer erased."""
    return broken(drawn, tmp_path, name, lambda layout, top: erase(layout, top, layer, box_nm))


def erase(layout, cell, layer, box_nm):
    shapes = cell.shapes(layout.layer(*gds(layer)))
    kept = db.Region(shapes) - db.Region(db.Box(*box_nm))
    shapes.clear()
    shapes.insert(kept)


def paint(layout, cell, layer, box_nm):
    cell.shapes(layout.layer(*gds(layer))).insert(db.Box(*box_nm))


def promise(drawn, name, kind, index=0):
    data = json.loads((drawn / f"{name}.json").read_text())
    items = data["promises"]["rings"] + data["promises"]["dummies"]
    box = [item["box_um"] for item in items if item["kind"] == kind][index]
    return [round(v * 1000) for v in box]


def the_line(lines, text):
    # the last line is the summary
    hits = [line for line in lines[:-1] if text in line]
    assert len(hits) == 1, lines
    return hits[0]


@pytest.mark.parametrize("name,count", [("dp", 4), ("dp2", 4), ("mim", 8), ("res", 3), ("gp", 1), ("gn", 1)])
def test_clean_drawing_is_found(drawn, name, count):
    found, missing, lines = run(drawn / f"{name}.gds", drawn / f"{name}.json")
    assert (found, missing) == (count, 0), lines


@pytest.mark.parametrize("name", ["gp", "gn"])
def test_ring_with_a_gap_of_one_grid_step_fails(drawn, tmp_path, name):
    x0, y0, x1, y1 = promise(drawn, name, "ptap" if name == "gp" else "ntap")
    # 5 nm gap, left side
    middle = (y0 + y1) // 2
    _, missing, lines = erased(drawn, tmp_path, name, "tap", (x0 - 10, middle, x0 + 1000, middle + 5))
    assert missing == 1 and "not closed" in the_line(lines, "ring")


def test_ring_of_the_wrong_tap_fails(drawn, tmp_path):
    def swap(layout, top):
        psdm, nsdm = layout.layer(*gds("psdm")), layout.layer(*gds("nsdm"))
        top.shapes(nsdm).insert(top.shapes(psdm))
        top.shapes(psdm).clear()
    _, missing, lines = broken(drawn, tmp_path, "gp", swap)
    assert missing == 1 and "under nsdm" in the_line(lines, "ring ptap")


def test_ptap_ring_in_n_well_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "gp", "ptap")
    _, missing, lines = broken(drawn, tmp_path, "gp",
                               lambda layout, top: paint(layout, top, "nwell",
                                                         (x0 - 500, y0 - 500, x1 + 500, y1 + 500)))
    assert missing == 1 and "in N-well" in the_line(lines, "ring ptap")


def test_ntap_ring_out_of_its_well_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "gn", "ntap")
    # well top cut, tap kept
    _, missing, lines = erased(drawn, tmp_path, "gn", "nwell", (x0 - 500, y1 - 1000, x1 + 500, y1 + 500))
    assert missing == 1 and "outside N-well" in the_line(lines, "ring ntap")


@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_ring_without_contacts_on_one_side_fails(drawn, tmp_path, side):
    x0, y0, x1, y1 = promise(drawn, "gp", "ptap")
    band = {"left": (x0 - 10, y0 - 10, x0 + 1000, y1 + 10), "right": (x1 - 1000, y0 - 10, x1 + 10, y1 + 10),
            "bottom": (x0 - 10, y0 - 10, x1 + 10, y0 + 1000), "top": (x0 - 10, y1 - 1000, x1 + 10, y1 + 10)}
    _, missing, lines = erased(drawn, tmp_path, "gp", "licon1", band[side])
    assert missing == 1 and the_line(lines, "ring ptap").endswith(f"no contact on its {side} side")


def test_ring_whose_port_has_no_label_fails(drawn, tmp_path):
    def unlabel(layout, top):
        for metal in METALS:
            shapes = top.shapes(layout.layer(*gds(metal, "label")))
            for shape in [s for s in shapes.each() if s.is_text() and s.text_string == "sub"]:
                shapes.erase(shape)
    _, missing, lines = broken(drawn, tmp_path, "gp", unlabel)
    assert missing == 1 and "has no label" in the_line(lines, "ring ptap")


def test_mos_dummy_with_its_gate_left_floating_fails(drawn, tmp_path):
    gx0, gy0, gx1, gy1 = promise(drawn, "dp", "mos")
    # left finger cut from gate bar
    _, missing, lines = erased(drawn, tmp_path, "dp", "poly", (gx0 - 50, gy1 + 20, gx1 + 50, gy1 + 100))
    assert missing == 1 and "gate not on the tie net" in the_line(lines, "mos at left end")


def test_mos_dummy_removed_fails(drawn, tmp_path):
    gx0, gy0, gx1, gy1 = promise(drawn, "dp", "mos", 1)
    _, missing, lines = erased(drawn, tmp_path, "dp", "poly", (gx0, gy0, gx1, gy1))
    assert missing == 1 and "0 gate(s)" in the_line(lines, "mos at right end")


def test_mos_dummy_with_more_gates_than_promised_fails(drawn, tmp_path):
    # 2 drawn, 1 promised
    data = json.loads((drawn / "dp2.json").read_text())
    data["promises"]["dummies"][0]["count"] = 1
    (tmp_path / "dp2.json").write_text(json.dumps(data))
    _, missing, lines = run(drawn / "dp2.gds", tmp_path / "dp2.json")
    line = the_line(lines, "mos at left end")
    assert missing == 1 and "2 gate(s)" in line and "1 promised" in line


def test_mos_dummy_with_a_source_on_another_net_fails(drawn, tmp_path):
    # The left dummy's outer source (li1 at x -85 to 85 nm) loses its mcon to the s strap and is joined
    # in li1 to the ptap ring on b, while its gate stays on s.
    def to_ring(layout, top):
        erase(layout, top, "mcon", (-85, 40, 85, 370))
        paint(layout, top, "li1", (-700, 150, -85, 250))
    _, missing, lines = broken(drawn, tmp_path, "dp", to_ring)
    assert missing == 1 and "source or drain not on the tie net" in the_line(lines, "mos at left end")


def test_pair_drains_and_source_are_three_nets(drawn):
    geo = Geometry(drawn / "dp.gds", "dp")
    nets = {port: {geo.net_at(metal, point) for metal, point in geo.labels["dp"][port]}
            for port in ("da", "db", "s")}
    assert all(len(n) == 1 and None not in n for n in nets.values()), nets
    assert len({next(iter(n)) for n in nets.values()}) == 3


def test_poly_dummy_with_a_head_untied_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "res", "poly")
    # left dummy's lower head licons
    _, missing, lines = erased(drawn, tmp_path, "res", "licon1", (x0, 0, x1, y0))
    assert missing == 1 and "head not on the tie net" in the_line(lines, "poly at left end")


def test_poly_dummy_removed_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "res", "poly", 1)
    _, missing, lines = erased(drawn, tmp_path, "res", "poly", (x0, y0, x1, y1))
    assert missing == 1 and "no resistor body" in the_line(lines, "poly at right end")


def test_mim_dummy_with_its_top_plate_floating_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "mim", "mim")
    _, missing, lines = erased(drawn, tmp_path, "mim", "via3", (x0, y0, x1, y1))
    assert missing == 1 and "top plate" in the_line(lines, "row 2 col 0")


def test_mim_dummy_with_its_bottom_plate_cut_off_fails(drawn, tmp_path):
    # met3 from bottom plate to tie
    x0, y0, x1, y1 = promise(drawn, "mim", "mim")
    _, missing, lines = erased(drawn, tmp_path, "mim", "met3", (x0 - 500, y1 + 100, x1 + 500, y1 + 300))
    assert missing == 1 and "bottom plate" in the_line(lines, "row 2 col 0")


def test_mim_dummy_removed_fails(drawn, tmp_path):
    x0, y0, x1, y1 = promise(drawn, "mim", "mim", 3)
    _, missing, lines = erased(drawn, tmp_path, "mim", "capm", (x0, y0, x1, y1))
    assert missing == 1 and "no capm" in the_line(lines, "row 1 col 0")


# blocks

def block(drawn, tmp_path, break_in=None):
    """dp placed twice, the second mirrored about x, each in its own copy so that one can be broken."""
    layout = db.Layout()
    layout.read(str(drawn / "dp.gds"))
    first = layout.cell("dp")
    first.flatten(-1, True)
    second = first.dup()
    second.name = "dp_b"
    top = layout.create_cell("blk")
    top.insert(db.CellInstArray(first.cell_index(), db.Trans(0, False, 0, 0)))
    top.insert(db.CellInstArray(second.cell_index(), db.Trans(0, True, 20000, -3000)))
    if break_in:
        gx0, gy0, gx1, gy1 = promise(drawn, "dp", "mos")
        erase(layout, layout.cell(break_in), "poly", (gx0, gy0, gx1, gy1))
    layout.write(str(tmp_path / "blk.gds"))
    shutil.copy(drawn / "dp.json", tmp_path)
    shutil.copy(CASES / "block_twice.json", tmp_path / "blk.json")
    return run(tmp_path / "blk.gds", tmp_path / "blk.json")


def test_block_checks_each_instance(drawn, tmp_path):
    found, missing, lines = block(drawn, tmp_path)
    assert (found, missing) == (8, 0), lines
    # tie on each block net
    assert any(line.startswith("found    xa (dp): dummy mos at left end, on tail_a") for line in lines)
    assert any(line.startswith("found    xb (dp_b): dummy mos at left end, on tail_b") for line in lines)


@pytest.mark.parametrize("cell,instance,other", [("dp", "xa", "xb"), ("dp_b", "xb", "xa")])
def test_block_dummy_removed_from_either_instance_fails(drawn, tmp_path, cell, instance, other):
    found, missing, lines = block(drawn, tmp_path, break_in=cell)
    assert (found, missing) == (7, 1), lines
    assert the_line(lines, "MISSING").startswith(f"MISSING  {instance} ")
    assert f"found    {other} " in "\n".join(lines)


def test_block_instance_not_where_it_says_cannot_run(drawn, tmp_path):
    block(drawn, tmp_path)
    data = json.loads((tmp_path / "blk.json").read_text())
    data["instances"][1]["y_um"] += 1
    (tmp_path / "blk.json").write_text(json.dumps(data))
    with pytest.raises(rule.RuleError, match="not placed"):
        run(tmp_path / "blk.gds", tmp_path / "blk.json")


def test_block_instance_not_mirrored_as_it_says_cannot_run(drawn, tmp_path):
    block(drawn, tmp_path)
    data = json.loads((tmp_path / "blk.json").read_text())
    data["instances"][1]["mirror"] = False
    (tmp_path / "blk.json").write_text(json.dumps(data))
    with pytest.raises(rule.RuleError, match="not placed"):
        run(tmp_path / "blk.gds", tmp_path / "blk.json")


def test_block_instance_promise_file_missing_cannot_run(drawn, tmp_path):
    block(drawn, tmp_path)
    (tmp_path / "dp.json").unlink()
    with pytest.raises(rule.RuleError, match="instance xa: .*cannot read"):
        run(tmp_path / "blk.gds", tmp_path / "blk.json")


# unusable inputs

def cli(*args):
    return subprocess.run([sys.executable, "-m", "rhizogrid.cli", "check", "promises", *map(str, args)],
                          capture_output=True, text=True)


def test_missing_gds(drawn, tmp_path):
    result = cli(tmp_path / "none.gds", drawn / "dp.json")
    assert result.returncode == 2 and "does not exist" in result.stderr


def test_gds_without_the_promised_cell(drawn, tmp_path):
    shutil.copy(drawn / "dp.json", tmp_path / "dp.json")
    result = cli(drawn / "mim.gds", tmp_path / "dp.json")
    assert result.returncode == 2 and "no cell 'dp'" in result.stderr


def test_missing_promise_file(drawn, tmp_path):
    result = cli(drawn / "dp.gds", tmp_path / "none.json")
    assert result.returncode == 2 and "does not exist" in result.stderr


def test_garbled_promise_file(drawn, tmp_path):
    (tmp_path / "dp.json").write_text((drawn / "dp.json").read_text()[:-20])
    result = cli(drawn / "dp.gds", tmp_path / "dp.json")
    assert result.returncode == 2 and "not JSON" in result.stderr


def test_promise_of_an_unknown_kind(drawn, tmp_path):
    data = json.loads((drawn / "dp.json").read_text())
    data["promises"]["dummies"][0]["kind"] = "diode"
    (tmp_path / "dp.json").write_text(json.dumps(data))
    result = cli(drawn / "dp.gds", tmp_path / "dp.json")
    assert result.returncode == 2 and "kind" in result.stderr and "diode" in result.stderr


def test_cli_passes_the_clean_drawing_and_fails_a_broken_one(drawn, tmp_path):
    assert cli(drawn / "gp.gds", drawn / "gp.json").returncode == 0
    x0, y0, x1, y1 = promise(drawn, "gp", "ptap")
    erased(drawn, tmp_path, "gp", "tap", (x0 - 10, y0 + 3000, x0 + 1000, y0 + 3005))
    result = cli(tmp_path / "gp.gds", tmp_path / "gp.json")
    assert result.returncode == 1 and "MISSING" in result.stdout
