"""The TIA as a block: the op-amp and the feedback network placed whole from their GDS, the sensor
node between them, one substrate net, its promises and its refusals."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from drawing import draw_block
from rhizogrid.checks import promises as rule
from rhizogrid.checks.geometry import Geometry
from rhizogrid.layout.blocks import tia
from rhizogrid.layout.blocks.block import Block, BlockError, strip
from rhizogrid.layout.tech.sky130a import rules as R

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
NETLIST = CELLS / "tia.spice"
FAULTS = ROOT / "tests" / "faults"
METALS = ("li1", "met1", "met2", "met3", "met4")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("tia")
    for block in ("ota", "tia_fb", "tia"):
        draw_block(block, CELLS / f"{block}.spice", out)
    return out


@pytest.fixture(scope="module")
def block(drawn):
    return tia.draw(tia.read(NETLIST), blocks=drawn / "blocks")


@pytest.fixture(scope="module")
def geometry(drawn):
    return Geometry(drawn / "blocks" / "tia.gds", "tia")


def test_every_promise_of_tia_is_found(drawn):
    # own ring, ota's 31, tia_fb's 19
    lines = []
    found, missing = rule.check(drawn / "blocks" / "tia.gds", drawn / "blocks" / "tia.json", out=lines.append)
    assert (found, missing) == (51, 0), lines
    assert any(line.startswith("found    ota (ota)/pair (ota_pair): ring") for line in lines)


def test_each_placed_block_reports_its_promises_on_the_tia_nets(drawn):
    # tia_fb's sub is the TIA's vss, its a the TIA's in
    lines = []
    rule.check(drawn / "blocks" / "tia.gds", drawn / "blocks" / "tia.json", out=lines.append)
    assert "found    fb (tia_fb): ring ptap, on vss" in lines
    assert "found    fb (tia_fb)/rf (tia_fb_rf): ring ptap, on vss" in lines
    assert not any(line.endswith(" on sub") for line in lines), lines


def test_ports_in_the_subcircuit_order(drawn):
    data = json.loads((drawn / "blocks" / "tia.json").read_text())
    assert data["ports"] == ["in", "vb", "out", "fb", "ibias", "vdd", "vss"]
    assert [instance["promises"] for instance in data["instances"]] == ["ota.json", "tia_fb.json"]


def net_of(geometry, port):
    """The cluster of the net under the top cell's label of a port."""
    ((metal, point),) = geometry.labels["tia"][port][:1]
    net = geometry.net_at(metal, point)
    assert net is not None, port
    return net


def metal_of(geometry, net):
    region = db.Region()
    for metal in METALS:
        conductor = geometry.conductors[metal]
        for cluster in geometry.l2n.netlist().top_circuits()[0].each_net():
            if cluster.cluster_id == net:
                region += geometry.l2n.shapes_of_net(cluster, conductor, True)
    return region


@pytest.mark.parametrize("port,other", [("in", "vb"), ("in", "out"), ("in", "fb"), ("vb", "out"),
                                        ("fb", "out"), ("vss", "vdd"), ("in", "vss")])
def test_ports_are_on_their_own_nets(geometry, port, other):
    assert net_of(geometry, port) != net_of(geometry, other)


def test_one_substrate_net_joins_every_ring(geometry, block):
    # the TIA's ring, the op-amp's outer ring and the feedback network's, in metal
    vss = net_of(geometry, "vss")
    for instance in ("ota", "fb"):
        ring = block.outer_ring(instance)
        point = strip(ring, "bottom").center()
        assert geometry.net_at("met1", (point.x, point.y)) == vss, instance


@pytest.mark.parametrize("instance", ["ota", "fb"])
def test_the_strap_reaches_each_block_outermost_ring(block, instance):
    # outermost ring, and a strap on it
    ring = block.outer_ring(instance)
    assert ring.enlarged(R.IMPLANT_ENC, R.IMPLANT_ENC) == block.instances[instance].box
    strips = db.Region(ring) - db.Region(ring.enlarged(-R.TAP_W, -R.TAP_W))
    assert not (block.wires["vss"]["met1"] & strips).is_empty()


def test_the_sense_node_keeps_away_from_fb_and_out(geometry, block):
    # in's own wires, 8 um from fb and out
    own = db.Region()
    for region in block.wires["in"].values():
        own += region
    for port in ("fb", "out"):
        near = own.separation_check(metal_of(geometry, net_of(geometry, port)), 8000)
        assert near.is_empty(), port


def test_the_sense_node_runs_above_the_feedback_network(block):
    # up from the gap, then across
    fb, ota = block.instances["fb"].box, block.instances["ota"].box
    column = block.wires["in"]["met3"].merged().bbox()
    row = block.wires["in"]["met2"].merged().bbox()
    assert fb.left < column.left and column.right < fb.right and column.top > fb.top
    assert row.bottom > fb.top + R.BLOCK_HALO and row.right > ota.left
    assert row.top < ota.top


def test_feedback_network_stands_left_of_the_opamp(block):
    fb, ota = block.instances["fb"].box, block.instances["ota"].box
    assert ota.left - fb.right == tia.GAP
    assert block.instances["fb"].transform == "MY"


# ------------------------------------------------------------ the strap's side

@pytest.mark.parametrize("inner,side", [
    (db.Box(1000, 5000, 9000, 9000), "left"),       # 1000 left, 1000 right: the first of a tie
    (db.Box(3000, 5000, 9500, 9000), "right"),      # 3000 left, 500 right
    (db.Box(500, 5000, 7000, 9000), "left"),        # 500 left, 3000 right
    (db.Box(3000, 200, 7000, 7000), "bottom"),      # 200 below
    (db.Box(3000, 3000, 7000, 9900), "top"),        # 100 above
])
def test_strap_crosses_where_the_rings_lie_closest(inner, side):
    outer = db.Box(0, 0, 10000, 10000)
    box = tia._strap(outer, inner)
    touches = {"left": box.left == outer.left, "right": box.right == outer.right,
               "bottom": box.bottom == outer.bottom, "top": box.top == outer.top}
    assert [key for key, value in touches.items() if value] == [side]
    # across the gap onto the inner ring's strip
    assert (box & inner).width() * (box & inner).height() == tia.STRAP * R.TAP_W


# ------------------------------------------------------------ refusals

def edited(tmp_path, old, new):
    text = NETLIST.read_text()
    changed, made = re.subn(old, new, text, flags=re.MULTILINE)
    assert made == 1
    path = tmp_path / "tia.spice"
    path.write_text(changed)
    return path


@pytest.mark.parametrize("old,new,match", [
    (r"^\.subckt tia in vb out fb", ".subckt tia in vb fb out", "expected .subckt tia in vb out fb"),
    (r"^Xfb .*\n", "", "tia holds no tia_fb"),
    (r"^Xfb in fb vss tia_fb", "Xfb in fb vss tia_fb\nXfb2 in fb vss tia_fb", "a second tia_fb"),
    (r"^Xfb in fb vss tia_fb", "Xfb in fb vss rf_500k", "not rf_500k"),
    (r"^Xfb in fb vss tia_fb", "Xfb in fb vss", "not vss"),
])
def test_read_refuses(tmp_path, old, new, match):
    with pytest.raises(BlockError, match=re.escape(match)):
        tia.read(edited(tmp_path, old, new))


@pytest.mark.parametrize("old,new,match", [
    (r"^Xfb in fb vss tia_fb", "Xfb ibias fb vss tia_fb", "must meet exactly one input"),
    (r"^Xota vb in out", "Xota in in out", "must meet exactly one input"),
    (r"^Xfb in fb vss tia_fb", "Xfb in fb vdd tia_fb", "the one substrate net"),
    (r"^Xota vb in out ibias vdd vss ota", "Xota vb in out ibias vdd ota", "6 ports"),
    (r"^Xota vb in out ibias vdd vss ota", "Xota vb in out vdd vdd vss ota", "the port ibias is on neither"),
])
def test_draw_refuses(tmp_path, drawn, old, new, match):
    with pytest.raises(BlockError, match=re.escape(match)):
        tia.draw(tia.read(edited(tmp_path, old, new)), blocks=drawn / "blocks")


def test_draw_takes_swapped_inputs(tmp_path, drawn):
    # the sense node on the non-inverting input is drawn as the netlist says
    path = edited(tmp_path, r"^Xota vb in out", "Xota in vb out")
    block = tia.draw(tia.read(path), blocks=drawn / "blocks")
    assert block.instances["ota"].nets["inp"] == "in"


@pytest.mark.parametrize("missing", ["ota.gds", "tia_fb.json"])
def test_draw_refuses_a_block_not_drawn(tmp_path, drawn, missing):
    shutil.copytree(drawn / "blocks", tmp_path / "blocks")
    (tmp_path / "blocks" / missing).unlink()
    with pytest.raises(BlockError, match="draw the block"):
        tia.draw(tia.read(NETLIST), blocks=tmp_path / "blocks")


def test_a_block_asked_again_from_its_files_is_the_same_cell(tmp_path, drawn):
    blocks = copied(drawn, tmp_path)
    block = Block("t", substrate="vss")
    first = block.subblock("ota", blocks / "ota.gds", blocks / "ota.json")
    assert block.subblock("ota", blocks / "ota.gds", blocks / "ota.json") is first
    shutil.copy(blocks / "ota.gds", tmp_path / "other.gds")
    with pytest.raises(BlockError, match="asked for twice, from different sources"):
        block.subblock("ota", tmp_path / "other.gds", blocks / "ota.json")


def test_draw_refuses_a_primitive_file_for_a_block(tmp_path, drawn):
    shutil.copytree(drawn / "blocks", tmp_path / "blocks")
    shutil.copy(drawn / "prims" / "ota_pair.json", tmp_path / "blocks" / "ota.json")
    with pytest.raises(BlockError, match="not the promise file of the block ota"):
        tia.draw(tia.read(NETLIST), blocks=tmp_path / "blocks")


def test_draw_refuses_a_garbled_block_file(tmp_path, drawn):
    shutil.copytree(drawn / "blocks", tmp_path / "blocks")
    (tmp_path / "blocks" / "tia_fb.json").write_text("{ not json")
    with pytest.raises(BlockError, match="not JSON"):
        tia.draw(tia.read(NETLIST), blocks=tmp_path / "blocks")


def test_block_command_without_the_blocks_exits_2(tmp_path):
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "block", "tia",
                             str(NETLIST), "--prims", str(tmp_path / "prims"), "--out", str(tmp_path / "blocks")],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "draw the block ota first" in result.stderr
    assert not (tmp_path / "blocks" / "tia.gds").exists()


# ------------------------------------------------------------ the promises rule on a block in a block

def copied(drawn, tmp_path):
    """The drawn blocks and primitives in a folder of the test's own; returns its blocks folder."""
    for part in ("blocks", "prims"):
        shutil.copytree(drawn / part, tmp_path / part)
    return tmp_path / "blocks"


def test_missing_ring_inside_a_placed_block_is_found_missing(drawn, tmp_path):
    # the op-amp's N-well ring loses its left strip, in the TIA's file only
    blocks = copied(drawn, tmp_path)
    layout = db.Layout()
    layout.read(str(blocks / "tia.gds"))
    data = json.loads((blocks / "ota.json").read_text())
    ring = next(ring for ring in data["promises"]["rings"] if ring["kind"] == "ntap")
    left = strip(db.Box(*(round(v * 1000) for v in ring["box_um"])), "left")
    doomed = [instance for instance in layout.cell("ota").each_inst()
              if instance.cell.name.startswith("ntap") and instance.bbox().overlaps(left)
              and instance.bbox().height() > instance.bbox().width()]
    assert len(doomed) == 1
    doomed[0].delete()
    layout.write(str(blocks / "tia.gds"))
    lines = []
    found, missing = rule.check(blocks / "tia.gds", blocks / "tia.json", out=lines.append)
    assert (found, missing) == (50, 1), lines
    assert any(line.startswith("MISSING  ota (ota): ring ntap, on vdd") for line in lines), lines


def test_a_block_that_places_itself_is_refused(drawn, tmp_path):
    blocks = copied(drawn, tmp_path)
    data = json.loads((blocks / "tia.json").read_text())
    data["instances"][1] |= {"promises": "tia.json", "nets": {port: port for port in data["ports"]}}
    (blocks / "tia.json").write_text(json.dumps(data))
    with pytest.raises(rule.RuleError, match="places itself"):
        rule.check(blocks / "tia.gds", blocks / "tia.json", out=lambda line: None)


def test_a_placed_block_moved_in_the_file_is_refused(drawn, tmp_path):
    blocks = copied(drawn, tmp_path)
    data = json.loads((blocks / "tia.json").read_text())
    data["instances"][1]["y_um"] += 0.005
    (blocks / "tia.json").write_text(json.dumps(data))
    with pytest.raises(rule.RuleError, match=re.escape("fb (tia_fb) is not placed where")):
        rule.check(blocks / "tia.gds", blocks / "tia.json", out=lambda line: None)


def test_a_primitive_inside_a_placed_block_moved_in_its_file_is_refused(drawn, tmp_path):
    # the op-amp's own file, read through the TIA's, places its pair a grid step off
    blocks = copied(drawn, tmp_path)
    data = json.loads((blocks / "ota.json").read_text())
    pair = next(instance for instance in data["instances"] if instance["name"] == "pair")
    pair["x_um"] += 0.005
    (blocks / "ota.json").write_text(json.dumps(data))
    with pytest.raises(rule.RuleError, match=re.escape("ota (ota)/pair (ota_pair) is not placed where")):
        rule.check(blocks / "tia.gds", blocks / "tia.json", out=lambda line: None)


# ------------------------------------------------------------ the merged file

def test_a_subcell_shared_by_both_blocks_is_written_once(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "blocks" / "tia.gds"))
    names = [cell.name for cell in layout.each_cell()]
    assert len(names) == len(set(names))
    assert not any("$" in name for name in names)
    ota, fb = (set(layout.cell(name).called_cells()) for name in ("ota", "tia_fb"))
    assert ota & fb, "the two blocks share no template cell, so the case is not exercised"


def test_each_placed_block_is_its_own_gds_cell_unchanged(drawn):
    # XOR against each block's own file
    whole = db.Layout()
    whole.read(str(drawn / "blocks" / "tia.gds"))
    for name in ("ota", "tia_fb"):
        alone = db.Layout()
        alone.read(str(drawn / "blocks" / f"{name}.gds"))
        for index in alone.layer_indexes():
            info = alone.get_info(index)
            theirs = db.Region(alone.cell(name).begin_shapes_rec(index))
            target = whole.find_layer(info)
            ours = db.Region() if target is None else db.Region(whole.cell(name).begin_shapes_rec(target))
            assert (theirs ^ ours).is_empty(), (name, info)


# ------------------------------------------------------------ the fault rf_short_zt

def test_rf_short_zt_patch_says_what_it_is():
    first = (FAULTS / "rf_short_zt.patch").read_text().splitlines()[0]
    assert first.startswith("deliberate test bug: rf_short_zt ")


def test_rf_short_zt_straps_half_of_the_segments_in_the_layout_only(tmp_path):
    # eight segments written, four strapped
    shutil.copytree(ROOT / "rhizogrid", tmp_path / "rhizogrid", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-i", str(FAULTS / "rf_short_zt.patch")], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    shutil.copytree(CELLS, tmp_path / "cells")
    draw_block("tia_fb", tmp_path / "cells" / "tia_fb.spice", tmp_path / "build", cwd=tmp_path)
    netlist = (tmp_path / "build" / "prims" / "tia_fb_rf.spice").read_text()
    assert len(re.findall(r"^XR_\d+ ", netlist, re.MULTILINE)) == 8
    geometry = Geometry(tmp_path / "build" / "prims" / "tia_fb_rf.gds", "tia_fb_rf")
    data = json.loads((tmp_path / "build" / "prims" / "tia_fb_rf.json").read_text())
    assert data["params"]["segments"] == 8
    # a head's own met1 stops near the body's end
    met1 = geometry.regions["met1"].merged()
    middles = [db.Box(box.left, box.center().y - 100, box.right, box.center().y + 100)
               for box in (body.bbox() for body in geometry.regions["res"].merged().each())]
    assert len(middles) == 10
    assert sum(not (met1 & db.Region(middle)).is_empty() for middle in middles) == 4
