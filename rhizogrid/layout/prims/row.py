"""One row of MOS fingers on a shared diffusion: the matched devices of a pair or a mirror, or the
fingers of one device (`rhizogrid prim row`).

Matched devices share one row, so that they see the same oxide and implant gradients, and dummy
fingers at both ends take the stress and etch effects that shift V_t and mobility at a row's ends.
A group's units are spread along the row for a common centroid, so each net has a met2 bus the
length of the row. The tap ring around the row is the body contact, near every finger.
"""
from dataclasses import dataclass, field

from .. import Design
from ..tech.sky130a import grids
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import DEVICES, bar_shortfall, mos, mos_column_span, mos_geometry
from . import ring
from .emit import command_line, subcircuit, write
from .shapes import pin, rect

BAR_SIDES = ["bottom", "top"]
PORTS = ["d", "g", "s", "b"]          # subcircuit order of the one-device row
MODEL = "sky130_fd_pr__{}"


@dataclass
class Group:
    """The nets of one unit letter."""
    gate: str
    drain: str
    bar: str = "top"              # gate bar side
    diode: bool = False           # mirror input: drain to gate


@dataclass
class RowSpec:
    name: str
    device: str
    w: int                        # finger width, nm
    l: int                        # gate length, nm
    nf: int                       # fingers per unit, even
    pattern: str
    dummies: int                  # dummy fingers at each end
    groups: dict                  # letter -> Group
    source: str = "s"
    tie: str = "s"                # every dummy terminal
    body: str = "b"
    ports: list = field(default_factory=list)
    ring: str = None              # outer guard ring: ptap or ntap

    @property
    def guard_net(self):
        """The guard ring's net; a ptap ring around an NMOS row taps its body."""
        if not self.ring:
            return None
        return ring.guard_net(self.ring, None if DEVICES[self.device][1] else self.body)


def _units(spec):
    """(letter or None for a dummy, first column, fingers) left to right, and the column count."""
    units, column = [], 0
    if spec.dummies:
        units.append((None, column, spec.dummies))
        column += spec.dummies
    for letter in spec.pattern:
        units.append((letter, column, spec.nf))
        column += spec.nf
    if spec.dummies:
        units.append((None, column, spec.dummies))
        column += spec.dummies
    return units, column


def _column_nets(spec, units, column_count):
    nets = [None] * (column_count + 1)
    for letter, start, fingers in units:
        for k in range(fingers + 1):
            if letter is None:
                net = spec.tie
            else:
                net = spec.source if k % 2 == 0 else spec.groups[letter].drain
            if nets[start + k] not in (None, net):
                raise ValueError(f"column {start + k} would join {nets[start + k]} and {net}")
            nets[start + k] = net
    return nets


def _bar_gap(w, li_top, column_bottom, column_top):
    """Diffusion to gate bar, nm."""
    # poly.7 + poly.2, li.3, m1.2
    strip_offset = (R.BAR_H - R.M1_BAR_H) // 2
    gap = max(R.POLY_ENDCAP + R.POLY_SPACE,
              li_top + R.LI_SPACE - w - (R.BAR_H - R.LI_BAR_H) // 2,
              column_top + R.M1_SPACE - w - strip_offset,
              R.M1_SPACE - column_bottom - strip_offset)
    return R.snap(gap + R.GRID / 2)


def _bar_y(spec, gap, side):
    geometry = mos_geometry(dict(w=spec.w, l=spec.l, nf=2, bar=side, bar_gap=gap))
    return (geometry["bar"][0] + geometry["bar"][1]) // 2


def spec(params):
    """One device of nf fingers in one unit, from the parameters that `rhizogrid prim row` checks."""
    return with_guard(RowSpec(name=params["name"], device=params["device"], w=R.from_um(params["w"]),
                              l=R.from_um(params["l"]), nf=params["nf"], pattern="A",
                              dummies=params["dummies"], groups={"A": Group(gate="g", drain="d", bar="top")},
                              ports=list(PORTS), ring=params.get("ring")))


def with_guard(row):
    """A guard ring on a net of its own adds that net as the last port."""
    if row.ring and row.guard_net not in row.ports:
        row.ports.append(row.guard_net)
    return row


def netlist(spec, devices, command):
    """One line a finger (d g s b), dummies included."""
    model = MODEL.format(spec.device)
    size = f"W={spec.w / 1000:g} L={spec.l / 1000:g} nf=1"
    return subcircuit(spec.name, spec.ports, command,
                      ((letter, f"{d} {g} {s} {b} {model} {size}") for letter, d, g, s, b in devices),
                      separator="")


def write_views(spec, prim, params, out_dir, command=None):
    """Draw a MOS row and write its views; returns their paths."""
    command = command_line(prim, params, command)
    design, devices, promised = build(spec)
    return write(design, spec.name, prim, params, spec.ports, netlist(spec, devices, command), promised,
                 out_dir)


def build_views(params, out_dir, command=None):
    return write_views(spec(params), "row", params, out_dir, command)


def check_device(device, l):
    """Raise ValueError unless a unit of device with gate length l (nm) has a template to draw."""
    if device not in DEVICES:
        raise ValueError(f"{device} has no MOS template; templates exist for {', '.join(DEVICES)}")
    if DEVICES[device][2] == "lvtn" and l < R.LVTN_GATE_L:
        raise ValueError(f"L {l / 1000:g} um of {device} is under the least lvtn gate, "
                         f"{R.LVTN_GATE_L / 1000:g} um (poly.1b)")


def build(spec):
    """Draw the row; returns (design, devices as SPICE-ready tuples, promises)."""
    check_device(spec.device, spec.l)
    if spec.nf % 2:
        raise ValueError(f"nf = {spec.nf}: a unit must start and end on a source, so nf is even")
    pitch = spec.l + R.SD
    units, column_count = _units(spec)
    column_nets = _column_nets(spec, units, column_count)

    # met2 buses, centred on diffusion
    bus_nets = _bus_order(spec, column_nets)
    y0 = R.snap(spec.w / 2 - (len(bus_nets) - 1) * R.M2_TRACK_PITCH / 2)
    tracks = grids.bus_tracks(y0, len(bus_nets))
    li_bottom, li_top = mos_column_span(spec.w)
    column_bottom = min(li_bottom - R.M1_ENC_MCON2, tracks[0] - grids.PAD)
    column_top = max(li_top + R.M1_ENC_MCON2, tracks[-1] + grids.PAD)
    gap = _bar_gap(spec.w, li_top, column_bottom, column_top)

    design = Design(name=spec.name, libname="rhizogrid")
    _place_units(design, spec, units, pitch, gap)
    _columns(design, column_nets, bus_nets, tracks, pitch, column_bottom, column_top)
    _gate_strips(design, spec, units, pitch, gap, column_bottom, column_top)
    dummies = _tie_dummies(design, spec, units, pitch, gap, column_top)

    # body ring
    rings = [ring.around(design, "ntap" if DEVICES[spec.device][1] else "ptap", spec.body)]
    if spec.ring:
        rings.append(ring.guard_around(design, spec.ring, spec.guard_net))
        if spec.guard_net == spec.body:
            ring.strap(design, *rings)
    return design, _devices(spec, units, column_nets), dict(dummies=dummies, rings=rings)


def _bus_order(spec, column_nets):
    """The met2 buses bottom to top: the source between the drains whose gate bars lie below and
    those whose bars lie above."""
    # Both of a pair's drains then run beside the source, for equal coupling to it. With both on one
    # side the inner drain took 40 % more.
    nets = list(dict.fromkeys(column_nets))
    below = {group.drain for group in spec.groups.values() if group.bar == "bottom"}
    return ([net for net in nets if net in below][::-1] + [spec.source]
            + [net for net in nets if net not in below and net != spec.source])


def diffusions(spec):
    """{letter: [(ad, as, pd, ps) of each finger, left to right]}, um2 and um, as the row draws them.

    A source/drain region is SD wide and W tall, and the fingers on its two sides share it equally.
    Its perimeter takes the gate edges in, as the kit's models (permod = 1) and Magic's extraction
    count it.
    """
    units, column_count = _units(spec)
    nets = _column_nets(spec, units, column_count)
    sharing = [2] * (column_count + 1)
    sharing[0] = sharing[-1] = 1
    w, sd = spec.w / 1000, R.SD / 1000
    out = {}
    for letter, start, fingers in units:
        if letter is None:
            continue
        for k in range(fingers):
            left, right = start + k, start + k + 1
            drain, source = (right, left) if nets[left] == spec.source else (left, right)
            terms = [(w * sd / sharing[column], 2 * (w + sd) / sharing[column]) for column in (drain, source)]
            (ad, pd), (as_, ps) = terms
            out.setdefault(letter, []).append((ad, as_, pd, ps))
    return out


def _place_units(design, spec, units, pitch, gap):
    placement = grids.placement(pitch)
    for i, (letter, start, fingers) in enumerate(units):
        bar = "top" if letter is None else spec.groups[letter].bar
        params = dict(device=spec.device, w=spec.w, l=spec.l, nf=fingers, bar=bar, bar_gap=gap)
        shortfall = bar_shortfall(params)
        if shortfall:
            if letter is not None:
                raise ValueError(f"unit {letter}: its gate bar is {shortfall} nm short of a licon")
            # dummy bar grows outward
            params["bar_ext"] = (shortfall, 0) if start == 0 else (0, shortfall)
        inst = mos.generate(name=f"u{i}_{letter or 'dummy'}", params=params)
        design.place(inst, placement, [start, 0])


def _columns(design, column_nets, bus_nets, tracks, pitch, column_bottom, column_top):
    routing = grids.m1m2(pitch, tracks)

    # met1 columns, via1 to bus
    for c, net in enumerate(column_nets):
        x = c * pitch
        rect(design, x - R.M1_COL // 2, column_bottom, x + R.M1_COL // 2, column_top, "met1")
        design.via(grid=routing, mn=[c, bus_nets.index(net)])

    # met2 buses, pinned at the left
    for t, net in enumerate(bus_nets):
        columns = [c for c, name in enumerate(column_nets) if name == net]
        design.route(grid=routing, mn=[[columns[0], t], [columns[-1], t]])
        x = columns[0] * pitch - grids.PAD
        pin(design, x, tracks[t] - R.M2_TRACK_W // 2, x + R.M2_TRACK_W, tracks[t] + R.M2_TRACK_W // 2,
            "met2", net)


def _gate_strips(design, spec, units, pitch, gap, column_bottom, column_top):
    """met1 over the poly bars of every unit of one gate net."""
    gate_grid = grids.gates(pitch, spec.l, [_bar_y(spec, gap, side) for side in BAR_SIDES])
    half = R.M1_BAR_H // 2
    by_gate = {}
    for letter, start, fingers in units:
        if letter is not None:
            by_gate.setdefault(spec.groups[letter].gate, []).append((letter, start, fingers))

    for net, gate_units in by_gate.items():
        sides = {spec.groups[letter].bar for letter, _, _ in gate_units}
        if len(sides) != 1:
            raise ValueError(f"gate {net} has bars on both sides")
        side = sides.pop()
        track = BAR_SIDES.index(side)
        y = _bar_y(spec, gap, side)
        _, first, _ = gate_units[0]
        _, last, last_fingers = gate_units[-1]
        # first gate to last; two gate columns a pitch
        design.route(grid=gate_grid, mn=[[2 * first, track], [2 * (last + last_fingers) - 1, track]])
        x = first * pitch + R.SD // 2
        pin(design, x, y - half, x + R.M2_TRACK_W, y + half, "met1", net)

        # diode: drains up to the strip
        for letter, start, fingers in gate_units:
            if spec.groups[letter].diode:
                for c in range(start + 1, start + fingers, 2):
                    x = c * pitch
                    low, high = (column_top - R.M1_COL, y) if y > 0 else (y, column_bottom + R.M1_COL)
                    rect(design, x - R.M1_COL // 2, low, x + R.M1_COL // 2, high, "met1")


def _tie_dummies(design, spec, units, pitch, gap, column_top):
    """The dummies' outer column up to their bar, all on the tie net; returns their promises."""
    half = R.M1_BAR_H // 2
    bar_y = _bar_y(spec, gap, "top")
    dummies = []
    for letter, start, fingers in units:
        if letter is not None:
            continue
        outer = start if start == 0 else start + fingers
        x = outer * pitch
        rect(design, x - R.M1_COL // 2, column_top - R.M1_COL, x + R.M1_COL // 2, bar_y + half, "met1")
        xa, xb = (x - R.M1_COL // 2, (start + fingers) * pitch - R.SD // 2) if outer == start else \
                 (start * pitch + R.SD // 2, x + R.M1_COL // 2)
        rect(design, xa, bar_y - half, xb, bar_y + half, "met1")
        # promised box, gates over diffusion
        gate_x0 = start * pitch + R.SD // 2
        gate_x1 = (start + fingers - 1) * pitch + R.SD // 2 + spec.l
        dummies.append(dict(kind="mos", place="left end" if start == 0 else "right end",
                            box_um=[round(v / 1000, 3) for v in (gate_x0, 0, gate_x1, spec.w)],
                            count=fingers, tie=spec.tie))
    return dummies


def _devices(spec, units, column_nets):
    """(letter or dummy, d, g, s, b) of every finger, left to right."""
    devices = []
    for letter, start, fingers in units:
        for k in range(fingers):
            if letter is None:
                d = g = s = spec.tie
            else:
                a, b = column_nets[start + k], column_nets[start + k + 1]
                d, s = (b, a) if a == spec.source else (a, b)
                g = spec.groups[letter].gate
            devices.append((letter or "dummy", d, g, s, spec.body))
    return devices
