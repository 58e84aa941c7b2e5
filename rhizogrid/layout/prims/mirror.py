"""Interdigitated current mirror (architecture, section 5.3).

Ratio terms a:b[:c...] become unit counts; mirror_pattern() lays them out as a palindrome so every
output shares the input's centroid. A is the diode-connected input (din), B, C, ... the outputs.
All gates are one strip joined to din; dummies at both ends are tied to s; the tap ring is b.
Ports, in this order: din dout s b (or din dout1 dout2 ... s b for more than one output).
"""
from .diffpair import _nm
from .emit import emit
from .pattern import mirror_pattern
from .row import Group, RowSpec


def ports(terms):
    outs = ["dout"] if len(terms) == 2 else [f"dout{i}" for i in range(1, len(terms))]
    return ["din"] + outs + ["s", "b"]


def spec(params):
    terms = params["ratio"]
    pattern = params.get("pattern") or mirror_pattern(terms)
    names = ports(terms)
    groups = {chr(ord("A") + i): Group(gate="din", drain=net, bar="top", diode=(i == 0))
              for i, net in enumerate(names[:-2])}
    return RowSpec(name=params["name"], device=params["device"], w=_nm(params["w"]),
                   l=_nm(params["l"]), nf=params["nf"], pattern=pattern, dummies=params["dummies"],
                   groups=groups, ports=names)


def build(params, out_dir, command=None):
    return emit(spec(params), "mirror", params, out_dir, command)
