"""ota, the two-stage Miller op-amp, placed and routed from the device groups of cells/ota.spice.

The bias column runs along the top with the input pair below it, in its own N-well on the tail, and
an N-well ring on vdd goes around both. The NMOS mirror and M6 sit below in a ptap ring, with C_c to
their right and its dummies on vss. out leaves the bias column right of the pair, away from the
inputs and the pair's drains.
"""
from .. import opamp
from ..prims import ring
from ..tech.sky130a import rules as R
from .block import Block, BlockError, corner, strip

P = R.BLOCK_PITCH
# gaps: both halos and the routes' tracks
ROW_GAP = 2 * R.BLOCK_HALO + 4 * P
RING_GAP = 2 * R.BLOCK_HALO + 8 * P
SIDE_GAP = 2 * R.BLOCK_HALO + 2 * P


def read(path):
    """The op-amp's devices, each group's nets checked."""
    try:
        devices = opamp.read(path)
        for group in opamp.ROLES:
            opamp.check_nets(group, devices)
    except opamp.GroupError as exc:
        raise BlockError(str(exc)) from None
    return devices


def draw(devices, command=None):
    """The block, not yet written."""
    block = Block("ota", substrate="vss")
    cells = {}
    try:
        prepared = opamp.prepare(devices, command or "rhizogrid block ota")
    except opamp.GroupError as exc:
        raise BlockError(str(exc)) from None
    for group, params, netlist in prepared:
        cells[group] = block.cell(opamp.ROLES[group].prim, params, command, netlist=netlist)

    block.place("bias", cells["bias"], {"din": "ibias", "dout1": "tail", "dout2": "out", "s": "vdd", "b": "vdd"},
                at=(0, 0))
    block.place("pair", cells["pair"], {"da": "d1", "db": "d2", "ga": "inn", "gb": "inp", "s": "tail", "b": "tail"},
                beside=("bias", "bottom"), gap=ROW_GAP, align="low")
    block.place("mirror", cells["mirror"], {"din": "d1", "dout": "d2", "s": "vss", "b": "vss"},
                beside=("pair", "bottom"), gap=RING_GAP)
    block.place("m6", cells["m6"], {"d": "out", "g": "d2", "s": "vss", "b": "vss"},
                beside=("mirror", "right"), gap=SIDE_GAP, align="high")
    # C_c below the PMOS ring, right of the NMOS one
    nmos = block.instances["m6"].box
    cc_box = ring.design_box(cells["cc"].design)
    x = nmos.right + RING_GAP - cc_box.left
    y = block.instances["pair"].box.bottom - RING_GAP - cc_box.top
    block.place("cc", cells["cc"], {"top1": "d2", "bot1": "out", "tie": "vss"}, at=(R.snap(x), R.snap(y)))
    centre = _centre(block.instances["pair"].box)

    # tail, M5 to the pair
    tail_bias = block.access("tail", "bias", "dout1", "bottom", near=centre)
    tail_s = block.access("tail", "pair", "s", "top", near=tail_bias.mn[0])
    tail_b = block.access("tail", "pair", "b", "top", near=tail_bias.mn[0] + 2)
    block.route("tail", tail_bias, tail_s)
    block.route("tail", tail_b, tail_s)

    # d1 and d2 straight down, side by side
    d1_pair = block.access("d1", "pair", "da", "bottom", near=centre - 1)
    d1_mirror = block.access("d1", "mirror", "din", "top", near=d1_pair.mn[0])
    block.route("d1", d1_pair, d1_mirror)
    d2_pair = block.access("d2", "pair", "db", "bottom", near=centre + 1)
    d2_mirror = block.access("d2", "mirror", "dout", "top", near=d2_pair.mn[0])
    block.route("d2", d2_pair, d2_mirror)
    d2_m6 = block.access("d2", "m6", "g", "top")
    block.route("d2", d2_mirror, (d2_m6.mn[0], d2_mirror.mn[1]), d2_m6)
    d2_cc = block.access("d2", "cc", "top1", "left")
    block.route("d2", d2_m6, (d2_cc.mn[0], d2_m6.mn[1]), d2_cc)

    # inputs out to the left
    inp = block.access("inp", "pair", "gb", "left")
    block.port("inp", inp.layer, inp.mn)
    inn = block.access("inn", "pair", "ga", "left")
    block.port("inn", inn.layer, inn.mn)

    # out, to M6 and around C_c
    out_m6 = block.access("out", "m6", "d", "right")
    out_bias = block.access("out", "bias", "dout2", "bottom", near=out_m6.mn[0])
    block.route("out", out_bias, *corner(out_bias, out_m6), out_m6)
    out_cc = block.access("out", "cc", "bot1", "right")
    out_far = block.access("out", "bias", "dout2", "bottom", near=out_cc.mn[0])
    block.route("out", out_far, *corner(out_far, out_cc), out_cc)
    block.port("out", out_cc.layer, out_cc.mn)

    # ibias and vdd at the left end of the bias column
    ibias = block.access("ibias", "bias", "din", "top", near=6)
    block.port("ibias", ibias.layer, ibias.mn)
    vdd_s = block.access("vdd", "bias", "s", "top", near=2)
    vdd_b = block.access("vdd", "bias", "b", "top", near=vdd_s.mn[0] + 2)
    # one row above the stubs, clear of the ring's own via
    above = vdd_s.mn[1] + 1
    block.route("vdd", vdd_s, (vdd_s.mn[0], above), (vdd_b.mn[0], above), vdd_b)
    well = strip(block.guard("ntap", net="vdd", around=["bias", "pair"], port=True), "top")
    vdd_ring = block.reach("met1", well, "top", keep=well, near=vdd_s.mn[0] + 1, halo=0, net="vdd")
    block.route("vdd", vdd_ring, (vdd_ring.mn[0], above))

    # vss, down to the outer ring
    nmos = block.guard("ptap", around=["mirror", "m6"])
    vss = [block.access("vss", "mirror", "s", "bottom"),
           block.access("vss", "mirror", "b", "bottom", near=_centre(block.instances["mirror"].box) + 3),
           block.access("vss", "m6", "s", "bottom"),
           block.access("vss", "m6", "b", "bottom", near=_centre(block.instances["m6"].box) + 3)]
    bottom = strip(nmos, "bottom")
    vss.append(block.reach("met1", bottom, "bottom", keep=bottom, near=vss[0].mn[0] + 1, halo=0, net="vss"))
    row = min(access.mn[1] for access in vss)
    for access in vss:
        block.route("vss", access, (access.mn[0], row))
    columns = sorted({access.mn[0] for access in vss})
    block.route("vss", *[(m, row) for m in columns])
    tie = block.access("vss", "cc", "tie", "bottom")
    outer = strip(block.guard("ptap"), "bottom")
    for m, n in ((columns[0], row), tie.mn):
        ring_vss = block.reach("met1", outer, "top", keep=outer, near=m, halo=0, net="vss")
        block.route("vss", ring_vss, (ring_vss.mn[0], n), *([] if ring_vss.mn[0] == m else [(m, n)]))
    return block


def _centre(box):
    """The grid column nearest a box's middle."""
    return round((box.left + box.right) / 2 / P)
