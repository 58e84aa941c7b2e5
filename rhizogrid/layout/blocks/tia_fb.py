"""tia_fb, the TIA's feedback network: R_f (res_xhigh_po segments) parallel C_f (MiM units), read from
the netlist that `size` writes and drawn as one block. R_f is mirrored so that a, the input node, runs
straight across the gap to C_f's top plates. b, the driven output, goes around below to the bottom
plates on the far side, so the plates' larger capacitance to the substrate is on b. The MiM dummies,
R_f's body ring and a ptap guard ring around both are on sub.
"""
import math
import re
from dataclasses import dataclass

from ... import passives
from .. import netlist
from ..prims import capmim, centroid
from ..tech.sky130a import rules as R
from .block import Block, BlockError, corner, strip

PORTS = ["a", "b", "sub"]
RES_DUMMIES = 1            # dummy segments at each end of R_f
MIM_DUMMIES = 1            # rings of dummy units around C_f
GAP = 2 * R.BLOCK_HALO + R.BLOCK_PITCH     # R_f to C_f: both halos and a track

_LINE = re.compile(r"^X(?P<name>R|C)f_(?P<index>\d+)\s+(?P<rest>.+)$", re.IGNORECASE)


@dataclass
class Feedback:
    res_w_um: float
    res_l_um: float
    segments: int
    mim_w_um: float
    mim_l_um: float
    units: int


def _value(word, key, where):
    match = re.fullmatch(rf"{key}=([-+0-9.eE]+)", word, re.IGNORECASE)
    if not match:
        raise BlockError(f"{where}: cannot read {word!r} as {key}=NUMBER")
    try:
        return float(match[1])
    except ValueError:
        raise BlockError(f"{where}: {match[1]!r} is not a number") from None


def read(path):
    """R_f's segments and C_f's units from tia_fb's subcircuit, refused unless R_f is one series
    chain of equal segments from a to b with bodies on sub, and C_f equal units from a to b."""
    (words, at), body = netlist.subcircuit(path, BlockError, "tia_fb")
    if words[1:] != ["tia_fb", *PORTS]:
        raise BlockError(f"{at}: expected .subckt tia_fb {' '.join(PORTS)}")
    resistors, capacitors = [], []
    for line, where in body:
        match = _LINE.match(line)
        if not match:
            raise BlockError(f"{where}: cannot read {line!r} as a segment of R_f (XRf_K) or a unit of C_f (XCf_K)")
        rest = match["rest"].split()
        if match["name"].upper() == "R":
            if len(rest) != 5:
                raise BlockError(f"{where}: a segment is XRf_K node node sub model l=LENGTH")
            resistors.append((rest[0], rest[1], rest[2], rest[3], _value(rest[4], "l", where), where))
        else:
            if len(rest) != 5:
                raise BlockError(f"{where}: a unit is XCf_K a b model W=WIDTH L=LENGTH")
            capacitors.append((rest[0], rest[1], rest[2], _value(rest[3], "w", where),
                               _value(rest[4], "l", where), where))
    if not resistors or not capacitors:
        raise BlockError(f"{path}: tia_fb needs both R_f (XRf_K) and C_f (XCf_K)")
    return Feedback(*_resistor(resistors), *_capacitor(capacitors))


def _resistor(segments):
    models = {model for _, _, _, model, _, _ in segments}
    lengths = {l for _, _, _, _, l, _ in segments}
    if len(models) != 1 or len(lengths) != 1:
        raise BlockError(f"{segments[0][5]}: R_f's segments differ in model or l; the array draws equal ones")
    model = models.pop()
    widths = [w for w in passives.RES_FIXED_WIDTHS_UM if passives.xhigh_po_model(w) == model]
    if not widths:
        raise BlockError(f"{segments[0][5]}: {model} is not a res_xhigh_po of the kit's widths")
    elsewhere = [segment for segment in segments if segment[2] != "sub"]
    if elsewhere:
        raise BlockError(f"{elsewhere[0][5]}: a segment's body is not on sub")
    # one chain from a to b
    node, left = "a", list(segments)
    while left:
        step = [s for s in left if node in s[:2]]
        if len(step) != 1:
            raise BlockError(f"{segments[0][5]}: R_f is not one series chain from a to b "
                             f"({len(step)} segments at node {node})")
        left.remove(step[0])
        node = step[0][1] if step[0][0] == node else step[0][0]
    if node != "b":
        raise BlockError(f"{segments[0][5]}: R_f's chain ends on {node}, not b")
    return widths[0], lengths.pop(), len(segments)


def _capacitor(units):
    for top, bottom, model, _, _, where in units:
        if (top, bottom, model) != ("a", "b", capmim.MODEL):
            raise BlockError(f"{where}: a unit of C_f is {capmim.MODEL} with its top plate on a and bottom on b")
    sizes = {(w, l) for _, _, _, w, l, _ in units}
    if len(sizes) != 1:
        raise BlockError(f"{units[0][5]}: C_f's units differ in size; the array draws equal ones")
    w, l = sizes.pop()
    if w != l:
        raise BlockError(f"{units[0][5]}: C_f's units are {w:g} x {l:g} um; the array draws square ones")
    return w, l, len(units)


def draw(feedback, command=None):
    """The block, not yet written."""
    block = Block("tia_fb", substrate="sub")
    rf = block.cell("resarray", {"w": feedback.res_w_um, "l": feedback.res_l_um, "segments": feedback.segments,
                                 "dummies": RES_DUMMIES, "name": "tia_fb_rf"}, command)
    counts = [feedback.units]
    cf = block.cell("capmim", {"w": feedback.mim_w_um, "l": feedback.mim_l_um, "groups": counts,
                               "pattern": "/".join(centroid.grid(counts)), "dummies": MIM_DUMMIES,
                               "name": "tia_fb_cf"}, command)
    block.place("rf", rf, {"a": "a", "b": "b", "sub": "sub"}, transform="MY", at=(0, 0))
    block.place("cf", cf, {"top1": "a", "bot1": "b", "tie": "sub"}, beside=("rf", "right"), gap=GAP)

    # a across the gap
    a_rf = block.access("a", "rf", "a", "right")
    a_cf = block.access("a", "cf", "top1", "left", near=a_rf.mn[1])
    block.route("a", a_rf, *corner(a_rf, a_cf), a_cf)
    block.port("a", "met2", a_rf.mn)

    # b around below
    b_rf = block.access("b", "rf", "b", "left")
    b_cf = block.access("b", "cf", "bot1", "right")
    below = min(block.instances["rf"].box.bottom, block.instances["cf"].box.bottom)
    row = math.floor((below - R.BLOCK_HALO) / R.BLOCK_PITCH)
    block.route("b", b_rf, (b_rf.mn[0], row), (b_cf.mn[0], row), b_cf)
    block.port("b", "met3", (b_cf.mn[0], row))

    # sub to the dummies' collector and the guard ring
    s_rf = block.access("sub", "rf", "sub", "top")
    s_cf = block.access("sub", "cf", "tie", "left", near=s_rf.mn[1])
    block.route("sub", s_rf, *corner(s_rf, s_cf), s_cf)
    top = block.access("sub", "cf", "tie", "top")
    top_strip = strip(block.guard("ptap"), "top")
    ring = block.reach("met1", top_strip, "bottom", keep=top_strip, near=top.mn[0], halo=0, net="sub")
    block.route("sub", top, ring)
    return block
