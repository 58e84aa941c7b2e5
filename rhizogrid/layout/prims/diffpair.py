"""Common-centroid differential pair (architecture, section 5.3).

Units A and B in the user's pattern (equal counts, equal centroids: pattern.check_pair), dummies at
both ends tied to the common source s, A gates on a top bar and B gates on a bottom bar. Ports, in
this order: da db ga gb s b (b: the N-well's or the substrate's tap). The op-amp ties a PMOS pair's
b to s, as the reference paper does (Cryogenic transimpedance amplifier for micromechanical
capacitive sensors, Sec. III.B).
"""
from .emit import emit
from .pattern import check_pair
from .row import Group, RowSpec

PORTS = ["da", "db", "ga", "gb", "s", "b"]


def spec(params):
    check_pair(params["pattern"])
    return RowSpec(name=params["name"], device=params["device"], w=_nm(params["w"]),
                   l=_nm(params["l"]), nf=params["nf"], pattern=params["pattern"],
                   dummies=params["dummies"],
                   groups={"A": Group(gate="ga", drain="da", bar="top"),
                           "B": Group(gate="gb", drain="db", bar="bottom")},
                   ports=PORTS)


def _nm(um):
    from ..tech.sky130a.rules import snap
    return snap(float(um) * 1000)


def build(params, out_dir, command=None):
    return emit(spec(params), "diffpair", params, out_dir, command)
