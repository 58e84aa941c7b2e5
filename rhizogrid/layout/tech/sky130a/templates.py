"""laygo2 templates of sky130A: the MOS unit, tap strips, via stacks, the MiM unit and the poly resistor.

Each template's generate function returns a VirtualInstance of native Rects in integer nm. A MOS
unit has x = 0 at the centre of its left source region, source/drain columns at x = k P for
k = 0..nf with P = L + SD, and its diffusion from y = 0 to y = W. A unit starts and ends on a
source, so units placed nf P apart share their end regions.
"""
import numpy as np
from ... import Pin, Rect, UserDefinedTemplate, VirtualInstance

from . import rules as R

DEVICES = {
    # (implant, in N-well, Vt layer)
    "nfet_01v8": ("nsdm", False, None),
    "nfet_01v8_lvt": ("nsdm", False, "lvtn"),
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
    count = (span - size) // (size + space) + 1
    used = count * size + (count - 1) * space
    start = lo + inset + R.snap((span - used) / 2 - R.GRID / 2) + size // 2
    return [start + i * (size + space) for i in range(count)]


class Elements(dict):
    """Named Rects of one template instance."""

    def add(self, layer, x0, y0, x1, y1):
        self[f"{layer}_{len(self)}"] = _rect(x0, y0, x1, y1, layer)

    def box(self, layer, cx, cy, w, h):
        self.add(layer, cx - w // 2, cy - h // 2, cx + w // 2, cy + h // 2)


# ---------------------------------------------------------------- MOS unit

def mos_geometry(params):
    """Frame numbers of a MOS unit: pitch, columns, gate edges, bar position."""
    w, l, nf = params["w"], params["l"], params["nf"]
    pitch = l + R.SD
    columns = [k * pitch for k in range(nf + 1)]
    gates = [(k * pitch + R.SD // 2, k * pitch + R.SD // 2 + l) for k in range(nf)]
    gap = params["bar_gap"]                  # diffusion edge to the gate bar
    if params["bar"] == "top":
        bar = (w + gap, w + gap + R.BAR_H)
    else:
        bar = (-gap - R.BAR_H, -gap)
    return dict(pitch=pitch, columns=columns, gates=gates, bar=bar, width=nf * pitch)


def bar_shortfall(params):
    """How much a unit's gate bar lacks of one licon with licon.8a's 80 nm at both ends."""
    gates = mos_geometry(params)["gates"]
    return max(0, R.LICON + 2 * R.LICON_POLY_ENC2 - (gates[-1][1] - gates[0][0]))


def sd_contacts(w):
    """y centres of the licons in a source/drain column of a diffusion W tall."""
    return _cuts(0, w, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC)


def mos_column_span(w):
    """(bottom, top) of the li1 over a source/drain column (li.5: 80 nm past the end licons)."""
    ys = sd_contacts(w)
    return ys[0] - R.LICON // 2 - R.LI_ENC_LICON2, ys[-1] + R.LICON // 2 + R.LI_ENC_LICON2


def _mos_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    implant, in_well, vt = DEVICES[params["device"]]
    geometry = mos_geometry(params)
    w, half = params["w"], R.SD // 2
    elements = Elements()
    x0, x1 = -half, geometry["width"] + half
    elements.add("diff", x0, 0, x1, w)
    elements.add(implant, x0 - R.IMPLANT_ENC, -R.IMPLANT_ENC, x1 + R.IMPLANT_ENC, w + R.IMPLANT_ENC)
    if in_well:
        # difftap.8, nwell.1; merges along the row
        well_y = max(R.NWELL_ENC_PDIFF, R.snap((R.NWELL_W - w) / 2 + R.GRID / 2))
        elements.add("nwell", x0 - R.NWELL_ENC_PDIFF, -well_y, x1 + R.NWELL_ENC_PDIFF, w + well_y)
    if vt:
        # lvtn.4b around every gate
        elements.add(vt, x0 - R.LVTN_ENC_GATE, -R.LVTN_ENC_GATE, x1 + R.LVTN_ENC_GATE, w + R.LVTN_ENC_GATE)

    # source/drain columns: licon, li1, mcon, met1
    li_bottom, li_top = mos_column_span(w)
    mcons = _cuts(li_bottom, li_top, R.MCON, R.MCON_SPACE, 0)
    for x in geometry["columns"]:
        for y in sd_contacts(w):
            elements.box("licon1", x, y, R.LICON, R.LICON)
        elements.add("li1", x - R.LICON // 2, li_bottom, x + R.LICON // 2, li_top)
        for y in mcons:
            elements.box("mcon", x, y, R.MCON, R.MCON)
        elements.add("met1", x - R.M1_COL // 2, mcons[0] - R.MCON // 2 - R.M1_ENC_MCON2,
                     x + R.M1_COL // 2, mcons[-1] + R.MCON // 2 + R.M1_ENC_MCON2)

    # poly fingers, the far end at the endcap (poly.7)
    bar_bottom, bar_top = geometry["bar"]
    for left, right in geometry["gates"]:
        if params["bar"] == "top":
            elements.add("poly", left, -R.POLY_ENDCAP, right, bar_top)
        else:
            elements.add("poly", left, bar_bottom, right, w + R.POLY_ENDCAP)

    # gate bar, grown if short
    grow_left, grow_right = params.get("bar_ext", (0, 0))
    gates = geometry["gates"]
    bar_left, bar_right = gates[0][0] - grow_left, gates[-1][1] + grow_right
    elements.add("poly", bar_left, bar_bottom, bar_right, bar_top)
    bar_y = (bar_bottom + bar_top) // 2
    licons = _cuts(bar_left, bar_right, R.LICON, R.LICON_SPACE, R.LICON_POLY_ENC2)
    for x in licons:
        elements.box("licon1", x, bar_y, R.LICON, R.LICON)
    licon_left, licon_right = licons[0] - R.LICON // 2, licons[-1] + R.LICON // 2
    # npc reaches half an SD region past the bar, so that neighbouring bars' npc merges. licon.9's
    # 100 nm alone would leave a 250 nm gap that npc.2 refuses.
    npc_half = R.LICON // 2 + R.NPC_ENC_LICON
    elements.add("npc", min(bar_left - R.SD // 2, licon_left - R.NPC_ENC_LICON), bar_y - npc_half,
                 max(bar_right + R.SD // 2, licon_right + R.NPC_ENC_LICON), bar_y + npc_half)
    li_left, li_right = licon_left - R.LI_ENC_LICON2, licon_right + R.LI_ENC_LICON2
    elements.add("li1", li_left, bar_y - R.LI_BAR_H // 2, li_right, bar_y + R.LI_BAR_H // 2)
    bar_mcons = _cuts(li_left, li_right, R.MCON, R.MCON_SPACE, 0)
    for x in bar_mcons:
        elements.box("mcon", x, bar_y, R.MCON, R.MCON)
    elements.add("met1", bar_mcons[0] - R.MCON // 2 - R.M1_ENC_MCON2, bar_y - R.M1_BAR_H // 2,
                 bar_mcons[-1] + R.MCON // 2 + R.M1_ENC_MCON2, bar_y + R.M1_BAR_H // 2)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="mos", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, params=params,
                           pins=_mos_pins(params))


def _mos_bbox(params):
    geometry = mos_geometry(params)
    half = R.SD // 2
    low = min(0, geometry["bar"][0])
    high = max(params["w"], geometry["bar"][1])
    return np.array([[-half, low], [geometry["width"] + half, high]])


def _mos_pins(params):
    geometry = mos_geometry(params)
    gates, (b0, b1) = geometry["gates"], geometry["bar"]
    return {"g": Pin(xy=[[gates[0][0], b0], [gates[-1][1], b1]], layer=["met1", "pin"], netname="g")}


mos = UserDefinedTemplate(bbox_func=_mos_bbox, pins_func=_mos_pins, generate_func=_mos_generate,
                          name="mos")


# ---------------------------------------------------------------- tap strip

def _tap_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """A tap strip along x with licon, li1, mcon and met1, origin at its lower left."""
    implant = "nsdm" if params["kind"] == "ntap" else "psdm"
    length, width = params["length"], params.get("width", R.TAP_W)
    inset = params.get("inset", 0)          # clear of a meeting strip
    elements = Elements()
    elements.add("tap", 0, 0, length, width)
    elements.add(implant, -R.IMPLANT_ENC, -R.IMPLANT_ENC, length + R.IMPLANT_ENC, width + R.IMPLANT_ENC)
    # cut rows across the width
    for yc in _cuts(0, width, R.LICON, R.LICON_SPACE, R.LICON_DIFF_ENC2):
        for x in _cuts(0, length, R.LICON, R.LICON_SPACE, inset + R.LICON_DIFF_ENC2):
            elements.box("licon1", x, yc, R.LICON, R.LICON)
    elements.add("li1", 0, 0, length, width)
    for yc in _cuts(0, width, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON2):
        for x in _cuts(0, length, R.MCON, R.MCON_SPACE, inset + R.M1_ENC_MCON2):
            elements.box("mcon", x, yc, R.MCON, R.MCON)
    elements.add("met1", 0, 0, length, width)
    return VirtualInstance(name=name, libname="rhizogrid", cellname=f"{params['kind']}",
                           xy=np.array([0, 0]), native_elements=elements, transform=transform,
                           params=params, pins={})


tap = UserDefinedTemplate(
    bbox_func=lambda params: np.array([[0, 0], [params["length"], params.get("width", R.TAP_W)]]),
    pins_func=lambda params: {}, generate_func=_tap_generate, name="tap")


# ---------------------------------------------------------------- via stacks

# metal stack, bottom up, and the cut above each layer:
# (cut layer, cut size, enclosure below (lo, hi), enclosure above (lo, hi)), nm
STACK = ["li1", "met1", "met2", "met3"]
CUTS = {
    # ct.1, ct.4, m1.4/m1.5
    "li1": ("mcon", R.MCON, (0, R.LI_ENC_MCON2), (R.M1_ENC_MCON, R.M1_ENC_MCON2)),
    # via.1a, via.4a/5a, m2.4/5
    "met1": ("via", R.VIA, (R.M1_ENC_VIA, R.M1_ENC_VIA2), (R.M2_ENC_VIA, R.M2_ENC_VIA2)),
    # via2.1a, via2.4, m3.4/via2.5
    "met2": ("via2", R.VIA2, (R.M2_ENC_VIA2_LO, R.M2_ENC_VIA2_HI), (R.M3_ENC_VIA2, R.M3_ENC_VIA2_HI)),
}


MIN_AREA = {"li1": R.LI_AREA, "met1": R.M1_AREA, "met2": R.M2_AREA, "met3": R.M3_AREA}


def _via_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """Cuts from params['bottom'] up to params['top'], centred on the origin."""
    low, high = STACK.index(params["bottom"]), STACK.index(params["top"])
    if not low < high:
        raise ValueError(f"a via goes up: {params['bottom']} to {params['top']}")
    elements, pads = Elements(), {}
    # Pads run long in y below a cut and long in x above it, as the grid's columns and buses do.
    for layer in STACK[low:high]:
        cut, size, below, above = CUTS[layer]
        elements.box(cut, 0, 0, size, size)
        upper = STACK[STACK.index(layer) + 1]
        for metal, (ex, ey) in ((layer, (below[0], below[1])), (upper, (above[1], above[0]))):
            w, h = pads.get(metal, (0, 0))
            pads[metal] = (max(w, size + 2 * ex), max(h, size + 2 * ey))
    for metal, (w, h) in pads.items():
        # Under minimum area (li.6, m1.6, m2.6, m3.6) a pad grows its long side by 10 nm steps, so
        # that its centred edges stay on the 5 nm grid.
        while w * h < MIN_AREA[metal]:
            w, h = (w + 10, h) if w >= h else (w, h + 10)
        elements.box(metal, 0, 0, w, h)
    return VirtualInstance(name=name, libname="rhizogrid",
                           cellname=f"via_{params['bottom']}_{params['top']}", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, params=params, pins={})


def _via_bbox(params):
    instance = _via_generate(params=params)
    boxes = np.array([r.xy for r in instance.native_elements.values()])
    return np.array([boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)])


via = UserDefinedTemplate(bbox_func=_via_bbox, pins_func=lambda params: {},
                          generate_func=_via_generate, name="via")


def via_stack(bottom, top):
    """The via template bound to one stack, for a routing grid's via map."""
    # a via map passes no params
    fixed = dict(bottom=bottom, top=top)

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _via_generate(name, shape, pitch, transform, fixed)

    return UserDefinedTemplate(bbox_func=lambda params: _via_bbox(fixed), pins_func=lambda params: {},
                               generate_func=generate, name=f"via_{bottom}_{top}")


# ---------------------------------------------------------------- MiM unit

def mim_geometry(params):
    """A cap_mim_m3_1 unit with capm from (0, 0) to (w, l): its met3 plate and via3 centre, nm."""
    w, l, margin = params["w"], params["l"], R.CAPM_M3_ENC
    # capm.3 plate, capm.4 via3
    return dict(plate=(-margin, -margin, w + margin, l + margin),
                via3=(params["via_x"], R.CAPM_VIA3_ENC + R.VIA3 // 2))


def _mim_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """capm over its met3 bottom plate, and one via3 with its met4."""
    geometry = mim_geometry(params)
    elements = Elements()
    elements.add("met3", *geometry["plate"])
    elements.add("capm", 0, 0, params["w"], params["l"])
    # One via3, in the corner: the top plate carries only microamperes at the TIA's slew rate, and
    # Magic's extraction counts met4 over the bottom plate as capacitance between the plates (met4
    # over a whole 10 um unit adds 8.8 fF, 4.3 %).
    x, y = geometry["via3"]
    elements.box("via3", x, y, R.VIA3, R.VIA3)
    size = R.VIA3 + 2 * R.M4_ENC_VIA3
    elements.box("met4", x, y, size, size)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="mim", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, params=params, pins={})


mim = UserDefinedTemplate(
    bbox_func=lambda params: np.array([mim_geometry(params)["plate"][:2],
                                       mim_geometry(params)["plate"][2:]]),
    pins_func=lambda params: {}, generate_func=_mim_generate, name="mim")


# ---------------------------------------------------------------- precision poly resistor segment

def rpo_geometry(params):
    """A res_xhigh_po segment: poly top, mcon centres and each head's met1 box, nm."""
    # poly l + 2 heads tall
    w, l, head = params["w"], params["l"], R.RPO_HEAD
    top = l + 2 * head
    mx = _cuts(0, w, R.MCON, R.MCON_SPACE, 0)
    # mcons over the head's li1 (li.5)
    my = _cuts(0, head + R.RPO_LI_PAST, R.MCON, R.MCON_SPACE, R.M1_ENC_MCON2)
    ex, ey = R.MCON // 2 + R.M1_ENC_MCON, R.MCON // 2 + R.M1_ENC_MCON2
    low = (mx[0] - ex, my[0] - ey, mx[-1] + ex, my[-1] + ey)
    high = (low[0], top - low[3], low[2], top - low[1])
    return dict(top=top, mcon=(mx, my), met1=(low, high))


def _rpo_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """Poly of width w with a contact head at each end."""
    # implants drawn over the whole array
    w, l, head = params["w"], params["l"], R.RPO_HEAD
    geometry = rpo_geometry(params)
    top = geometry["top"]
    elements = Elements()
    elements.add("poly", 0, 0, w, top)
    elements["poly_res"] = Rect(xy=[[0, head], [w, head + l]], layer=["poly", "res"])
    cx = w // 2
    mx, my = geometry["mcon"]
    # licon slots (licon.1b/1c, licon.8a)
    for y0, y1 in ((R.RPO_POLY_ENC, head), (head + l, top - R.RPO_POLY_ENC)):
        elements.add("licon1", cx - R.RPO_LICON_W // 2, y0, cx + R.RPO_LICON_W // 2, y1)
    for y0, y1 in ((0, head + R.RPO_LI_PAST), (head + l - R.RPO_LI_PAST, top)):
        elements.add("li1", 0, y0, w, y1)
    for x in mx:
        for y in my:
            elements.box("mcon", x, y, R.MCON, R.MCON)
            elements.box("mcon", x, top - y, R.MCON, R.MCON)
    for box in geometry["met1"]:
        elements.add("met1", *box)
    return VirtualInstance(name=name, libname="rhizogrid", cellname="rpo", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform, params=params, pins={})


rpo = UserDefinedTemplate(
    bbox_func=lambda params: np.array([[0, 0], [params["w"], rpo_geometry(params)["top"]]]),
    pins_func=lambda params: {}, generate_func=_rpo_generate, name="rpo")


# ---------------------------------------------------------------- block vias

BLOCK_METALS = ["met1", "met2", "met3", "met4"]
CUT_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3"}


def between(one, other):
    """The block's metals from the lower of two up to the higher; the cut above each but the last
    joins them."""
    low, high = sorted(BLOCK_METALS.index(metal) for metal in (one, other))
    return BLOCK_METALS[low:high + 1]


def _block_via_generate(name=None, shape=None, pitch=None, transform="R0", params=None):
    """Cuts between params['bottom'] and params['top'] (either order), centred on the origin."""
    # No growth to a metal's least area: a block's via lands on a wire or a primitive's pin of each of
    # its metals, which holds that area.
    metals = between(params["bottom"], params["top"])
    if len(metals) == 1:
        raise ValueError(f"a via joins two metals, not {params['bottom']} to itself")
    elements = Elements()
    for metal in metals[:-1]:
        cut = CUT_ABOVE[metal]
        elements.box(cut, 0, 0, R.BLOCK_CUTS[cut], R.BLOCK_CUTS[cut])
    for metal in metals:
        elements.box(metal, 0, 0, R.BLOCK_PAD, R.BLOCK_PAD)
    return VirtualInstance(name=name, libname="rhizogrid",
                           cellname=f"block_via_{metals[0]}_{metals[-1]}", xy=np.array([0, 0]),
                           native_elements=elements, transform=transform,
                           params=dict(bottom=metals[0], top=metals[-1]), pins={})


def block_via(bottom, top):
    """A block's via stack between two metals, bound for a routing grid's via map."""
    fixed = dict(bottom=bottom, top=top)

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return _block_via_generate(name, shape, pitch, transform, fixed)

    def bbox(params):
        instance = _block_via_generate(params=fixed)
        boxes = np.array([r.xy for r in instance.native_elements.values()])
        return np.array([boxes[:, 0].min(axis=0), boxes[:, 1].max(axis=0)])

    return UserDefinedTemplate(bbox_func=bbox, pins_func=lambda params: {}, generate_func=generate,
                               name=f"block_via_{bottom}_{top}")
