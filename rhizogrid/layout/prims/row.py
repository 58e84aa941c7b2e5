"""One row of MOS fingers on a shared diffusion: the matched devices of a pair or a mirror.

Matched devices share one row, so that they see the same gradients of oxide and implant, and one
diffusion with dummy fingers at both ends, so that the stress and etch effects that shift V_t and
mobility at a row's ends fall on the dummies and every active finger has the same surroundings.
The units of a group are spread along the row for a common centroid, so each net has its own met2
bus the length of the row. The tap ring around the row is the body contact, near every finger.
"""
from dataclasses import dataclass, field

from .. import Design
from ..tech.sky130a import grids
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import DEVICES, bar_shortfall, mos, mos_column_span, mos_geometry
from . import ring
from .shapes import pin, rect


@dataclass
class Group:
    """The nets of one unit letter."""
    gate: str
    drain: str
    bar: str = "top"              # side of the poly bar that joins its gates
    diode: bool = False           # drain columns joined to the gate strip (a mirror's input)


@dataclass
class RowSpec:
    name: str
    device: str
    w: int                        # finger width, nm
    l: int                        # gate length, nm
    nf: int                       # fingers per unit (even: a unit starts and ends on a source)
    pattern: str
    dummies: int                  # dummy fingers at each end
    groups: dict                  # letter -> Group
    source: str = "s"
    tie: str = "s"                # net of every dummy terminal
    body: str = "b"
    ports: list = field(default_factory=list)
    ring: str = None              # a guard ring outside the body ring: ptap or ntap

    @property
    def guard_net(self):
        """The guard ring's net: an NMOS row's body is the substrate, which a ptap ring taps."""
        if not self.ring:
            return None
        return ring.guard_net(self.ring, None if DEVICES[self.device][1] else self.body)


def _units(spec):
    """(letter or None for a dummy, first column, fingers) left to right."""
    units, col = [], 0
    if spec.dummies:
        units.append((None, col, spec.dummies))
        col += spec.dummies
    for letter in spec.pattern:
        units.append((letter, col, spec.nf))
        col += spec.nf
    if spec.dummies:
        units.append((None, col, spec.dummies))
        col += spec.dummies
    return units, col


def _column_nets(spec, units, ncols):
    nets = [None] * (ncols + 1)
    for letter, c0, n in units:
        for k in range(n + 1):
            if letter is None:
                net = spec.tie
            else:
                net = spec.source if k % 2 == 0 else spec.groups[letter].drain
            if nets[c0 + k] not in (None, net):
                raise ValueError(f"column {c0 + k} would join {nets[c0 + k]} and {net}")
            nets[c0 + k] = net
    return nets


def build(spec):
    """Draw the row. Returns (design, devices, promises): devices as SPICE-ready tuples."""
    if spec.nf % 2:
        raise ValueError(f"nf = {spec.nf}: a unit must start and end on a source, so nf is even")
    in_well = DEVICES[spec.device][1]
    w, pitch = spec.w, spec.l + R.SD
    units, ncols = _units(spec)
    colnet = _column_nets(spec, units, ncols)

    # met2 buses, one per column net, centred on the diffusion (M2_TRACK_PITCH apart)
    bus_nets = list(dict.fromkeys(n for n in colnet))
    ntr = len(bus_nets)
    y0 = R.snap(w / 2 - (ntr - 1) * R.M2_TRACK_PITCH / 2)
    tracks = grids.bus_tracks(y0, ntr)
    lb, lt = mos_column_span(w)
    col_lo = min(lb - R.M1_ENC_MCON2, tracks[0] - grids.PAD)
    col_hi = max(lt + R.M1_ENC_MCON2, tracks[-1] + grids.PAD)
    # distance from diffusion to gate bar: poly.7 + poly.2 for fingers that stop short of a bar,
    # li.3 between column li1 and bar li1, m1.2 between column met1 and the bar's met1 strip
    strip_off = (R.BAR_H - R.M1_BAR_H) // 2
    gap = max(R.POLY_ENDCAP + R.POLY_SPACE,
              lt + R.LI_SPACE - w - (R.BAR_H - R.LI_BAR_H) // 2,
              col_hi + R.M1_SPACE - w - strip_off,
              R.M1_SPACE - col_lo - strip_off)
    gap = R.snap(gap + R.GRID / 2)

    dsn = Design(name=spec.name, libname="rhizogrid")
    pgrid = grids.placement(pitch)
    rgrid = grids.m1m2(pitch, tracks)

    for i, (letter, c0, n) in enumerate(units):
        bar = "top" if letter is None else spec.groups[letter].bar
        params = dict(device=spec.device, w=w, l=spec.l, nf=n, bar=bar, bar_gap=gap)
        short = bar_shortfall(params)
        if short:
            if letter is not None:
                raise ValueError(f"unit {letter}: its gate bar is {short} nm short of a licon")
            params["bar_ext"] = (short, 0) if c0 == 0 else (0, short)
        inst = mos.generate(name=f"u{i}_{letter or 'dummy'}", params=params)
        dsn.place(inst, pgrid, [c0, 0])

    def bar_y(side):
        g = mos_geometry(dict(w=w, l=spec.l, nf=2, bar=side, bar_gap=gap))
        return (g["bar"][0] + g["bar"][1]) // 2

    bar_sides = ["bottom", "top"]
    ggrid = grids.gates(pitch, spec.l, [bar_y(side) for side in bar_sides])

    # columns: met1 over the full bus span, a via1 onto the column's own bus
    for c, net in enumerate(colnet):
        x = c * pitch
        rect(dsn, x - R.M1_COL // 2, col_lo, x + R.M1_COL // 2, col_hi, "met1")
        dsn.via(grid=rgrid, mn=[c, bus_nets.index(net)])
    for t, net in enumerate(bus_nets):
        cs = [c for c, n in enumerate(colnet) if n == net]
        dsn.route(grid=rgrid, mn=[[cs[0], t], [cs[-1], t]])
        xl = cs[0] * pitch - grids.PAD
        pin(dsn, xl, tracks[t] - R.M2_TRACK_W // 2, xl + R.M2_TRACK_W, tracks[t] + R.M2_TRACK_W // 2,
             "met2", net)

    # gate strips: met1 over the poly bars of every unit of one gate net
    half = R.M1_BAR_H // 2
    gate_nets = {}
    for letter, c0, n in units:
        if letter is not None:
            gate_nets.setdefault(spec.groups[letter].gate, []).append((letter, c0, n))
    for net, us in gate_nets.items():
        sides = {spec.groups[l].bar for l, _, _ in us}
        if len(sides) != 1:
            raise ValueError(f"gate {net} has bars on both sides")
        side = sides.pop()
        yc = bar_y(side)
        xa = us[0][1] * pitch + R.SD // 2
        # from the first unit's first gate (column 2 c0) to the last unit's last gate (2 c_end - 1)
        dsn.route(grid=ggrid, mn=[[2 * us[0][1], bar_sides.index(side)],
                                  [2 * (us[-1][1] + us[-1][2]) - 1, bar_sides.index(side)]])
        pin(dsn, xa, yc - half, xa + R.M2_TRACK_W, yc + half, "met1", net)
        for letter, c0, n in us:
            if spec.groups[letter].diode:
                # the input's drain columns reach up to its gate strip
                for c in range(c0 + 1, c0 + n, 2):
                    x = c * pitch
                    lo, hi = (col_hi - R.M1_COL, yc) if yc > 0 else (yc, col_lo + R.M1_COL)
                    rect(dsn, x - R.M1_COL // 2, lo, x + R.M1_COL // 2, hi, "met1")

    # dummies: the outer column's met1 climbs to the dummy bar's met1 (all on the tie net)
    dummies = []
    yt = bar_y("top")
    for letter, c0, n in units:
        if letter is not None:
            continue
        outer = c0 if c0 == 0 else c0 + n
        x = outer * pitch
        rect(dsn, x - R.M1_COL // 2, col_hi - R.M1_COL, x + R.M1_COL // 2, yt + half, "met1")
        xa, xb = (x - R.M1_COL // 2, (c0 + n) * pitch - R.SD // 2) if outer == c0 else \
                 (c0 * pitch + R.SD // 2, x + R.M1_COL // 2)
        rect(dsn, xa, yt - half, xb, yt + half, "met1")
        # the box of its gates: from the first finger's gate edge to the last one's, over the diffusion
        gx0, gx1 = c0 * pitch + R.SD // 2, (c0 + n - 1) * pitch + R.SD // 2 + spec.l
        dummies.append(dict(kind="mos", place="left end" if c0 == 0 else "right end",
                            box_um=[round(v / 1000, 3) for v in (gx0, 0, gx1, w)], count=n,
                            tie=spec.tie))

    # the ring of taps around everything drawn so far is the body contact
    rings = [ring.around(dsn, "ntap" if in_well else "ptap", spec.body)]
    if spec.ring:
        rings.append(ring.guard_around(dsn, spec.ring, spec.guard_net))

    devices = []
    for letter, c0, n in units:
        for k in range(n):
            if letter is None:
                d = g = s = spec.tie
            else:
                a, b = colnet[c0 + k], colnet[c0 + k + 1]
                d, s = (b, a) if a == spec.source else (a, b)
                g = spec.groups[letter].gate
            devices.append((letter or "dummy", d, g, s, spec.body))
    return dsn, devices, dict(dummies=dummies, rings=rings)

