"""A block drawn by the command line, as `make` draws it."""
import subprocess
import sys
from pathlib import Path


def draw_block(block, netlist, out, cwd=None):
    """`rhizogrid block` into out/prims and out/blocks (out relative to cwd when given)."""
    out = Path(out)
    result = subprocess.run([sys.executable, "-m", "rhizogrid.cli", "block", block, str(netlist),
                             "--prims", str(out / "prims"), "--out", str(out / "blocks")],
                            cwd=cwd, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return out
