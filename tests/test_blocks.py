"""Blocks: primitives placed as subcells, routes on the block grid, and the feedback network tia_fb."""
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from drawing import draw_block
from rhizogrid import cli, units
from rhizogrid.checks import promises as rule
from rhizogrid.layout import promises as promise_file
from rhizogrid.layout.export import Writer
from rhizogrid.layout.blocks import tia_fb
from rhizogrid.layout.blocks.block import P, Block, BlockError
from rhizogrid.layout.tech.sky130a import rules as R
from rhizogrid.layout.tech.sky130a.layers import gds

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "cells" / "tia_fb.spice"
DECK = ROOT / "benches" / "fb_value.sp"

# small primitives
RES = {"w": 0.69, "l": 3.0, "segments": 2, "dummies": 0, "name": "r2"}
MIM = {"w": 2.0, "l": 2.0, "groups": [1], "dummies": 1, "name": "c1"}
GDS_TRANSFORMS = {"R0": (0, False), "R180": (180, False), "MX": (0, True), "MY": (180, True)}


def top_cell(path, name):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(name)


def own_boxes(layout, top, layer):
    """Boxes of the cell's own shapes on a layer, each as drawn (unmerged)."""
    return [shape.bbox() for shape in top.shapes(layout.layer(*gds(layer))).each()]


def cut_centres(layout, top, layer):
    """Centres (nm) of every cut on a via layer, subcells included."""
    centres, shapes = set(), top.begin_shapes_rec(layout.layer(*gds(layer)))
    while not shapes.at_end():
        centre = shapes.shape().bbox().transformed(shapes.trans()).center()
        centres.add((centre.x, centre.y))
        shapes.next()
    return centres


def pair(transform="R0", at=(20 * P, 6 * P)):
    """Two instances of one resarray, x1 at the origin."""
    block = Block("blk", substrate="sub")
    cell = block.cell("resarray", RES)
    block.place("x1", cell, {"a": "p", "b": "q", "sub": "sub"}, at=(0, 0))
    block.place("x2", cell, {"a": "q", "b": "s", "sub": "sub"}, transform=transform, at=at)
    return block


def wire():
    """A block holding one met2 wire, grid points (0, 0) to (3, 0)."""
    block = Block("blk", substrate="sub")
    block.route("n", (0, 0), (3, 0))
    return block


# ------------------------------------------------------------ one primitive, two instances

@pytest.fixture(scope="module", params=["R180", "MX", "MY"])
def placed_twice(request, tmp_path_factory):
    out = tmp_path_factory.mktemp(f"twice_{request.param}")
    block = pair(request.param)
    block.guard("ptap")
    paths = block.write(out / "prims", out / "blocks")
    return request.param, out, paths


def test_two_instances_share_one_cell(placed_twice):
    _, _, paths = placed_twice
    layout, _ = top_cell(paths["gds"], "blk")
    assert [cell.name for cell in layout.each_cell()].count("r2") == 1


def test_instances_stand_at_the_written_transforms(placed_twice):
    _, _, paths = placed_twice
    layout, top = top_cell(paths["gds"], "blk")
    drawn = sorted((round(inst.dcplx_trans.disp.x * 1000), round(inst.dcplx_trans.disp.y * 1000),
                    round(inst.dcplx_trans.angle), inst.dcplx_trans.is_mirror())
                   for inst in top.each_inst() if inst.cell.name == "r2")
    written = sorted((round(inst["x_um"] * 1000), round(inst["y_um"] * 1000), inst["rot"], inst["mirror"])
                     for inst in json.loads(paths["json"].read_text())["instances"])
    assert len(drawn) == 2 and drawn == written


def test_promise_file_lists_both_instances(placed_twice):
    transform, out, paths = placed_twice
    data = json.loads(paths["json"].read_text())
    listed = [(inst["name"], inst["cell"], (paths["json"].parent / inst["promises"]).resolve(),
               (inst["x_um"], inst["y_um"], inst["rot"], inst["mirror"]), inst["nets"])
              for inst in data["instances"]]
    prims = (out / "prims" / "r2.json").resolve()
    assert listed == [
        ("x1", "r2", prims, (0, 0, 0, False), {"a": "p", "b": "q", "sub": "sub"}),
        ("x2", "r2", prims, (20 * P / 1000, 6 * P / 1000, *GDS_TRANSFORMS[transform]),
         {"a": "q", "b": "s", "sub": "sub"})]


# ------------------------------------------------------------ routes on the grid

@pytest.fixture(scope="module", params=["forward", "reverse"])
def routed(request, tmp_path_factory):
    """x1's b to x2's a: a met2 stub, a met3 column, a corner, a met2 row and a met2 stub. x2's stub
    is sent to a track below its pin, so that it jogs there."""
    out = tmp_path_factory.mktemp(f"routed_{request.param}")
    block = pair()
    start = block.access("q", "x1", "b", "right")
    end = block.access("q", "x2", "a", "left", near=5)
    corner = (start.mn[0], end.mn[1])
    points = [start, corner, end]
    block.route("q", *(points if request.param == "forward" else points[::-1]))
    block.port("q", "met2", start.mn)
    paths = block.write(out / "prims", out / "blocks")
    layout, top = top_cell(paths["gds"], "blk")
    grid = {name: (point.mn[0] * P, point.mn[1] * P) for name, point in (("start", start), ("end", end))}
    grid["corner"] = (corner[0] * P, corner[1] * P)
    conductors = [block.conductor("x1", "b")[1], block.conductor("x2", "a")[1]]
    return layout, top, grid, conductors


def test_route_wires_lie_on_the_grid(routed):
    layout, top, _, conductors = routed
    wires = [(metal, box) for metal in ("met2", "met3") for box in own_boxes(layout, top, metal)]

    def on_grid(metal, box):
        # met2 runs along rows, met3 along columns
        if metal == "met2":
            return box.height() == R.BLOCK_WIRE and box.center().y % P == 0
        return box.width() == R.BLOCK_WIRE and box.center().x % P == 0

    off = [(metal, box) for metal, box in wires if not on_grid(metal, box)]
    # stub ends at the pins
    assert [(metal, box) for metal, box in off if not any(box.overlaps(c) for c in conductors)] == []


def test_a_via2_stands_at_the_corner(routed):
    layout, top, grid, _ = routed
    assert grid["corner"] in cut_centres(layout, top, "via2")


def test_a_via2_joins_the_met2_stub_to_the_met3_column(routed):
    layout, top, grid, _ = routed
    assert grid["start"] in cut_centres(layout, top, "via2")


def test_no_via_where_met2_goes_on_in_met2(routed):
    layout, top, grid, _ = routed
    assert all(grid["end"] not in cut_centres(layout, top, via) for via in ("via", "via2", "via3"))


# ------------------------------------------------------------ refusals

def test_port_named_twice_is_refused():
    block = wire()
    block.port("n", "met2", mn=(0, 0))
    block.port("m", "met2", mn=(3, 0))
    with pytest.raises(BlockError, match="port n is named twice"):
        block.port("n", "met2", mn=(3, 0))


def test_pin_over_the_wire_end_is_accepted():
    # the wire ends a half pad past its last grid point
    wire().port("n", "met2", box=db.Box(-R.BLOCK_EXTENSION, -150, 3 * P + R.BLOCK_EXTENSION, 150))


def test_pin_one_grid_step_past_the_wire_end_is_refused():
    with pytest.raises(BlockError, match="is not on drawn met2"):
        wire().port("n", "met2", box=db.Box(-R.BLOCK_EXTENSION, -150, 3 * P + R.BLOCK_EXTENSION + 5, 150))


def test_pin_on_the_wire_but_another_metal_is_refused():
    with pytest.raises(BlockError, match="is not on drawn met3"):
        wire().port("n", "met3", mn=(0, 0))


def test_pin_on_an_instance_metal_is_accepted():
    block = pair()
    block.port("q", "met1", box=block.conductor("x1", "b")[1])


def test_pin_one_grid_step_off_an_instance_metal_is_refused():
    block = pair()
    _, box = block.conductor("x1", "b")
    with pytest.raises(BlockError, match="is not on drawn met1"):
        block.port("q", "met1", box=box.moved(0, 5))


def test_cell_asked_again_with_its_parameters_is_the_same_cell():
    block = Block("blk", substrate="sub")
    assert block.cell("resarray", dict(RES)) is block.cell("resarray", dict(RES))


def test_cell_name_with_two_parameter_sets_is_refused():
    block = Block("blk", substrate="sub")
    block.cell("resarray", RES)
    # one grid step longer
    with pytest.raises(BlockError, match="cell r2 is asked for with two sets of parameters"):
        block.cell("resarray", {**RES, "l": 3.005})


def test_ptap_ring_on_another_net_than_the_substrate_is_refused():
    block = Block("blk", substrate="sub")
    cell = block.cell("resarray", RES)
    block.place("x1", cell, {"a": "p", "b": "q", "sub": "sub"}, at=(0, 0))
    with pytest.raises(BlockError, match="its ptap ring taps the substrate on vss"):
        block.place("x2", cell, {"a": "p", "b": "q", "sub": "vss"}, at=(20 * P, 0))


def test_tie_of_a_primitive_without_a_ring_may_take_any_net():
    block = Block("blk", substrate="sub")
    cell = block.cell("capmim", MIM)
    assert cell.promised["rings"] == []
    block.place("c1", cell, {"top1": "a", "bot1": "b", "tie": "vss"}, at=(0, 0))


@pytest.mark.parametrize("nets,match", [
    ({"a": "p", "sub": "sub"}, "no net for port b"),
    ({"a": "p", "b": "q", "sub": "sub", "c": "r"}, "c is not a port of r2"),
], ids=["port without a net", "unknown port"])
def test_instance_nets_must_name_each_port_once(nets, match):
    block = Block("blk", substrate="sub")
    cell = block.cell("resarray", RES)
    with pytest.raises(BlockError, match=match):
        block.place("x1", cell, nets, at=(0, 0))


def test_instance_placed_twice_is_refused():
    block = pair()
    with pytest.raises(BlockError, match="instance x2 is placed twice"):
        block.place("x2", block.cells["r2"], {"a": "q", "b": "s", "sub": "sub"}, at=(40 * P, 0))


def test_route_along_a_row_then_a_column_is_accepted():
    Block("blk", substrate="sub").route("n", (0, 0), (3, 0), (3, 1))


def test_route_one_track_off_its_grid_line_is_refused():
    with pytest.raises(BlockError, match=r"\(0, 0\) to \(3, 1\) is not along one grid line"):
        Block("blk", substrate="sub").route("n", (0, 0), (3, 1))


def test_met2_stub_to_met4_through_met3_is_accepted():
    block = pair()
    start = block.access("q", "x1", "b", "right")
    m, n = start.mn
    block.route("q", start, (m, n + 2), (m + 3, n + 2), upper=True)


def test_met2_stub_meeting_met4_is_refused():
    block = pair()
    start = block.access("q", "x1", "b", "right")
    m, n = start.mn
    with pytest.raises(BlockError, match="met2 and met4 meet at"):
        block.route("q", start, (m + 3, n), upper=True)


# ------------------------------------------------------------ wires drawn before

def access_beside(wired=None, net="z"):
    """q's access to the right of x1, after a met2 wire of `net` on each row of `wired`."""
    block = pair()
    m, n = pair().access("q", "x1", "b", "right").mn
    for row in wired or []:
        block.route(net, (m - 6, n + row), (m + 1, n + row))
    return block, block.access("q", "x1", "b", "right"), (m, n)


def test_access_takes_its_own_track_when_free():
    _, access, (m, n) = access_beside()
    assert access.mn == (m, n)


@pytest.mark.parametrize("wired,row", [([0, 1], -1), ([0, -1], 1)])
def test_access_steps_off_another_nets_wire_to_the_nearest_free_track(wired, row):
    block, access, (m, n) = access_beside(wired)
    assert access.mn == (m, n + row)
    stubs = block.wires["q"]["met2"]
    assert (stubs.sized(R.M2_SPACE) & block.wires["z"]["met2"]).is_empty()


def test_access_runs_along_a_wire_of_its_own_net():
    _, access, (m, n) = access_beside([0], net="q")
    assert access.mn == (m, n)


def test_route_meeting_its_net_earlier_wire_gets_a_via(tmp_path):
    block = wire()
    block.route("n", (3, 3), (3, 0))
    layout, top = write_block(block, tmp_path)
    assert (3 * P, 0) in cut_centres(layout, top, "via2")


def test_route_meeting_another_nets_wire_gets_none(tmp_path):
    block = wire()
    block.route("m", (3, 3), (3, 0))
    layout, top = write_block(block, tmp_path)
    assert cut_centres(layout, top, "via2") == set()


def write_block(block, folder):
    Writer().write(block.design, block.name, folder / "blk.gds")
    return top_cell(folder / "blk.gds", block.name)


# ------------------------------------------------------------ guard rings

PMOS = {"device": "pfet_01v8", "w": 1.0, "l": 0.5, "nf": 2, "dummies": 1, "name": "p1"}


def ring_width(kind):
    # the strip and what lies inside it: implant for ptap, the N-well loop for ntap
    inner = R.IMPLANT_ENC if kind == "ptap" else max(R.NWELL_ENC_NTAP, R.NWELL_W - R.NWELL_ENC_NTAP - R.TAP_W)
    return inner + R.TAP_W


@pytest.mark.parametrize("kind,net,wells,gap", [
    ("ptap", "sub", False, R.IMPLANT_SPACE),
    ("ntap", "vdd", False, R.DIFF_NWELL_SPACE),
    ("ntap", "vdd", True, R.NWELL_SPACE),
])
def test_guard_around_an_instance_keeps_its_spacing(kind, net, wells, gap):
    block = pair()
    if wells:
        block.place("p", block.cell("row", PMOS), {"d": "q", "g": "q", "s": "vdd", "b": "vdd"},
                    at=(0, -20 * P))
    name = "p" if wells else "x1"
    ring_box = block.guard(kind, net=net, around=[name])
    grown = gap + ring_width(kind)
    assert ring_box == block.instances[name].box.enlarged(grown, grown)
    assert block.rings[-1]["net"] == net and net not in block.ports


def test_guard_with_port_names_its_net_once():
    block = pair()
    block.guard("ntap", net="vdd", around=["x1"], port=True)
    assert block.ports == ["vdd"]
    with pytest.raises(BlockError, match="port vdd is named twice"):
        block.guard("ntap", net="vdd", around=["x2"], port=True)


@pytest.mark.parametrize("kind,net,around,match", [
    ("ptap", "vdd", ["x1"], "a ptap ring taps the substrate, which is sub, not vdd"),
    ("ntap", "sub", ["x1"], "an ntap ring on the substrate net sub would short the N-well to it"),
    ("nwell", None, ["x1"], "a guard ring is ptap or ntap, not nwell"),
    ("ptap", None, ["x9"], "a guard ring goes around placed instances; x9 given"),
    ("ptap", None, [], "a guard ring goes around placed instances; none given"),
    ("ntap", "vdd", None, "a block's own guard ring is a ptap ring on sub, not ntap"),
])
def test_guard_refuses(kind, net, around, match):
    with pytest.raises(BlockError, match=re.escape(match)):
        pair().guard(kind, net=net, around=around)


# ------------------------------------------------------------ tia_fb and the promises rule

@pytest.fixture(scope="module")
def drawn_fb(tmp_path_factory):
    return draw_block("tia_fb", NETLIST, tmp_path_factory.mktemp("tia_fb"))


def run_rule(folder):
    lines = []
    found, missing = rule.check(folder / "tia_fb.gds", folder / "tia_fb.json", out=lines.append)
    return found, missing, lines


def broken_copy(drawn_fb, tmp_path, edit):
    """tia_fb's GDS edited by edit(layout, top) into a folder beside blocks/, so that the promise
    file's relative paths still reach prims/."""
    folder = tmp_path / "copy" / "broken"
    shutil.copytree(drawn_fb / "prims", tmp_path / "copy" / "prims")
    folder.mkdir()
    layout, top = top_cell(drawn_fb / "blocks" / "tia_fb.gds", "tia_fb")
    edit(layout, top)
    layout.write(str(folder / "tia_fb.gds"))
    shutil.copy(drawn_fb / "blocks" / "tia_fb.json", folder)
    return run_rule(folder)


def missing_lines(lines):
    return [line.split(":")[0] for line in lines if line.startswith("MISSING")]


def test_every_promise_of_tia_fb_is_found(drawn_fb):
    # the block's ring, R_f's ring and 2 dummies, C_f's 15 dummies
    found, missing, lines = run_rule(drawn_fb / "blocks")
    assert (found, missing) == (19, 0), lines


def test_block_ring_without_its_tap_is_missing(drawn_fb, tmp_path):
    def untap(layout, top):
        # the ring's strips are the top's only ptap subcells
        for instance in [i for i in top.each_inst() if i.cell.name.startswith("ptap_")]:
            instance.flatten()
        top.shapes(layout.layer(*gds("tap"))).clear()
    _, _, lines = broken_copy(drawn_fb, tmp_path, untap)
    assert missing_lines(lines) == ["MISSING  tia_fb"], lines


def test_block_ring_reads_the_top_cell_own_label(drawn_fb, tmp_path):
    # R_f's and C_f's cells keep their own sub labels
    def unlabel(layout, top):
        for metal in ("met1", "met2", "met3", "met4"):
            shapes = top.shapes(layout.layer(*gds(metal, "label")))
            for shape in [s for s in shapes.each() if s.is_text() and s.text_string == "sub"]:
                shapes.erase(shape)
    _, _, lines = broken_copy(drawn_fb, tmp_path, unlabel)
    assert [line for line in lines if line.startswith("MISSING")] == \
        ["MISSING  tia_fb: ring ptap, on sub: port sub has no label on a conductor in tia_fb"], lines


@pytest.mark.parametrize("key", ["ports", "promises"])
def test_block_file_without_a_key_is_refused(drawn_fb, key):
    data = json.loads((drawn_fb / "blocks" / "tia_fb.json").read_text())
    promise_file.check_block(data)
    del data[key]
    with pytest.raises(promise_file.PromiseError, match=f"missing key {key}"):
        promise_file.check_block(data)


def feedback_netlist(segments, res_l, units_count, mim):
    lines = [".subckt tia_fb a b sub"]
    nodes = ["a"] + [f"r{i}" for i in range(1, segments)] + ["b"]
    lines += [f"XRf_{i} {nodes[i]} {nodes[i + 1]} sub sky130_fd_pr__res_xhigh_po_0p69 l={res_l}"
              for i in range(segments)]
    lines += [f"XCf_{i} a b sky130_fd_pr__cap_mim_m3_1 W={mim} L={mim}" for i in range(units_count)]
    return "\n".join(lines + [".ends", ""])


@pytest.mark.parametrize("segments,res_l,units_count,mim,lowest", [
    (2, 40, 4, 2, "rf"),
    (2, 3, 4, 10, "cf"),
], ids=["R_f lower", "C_f lower"])
def test_b_runs_below_both_parts(tmp_path, segments, res_l, units_count, mim, lowest):
    path = tmp_path / "tia_fb.spice"
    path.write_text(feedback_netlist(segments, res_l, units_count, mim))
    block = tia_fb.draw(tia_fb.read(path))
    paths = block.write(tmp_path / "prims", tmp_path / "blocks")
    layout, top = top_cell(paths["gds"], "tia_fb")
    bottoms = {name: instance.box.bottom for name, instance in block.instances.items()}
    # b's row is the lowest met2 wire; its corner pads reach a half pad above it
    row = min(box.center().y for box in own_boxes(layout, top, "met2"))
    assert min(bottoms, key=bottoms.get) == lowest
    assert min(bottoms.values()) - (row + R.BLOCK_EXTENSION) >= R.BOT_PLATE_SPACE


# listed misses: C_f in one row leaves a's access no track (tests/misses.md)
ONE_ROW = pytest.mark.xfail(strict=True, raises=BlockError, reason="C_f in one row: no free track to top1")


@pytest.mark.parametrize("units_count", [pytest.param(1, marks=ONE_ROW), pytest.param(2, marks=ONE_ROW), 3, 4])
def test_draw_takes_every_unit_count(tmp_path, units_count):
    path = tmp_path / "tia_fb.spice"
    path.write_text(feedback_netlist(2, 3, units_count, 2))
    block = tia_fb.draw(tia_fb.read(path))
    assert block.instances["cf"].cell.params["groups"] == [units_count]


# ------------------------------------------------------------ tia_fb.read

def test_read_takes_the_sized_netlist():
    assert tia_fb.read(NETLIST) == tia_fb.Feedback(res_w_um=0.69, res_l_um=19.815, segments=8,
                                                   mim_w_um=10, mim_l_um=10, units=5)


def edited(tmp_path, old, new, count=1):
    """The real netlist with `old` (a regular expression, on whole lines) replaced `count` times."""
    text, made = re.subn(old, new, NETLIST.read_text(), flags=re.MULTILINE)
    assert made == count, old
    path = tmp_path / "tia_fb.spice"
    path.write_text(text)
    return path


SEGMENT = "sub sky130_fd_pr__res_xhigh_po_0p69 l=19.815"
UNIT = "sky130_fd_pr__cap_mim_m3_1 W=10 L=10"

ACCEPTED = [
    # (old, new, count, feedback fields that change)
    ("^XRf_3 r3 r4 ", "XRf_3 r4 r3 ", 1, {}),
    ("_0p69 ", "_0p35 ", 8, {"res_w_um": 0.35}),
    ("W=10 L=10$", "W=12 L=12", 5, {"mim_w_um": 12, "mim_l_um": 12}),
    ("l=19.815$", "l=19.8150", 8, {}),
]


@pytest.mark.parametrize("old,new,count,changed", ACCEPTED,
                         ids=["segment turned round", "kit width 0.35", "square units of 12", "l with a trailing zero"])
def test_read_takes_a_netlist_just_inside_its_limits(tmp_path, old, new, count, changed):
    expected = tia_fb.Feedback(0.69, 19.815, 8, 10, 10, 5)
    for key, value in changed.items():
        setattr(expected, key, value)
    assert tia_fb.read(edited(tmp_path, old, new, count)) == expected


REFUSED = [
    # garbled
    ("segment without l", f"^(XRf_3 r3 r4) {SEGMENT}$", r"\1 sub sky130_fd_pr__res_xhigh_po_0p69", 1,
     "a segment is XRf_K node node sub model l=LENGTH"),
    ("l not a number", "^(XRf_3 .*) l=19.815$", r"\1 l=19.8.15", 1, "'19.8.15' is not a number"),
    ("unit without L", f"^XCf_2 a b {UNIT}$", "XCf_2 a b sky130_fd_pr__cap_mim_m3_1 W=10", 1,
     "a unit is XCf_K a b model W=WIDTH L=LENGTH"),
    ("unit with M for L", "^(XCf_2 .*) L=10$", r"\1 M=10", 1, "cannot read 'M=10' as l=NUMBER"),
    ("unknown element", "^XRf_3 ", "XQf_3 ", 1, "as a segment of R_f"),
    ("line after .ends", r"^\.ends$", ".ends\nXCf_5 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10", 1,
     "lies outside the subcircuit"),
    ("no .ends", r"^\.ends$", "* .ends", 1, r"no complete \.subckt \.\.\. \.ends"),
    ("second .subckt", r"^\* tia_fb: .*$", ".subckt tia_fb a b sub", 1, r"a second \.subckt"),
    ("other ports", r"^\.subckt tia_fb a b sub$", ".subckt tia_fb a b vss", 1,
     r"expected \.subckt tia_fb a b sub"),
    # R_f
    ("body on gnd", f"^(XRf_3 r3 r4) {SEGMENT}$", r"\1 gnd sky130_fd_pr__res_xhigh_po_0p69 l=19.815", 1,
     "a segment's body is not on sub"),
    ("branch", "^XRf_3 r3 r4 ", "XRf_3 r3 r5 ", 1, r"not one series chain from a to b \(2 segments at node r5\)"),
    ("no segment on a", "^XRf_0 a r1 ", "XRf_0 b r1 ", 1, r"\(0 segments at node a\)"),
    ("chain ends on c", "^XRf_7 r7 b ", "XRf_7 r7 c ", 1, "R_f's chain ends on c, not b"),
    ("first segment longer", "^(XRf_0 .*) l=19.815$", r"\1 l=19.82", 1, "differ in model or l"),
    ("last segment longer", "^(XRf_7 .*) l=19.815$", r"\1 l=19.82", 1, "differ in model or l"),
    ("one model other", "^(XRf_3 r3 r4 sub) sky130_fd_pr__res_xhigh_po_0p69", r"\1 sky130_fd_pr__res_xhigh_po_1p41",
     1, "differ in model or l"),
    ("width not the kit's", "_0p69 ", "_0p70 ", 8, "sky130_fd_pr__res_xhigh_po_0p70 is not a res_xhigh_po"),
    ("high_po", "xhigh_po_0p69 ", "high_po_0p69 ", 8, "is not a res_xhigh_po"),
    # C_f
    ("plates turned round", f"^XCf_2 a b {UNIT}$", f"XCf_2 b a {UNIT}", 1, "top plate on a and bottom on b"),
    ("other MiM model", "^XCf_2 a b sky130_fd_pr__cap_mim_m3_1 ", "XCf_2 a b sky130_fd_pr__cap_mim_m3_2 ", 1,
     "top plate on a and bottom on b"),
    ("first unit larger", "^(XCf_0 .*) W=10 L=10$", r"\1 W=10.005 L=10.005", 1, "differ in size"),
    ("last unit larger", "^(XCf_4 .*) W=10 L=10$", r"\1 W=10.005 L=10.005", 1, "differ in size"),
    ("units longer than wide", "W=10 L=10$", "W=10 L=10.005", 5, "are 10 x 10.005 um; the array draws square"),
    ("units wider than long", "W=10 L=10$", "W=10.005 L=10", 5, "are 10.005 x 10 um; the array draws square"),
    # parts
    ("no R_f", r"^XRf_\d .*\n", "", 8, r"needs both R_f \(XRf_K\) and C_f"),
    ("no C_f", r"^XCf_\d .*\n", "", 5, r"needs both R_f \(XRf_K\) and C_f"),
]


@pytest.mark.parametrize("old,new,count,match", [case[1:] for case in REFUSED], ids=[case[0] for case in REFUSED])
def test_read_refuses(tmp_path, old, new, count, match):
    with pytest.raises(BlockError, match=match):
        tia_fb.read(edited(tmp_path, old, new, count))


# ------------------------------------------------------------ command line

def garbled(tmp_path):
    return edited(tmp_path, "^XRf_3 ", "XQf_3 ")


@pytest.mark.parametrize("case", ["unknown block", "missing netlist", "garbled netlist"])
def test_block_command_refuses(tmp_path, case):
    source = tmp_path / "in"
    source.mkdir()
    block, netlist, message = {
        "unknown block": ("nokit", NETLIST, "unknown block 'nokit'; `block` draws: ota, tia_fb"),
        "missing netlist": ("tia_fb", source / "none.spice", f"netlist {source / 'none.spice'} does not exist"),
        "garbled netlist": ("tia_fb", garbled(source), "as a segment of R_f"),
    }[case]
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "block", block, str(netlist),
                             "--prims", str(tmp_path / "prims"), "--out", str(tmp_path / "blocks")],
                            capture_output=True, text=True)
    assert (result.returncode, result.stdout, (tmp_path / "prims").exists(), (tmp_path / "blocks").exists()) == \
        (2, "", False, False), result.stderr
    assert re.fullmatch(rf"rhizogrid: error: .*{re.escape(message)}.*\n", result.stderr), result.stderr


def test_block_command_refuses_a_block_it_cannot_draw(tmp_path, monkeypatch, capsys):
    def undrawable(feedback, command=None):
        raise BlockError("no free track from met3 to the left")

    monkeypatch.setattr(tia_fb, "draw", undrawable)
    code = cli.main(["block", "tia_fb", str(NETLIST), "--prims", str(tmp_path / "prims"),
                     "--out", str(tmp_path / "blocks")])
    assert (code, capsys.readouterr().err, (tmp_path / "prims").exists(), (tmp_path / "blocks").exists()) == \
        (2, "rhizogrid: error: no free track from met3 to the left\n", False, False)


# ------------------------------------------------------------ fb_value against the netlist

def deck_values(text):
    """C_f's units and size, and R_f's request, as fb_value states them."""
    unit = re.search(r"^Bu .*= sw_cap_mim_ca\*\((\S+) \+ sw_cap_mim_dw\*1e6\)\*\((\S+) \+ sw_cap_mim_dw\*1e6\)$",
                     text, re.MULTILINE)
    count = re.search(r"^let cf_card_ff = (\d+) \* unit \* 1e15$", text, re.MULTILINE)
    comment = re.search(r"cells/tia_fb\.spice has (\d+) units of (\S+) x (\S+) um", text)
    request = re.search(r"^\* request: `rhizogrid size tia --rf (\S+)`", text, re.MULTILINE)
    divisor = re.search(r"^let rf_err_pct = \(rf_kohm / (\S+) - 1\) \* 100$", text, re.MULTILINE)
    return {"cf": {(int(count[1]), float(unit[1]), float(unit[2])),
                   (int(comment[1]), float(comment[2]), float(comment[3]))},
            "rf": {units.value(request[1], "--rf"), float(divisor[1]) * 1e3}}


def netlist_values(path):
    feedback = tia_fb.read(path)
    request = re.search(r"^\* written by `rhizogrid size tia .*--rf (\S+)", path.read_text(), re.MULTILINE)
    return {"cf": {(feedback.units, feedback.mim_w_um, feedback.mim_l_um)},
            "rf": {units.value(request[1], "--rf")}}


def test_fb_value_states_the_netlist_c_f():
    assert deck_values(DECK.read_text())["cf"] == netlist_values(NETLIST)["cf"]


def test_fb_value_states_the_netlist_r_f_request():
    assert deck_values(DECK.read_text())["rf"] == netlist_values(NETLIST)["rf"]


@pytest.mark.parametrize("old,new,count,part", [
    (r"^\.ends$", "XCf_5 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10\n.ends", 1, "cf"),
    ("W=10 L=10$", "W=11 L=11", 5, "cf"),
    ("--rf 500k", "--rf 510k", 1, "rf"),
], ids=["one unit more", "units of 11", "rf 510k"])
def test_fb_value_comparison_sees_a_resized_netlist(tmp_path, old, new, count, part):
    assert deck_values(DECK.read_text())[part] != netlist_values(edited(tmp_path, old, new, count))[part]
