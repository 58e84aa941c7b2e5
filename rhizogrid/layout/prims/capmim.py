"""Unit MiM capacitor array (cap_mim_m3_1): ratio groups on a common centroid, ringed by dummies.

Every capacitor is a count of equal units, so a ratio is a ratio of counts and holds over the
MiM's oxide and corner; the groups share a centroid (centroid.py) so that a gradient across the
array moves them together, and a ring of dummy units gives every active unit the same neighbours
(the edge units would otherwise see other etch and fringe). A dummy's plates are both tied to `tie`.

Each unit's top plate drops a met4 tab from its via3 into the channel under its row, and its bottom
plate (met3) raises a met3 tab into the channel over its row. In a channel, met2 tracks run one
for each net: the row above's top plates first, then tie, then the row below's bottom plates, so
that no tab crosses its own group's other track and no group's top track lies beside its own
bottom track (that coupling would add to one group alone and move the ratio). The tracks of a net
meet a met3 collector, which carries the port: the top plates' and tie at the array's left, the
bottom plates' at its right. Every metal3 that is not a plate keeps capm.11's 1.34 um from each
capm (Magic's rule), and plates keep capm.2b's 1.2 um apart.
Ports, in subcircuit order: top1 bot1 top2 bot2 ... tie (group i as given by --groups; tie only
when the array has a dummy), then the guard ring's net when there is one (sub or well).
"""
from dataclasses import dataclass

from .. import Design
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import mim, mim_geometry
from . import centroid, ring
from .emit import command_line, header, write
from .shapes import box, pin, rect

MODEL = "sky130_fd_pr__cap_mim_m3_1"
TRACK_W = R.M2_TRACK_W                 # met2 track (m2.1), via2 inside with via2.4 / via2.5
TRACK_PITCH = 500                      # one 500 nm met3 pad a track (m3.6 asks 0.24 um2)
PAD = 500                              # met3 pad under a top tab: via3 (via3.4/5) over via2 (m3.4)
TAB3_W = 500                           # a bottom plate's met3 tab, as wide as a pad
TAB4_W = R.VIA3 + 2 * R.M4_ENC_VIA3    # a top plate's met4 tab: its via3 with m4.3 on each side
COLLECTOR_W = 500                      # met3, a via2 inside with m3.4 / via2.5
COLLECTOR_PITCH = COLLECTOR_W + R.M3_SPACE


@dataclass
class Spec:
    name: str
    w: int                  # capm of one unit along x, nm
    l: int                  # and along y
    counts: list            # units of each group, as given
    rows: list              # the groups' grid (centroid.py), top row first
    dummies: int            # rings of dummy units around it
    ring: str = None        # a guard ring around it all: ptap or ntap

    @property
    def groups(self):
        return len(self.counts)

    @property
    def has_dummies(self):
        return self.dummies > 0 or centroid.DUMMY in "".join(self.rows)

    def ports(self):
        tie = ["tie"] if self.has_dummies else []
        guard = [ring.guard_net(self.ring)] if self.ring else []
        return [p for g in range(1, self.groups + 1) for p in (f"top{g}", f"bot{g}")] + tie + guard

    def nets(self):
        """Track order in a channel: top plates, tie (when there are dummies), bottom plates; the
        groups in order of count (largest first, then as given), as the grid deals them, so that
        the same counts in another order give the same layout, renamed."""
        g = [i + 1 for i in sorted(range(self.groups), key=lambda i: (-self.counts[i], i))]
        tie = ["tie"] if self.has_dummies else []
        return [f"top{i}" for i in g] + tie + [f"bot{i}" for i in g]

    def cells(self):
        """The full grid with its dummy rings: a group index or None for a dummy, top row first,
        and whether a dummy is of the ring."""
        d, cols = self.dummies, len(self.rows[0]) + 2 * self.dummies
        out = [[(None, True)] * cols for _ in range(d)]
        for row in self.rows:
            inner = [(None, False) if ch == centroid.DUMMY else (ord(ch) - ord("A"), False)
                     for ch in row]
            out.append([(None, True)] * d + inner + [(None, True)] * d)
        out += [[(None, True)] * cols for _ in range(d)]
        return out


def spec(params):
    counts = params["groups"]
    rows = centroid.check(centroid.parse(params["pattern"]), counts) if params.get("pattern") \
        else centroid.grid(counts)
    return Spec(name=params["name"], w=_nm(params["w"]), l=_nm(params["l"]), counts=counts,
                rows=rows, dummies=params["dummies"], ring=params.get("ring"))


def _nm(um):
    return R.snap(float(um) * 1000)


def build(sp):
    """Draw the array. Returns (design, units, promises): units as (group or None, x, y) of each
    capm's lower left corner, nm."""
    cells = sp.cells()[::-1]                    # bottom row first
    nrow = len(cells)
    nets = sp.nets()
    m = R.CAPM_M3_ENC
    px = sp.w + 2 * m + R.BOT_PLATE_SPACE
    # a channel: capm.11 (1.2 um past each plate) above and below, a pad's pitch a net between
    channel = 2 * R.BOT_PLATE_SPACE + len(nets) * TRACK_PITCH
    py = sp.l + 2 * m + channel
    # the top plate's via3 in the capm's lower left corner (capm.4 from both edges), so that its met4
    # tab has bottom plate on one side only; the bottom plate's tab at the right edge
    tx = R.CAPM_VIA3_ENC + R.VIA3 // 2
    bx = sp.w - TAB3_W // 2
    unit = dict(w=sp.w, l=sp.l, via_x=tx)
    via_top = mim_geometry(unit)["via3"][1] + R.VIA3 // 2 + R.M4_ENC_VIA3
    dsn = Design(name=sp.name, libname="rhizogrid")

    def track_y(c, net):
        """Centre of a net's track in channel c (channel c lies under row c)."""
        return c * py + channel - R.BOT_PLATE_SPACE - PAD // 2 - nets.index(net) * TRACK_PITCH

    units, dummies, tracks = [], [], {}         # tracks: (channel, net) -> users' x
    for r, row in enumerate(cells):
        y = r * py + channel + m
        for j, (group, of_ring) in enumerate(row):
            x = j * px
            inst = mim.generate(name=f"c{r}_{j}", params=unit)
            inst.xy = [x, y]
            dsn.append(inst)
            units.append((group, x, y))
            top, bot = (f"top{group + 1}", f"bot{group + 1}") if group is not None else ("tie", "tie")
            if group is None:
                i = nrow - 1 - r
                dummies.append(dict(kind="mim", place=f"{'ring' if of_ring else 'fill'} row {i} col {j}",
                                    box_um=[round(v / 1000, 3) for v in (x, y, x + sp.w, y + sp.l)],
                                    tie="tie"))
            # the top plate's met4 tab down into the channel under the row, to a pad on its
            # track: via3 onto met3, via2 onto met2
            ty = track_y(r, top)
            rect(dsn, x + tx - TAB4_W // 2, ty - TAB4_W // 2, x + tx + TAB4_W // 2, y + via_top, "met4")
            for layer, size in (("via3", R.VIA3), ("met3", PAD), ("via2", R.VIA2)):
                box(dsn, layer, x + tx, ty, size, size)
            # the bottom plate's met3 tab up into the channel over the row, via2 onto its track:
            # neither tab crosses its own group's other track
            by = track_y(r + 1, bot)
            rect(dsn, x + bx - TAB3_W // 2, y + sp.l + m, x + bx + TAB3_W // 2, by + PAD // 2, "met3")
            box(dsn, "via2", x + bx, by, R.VIA2, R.VIA2)
            tracks.setdefault((r, top), []).append(x + tx)
            tracks.setdefault((r + 1, bot), []).append(x + bx)

    # collectors, capm.11 from the outer columns' capm: the top plates' and tie at the left, the
    # bottom plates' at the right, so that no group's top and bottom wires run side by side
    left = [n for n in nets if not n.startswith("bot")]
    right = [n for n in nets if n.startswith("bot")]
    x_right = (len(cells[0]) - 1) * px + sp.w
    xcol = {net: -m - R.BOT_PLATE_SPACE - COLLECTOR_W // 2 - k * COLLECTOR_PITCH
            for k, net in enumerate(left)}
    xcol.update({net: x_right + m + R.BOT_PLATE_SPACE + COLLECTOR_W // 2 + k * COLLECTOR_PITCH
                 for k, net in enumerate(right)})
    for net in nets:
        ys = [track_y(c, n) for c, n in tracks if n == net]
        xc = xcol[net]
        top = max(ys) + PAD // 2
        rect(dsn, xc - COLLECTOR_W // 2, min(ys) - PAD // 2, xc + COLLECTOR_W // 2, top, "met3")
        pin(dsn, xc - COLLECTOR_W // 2, top - COLLECTOR_W, xc + COLLECTOR_W // 2, top, "met3", net)
    for (c, net), xs in tracks.items():
        y, xc = track_y(c, net), xcol[net]
        x0, x1 = min(xs + [xc]), max(xs + [xc])
        rect(dsn, x0 - PAD // 2, y - TRACK_W // 2, x1 + PAD // 2, y + TRACK_W // 2, "met2")
        box(dsn, "via2", xc, y, R.VIA2, R.VIA2)
    # a guard ring: the array has no tap of its own, so a ptap ring's net is a port of its own
    rings = [ring.guard_around(dsn, sp.ring, ring.guard_net(sp.ring))] if sp.ring else []
    return dsn, units, dict(dummies=dummies, rings=rings)


def netlist(sp, units, command):
    lines = header(sp.name, sp.ports(), command)
    count = {}
    for group, _, _ in units:
        key = f"C{group + 1}" if group is not None else "Cdummy"
        k = count[key] = count.get(key, -1) + 1
        top, bot = (f"top{group + 1}", f"bot{group + 1}") if group is not None else ("tie", "tie")
        # the top plate first (capm, over met4), then the bottom plate (met3), as the kit's pins
        lines.append(f"X{key}_{k} {top} {bot} {MODEL} W={sp.w / 1000:g} L={sp.l / 1000:g}")
    lines += [".ends", ""]
    return "\n".join(lines)


def build_views(params, out_dir, command=None):
    command = command_line("capmim", params, command)
    sp = spec(params)
    dsn, units, promised = build(sp)
    return write(dsn, sp.name, "capmim", params, sp.ports(), netlist(sp, units, command), promised,
                 out_dir)
