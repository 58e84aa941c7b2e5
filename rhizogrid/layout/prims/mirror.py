"""Interdigitated current mirror.

The ratio a:b[:c...] is set by unit counts, not by W, so every unit carries the same current
density and the ratio holds over corners. The units are laid as a palindrome, which gives every
output the input's centroid, so a gradient across the row does not enter the ratio. A is the
diode-connected input (din) and B, C, ... are the outputs.
"""
from ..tech.sky130a.rules import from_um
from .pattern import mirror_pattern
from .row import Group, RowSpec, with_guard, write_views


def ports(terms):
    # subcircuit order: din dout s b, or din dout1 dout2 ... s b
    outputs = ["dout"] if len(terms) == 2 else [f"dout{i}" for i in range(1, len(terms))]
    return ["din"] + outputs + ["s", "b"]


def spec(params):
    terms = params["ratio"]
    pattern = params.get("pattern") or mirror_pattern(terms)
    names = ports(terms)
    groups = {chr(ord("A") + i): Group(gate="din", drain=net, bar="top", diode=(i == 0))
              for i, net in enumerate(names[:-2])}
    return with_guard(RowSpec(name=params["name"], device=params["device"], w=from_um(params["w"]),
                              l=from_um(params["l"]), nf=params["nf"], pattern=pattern,
                              dummies=params["dummies"], groups=groups, ports=names,
                              ring=params.get("ring")))


def build_views(params, out_dir, command=None):
    return write_views(spec(params), "mirror", params, out_dir, command)
