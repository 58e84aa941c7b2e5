"""Common-centroid differential pair.

A linear gradient across the row shifts V_t of the two sides equally only when their units share a
centroid, so the pattern is checked for that before anything is drawn. The A gates join above the
row and the B gates below it, so each gate's met1 strip runs the length of the row without meeting
the other's. The body b is a port of its own because the op-amp ties a PMOS pair's body to its
common source in the pair's own N-well, which spares M1 and M2 the backgate effect (*Cryogenic
transimpedance amplifier for micromechanical capacitive sensors*, Sec. III.B).
"""
from .emit import emit
from .pattern import check_pair
from .row import Group, RowSpec

PORTS = ["da", "db", "ga", "gb", "s", "b"]      # subcircuit order


def spec(params):
    check_pair(params["pattern"])
    pair = RowSpec(name=params["name"], device=params["device"], w=_nm(params["w"]),
                   l=_nm(params["l"]), nf=params["nf"], pattern=params["pattern"],
                   dummies=params["dummies"],
                   groups={"A": Group(gate="ga", drain="da", bar="top"),
                           "B": Group(gate="gb", drain="db", bar="bottom")},
                   ports=list(PORTS), ring=params.get("ring"))
    return with_guard(pair)


def with_guard(row):
    """A guard ring on a net of its own adds that net as the last port."""
    if row.ring and row.guard_net not in row.ports:
        row.ports.append(row.guard_net)
    return row


def _nm(um):
    from ..tech.sky130a.rules import snap
    return snap(float(um) * 1000)


def build_views(params, out_dir, command=None):
    return emit(spec(params), "diffpair", params, out_dir, command)
