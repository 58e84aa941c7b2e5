"""Precision poly resistor (res_xhigh_po) as straight, equal segments joined in metal.

Each segment is straight, so its length is what the kit's model reads: a bent resistor that no PCell
drew is extracted longer. Segments stand side by side and met1 joins them at alternate ends, so
the array is a serpentine in metal; a dummy segment at each end gives the outer active segments the
neighbours that the inner ones have, and ties both its heads to the substrate ring (sub). The
segment length comes from the kit's model card at tt (passives.py: sheet resistance, width
correction and head resistance), snapped to the 5 nm grid.
Ports, in subcircuit order: a b sub (sub: the body of every segment, tied by the ring of ptap), and
well when an ntap guard ring is asked for (a ptap guard ring is on sub).
"""
from dataclasses import dataclass

from ... import passives
from .. import Design
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import rpo, rpo_geometry
from . import ring
from .emit import command_line, header, write
from .shapes import pin, rect

PORTS = ["a", "b", "sub"]
GAP = 500       # poly to poly between segments: poly.2 asks 210 nm; 500 leaves the met1 joints
                # 270 nm apart (m1.2) and gives each segment's edge the same neighbour


@dataclass
class Spec:
    name: str
    w: int              # poly width, nm (one of the kit's)
    l: int              # body of one segment, nm (between the heads)
    segments: int
    dummies: int        # dummy segments at each end
    ring: str = None    # a guard ring outside the substrate ring: ptap or ntap

    @property
    def ports(self):
        guard = ring.guard_net(self.ring, "sub") if self.ring else None
        return PORTS + ([guard] if guard and guard not in PORTS else [])

    @property
    def w_um(self):
        return self.w / 1000


def spec(params):
    return Spec(name=params["name"], w=R.snap(params["w"] * 1000), l=R.snap(params["l"] * 1000),
                segments=params["segments"], dummies=params["dummies"], ring=params.get("ring"))


def build(sp):
    """Draw the array. Returns (design, segments, promises): segments as (kind, r0, r1) nets."""
    p = dict(w=sp.w, l=sp.l)
    g = rpo_geometry(p)
    lo, hi = g["met1"]
    pitch = sp.w + GAP
    n = sp.segments + 2 * sp.dummies
    dsn = Design(name=sp.name, libname="rhizogrid")
    for k in range(n):
        inst = rpo.generate(name=f"r{k}", params=p)
        inst.xy = [k * pitch, 0]
        dsn.append(inst)
    x_end = (n - 1) * pitch + sp.w
    # the implants that make the poly res_xhigh_po, over every segment at once: urpm (rpm.3, and
    # urpm.1a's width), psdm as urpm, npc as Magic draws it over the resistor
    ux0, ux1 = -R.URPM_ENC, x_end + R.URPM_ENC
    if ux1 - ux0 < R.URPM_W:
        grow = R.snap((R.URPM_W - (ux1 - ux0)) / 2 + R.GRID / 2)
        ux0, ux1 = ux0 - grow, ux1 + grow
    rect(dsn, ux0, -R.URPM_ENC, ux1, g["top"] + R.URPM_ENC, "urpm")
    rect(dsn, -R.NPC_ENC_RPO, -R.NPC_ENC_RPO, x_end + R.NPC_ENC_RPO, g["top"] + R.NPC_ENC_RPO, "npc")

    segments, nets = [], []
    active = list(range(sp.dummies, sp.dummies + sp.segments))
    for i, k in enumerate(active):
        # segment i runs from node i to node i + 1; a and b are the ends of the chain
        r0 = "a" if i == 0 else f"n{i}"
        r1 = "b" if i == sp.segments - 1 else f"n{i + 1}"
        segments.append(("active", r0, r1))
        nets.append((k, r0, r1))
    # joints: segment i and i + 1 meet at the top when i is even, at the bottom when odd
    for i in range(sp.segments - 1):
        k = active[i]
        box = hi if i % 2 == 0 else lo
        rect(dsn, k * pitch + box[0], box[1], (k + 1) * pitch + box[2], box[3], "met1")
    # the chain's ends: a at the first segment's bottom head, b at the last's free head
    first, last = active[0], active[-1]
    b_box = lo if (sp.segments - 1) % 2 else hi
    for net, k, box in (("a", first, lo), ("b", last, b_box)):
        x0, y0, x1, y1 = box
        pin(dsn, k * pitch + x0, y0, k * pitch + x1, y1, "met1", net)

    rng = ring.around(dsn, "ptap", "sub")
    rx0, ry0, rx1, ry1 = (R.snap(v * 1000) for v in rng["box_um"])
    # psdm over the whole, ring included: one implant, so that no psdm.1 gap opens inside
    rect(dsn, rx0 - R.IMPLANT_ENC, ry0 - R.IMPLANT_ENC, rx1 + R.IMPLANT_ENC, ry1 + R.IMPLANT_ENC,
          "psdm")
    # dummies: both heads' met1 run out to the ring's side strip (its met1 is the sub net)
    dummies = []
    for side, ks in (("left end", range(sp.dummies)), ("right end", range(n - sp.dummies, n))):
        for k in ks:
            segments.append(("dummy", "sub", "sub"))
            dummies.append(dict(kind="poly", place=side,
                                box_um=[round(v / 1000, 3) for v in
                                        (k * pitch, R.RPO_HEAD, k * pitch + sp.w, R.RPO_HEAD + sp.l)],
                                tie="sub"))
            for box in (lo, hi):
                if side == "left end":
                    rect(dsn, rx0 + R.TAP_W // 2, box[1], k * pitch + box[2], box[3], "met1")
                else:
                    rect(dsn, k * pitch + box[0], box[1], rx1 - R.TAP_W // 2, box[3], "met1")
    rings = [rng]
    if sp.ring:
        rings.append(ring.guard_around(dsn, sp.ring, ring.guard_net(sp.ring, "sub")))
    return dsn, segments, dict(dummies=dummies, rings=rings)


def netlist(sp, segments, command):
    lines = header(sp.name, sp.ports, command)
    count = {}
    for kind, r0, r1 in segments:
        key = "R" if kind == "active" else "Rdummy"
        k = count[key] = count.get(key, -1) + 1
        lines.append(f"X{key}_{k} {r0} {r1} sub {passives.xhigh_po_model(sp.w_um)} l={sp.l / 1000:g}")
    lines += [".ends", ""]
    return "\n".join(lines)


def build_views(params, out_dir, command=None):
    command = command_line("resarray", params, command)
    sp = spec(params)
    dsn, segments, promised = build(sp)
    return write(dsn, sp.name, "resarray", params, sp.ports, netlist(sp, segments, command), promised,
                 out_dir)
