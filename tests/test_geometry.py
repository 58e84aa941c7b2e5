"""What the GDS writer and each drawn primitive give the tools after them: every Pin labelled on its
own metal, subcell names that follow the parameters, and a promise file that reads back. Each
primitive is built by the CLI into a temporary folder.
"""
import subprocess
import sys

import klayout.db as db
import pytest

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


# ---------------------------------------------------------------- labels, subcells

def test_pin_is_labelled_on_its_own_metal(tmp_path):
    """A Pin becomes a pin shape (datatype 16) and a label (datatype 5) inside it, on the same metal
    and in the top cell, which is where Magic's extraction looks for a port's name."""
    from rhizogrid.layout import Design, Pin, Rect
    from rhizogrid.layout.export import Writer
    dsn = Design(name="t", libname="rhizogrid")
    dsn.append(Rect(xy=[[0, 0], [1000, 300]], layer=["met2", "drawing"]))
    dsn.append(Pin(xy=[[100, 0], [400, 300]], layer=["met2", "pin"], netname="da"))
    dsn.append(Pin(xy=[[0, 500], [290, 790]], layer=["met1", "pin"], netname="ga"))
    Writer().write(dsn, "t", tmp_path / "t.gds")
    layout, top = top_of(tmp_path / "t.gds")
    found = {}
    for metal in (68, 69):
        pins = db.Region(top.shapes(layout.layer(metal, 16)))
        for t in top.shapes(layout.layer(metal, 5)).each(db.Shapes.STexts):
            assert any(p.inside(t.text_pos) for p in pins.each()), (metal, t.text_string)
            found[t.text_string] = metal
    assert found == {"da": 69, "ga": 68}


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
