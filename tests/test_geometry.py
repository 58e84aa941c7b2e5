"""What the GDS writer and the drawn primitives hand to the tools after them."""
import subprocess
import sys

import klayout.db as db
import pytest

from rhizogrid.layout.promises import PromiseError, read

# CLI arguments by cell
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
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", *args, "--name", name,
                             "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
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
    return {cell.name: sorted((str(layout.get_info(layer)), str(shape)) for layer in layout.layer_indexes()
                              for shape in cell.shapes(layer).each())
            for cell in layout.each_cell() if cell.cell_index() != top.cell_index()}


def ports(spice):
    (line,) = [line for line in spice.read_text().splitlines() if line.lower().startswith(".subckt")]
    return line.split()[2:]


# labels and subcells

def test_pin_is_labelled_on_its_own_metal(tmp_path):
    """A Pin becomes a pin shape (datatype 16) and a label (datatype 5) inside it, on its own metal."""
    from rhizogrid.layout import Design, Pin, Rect
    from rhizogrid.layout.export import Writer
    design = Design(name="t", libname="rhizogrid")
    design.append(Rect(xy=[[0, 0], [1000, 300]], layer=["met2", "drawing"]))
    design.append(Pin(xy=[[100, 0], [400, 300]], layer=["met2", "pin"], netname="da"))
    design.append(Pin(xy=[[0, 500], [290, 790]], layer=["met1", "pin"], netname="ga"))
    Writer().write(design, "t", tmp_path / "t.gds")
    layout, top = top_of(tmp_path / "t.gds")
    # top cell, for Magic's extraction
    found = {}
    for metal in (68, 69):
        pins = db.Region(top.shapes(layout.layer(metal, 16)))
        for text in top.shapes(layout.layer(metal, 5)).each(db.Shapes.STexts):
            assert any(pin.inside(text.text_pos) for pin in pins.each()), (metal, text.text_string)
            found[text.text_string] = metal
    assert found == {"da": 69, "ga": 68}


def test_subcell_names_follow_parameters(tmp_path):
    base = CELLS["pair_lvt"][:]
    longer_args = base[:]
    longer_args[longer_args.index("--l") + 1] = "2"
    one = subcells(prim(tmp_path / "a", "pair", base).with_suffix(".gds"))
    same = subcells(prim(tmp_path / "b", "other", base).with_suffix(".gds"))
    longer = subcells(prim(tmp_path / "c", "pair", longer_args).with_suffix(".gds"))
    assert set(one) == set(same) and one == same
    mos = lambda cells: {name for name in cells if name.startswith("mos")}
    assert mos(one) and mos(longer) and not mos(one) & mos(longer)
    # A shared name must hold the same shapes, or two cells placed in one block clash on it.
    for name in set(one) & set(longer):
        assert one[name] == longer[name], name


def test_shared_subcell_names_hold_equal_shapes(built):
    seen = {}
    for name, stem in built.items():
        for cell, shapes in subcells(stem.with_suffix(".gds")).items():
            first = seen.setdefault(cell, (name, shapes))
            assert first[1] == shapes, f"subcell {cell} differs between {first[0]} and {name}"


# promise file

def test_promise_file_reads_back(built, tmp_path):
    stem = built["pair_lvt"]
    data = read(stem.with_suffix(".json"))
    assert data["cell"] == "pair_lvt" and data["ports"] == ports(stem.with_suffix(".spice"))
    garbled = tmp_path / "pair_lvt.json"
    garbled.write_text(stem.with_suffix(".json").read_text()[:-20])
    with pytest.raises(PromiseError):
        read(garbled)
