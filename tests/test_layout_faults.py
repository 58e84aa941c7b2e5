"""The planted fault pair_cut_spacing is real: its patch, applied to a copy of the package, draws
licons closer than licon.2 allows (0.17 um, sky130A_mr.drc: "licon.2: min. licon spacing in
periphery : 0.17um"), and the clean package draws none. This shows the bug without running signoff.
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "pair_cut_spacing.patch"
LICON = (66, 44)          # licon1.drawing, the kit's layer table (sky130A.lyp)
LICON_2_NM = 170          # licon.2, 1 nm database unit
# the op-amp's input pair, as the Makefile's `pair` draws it
PAIR = ["diffpair", "--device", "pfet_01v8_lvt", "--w", "10", "--l", "1", "--nf", "6",
        "--pattern", "ABBA", "--dummies", "2", "--name", "ota_pair"]


def build_pair(tree, out):
    """Run the CLI of the package under tree, not the installed one."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    where = subprocess.run([sys.executable, "-c", "import rhizogrid; print(rhizogrid.__file__)"],
                           cwd=tree, env=env, capture_output=True, text=True, check=True).stdout
    assert Path(where.strip()).resolve().is_relative_to(tree.resolve()), where
    r = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "prim", *PAIR, "--out", str(out)],
                       cwd=tree, env=env, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return out / "ota_pair.gds"


def licon_space_faults(gds):
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    assert layout.dbu == 0.001
    licons = db.Region(top.begin_shapes_rec(layout.layer(*LICON)))
    assert not licons.is_empty()
    return licons.space_check(LICON_2_NM).count()


def test_pair_cut_spacing_is_a_real_licon_2_fault(tmp_path):
    assert "deliberate test bug" in PATCH.read_text().splitlines()[0]
    clean, patched = tmp_path / "clean", tmp_path / "patched"
    for tree in (clean, patched):
        shutil.copytree(ROOT / "rhizogrid", tree / "rhizogrid",
                        ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(PATCH, patched / PATCH.name)
    r = subprocess.run(["patch", "-p1", "-i", PATCH.name], cwd=patched, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert licon_space_faults(build_pair(clean, tmp_path / "out_clean")) == 0
    assert licon_space_faults(build_pair(patched, tmp_path / "out_patched")) > 0
