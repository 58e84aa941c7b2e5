"""The layout objects that primitives, blocks and the sky130A technology draw with, from laygo2.

Nothing else in rhizogrid imports laygo2, so that a backend on klayout.db alone can later stand in
by changing this module only. That backend does not exist yet, so a missing laygo2 is an error that
says so. A missing numpy, yaml or matplotlib (which laygo2 needs but does not declare) is raised as
it is, so that a broken install never passes for an absent backend.
"""
import importlib

# object -> laygo2 module
OBJECTS = {
    "Design": "laygo2.object.database",
    "Instance": "laygo2.object.physical",
    "VirtualInstance": "laygo2.object.physical",
    "Rect": "laygo2.object.physical",
    "Pin": "laygo2.object.physical",
    "Text": "laygo2.object.physical",
    "UserDefinedTemplate": "laygo2.object.template",
    "OneDimGrid": "laygo2.object.grid",
    "PlacementGrid": "laygo2.object.grid",
    "RoutingGrid": "laygo2.object.grid",
    "CircularMapping": "laygo2.object.grid",
    "CircularMappingArray": "laygo2.object.grid",
}


class BackendError(RuntimeError):
    pass


def backend():
    """Return the laygo2 module, or raise BackendError when laygo2 itself does not import."""
    try:
        for module in sorted(set(OBJECTS.values())):
            importlib.import_module(module)
    except ModuleNotFoundError as exc:
        if exc.name == "laygo2":
            raise BackendError(
                "laygo2 does not import (pip install laygo2==0.6.9); "
                "the klayout.db fallback is not built yet, so nothing is drawn") from exc
        raise
    return importlib.import_module("laygo2")


def __getattr__(name):
    # loaded on first use, so that the CLI refuses bad arguments before laygo2 and matplotlib load
    if name not in OBJECTS:
        raise AttributeError(f"module {__name__!r} has no attribute {name!r}")
    backend()
    value = getattr(importlib.import_module(OBJECTS[name]), name)
    globals()[name] = value
    return value
