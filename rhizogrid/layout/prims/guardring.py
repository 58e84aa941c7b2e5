"""Guard ring around a box: a closed loop of ptap, or of ntap in a loop of N-well.

A ptap ring holds the substrate around the box at its net and collects the holes that a noisy
neighbour injects, and an ntap ring collects electrons before they reach the box. Every shape of
the ring lies outside the box, which is the room left for what it guards.
"""
from .. import Design
from ..tech.sky130a import rules as R
from . import ring
from .emit import command_line, subcircuit, write


def build(params):
    design = Design(name=params["name"], libname="rhizogrid")
    kind = params["kind"]
    net = ring.guard_net(kind)
    box = [R.from_um(v) for v in params["box"]]
    promise = ring.guard(design, kind, net, box, R.from_um(params["width"]), tag="ring")
    return design, net, dict(dummies=[], rings=[promise])


def build_views(params, out_dir, command=None):
    command = command_line("guardring", params, command)
    design, net, promised = build(params)
    # no device: the subcircuit is its port alone, sub (ptap) or well (ntap)
    netlist = subcircuit(params["name"], [net], command, [])
    return write(design, params["name"], "guardring", params, [net], netlist, promised, out_dir)
