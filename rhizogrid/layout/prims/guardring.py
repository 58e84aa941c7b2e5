"""Guard ring around a box: a closed loop of P+ substrate taps (ptap) or of N-well taps (ntap in a
loop of N-well), with li1, met1 and contacts all round.

A ptap ring holds the substrate around the box at its net and collects the holes that a noisy
neighbour injects; an ntap ring in its N-well collects electrons before they reach the box. Every
shape of the ring lies outside the box, so the box is the room left for what it guards.
Port: the ring's net, sub (ptap) or well (ntap), a met1 pin on the top strip.
"""
from .. import Design
from ..tech.sky130a import rules as R
from . import ring
from .emit import command_line, header, write


def _nm(um):
    return R.snap(float(um) * 1000)


def build(params):
    dsn = Design(name=params["name"], libname="rhizogrid")
    kind = params["kind"]
    net = ring.guard_net(kind)
    promise = ring.guard(dsn, kind, net, [_nm(v) for v in params["box"]], _nm(params["width"]),
                         tag="ring")
    return dsn, net, dict(dummies=[], rings=[promise])


def build_views(params, out_dir, command=None):
    command = command_line("guardring", params, command)
    dsn, net, promised = build(params)
    # no device: the subcircuit is its port alone
    netlist = "\n".join(header(params["name"], [net], command) + [".ends", ""])
    return write(dsn, params["name"], "guardring", params, [net], netlist, promised, out_dir)
