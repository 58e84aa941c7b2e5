"""Unit MiM capacitor array (cap_mim_m3_1): ratio groups on a common centroid, ringed by dummies.

Every capacitor is a count of equal units, so a ratio holds over the MiM's oxide and corner, and
the groups share a centroid so that a gradient across the array moves them together. A ring of
dummy units, both plates on tie, gives the edge units the same etch and fringe as the inner ones.
Each plate reaches a met2 track in a channel between the rows, and a net's tracks meet a met3
collector beside the array that carries its port.
"""
from dataclasses import dataclass

from .. import Design
from ..tech.sky130a import rules as R
from ..tech.sky130a.templates import mim, mim_geometry
from . import centroid, ring
from .emit import command_line, subcircuit, write
from .shapes import box, pin, rect

MODEL = "sky130_fd_pr__cap_mim_m3_1"
TRACK_W = R.M2_TRACK_W                 # m2.1, via2.4, via2.5
TRACK_PITCH = 500                      # one met3 pad a track (m3.6)
PAD = 500                              # via3 over via2 (via3.4/5, m3.4)
TAB3_W = 500                           # bottom-plate met3 tab, pad wide
TAB4_W = R.VIA3 + 2 * R.M4_ENC_VIA3    # top-plate met4 tab, m4.3
COLLECTOR_W = 500                      # met3, m3.4, via2.5
COLLECTOR_PITCH = COLLECTOR_W + R.M3_SPACE


@dataclass
class Spec:
    name: str
    w: int                  # unit capm along x, nm
    l: int                  # and along y
    counts: list            # units of each group, as given
    rows: list              # the groups' grid (centroid.py), top row first
    dummies: int            # rings of dummy units around it
    ring: str = None        # outer guard ring: ptap or ntap

    @property
    def group_count(self):
        return len(self.counts)

    @property
    def has_dummies(self):
        return self.dummies > 0 or centroid.DUMMY in "".join(self.rows)

    def ports(self):
        # top1 bot1 ... tie guard
        tie = ["tie"] if self.has_dummies else []
        guard = [ring.guard_net(self.ring)] if self.ring else []
        plates = [port for g in range(1, self.group_count + 1) for port in (f"top{g}", f"bot{g}")]
        return plates + tie + guard

    def nets(self):
        """Track order in a channel, top track first."""
        # The row above's top plates, then tie, then the row below's bottom plates, so that no tab
        # crosses its group's other track and no group's two tracks lie side by side (that coupling
        # would move the ratio). Groups go largest first, as the grid deals them.
        order = [i + 1 for i in sorted(range(self.group_count), key=lambda i: (-self.counts[i], i))]
        tie = ["tie"] if self.has_dummies else []
        return [f"top{i}" for i in order] + tie + [f"bot{i}" for i in order]

    def cells(self):
        """The grid with its dummy rings, top row first: (group index or None, of the ring)."""
        depth, width = self.dummies, len(self.rows[0]) + 2 * self.dummies
        out = [[(None, True)] * width for _ in range(depth)]
        for row in self.rows:
            inner = [(None, False) if letter == centroid.DUMMY else (ord(letter) - ord("A"), False)
                     for letter in row]
            out.append([(None, True)] * depth + inner + [(None, True)] * depth)
        out += [[(None, True)] * width for _ in range(depth)]
        return out


def spec(params):
    counts = params["groups"]
    rows = centroid.check(centroid.parse(params["pattern"]), counts) if params.get("pattern") \
        else centroid.grid(counts)
    return Spec(name=params["name"], w=R.from_um(params["w"]), l=R.from_um(params["l"]), counts=counts,
                rows=rows, dummies=params["dummies"], ring=params.get("ring"))


def _plates(group):
    """(top, bottom) nets of a unit; a dummy has both on tie."""
    if group is None:
        return "tie", "tie"
    return f"top{group + 1}", f"bot{group + 1}"


def build(array):
    """Draw the array; returns (design, units as (group, x, y) of each capm's corner, promises)."""
    cells = array.cells()[::-1]                 # bottom row first
    row_count = len(cells)
    nets = array.nets()
    margin = R.CAPM_M3_ENC
    pitch_x = array.w + 2 * margin + R.BOT_PLATE_SPACE
    # channel: capm.11, a pitch a net
    channel_height = 2 * R.BOT_PLATE_SPACE + len(nets) * TRACK_PITCH
    pitch_y = array.l + 2 * margin + channel_height
    # The top plate's via3 sits in the capm's lower left corner (capm.4), so that its met4 tab has
    # bottom plate on one side only.
    top_tab_x = R.CAPM_VIA3_ENC + R.VIA3 // 2
    bottom_tab_x = array.w - TAB3_W // 2
    unit = dict(w=array.w, l=array.l, via_x=top_tab_x)
    via_top = mim_geometry(unit)["via3"][1] + R.VIA3 // 2 + R.M4_ENC_VIA3
    design = Design(name=array.name, libname="rhizogrid")

    def track_y(channel, net):
        """Centre of a net's track in a channel; channel c lies under row c."""
        return (channel * pitch_y + channel_height - R.BOT_PLATE_SPACE - PAD // 2
                - nets.index(net) * TRACK_PITCH)

    units, dummies, tracks = [], [], {}         # (channel, net) -> tab xs
    for r, row in enumerate(cells):
        y = r * pitch_y + channel_height + margin
        for j, (group, of_ring) in enumerate(row):
            x = j * pitch_x
            inst = mim.generate(name=f"c{r}_{j}", params=unit)
            inst.xy = [x, y]
            design.append(inst)
            units.append((group, x, y))
            top, bottom = _plates(group)
            if group is None:
                place = f"{'ring' if of_ring else 'fill'} row {row_count - 1 - r} col {j}"
                dummies.append(dict(kind="mim", place=place,
                                    box_um=[round(v / 1000, 3) for v in (x, y, x + array.w, y + array.l)],
                                    tie="tie"))

            # top plate: met4 tab down
            tab_x, track = x + top_tab_x, track_y(r, top)
            rect(design, tab_x - TAB4_W // 2, track - TAB4_W // 2, tab_x + TAB4_W // 2, y + via_top, "met4")
            for layer, size in (("via3", R.VIA3), ("met3", PAD), ("via2", R.VIA2)):
                box(design, layer, tab_x, track, size, size)
            tracks.setdefault((r, top), []).append(tab_x)

            # bottom plate: met3 tab up
            tab_x, track = x + bottom_tab_x, track_y(r + 1, bottom)
            rect(design, tab_x - TAB3_W // 2, y + array.l + margin, tab_x + TAB3_W // 2, track + PAD // 2,
                 "met3")
            box(design, "via2", tab_x, track, R.VIA2, R.VIA2)
            tracks.setdefault((r + 1, bottom), []).append(tab_x)

    x_right = (len(cells[0]) - 1) * pitch_x + array.w
    _collectors(design, nets, tracks, track_y, x_right)
    # With no tap in the array, a ptap guard ring takes a port of its own.
    rings = [ring.guard_around(design, array.ring, ring.guard_net(array.ring))] if array.ring else []
    return design, units, dict(dummies=dummies, rings=rings)


def _collectors(design, nets, tracks, track_y, x_right):
    """met3 collectors with their port pins, and the met2 tracks out to them."""
    # tops and tie left, bottoms right
    left = [net for net in nets if not net.startswith("bot")]
    right = [net for net in nets if net.startswith("bot")]
    reach = R.CAPM_M3_ENC + R.BOT_PLATE_SPACE + COLLECTOR_W // 2
    collector_x = {net: -reach - k * COLLECTOR_PITCH for k, net in enumerate(left)}
    collector_x.update({net: x_right + reach + k * COLLECTOR_PITCH for k, net in enumerate(right)})

    # collectors, pinned at the top
    for net in nets:
        ys = [track_y(channel, name) for channel, name in tracks if name == net]
        x, top = collector_x[net], max(ys) + PAD // 2
        rect(design, x - COLLECTOR_W // 2, min(ys) - PAD // 2, x + COLLECTOR_W // 2, top, "met3")
        pin(design, x - COLLECTOR_W // 2, top - COLLECTOR_W, x + COLLECTOR_W // 2, top, "met3", net)

    # met2 tracks
    for (channel, net), xs in tracks.items():
        y, x = track_y(channel, net), collector_x[net]
        x0, x1 = min(xs + [x]), max(xs + [x])
        rect(design, x0 - PAD // 2, y - TRACK_W // 2, x1 + PAD // 2, y + TRACK_W // 2, "met2")
        box(design, "via2", x, y, R.VIA2, R.VIA2)


def netlist(array, units, command):
    size = f"W={array.w / 1000:g} L={array.l / 1000:g}"
    # top plate first, kit pin order
    devices = ((f"C{group + 1}" if group is not None else "Cdummy",
                " ".join([*_plates(group), MODEL, size])) for group, _, _ in units)
    return subcircuit(array.name, array.ports(), command, devices)


def build_views(params, out_dir, command=None):
    command = command_line("capmim", params, command)
    array = spec(params)
    design, units, promised = build(array)
    return write(design, array.name, "capmim", params, array.ports(), netlist(array, units, command),
                 promised, out_dir)
