"""Dependencies declared beside laygo2, and a missing laygo2 reported as an absent backend."""
import ast
import importlib
import importlib.metadata
import subprocess
import sys
from pathlib import Path

import pytest

import rhizogrid

BLOCK = """
import sys
class Block:
    def find_spec(self, name, path=None, target=None):
        if name == {module!r} or name.startswith({module!r} + "."):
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
    bare = {name.split("=")[0].split(">")[0].split("<")[0].lower() for name in names}
    assert {"numpy", "pyyaml", "matplotlib", "klayout"} <= bare


@pytest.mark.parametrize("module", ["numpy", "yaml", "matplotlib"])
def test_imports(module):
    importlib.import_module(module)


def blocked(module):
    run = subprocess.run([sys.executable, "-c", BLOCK.format(module=module)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_no_laygo2():
    out = blocked("laygo2")
    assert out.startswith("BackendError:") and "laygo2 does not import" in out


def test_no_yaml_is_not_a_fallback():
    assert blocked("yaml") == "ModuleNotFoundError: yaml"


def test_no_laygo2_for_a_layout_object():
    script = BLOCK.format(module="laygo2")
    assert "    backend()\n" in script
    script = script.replace("    backend()\n", "    from rhizogrid.layout import Design\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.startswith("BackendError:"), run.stdout


def test_laygo2_loaded_only_by_rhizogrid_layout():
    # swappable for a klayout.db backend
    package = Path(rhizogrid.__file__).parent
    importers = []
    for path in sorted(package.rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            names = [a.name for a in node.names] if isinstance(node, ast.Import) else \
                [node.module or ""] if isinstance(node, ast.ImportFrom) and not node.level else []
            if any(name == "laygo2" or name.startswith("laygo2.") for name in names):
                importers.append(path)
    # rhizogrid.layout uses importlib
    assert importers == [], importers


def test_no_import_inside_a_function_of_the_layout():
    # an import in a function hides a circle between two modules
    package = Path(rhizogrid.__file__).parent / "layout"
    hidden = []
    for path in sorted(package.rglob("*.py")):
        for function in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef)):
                hidden += [f"{path.relative_to(package)}:{node.lineno}" for node in ast.walk(function)
                           if isinstance(node, (ast.Import, ast.ImportFrom))]
    assert hidden == [], hidden
