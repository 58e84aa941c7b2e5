"""Guard rings, alone and around the other primitives."""
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from rhizogrid.layout import Design
from rhizogrid.layout.export import Writer
from rhizogrid.layout.prims import ring
from rhizogrid.layout.promises import read
from rhizogrid.layout.tech.sky130a import rules as R
from rhizogrid.layout.tech.sky130a.templates import tap

ROOT = Path(__file__).resolve().parents[1]


def draw(out, prim, *args):
    run = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", prim, *args, "--out", str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return out


def shapes(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    out = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        # Copied polygon by polygon, because a Region is empty once its layout is freed.
        region = db.Region(list(db.Region(top.begin_shapes_rec(index)).each()))
        if not region.is_empty():
            out[(info.layer, info.datatype)] = region
    return out


@pytest.mark.parametrize("kind,net", [("ptap", "sub"), ("ntap", "well")])
def test_ring_leaves_its_box_empty(tmp_path, kind, net):
    draw(tmp_path, "guardring", "--kind", kind, "--box", "-2,1,8,6", "--name", "g")
    assert ".subckt g " + net + "\n" in (tmp_path / "g.spice").read_text()
    data = read(tmp_path / "g.json")
    assert data["ports"] == [net] and data["promises"]["dummies"] == []
    (ring,) = data["promises"]["rings"]
    assert (ring["kind"], ring["net"]) == (kind, net)
    box = db.Region(db.Box(-2000, 1000, 8000, 6000))
    for layer, region in shapes(tmp_path / "g.gds").items():
        assert (region & box).is_empty(), f"layer {layer} enters the box"
    # promise box = tap outer edge
    tap = shapes(tmp_path / "g.gds")[(65, 44)].bbox()
    assert [tap.left / 1000, tap.bottom / 1000, tap.right / 1000, tap.top / 1000] == ring["box_um"]


def test_ntap_ring_well_is_a_loop_as_wide_as_nwell_1(tmp_path):
    draw(tmp_path, "guardring", "--kind", "ntap", "--box", "0,0,10,10", "--name", "g")
    well = shapes(tmp_path / "g.gds")[(64, 20)].merged()
    (loop,) = list(well.each())
    assert loop.holes() == 1
    # 370 in, 290 tap, 180 (difftap.10)
    assert well.bbox() == db.Box(-840, -840, 10840, 10840)


def test_wider_ring_takes_two_rows_of_contacts(tmp_path):
    draw(tmp_path, "guardring", "--kind", "ptap", "--box", "0,0,5,5", "--width", "0.8", "--name", "g")
    licon = shapes(tmp_path / "g.gds")[(66, 44)]
    # bottom strip
    rows = {cut.bbox().center().y for cut in licon.each() if cut.bbox().top < 0}
    assert len(rows) == 2


def test_side_strip_inset_from_the_rules():
    # ct.2 0.19 - 2 x m1.5 0.06 = 70 nm binds; licon.2 0.17 - 2 x licon.5c 0.06 = 50 nm
    assert R.RING_SIDE_INSET == 70


@pytest.mark.parametrize("kind,width", [("ptap", "0.29"), ("ntap", "0.8")])
@pytest.mark.parametrize("layer,size,space", [((66, 44), 170, 170), ((67, 44), 170, 190)])
def test_side_strip_cuts_sit_the_inset_from_the_long_strips(tmp_path, kind, width, layer, size, space):
    # At 7.1 um each side strip holds one cut fewer in every case with the former 200 nm inset.
    draw(tmp_path, "guardring", "--kind", kind, "--box", "0,0,10,7.1", "--width", width, "--name", "g")
    drawn = shapes(tmp_path / "g.gds")
    (hole,) = [polygon.bbox() for polygon in drawn[(65, 44)].merged().holes().each()]
    cuts = [cut.bbox() for cut in drawn[layer].each()]
    left = [cut for cut in cuts if cut.right <= hole.left and cut.bottom > hole.bottom and cut.top < hole.top]
    # 70 nm inset and 60 nm enclosure (licon.5c, m1.5) at both ends
    end = 70 + 60
    assert hole.top - max(cut.top for cut in left) >= end
    assert min(cut.bottom for cut in left) - hole.bottom >= end
    rows = len({cut.center().x for cut in left})
    assert len(left) / rows == (hole.height() - 2 * end - size) // (size + space) + 1


@pytest.mark.parametrize("prim,args,ports,rings", [
    ("diffpair", ["--device", "nfet_01v8", "--w", "0.42", "--l", "0.15", "--pattern", "ABBA",
                  "--ring", "ptap"], ["da", "db", "ga", "gb", "s", "b"], [("ptap", "b"), ("ptap", "b")]),
    ("diffpair", ["--device", "pfet_01v8", "--w", "1", "--l", "0.5", "--pattern", "ABBA",
                  "--ring", "ptap"], ["da", "db", "ga", "gb", "s", "b", "sub"],
     [("ntap", "b"), ("ptap", "sub")]),
    ("mirror", ["--device", "nfet_01v8", "--w", "1", "--l", "1", "--ring", "ntap"],
     ["din", "dout", "s", "b", "well"], [("ptap", "b"), ("ntap", "well")]),
    ("capmim", ["--unit", "2x2", "--groups", "2,2", "--ring", "ptap"],
     ["top1", "bot1", "top2", "bot2", "tie", "sub"], [("ptap", "sub")]),
    ("resarray", ["--r", "20k", "--w", "1.41", "--segments", "2", "--ring", "ntap"],
     ["a", "b", "sub", "well"], [("ptap", "sub"), ("ntap", "well")]),
])
def test_ring_option_adds_its_ring_and_its_net(tmp_path, prim, args, ports, rings):
    # A ptap ring around an NMOS row taps its substrate b and adds no port, because two substrate nets
    # would short. Around a PMOS row or a MiM array it has a port of its own.
    draw(tmp_path, prim, *args, "--name", "p")
    data = read(tmp_path / "p.json")
    assert data["ports"] == ports
    assert f".subckt p {' '.join(ports)}\n" in (tmp_path / "p.spice").read_text()
    assert [(ring["kind"], ring["net"]) for ring in data["promises"]["rings"]] == rings
    # guard ring outside body ring
    if len(rings) == 2:
        inner, outer = (ring["box_um"] for ring in data["promises"]["rings"])
        assert outer[0] < inner[0] and outer[1] < inner[1] and outer[2] > inner[2] and outer[3] > inner[3]


def guard_gaps(path):
    """Room, nm, between a guard ring's inner tap edge and what it holds: left, bottom, right, top."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    taps = db.Region(top.begin_shapes_rec(layout.layer(65, 44))).merged()
    guard = max((polygon for polygon in taps.each() if polygon.holes()), key=lambda p: p.bbox().area())
    hole = db.Polygon(list(guard.each_point_hole(0))).bbox()
    held = db.Box()
    for index in layout.layer_indexes():
        for polygon in db.Region(top.begin_shapes_rec(index)).merged().each():
            box = polygon.bbox()
            if hole.contains(box.p1) and hole.contains(box.p2):
                held += box
    return held.left - hole.left, held.bottom - hole.bottom, hole.right - held.right, hole.top - held.top


def makefile_variants(option):
    """(prim, arguments) of every `make prims` line that carries option."""
    variants = []
    for line in (ROOT / "Makefile").read_text().splitlines():
        words = line.split()
        if words[:2] == ["$(RHIZOGRID)", "prim"] and option in words:
            arguments = words[3:words.index("--out")]
            variants.append(pytest.param(words[2], arguments, id=arguments[arguments.index("--name") + 1]))
    return variants


@pytest.mark.parametrize("prim,arguments", makefile_variants("--ring"))
def test_guard_ring_gap_equal_on_four_sides(tmp_path, prim, arguments):
    # The body ring's side strips are rotated instances, which the guard ring's box once left out.
    draw(tmp_path, prim, *arguments)
    name = arguments[arguments.index("--name") + 1]
    left, bottom, right, top = guard_gaps(tmp_path / f"{name}.gds")
    assert left > 0 and left == bottom == right == top, (left, bottom, right, top)


def test_design_box_turns_a_rotated_instance(tmp_path):
    design = Design(name="turned", libname="rhizogrid")
    strip = tap.generate(name="strip", transform="R90",
                         params=dict(kind="ptap", length=5000, inset=70, width=290))
    strip.xy = [1000, 0]
    design.append(strip)
    box = ring.design_box(design)
    # turned about the origin, then moved: the strip from x 710 to 1000 and y 0 to 5000, its implant
    # 125 nm past it
    enclosure = R.IMPLANT_ENC
    assert (box.left, box.bottom, box.right, box.top) == \
        (710 - enclosure, -enclosure, 1000 + enclosure, 5000 + enclosure)
    assert box == Writer().write(design, "turned", tmp_path / "turned.gds").bbox()
