"""Common-centroid differential pair.

A linear gradient across the row shifts V_t of the two sides equally only when their units share a
centroid, so the pattern is checked for that before anything is drawn. The A gates join above the
row and the B gates below it, so each gate's met1 strip runs the length of the row without meeting
the other's. The body b is a port of its own because the op-amp ties a PMOS pair's body to its
common source in the pair's own N-well, which spares M1 and M2 the backgate effect (*Cryogenic
transimpedance amplifier for micromechanical capacitive sensors*, Sec. III.B).
"""
from ..tech.sky130a.rules import from_um
from .pattern import check_pair
from .row import Group, RowSpec, with_guard, write_views

PORTS = ["da", "db", "ga", "gb", "s", "b"]      # subcircuit order


def spec(params):
    check_pair(params["pattern"])
    pair = RowSpec(name=params["name"], device=params["device"], w=from_um(params["w"]),
                   l=from_um(params["l"]), nf=params["nf"], pattern=params["pattern"],
                   dummies=params["dummies"],
                   groups={"A": Group(gate="ga", drain="da", bar="top"),
                           "B": Group(gate="gb", drain="db", bar="bottom")},
                   ports=list(PORTS), ring=params.get("ring"))
    return with_guard(pair)


def build_views(params, out_dir, command=None):
    return write_views(spec(params), "diffpair", params, out_dir, command)
