"""Design review R5: laygo2 0.6.9 declares no dependencies, so rhizogrid declares them beside it."""
import importlib
import importlib.metadata
import subprocess
import sys

import pytest

BLOCK = """
import sys
class Block:
    def find_spec(self, name, path=None, target=None):
        if name == {mod!r} or name.startswith({mod!r} + "."):
            raise ModuleNotFoundError(f"No module named {{name!r}} (blocked)", name=name)
sys.meta_path.insert(0, Block())
from rhizogrid.layout import backend, BackendError
try:
    backend()
except BackendError as exc:
    print("BackendError:", exc)
except ModuleNotFoundError as exc:
    print("ModuleNotFoundError:", exc.name)
else:
    print("imported")
"""


def test_requires():
    names = {r.split(";")[0].strip() for r in importlib.metadata.requires("rhizogrid")}
    assert "laygo2==0.6.9" in names
    bare = {n.split("=")[0].split(">")[0].split("<")[0].lower() for n in names}
    assert {"numpy", "pyyaml", "matplotlib", "klayout"} <= bare


@pytest.mark.parametrize("mod", ["numpy", "yaml", "matplotlib"])
def test_imports(mod):
    importlib.import_module(mod)


def blocked(mod):
    r = subprocess.run([sys.executable, "-c", BLOCK.format(mod=mod)], capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    return r.stdout.strip()


def test_no_laygo2():
    out = blocked("laygo2")
    assert out.startswith("BackendError:") and "laygo2 does not import" in out


def test_no_yaml_is_not_a_fallback():
    assert blocked("yaml") == "ModuleNotFoundError: yaml"
