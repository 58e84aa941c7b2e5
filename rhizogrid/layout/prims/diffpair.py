"""Common-centroid differential pair.

A linear gradient across the row shifts V_t of the two sides equally only when their units share a
centroid, so the pattern is checked for that before anything is drawn (ABBA, BAAB, ...). The A
gates join above the row and the B gates below it, so that each gate's met1 strip runs the length
of the row without meeting the other's. The body is a port of its own, b: the op-amp ties a PMOS
pair's body to its common source in the pair's own N-well, which spares M1 and M2 the backgate
effect (*Cryogenic transimpedance amplifier for micromechanical capacitive sensors*, Sec. III.B).
Ports, in subcircuit order: da db ga gb s b, and the guard ring's net last when it has its own
(--ring ntap: well; --ring ptap around a PMOS pair: sub).
"""
from .emit import emit
from .pattern import check_pair
from .row import Group, RowSpec

PORTS = ["da", "db", "ga", "gb", "s", "b"]


def spec(params):
    check_pair(params["pattern"])
    sp = RowSpec(name=params["name"], device=params["device"], w=_nm(params["w"]),
                 l=_nm(params["l"]), nf=params["nf"], pattern=params["pattern"],
                 dummies=params["dummies"],
                 groups={"A": Group(gate="ga", drain="da", bar="top"),
                         "B": Group(gate="gb", drain="db", bar="bottom")},
                 ports=list(PORTS), ring=params.get("ring"))
    return with_guard(sp)


def with_guard(sp):
    """A guard ring on a net of its own adds that net as the last port."""
    if sp.ring and sp.guard_net not in sp.ports:
        sp.ports.append(sp.guard_net)
    return sp


def _nm(um):
    from ..tech.sky130a.rules import snap
    return snap(float(um) * 1000)


def build_views(params, out_dir, command=None):
    return emit(spec(params), "diffpair", params, out_dir, command)
