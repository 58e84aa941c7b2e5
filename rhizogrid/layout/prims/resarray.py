"""Precision poly resistor (res_xhigh_po) as straight, equal segments joined in metal.

A straight segment is as long as the kit's model reads it, whereas a bent resistor that no PCell
drew is extracted longer. The segments stand side by side and met1 joins them at alternate ends
into a serpentine, with a dummy segment at each end, both heads on the substrate ring, so that the
outer active segments have the same neighbours as the inner ones. The segment length comes from the
kit's model card at tt (passives.py), snapped to the 5 nm grid.
"""
from dataclasses import dataclass

from ... import passives
from .. import Design
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import rpo, rpo_geometry
from . import ring
from .emit import command_line, subcircuit, write
from .shapes import pin, rect

PORTS = ["a", "b", "sub"]   # sub: segment bodies, ptap ring
GAP = 500       # poly.2, room for the met1 joints


@dataclass
class Spec:
    name: str
    w: int              # poly width, nm, a kit width
    l: int              # segment body between heads, nm
    segments: int
    dummies: int        # dummy segments at each end
    ring: str = None    # outer guard ring: ptap or ntap

    @property
    def ports(self):
        # ntap guard adds the well port
        guard = ring.guard_net(self.ring, "sub") if self.ring else None
        return PORTS + ([guard] if guard and guard not in PORTS else [])

    @property
    def w_um(self):
        return self.w / 1000


def spec(params):
    return Spec(name=params["name"], w=R.from_um(params["w"]), l=R.from_um(params["l"]),
                segments=params["segments"], dummies=params["dummies"], ring=params.get("ring"))


def build(array):
    """Draw the array; returns (design, segments as (kind, r0, r1) nets, promises)."""
    segment = dict(w=array.w, l=array.l)
    geometry = rpo_geometry(segment)
    low, high = geometry["met1"]
    pitch = array.w + GAP
    total = array.segments + 2 * array.dummies
    design = Design(name=array.name, libname="rhizogrid")
    for k in range(total):
        inst = rpo.generate(name=f"r{k}", params=segment)
        inst.xy = [k * pitch, 0]
        design.append(inst)
    _implants(design, (total - 1) * pitch + array.w, geometry["top"])

    segments = []
    active = list(range(array.dummies, array.dummies + array.segments))
    for i in range(array.segments):
        # series nodes, a to b
        segments.append(("active", "a" if i == 0 else f"n{i}",
                         "b" if i == array.segments - 1 else f"n{i + 1}"))

    # serpentine joints, alternate ends
    for i in range(array.segments - 1):
        k = active[i]
        joint = high if i % 2 == 0 else low
        rect(design, k * pitch + joint[0], joint[1], (k + 1) * pitch + joint[2], joint[3], "met1")

    # end pins a and b
    b_head = low if (array.segments - 1) % 2 else high
    for net, k, head in (("a", active[0], low), ("b", active[-1], b_head)):
        x0, y0, x1, y1 = head
        pin(design, k * pitch + x0, y0, k * pitch + x1, y1, "met1", net)

    substrate = ring.around(design, "ptap", "sub")
    rx0, ry0, rx1, ry1 = (R.snap(v * 1000) for v in substrate["box_um"])
    # One psdm over the ring too, so that no psdm.1 gap opens inside.
    rect(design, rx0 - R.IMPLANT_ENC, ry0 - R.IMPLANT_ENC, rx1 + R.IMPLANT_ENC, ry1 + R.IMPLANT_ENC,
         "psdm")

    # dummies tied to the ring
    dummies = []
    for side, ks in (("left end", range(array.dummies)), ("right end", range(total - array.dummies, total))):
        for k in ks:
            segments.append(("dummy", "sub", "sub"))
            dummies.append(dict(kind="poly", place=side,
                                box_um=[round(v / 1000, 3) for v in
                                        (k * pitch, R.RPO_HEAD, k * pitch + array.w, R.RPO_HEAD + array.l)],
                                tie="sub"))
            for head in (low, high):
                if side == "left end":
                    rect(design, rx0 + R.TAP_W // 2, head[1], k * pitch + head[2], head[3], "met1")
                else:
                    rect(design, k * pitch + head[0], head[1], rx1 - R.TAP_W // 2, head[3], "met1")

    rings = [substrate]
    if array.ring:
        rings.append(ring.guard_around(design, array.ring, ring.guard_net(array.ring, "sub")))
        if rings[-1]["net"] == "sub":
            ring.strap(design, *rings)
    return design, segments, dict(dummies=dummies, rings=rings)


def _implants(design, x_end, top):
    """urpm and npc over every segment at once (psdm follows with the ring)."""
    # urpm, rpm.3 and urpm.1a
    x0, x1 = -R.URPM_ENC, x_end + R.URPM_ENC
    if x1 - x0 < R.URPM_W:
        grow = R.snap((R.URPM_W - (x1 - x0)) / 2 + R.GRID / 2)
        x0, x1 = x0 - grow, x1 + grow
    rect(design, x0, -R.URPM_ENC, x1, top + R.URPM_ENC, "urpm")
    # npc, as Magic draws it
    rect(design, -R.NPC_ENC_RPO, -R.NPC_ENC_RPO, x_end + R.NPC_ENC_RPO, top + R.NPC_ENC_RPO, "npc")


def netlist(array, segments, command):
    devices = (("R" if kind == "active" else "Rdummy",
                f"{r0} {r1} sub {passives.xhigh_po_model(array.w_um)} l={array.l / 1000:g}")
               for kind, r0, r1 in segments)
    return subcircuit(array.name, array.ports, command, devices)


def build_views(params, out_dir, command=None):
    command = command_line("resarray", params, command)
    array = spec(params)
    design, segments, promised = build(array)
    return write(design, array.name, "resarray", params, array.ports,
                 netlist(array, segments, command), promised, out_dir)
