"""laygo2 templates of sky130A: the MOS unit, tap strips and via stacks.

Each template is a laygo2 UserDefinedTemplate whose generate function returns a VirtualInstance of
native Rects in integer nm (laygo2 scale 1e-9). Every rule number comes from rules.py, which names
the kit's rule.

MOS unit frame: x = 0 at the centre of the left source region, columns (source/drain regions) at
x = k P for k = 0..nf with P = L + SD, the diffusion from y = 0 to y = W. A unit starts and ends on a
source, so units placed at a pitch of nf P share their end regions (the shapes coincide).
"""
import numpy as np
from ... import Pin, Rect, UserDefinedTemplate, VirtualInstance

from . import rules as R

DEVICES = {
    # name: (implant over diffusion, in an N-well, threshold layer)
    "nfet_01v8": ("nsdm", False, None),
    "pfet_01v8": ("psdm", True, None),
    "pfet_01v8_lvt": ("psdm", True, "lvtn"),
}


def _rect(x0, y0, x1, y1, layer):
    R.check_grid(x0, y0, x1, y1)
    return Rect(xy=[[int(x0), int(y0)], [int(x1), int(y1)]], layer=[layer, "drawing"])


def _cuts(lo, hi, size, space, inset):
    """Centres of cuts of `size` at pitch size+space, centred in [lo+inset, hi-inset]."""
    span = hi - lo - 2 * inset
    if span < size:
        return []
    n = (span - size) // (size + space) + 1
    used = n * size + (n - 1) * space
    start = lo + inset + R.snap((span - used) / 2 - R.GRID / 2) + size // 2
    return [start + i * (size + space) for i in range(n)]


class Elements(dict):
    """Named Rects of one template instance."""

    def add(self, layer, x0, y0, x1, y1):
        self[f"{layer}_{len(self)}"] = _rect(x0, y0, x1, y1, layer)

    def box(self, layer, cx, cy, w, h):
        self.add(layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


# ---------------------------------------------------------------- MOS unit

def mos_geometry(p):
    """Frame numbers of a MOS unit: pitch, columns, gate edges, bar position."""
    w, l, nf = p["w"], p["l"], p["nf"]
    pitch = l + R.SD
    cols = [k * pitch for k in range(nf + 1)]
    gates = [(k * pitch + R.SD // 2, k * pitch + R.SD // 2 + l) for k in range(nf)]
    gap = p["bar_gap"]                       # diffusion edge to the gate bar
    if p["bar"] == "top":
        bar = (w + gap, w + gap + R.BAR_H)
    else:
        bar = (-gap - R.BAR_H, -gap)
    return dict(pitch=pitch, cols=cols, gates=gates, bar=bar, width=nf * pitch)


def bar_shortfall(p):
    """How much a unit's gate bar lacks of one licon with licon.8a's 80 nm at both ends."""
    g = mos_geometry(p)
    return max(0, R.LICON + 2 * R.LICON_POLY_ENC2 - (g["gates"][-1][1] - g["gates"][0][0]))


def sd_contacts(w):
    """y centres of the licons in a source/drain column of a diffusion W tall."""
    return _cuts(0, w, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC)


def mos_column_span(w):
    """(bottom, top) of the li1 over a source/drain column (li.5: 80 nm past the end licons)."""
    ys = sd_contacts(w)
    return ys[0] - R.LICON // 2 - R.LI_ENC_LICON2, ys[-1] + R.LICON // 2 + R.LI_ENC_LICON2


def _mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    p = params
    implant, in_well, vt = DEVICES[p["device"]]
    g = mos_geometry(p)
    w, half = p["w"], R.SD // 2
    e = Elements()
    x0, x1 = -half, g["width"] + half
    e.add("diff", x0, 0, x1, w)
    e.add(implant, x0 - R.IMPLANT_ENC, -R.IMPLANT_ENC, x1 + R.IMPLANT_ENC, w + R.IMPLANT_ENC)
    if in_well:
        # difftap.8: the N-well encloses the p+ diffusion by 180 nm (nwell.1: at least 840 nm wide);
        # the row's own N-well, around its ntap ring, merges with this one
        ey = max(R.NWELL_ENC_PDIFF, R.snap((R.NWELL_W - w) / 2 + R.GRID / 2))
        e.add("nwell", x0 - R.NWELL_ENC_PDIFF, -ey, x1 + R.NWELL_ENC_PDIFF, w + ey)
    if vt:
        # lvtn.4b: the threshold implant encloses every gate by 180 nm
        e.add(vt, x0 - R.LVTN_ENC_GATE, -R.LVTN_ENC_GATE, x1 + R.LVTN_ENC_GATE, w + R.LVTN_ENC_GATE)
    # source/drain columns: licon, li1, mcon, met1
    lb, lt = mos_column_span(w)
    mcons = _cuts(lb, lt, R.MCON, R.MCON_SPACE, 0)
    for x in g["cols"]:
        for y in sd_contacts(w):
            e.box("licon1", x, y, R.LICON, R.LICON)
        e.add("li1", x - R.LICON // 2, lb, x + R.LICON // 2, lt)
        for y in mcons:
            e.box("mcon", x, y, R.MCON, R.MCON)
        e.add("met1", x - R.M1_COL // 2, mcons[0] - R.MCON // 2 - R.M1_ENC_MCON2,
              x + R.M1_COL // 2, mcons[-1] + R.MCON // 2 + R.M1_ENC_MCON2)
    # gates: poly fingers, joined by a bar on one side; the far end stops at the endcap (poly.7)
    b0, b1 = g["bar"]
    for gl, gr in g["gates"]:
        if p["bar"] == "top":
            e.add("poly", gl, -R.POLY_ENDCAP, gr, b1)
        else:
            e.add("poly", gl, b0, gr, w + R.POLY_ENDCAP)
    # a bar too short for one licon (licon.8a) grows outward by bar_ext (a one-finger dummy at a
    # row's end, where nothing lies beyond it)
    ext_l, ext_r = p.get("bar_ext", (0, 0))
    bl, br = g["gates"][0][0] - ext_l, g["gates"][-1][1] + ext_r
    e.add("poly", bl, b0, br, b1)
    yc = (b0 + b1) // 2
    licons = _cuts(bl, br, R.LICON, R.LICON_SPACE, R.LICON_POLY_ENC2)
    for x in licons:
        e.box("licon1", x, yc, R.LICON, R.LICON)
    lic0, lic1 = licons[0] - R.LICON // 2, licons[-1] + R.LICON // 2
    # npc reaches half a source/drain region past the bar, so that the npc of neighbouring bars
    # abuts and merges (npc.2 would refuse the 250 nm gap that licon.9's 100 nm alone leaves)
    e.add("npc", min(bl - R.SD // 2, lic0 - R.NPC_ENC_LICON), yc - R.LICON // 2 - R.NPC_ENC_LICON,
          max(br + R.SD // 2, lic1 + R.NPC_ENC_LICON), yc + R.LICON // 2 + R.NPC_ENC_LICON)
    li0, li1 = lic0 - R.LI_ENC_LICON2, lic1 + R.LI_ENC_LICON2
    e.add("li1", li0, yc - R.LI_BAR_H // 2, li1, yc + R.LI_BAR_H // 2)
    bar_mcons = _cuts(li0, li1, R.MCON, R.MCON_SPACE, 0)
    for x in bar_mcons:
        e.box("mcon", x, yc, R.MCON, R.MCON)
    e.add("met1", bar_mcons[0] - R.MCON // 2 - R.M1_ENC_MCON2, yc - R.M1_BAR_H // 2,
          bar_mcons[-1] + R.MCON // 2 + R.M1_ENC_MCON2, yc + R.M1_BAR_H // 2)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="mos", xy=np.array([0, 0]),
                           native_elements=e, transform=transform, params=params,
                           pins=_mos_pins(params))


def _mos_bbox(params):
    g = mos_geometry(params)
    half = R.SD // 2
    lo = min(0, g["bar"][0])
    hi = max(params["w"], g["bar"][1])
    return np.array([[-half, lo], [g["width"] + half, hi]])


def _mos_pins(params):
    g = mos_geometry(params)
    b0, b1 = g["bar"]
    return {"g": Pin(xy=[[g["gates"][0][0], b0], [g["gates"][-1][1], b1]],
                     layer=["met1", "pin"], netname="g")}


mos = UserDefinedTemplate(bbox_func=_mos_bbox, pins_func=_mos_pins, generate_func=_mos_generate,
                          name="mos")


# ---------------------------------------------------------------- tap strip

def _tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """A straight tap strip along x (length, kind 'ntap' or 'ptap', width), origin at its lower left.

    licon, li1, mcon and met1 run along it, the cuts in as many rows as the width holds; `inset`
    keeps the cuts away from the ends where the strip meets another one at a ring corner.
    """
    p = params
    implant = "nsdm" if p["kind"] == "ntap" else "psdm"
    n, t, inset = p["length"], p.get("width", R.TAP_W), p.get("inset", 0)
    e = Elements()
    e.add("tap", 0, 0, n, t)
    e.add(implant, -R.IMPLANT_ENC, -R.IMPLANT_ENC, n + R.IMPLANT_ENC, t + R.IMPLANT_ENC)
    for yc in _cuts(0, t, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC2):
        for x in _cuts(0, n, R.LICON, R.LICON_SPACE, inset + R.LICON_DIFF_ENC2):
            e.box("licon1", x, yc, R.LICON, R.LICON)
    e.add("li1", 0, 0, n, t)
    for yc in _cuts(0, t, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON2):
        for x in _cuts(0, n, R.MCON, R.MCON_SPACE, inset + R.M1_ENC_MCON2):
            e.box("mcon", x, yc, R.MCON, R.MCON)
    e.add("met1", 0, 0, n, t)
    return VirtualInstance(name=name, libname="rhizogrid", cellname=f"{p['kind']}",
                           xy=np.array([0, 0]), native_elements=e, transform=transform,
                           params=params, pins={})


tap = UserDefinedTemplate(
    bbox_func=lambda params: np.array([[0, 0], [params["length"], params.get("width", R.TAP_W)]]),
    pins_func=lambda params: {}, generate_func=_tap_generate, name="tap")


# ---------------------------------------------------------------- via stacks

# metal stack, bottom up, and the cut between each layer and the next:
# (cut layer, cut size, enclosure below (lo, hi), enclosure above (lo, hi)), nm
STACK = ["li1", "met1", "met2", "met3"]
CUTS = {
    "li1": ("mcon", R.MCON, (0, R.LI_ENC_MCON2), (R.M1_ENC_MCON, R.M1_ENC_MCON2)),   # ct.1, ct.4, m1.4/m1.5
    "met1": ("via", R.VIA, (R.M1_ENC_VIA, R.M1_ENC_VIA2), (R.M2_ENC_VIA, R.M2_ENC_VIA2)),  # via.1a, via.4a/5a, m2.4/5
    "met2": ("via2", R.VIA2, (R.M2_ENC_VIA2_LO, R.M2_ENC_VIA2_HI), (R.M3_ENC_VIA2, R.M3_ENC_VIA2_HI)),  # via2.1a, via2.4, m3.4/via2.5
}


MIN_AREA = {"li1": R.LI_AREA, "met1": R.M1_AREA, "met2": R.M2_AREA, "met3": R.M3_AREA}


def _via_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """Cuts from params['bottom'] up to params['top'], centred on the origin.

    The metal under a cut is long in y and the metal over it long in x (each takes its larger
    enclosure on both sides of one direction, which the rules ask for), so a stack meets vertical
    met1 columns and horizontal met2 buses as the routing grid runs them. A layer between two cuts
    takes the union of both pads.
    """
    lo, hi = STACK.index(params["bottom"]), STACK.index(params["top"])
    if not lo < hi:
        raise ValueError(f"a via goes up: {params['bottom']} to {params['top']}")
    e, pads = Elements(), {}
    for layer in STACK[lo:hi]:
        cut, size, below, above = CUTS[layer]
        e.box(cut, 0, 0, size, size)
        upper = STACK[STACK.index(layer) + 1]
        for metal, (ex, ey) in ((layer, (below[0], below[1])), (upper, (above[1], above[0]))):
            w, h = pads.get(metal, (0, 0))
            pads[metal] = (max(w, size + 2 * ex), max(h, size + 2 * ey))
    for metal, (w, h) in pads.items():
        # a pad under its layer's minimum area (li.6, m1.6, m2.6, m3.6) grows along its long side,
        # by 10 nm steps so that its centred edges stay on the 5 nm grid
        while w * h < MIN_AREA[metal]:
            w, h = (w + 10, h) if w >= h else (w, h + 10)
        e.box(metal, 0, 0, w, h)
    return VirtualInstance(name=name, libname="rhizogrid", cellname=f"via_{params['bottom']}_{params['top']}",
                           xy=np.array([0, 0]), native_elements=e, transform=transform,
                           params=params, pins={})


def _via_bbox(params):
    vi = _via_generate(params=params)
    boxes = np.array([r.xy for r in vi.native_elements.values()])
    return np.array([boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)])


via = UserDefinedTemplate(bbox_func=_via_bbox, pins_func=lambda params: {},
                          generate_func=_via_generate, name="via")


def via_stack(bottom, top):
    """The via template bound to one stack, for a routing grid's via map (which passes no params)."""
    fixed = dict(bottom=bottom, top=top)

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _via_generate(name, shape, pitch, transform, fixed)

    return UserDefinedTemplate(bbox_func=lambda params: _via_bbox(fixed), pins_func=lambda params: {},
                               generate_func=generate, name=f"via_{bottom}_{top}")


# ---------------------------------------------------------------- MiM unit

def mim_geometry(p):
    """Frame numbers of a cap_mim_m3_1 unit, capm from (0, 0) to (w, l), nm: its met3 plate
    (capm.3) and the centre of its one via3 (capm.4), at x = p['via_x'] on the lower edge."""
    w, l, m = p["w"], p["l"], R.CAPM_M3_ENC
    return dict(plate=(-m, -m, w + m, l + m), via3=(p["via_x"], R.CAPM_VIA3_ENC + R.VIA3 // 2))


def _mim_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """capm (the top plate) over its met3 bottom plate, and one via3 on the capm with its met4.

    One via3, in the corner: the top plate carries only the unit's displacement current
    (microamperes at the TIA's slew rate), and every square micron of met4 over the bottom plate, and
    every micron of its edge, is capacitance that Magic's extraction adds between the plates, even
    where capm, the same net as met4, screens the met3 below (*Passive primitives* gives the
    figures).
    """
    g = mim_geometry(params)
    e = Elements()
    e.add("met3", *g["plate"])
    e.add("capm", 0, 0, params["w"], params["l"])
    x, y = g["via3"]
    e.box("via3", x, y, R.VIA3, R.VIA3)
    h = R.VIA3 + 2 * R.M4_ENC_VIA3
    e.box("met4", x, y, h, h)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="mim", xy=np.array([0, 0]),
                           native_elements=e, transform=transform, params=params, pins={})


mim = UserDefinedTemplate(
    bbox_func=lambda params: np.array([mim_geometry(params)["plate"][:2],
                                       mim_geometry(params)["plate"][2:]]),
    pins_func=lambda params: {}, generate_func=_mim_generate, name="mim")


# ---------------------------------------------------------------- precision poly resistor segment

def rpo_geometry(p):
    """Frame numbers of a res_xhigh_po segment: poly from (0, 0) to (w, l + 2 head), body marker
    (poly.rs) over l between the heads, nm; each head's met1 as (x0, y0, x1, y1)."""
    w, l, h = p["w"], p["l"], R.RPO_HEAD
    top = l + 2 * h
    mx = _cuts(0, w, R.MCON, R.MCON_SPACE, 0)
    # mcon rows over the li1 of a head, which reaches li.5's 80 nm past the slot's inner end
    my = _cuts(0, h + R.RPO_LI_PAST, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON2)
    ex, ey = R.MCON // 2 + R.M1_ENC_MCON, R.MCON // 2 + R.M1_ENC_MCON2
    lo = (mx[0] - ex, my[0] - ey, mx[-1] + ex, my[-1] + ey)
    hi = (lo[0], top - lo[3], lo[2], top - lo[1])
    return dict(top=top, mcon=(mx, my), met1=(lo, hi))


def _rpo_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """Poly of width w with a head at each end: a 0.19 x 2.0 um licon slot (licon.1b, licon.1c)
    80 nm in from the poly's end (licon.8a) and ending where the body marker starts, li1 over the
    head, mcons and met1. The implants that make it res_xhigh_po (urpm, psdm, npc) are drawn over
    the whole array by the primitive, so that neighbouring segments share them."""
    w, l, h = params["w"], params["l"], R.RPO_HEAD
    g = rpo_geometry(params)
    top = g["top"]
    e = Elements()
    e.add("poly", 0, 0, w, top)
    e["poly_res"] = Rect(xy=[[0, h], [w, h + l]], layer=["poly", "res"])
    cx = w // 2
    mx, my = g["mcon"]
    for y0, y1 in ((R.RPO_POLY_ENC, h), (h + l, top - R.RPO_POLY_ENC)):
        e.add("licon1", cx - R.RPO_LICON_W // 2, y0, cx + R.RPO_LICON_W // 2, y1)
    for y0, y1 in ((0, h + R.RPO_LI_PAST), (h + l - R.RPO_LI_PAST, top)):
        e.add("li1", 0, y0, w, y1)
    for x in mx:
        for y in my:
            e.box("mcon", x, y, R.MCON, R.MCON)
            e.box("mcon", x, top - y, R.MCON, R.MCON)
    for box in g["met1"]:
        e.add("met1", *box)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="rpo", xy=np.array([0, 0]),
                           native_elements=e, transform=transform, params=params, pins={})


rpo = UserDefinedTemplate(
    bbox_func=lambda params: np.array([[0, 0], [params["w"], rpo_geometry(params)["top"]]]),
    pins_func=lambda params: {}, generate_func=_rpo_generate, name="rpo")
