"""rhizogrid command line: `rhizogrid prim diffpair|mirror|capmim|resarray|guardring ...`, `rhizogrid fit ...`,
`rhizogrid size tia ...` and `rhizogrid check promises GDS JSON`.

Every argument is checked before anything is drawn or written: a bad one prints one line,
`rhizogrid: error: ...`, and exits 2 with no file or folder made.
"""
import argparse
from importlib import metadata
import math
import re
import shlex
import sys
from pathlib import Path

from rhizogrid import corners, kit, passives, units
from rhizogrid.fit import DEFAULT_LS_UM
from rhizogrid.layout.prims import centroid
from rhizogrid.layout.prims.pattern import PatternError, check_pair, mirror_pattern, parse_ratio


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # argparse's own errors (missing option, unknown subcommand) in the same one-line form
        raise UsageError(message)


def _positive(text, what):
    try:
        v = float(text)
    except ValueError:
        raise UsageError(f"{what} {text!r} is not a number (um, without a unit)") from None
    if not math.isfinite(v) or v <= 0:
        raise UsageError(f"{what} {text!r} must be a positive number")
    return v


def _integer(text, what, low):
    try:
        v = int(text)
    except ValueError:
        raise UsageError(f"{what} {text!r} is not an integer") from None
    if v < low:
        raise UsageError(f"{what} {v} must be {low} or more")
    return v


def _size(dev, opt, text, minimum, what):
    v = _positive(text, opt)
    # sizes below the smallest bin have no model (lmin, wmin of the kit's models_fet.spice);
    # 1e-9 um absorbs float residue only, so a value 0.01 um short still fails
    if v < minimum - 1e-9:
        raise UsageError(f"{opt} {v:g} um is below {dev.name}'s minimum {what} of {minimum:g} um")
    return _on_grid(v, opt)


def _on_grid(v, what):
    """The layout draws in integer nm on the 5 nm manufacturing grid: a length off it is refused
    rather than snapped, so that the netlist and the layout carry the length the user asked for."""
    if abs(v * 1000 / 5 - round(v * 1000 / 5)) > 1e-6:
        raise UsageError(f"{what} {v:g} um is off the 5 nm manufacturing grid")
    return v


def _name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise UsageError(f"--name {text!r} is not a plain identifier (letters, digits, _)")
    return text


def _common(args):
    """Device, W, L, nf, dummies, name and out, in the order a user would fix them."""
    dev = kit.device(args.device)
    w = _size(dev, "--w", args.w, dev.w_min_um, "W")
    l = _size(dev, "--l", args.l, dev.l_min_um, "L")
    nf = _integer(args.nf, "--nf", 1)
    if nf % 2:
        raise UsageError(f"--nf {nf} is odd; use an even nf, so that each unit starts and ends on "
                         "a source and neighbouring units share diffusion")
    dummies = _integer(args.dummies, "--dummies", 0)
    return {"device": dev.name, "w": w, "l": l, "nf": nf, "dummies": dummies,
            "name": _name(args.name)}, _out(args.out)


def _out(text):
    out = Path(text)
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out {out} exists and is not a folder")
    return out


def _fit(args):
    dev = kit.device(args.device)
    names = corners.parse(args.corners)
    ls = [_size(dev, "--l", t.strip(), dev.l_min_um, "L") for t in args.l.split(",")]
    if len(set(ls)) != len(ls):
        raise UsageError(f"--l {args.l!r} names a length twice")
    w = _size(dev, "--w", args.w, dev.w_min_um, "W")
    return {"device": dev, "corners": names, "ls": ls, "w": w}, _out(args.out)


def _file(text, opt):
    path = Path(text)
    if path.is_dir():
        raise UsageError(f"{opt} {path} is a folder, not a file")
    return path


def _size_block(args):
    if args.block != "tia":
        raise UsageError(f"unknown block {args.block!r}; `size` sizes: tia")
    v = {"rf": units.positive(args.rf, "--rf"), "cs": units.positive(args.cs, "--cs"),
         "cl": units.positive(args.cl, "--cl"), "gbw": units.positive(args.gbw, "--gbw"),
         "vb": units.value(args.vb, "--vb")}
    # the pair's gates sit at V_b: a value outside the supply is refused before any fit is read;
    # the input range at each corner is checked once the design is known
    if not 0 < v["vb"] < corners.VDD_V:
        raise UsageError(f"--vb {args.vb} is outside the supply, 0 to {corners.VDD_V:g} V")
    v.update({"fit": _out(args.fit), "out": _out(args.out), "cells": _out(args.cells),
              "report": _file(args.report, "--report")})
    return v, v["out"]


def _ring(args, params):
    """--ring, when given, goes into params after the primitive's own (so a drawing without it keeps
    the parameters it had)."""
    if args.ring:
        params["ring"] = args.ring
    return params


def _diffpair(args):
    params, out = _common(args)
    params["pattern"] = check_pair(args.pattern)
    return _ring(args, params), out


def _mirror(args):
    params, out = _common(args)
    params["ratio"] = parse_ratio(args.ratio)
    params["pattern"] = mirror_pattern(params["ratio"])
    return _ring(args, params), out


MIM = "cap_mim_m3_1"
RING_KINDS = ("ptap", "ntap")
TAP_W_UM = 0.29         # the tap strip of templates.tap (rules TAP_W)


def _capmim(args):
    m = re.fullmatch(r"\s*([^x\s]+)\s*x\s*([^x\s]+)\s*", args.unit)
    if not m:
        raise UsageError(f"--unit {args.unit!r} is not W x L in um, such as 10x10")
    size = []
    for text, key in zip(m.groups(), ("w", "l")):
        v = _positive(text, f"--unit {key.upper()}")
        # the kit's MiM generator draws units from wmin/lmin to wmax/lmax (sky130A.tcl)
        lo, hi = kit.generator_limit(MIM, f"{key}min"), kit.generator_limit(MIM, f"{key}max")
        if not lo - 1e-9 <= v <= hi + 1e-9:
            raise UsageError(f"--unit {key.upper()} {v:g} um is outside the kit's {MIM}, "
                             f"{lo:g} to {hi:g} um")
        size.append(_on_grid(v, f"--unit {key.upper()}"))
    try:
        groups = [int(t) for t in args.groups.split(",")]
    except ValueError:
        raise UsageError(f"--groups {args.groups!r} is not unit counts joined by ',' "
                         "(such as 1,4)") from None
    if any(n < 1 for n in groups):
        raise UsageError(f"--groups {args.groups!r}: every group needs one or more units")
    params = {"w": size[0], "l": size[1], "groups": groups,
              "pattern": "/".join(centroid.check(centroid.parse(args.pattern), groups)
                                  if args.pattern else centroid.grid(groups)),
              "dummies": _integer(args.dummies, "--dummies", 0), "name": _name(args.name)}
    return _ring(args, params), _out(args.out)


def _resarray(args):
    r = units.positive(args.r, "--r")
    w = _positive(args.w, "--w")
    fixed = [x for x in passives.RES_FIXED_WIDTHS_UM if abs(x - w) < 1e-9]
    if not fixed:
        raise UsageError(f"--w {w:g} um is not one of the kit's res_xhigh_po widths "
                         f"({', '.join(f'{x:g}' for x in passives.RES_FIXED_WIDTHS_UM)})")
    w = fixed[0]
    segments = _integer(args.segments, "--segments", 1)
    # each segment carries its two heads: a value under them has no body to draw
    heads = 2 * passives.head_ohm(w, "tt")
    if r / segments <= heads:
        raise UsageError(f"--r {args.r} over {segments} segments is {r / segments:.0f} Ohm a segment, "
                         f"not more than its two heads ({heads:.0f} Ohm at tt)")
    l = passives.segment_length_um(r, w, segments)
    lmin = kit.generator_limit(passives.xhigh_po_model(w)[len(kit.PREFIX):], "lmin")
    if l < lmin - 1e-9:
        raise UsageError(f"--r {args.r} over {segments} segments needs l = {l:g} um a segment, under "
                         f"the kit's lmin of {lmin:g} um; use fewer segments")
    params = {"r": r, "w": w, "segments": segments, "l": l,
              "dummies": _integer(args.dummies, "--dummies", 0), "name": _name(args.name)}
    return _ring(args, params), _out(args.out)


def _grid_um(text, opt):
    """A length in um on the 5 nm manufacturing grid, any sign."""
    try:
        v = float(text)
    except ValueError:
        raise UsageError(f"{opt} {text!r} is not a number (um, without a unit)") from None
    if not math.isfinite(v):
        raise UsageError(f"{opt} {text!r} is not a finite number")
    return _on_grid(v, opt)


def _guardring(args):
    parts = args.box.split(",")
    if len(parts) != 4:
        raise UsageError(f"--box {args.box!r} is not X0,Y0,X1,Y1 in um")
    box = [_grid_um(t.strip(), "--box") for t in parts]
    if not (box[0] < box[2] and box[1] < box[3]):
        raise UsageError(f"--box {args.box!r}: X0 < X1 and Y0 < Y1, please")
    width = _grid_um(args.width, "--width")
    # the tap strip must hold a licon with licon.5c's 60 nm of tap on each side (templates.tap)
    if width < TAP_W_UM - 1e-9:
        raise UsageError(f"--width {width:g} um is under the ring's least, {TAP_W_UM:g} um "
                         "(a licon and 60 nm of tap each side)")
    params = {"kind": args.kind, "box": box, "width": width, "name": _name(args.name)}
    return params, _out(args.out)


def _check_promises(args):
    for text, what in ((args.gds, "GDS"), (args.json, "promise file")):
        if not Path(text).is_file():
            raise UsageError(f"{what} {text} does not exist")
    return {"gds": Path(args.gds), "json": Path(args.json)}, None


def parser():
    p = Parser(prog="rhizogrid", description="Readout front ends for MEMS capacitive sensors on sky130A.")
    sub = p.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser)
    prim = sub.add_parser("prim", help="draw one layout primitive: NAME.gds, NAME.spice, NAME.json")
    kinds = prim.add_subparsers(dest="prim", required=True, metavar="PRIM", parser_class=Parser)
    for name, help_, extra in (
            ("diffpair", "common-centroid differential pair", ("--pattern", "ABBA",
                                                               "unit pattern over A and B")),
            ("mirror", "interdigitated current mirror", ("--ratio", "1:1",
                                                         "unit ratio, input first (1:2, 1:1:2)"))):
        k = kinds.add_parser(name, help=help_)
        k.add_argument("--device", required=True, help=f"kit device: {', '.join(kit.DEVICES)}")
        k.add_argument("--w", required=True, help="width per finger, um")
        k.add_argument("--l", required=True, help="length, um")
        k.add_argument("--nf", default="2", help="fingers per unit, even (default 2)")
        k.add_argument(extra[0], default=extra[1], help=f"{extra[2]} (default {extra[1]})")
        k.add_argument("--dummies", default="2", help="dummy devices at each end (default 2)")
        k.add_argument("--name", default=name, help=f"cell name (default {name})")
        k.add_argument("--out", default="build/prims", help="output folder (default build/prims)")
        k.set_defaults(check=_diffpair if name == "diffpair" else _mirror)
    k = kinds.add_parser("capmim", help="unit MiM capacitor array, ratio groups on a common centroid")
    k.add_argument("--unit", required=True, help="one unit's capm, W x L in um, such as 10x10")
    k.add_argument("--groups", required=True, help="units of each capacitor, such as 1,4")
    k.add_argument("--pattern", default="", help="the groups' grid, rows joined by '/', top first, "
                                                 "'.' a dummy (default: made from --groups)")
    k.add_argument("--dummies", default="1", help="rings of dummy units around the array (default 1)")
    k.add_argument("--name", default="capmim", help="cell name (default capmim)")
    k.add_argument("--out", default="build/prims", help="output folder (default build/prims)")
    k.set_defaults(check=_capmim)
    k = kinds.add_parser("resarray", help="res_xhigh_po of equal straight segments joined in metal")
    k.add_argument("--r", required=True, help="resistance at tt, such as 500k")
    k.add_argument("--w", required=True, help="poly width, um: "
                                              f"{', '.join(f'{x:g}' for x in passives.RES_FIXED_WIDTHS_UM)}")
    k.add_argument("--segments", default="1", help="segments in series (default 1)")
    k.add_argument("--dummies", default="1", help="dummy segments at each end (default 1)")
    k.add_argument("--name", default="resarray", help="cell name (default resarray)")
    k.add_argument("--out", default="build/prims", help="output folder (default build/prims)")
    k.set_defaults(check=_resarray)
    k = kinds.add_parser("guardring", help="P+ substrate or N-well guard ring around a box")
    k.add_argument("--kind", required=True, choices=RING_KINDS, help="ptap or ntap")
    k.add_argument("--box", required=True, help="the box it surrounds, X0,Y0,X1,Y1 in um; no shape "
                                                "of the ring enters it")
    k.add_argument("--width", default=f"{TAP_W_UM:g}",
                   help=f"the tap strip's width, um (default and least {TAP_W_UM:g})")
    k.add_argument("--name", default="guardring", help="cell name (default guardring)")
    k.add_argument("--out", default="build/prims", help="output folder (default build/prims)")
    k.set_defaults(check=_guardring)
    for name in ("diffpair", "mirror", "capmim", "resarray"):
        kinds.choices[name].add_argument(
            "--ring", choices=RING_KINDS, default=None,
            help="a guard ring around it all, ptap or ntap (default none)")
    f = sub.add_parser("fit", help="square-law K, V_t and V_A of a device over corners: "
                                   "OUT/DEVICE.json, OUT/DEVICE.png")
    f.add_argument("--device", required=True, help=f"kit device: {', '.join(kit.DEVICES)}")
    f.add_argument("--corners", default="tt,ss,ff",
                   help=f"comma-separated, of {', '.join(corners.TEMP_C)} (default tt,ss,ff)")
    ls = ",".join(f"{l:g}" for l in DEFAULT_LS_UM)
    f.add_argument("--l", default=ls, help=f"lengths, um, comma-separated (default {ls})")
    f.add_argument("--w", default="10", help="width, um (default 10)")
    f.add_argument("--out", default="build/fit", help="output folder (default build/fit)")
    f.set_defaults(check=_fit)
    z = sub.add_parser("size", help="size a block from the fit: cells/*.spice, the predicted poles "
                                    "and their gap to ngspice")
    z.add_argument("block", help="the block to size: tia")
    z.add_argument("--rf", required=True, help="feedback resistance, e.g. 500k")
    z.add_argument("--cs", required=True, help="sensor (source) capacitance at in, e.g. 5p")
    z.add_argument("--vb", required=True, help="bias of the sensor plate, V, e.g. 0.9")
    z.add_argument("--cl", default="2p", help="load on out (default 2p)")
    z.add_argument("--gbw", default="5M", help="the op-amp's least GBW, Hz (default 5M)")
    z.add_argument("--fit", default="build/fit", help="the fits' folder, run there when missing "
                                                      "(default build/fit)")
    z.add_argument("--out", default="build/size", help="run folders and tia.json (default build/size)")
    z.add_argument("--cells", default="cells", help="where ota, tia_fb and tia.spice go (default cells)")
    z.add_argument("--report", default="doc/sizing.md", help="the generated report (default doc/sizing.md)")
    z.set_defaults(check=_size_block)
    c = sub.add_parser("check", help="the project's own layout rules")
    rules = c.add_subparsers(dest="rule", required=True, metavar="RULE", parser_class=Parser)
    r = rules.add_parser("promises", help="every guard ring and dummy that a promise file names is in "
                                          "the GDS: one line a promise; exit 1 when one is missing")
    r.add_argument("gds", help="the layout, GDS")
    r.add_argument("json", help="its promise file: a primitive's NAME.json or a block's")
    r.set_defaults(check=_check_promises)
    return p


VALUE_OPTIONS = ("--rf", "--cs", "--vb", "--cl", "--gbw", "--r", "--box")


def _signed(argv):
    """`--rf -5k` as `--rf=-5k`: argparse reads a value that starts with '-' and is not a plain
    number as an option, so a negative value would be refused for the wrong reason."""
    out, it = [], iter(range(len(argv)))
    for n in it:
        a = argv[n]
        if a in VALUE_OPTIONS and n + 1 < len(argv) and re.match(r"-[\d.]", argv[n + 1]):
            out.append(f"{a}={argv[n + 1]}")
            next(it)
        else:
            out.append(a)
    return out


def main(argv=None):
    command = "rhizogrid " + shlex.join(sys.argv[1:] if argv is None else argv)
    try:
        args = parser().parse_args(_signed(sys.argv[1:] if argv is None else argv))
        params, out = args.check(args)
        if args.command == "prim":
            from rhizogrid.layout import BackendError, backend
            try:
                laygo2 = backend()
            except BackendError as exc:
                raise UsageError(str(exc)) from None
    except (UsageError, units.UnitError, kit.KitError, PatternError, corners.CornerError,
            passives.PassiveError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 2
    if args.command == "fit":
        from rhizogrid.fit import command as fit
        return fit.main(params, out, command)
    if args.command == "size":
        from rhizogrid.size import command as size
        return size.main(params, command)
    if args.command == "check":
        from rhizogrid.checks import promises as rule
        return rule.main(params["gds"], params["json"])
    import importlib
    prim = importlib.import_module(f"rhizogrid.layout.prims.{args.prim}")
    out.mkdir(parents=True, exist_ok=True)
    # the backend in use is said, so that a run drawn by another backend can be told apart
    print(f"backend = {laygo2.__name__} {metadata.version(laygo2.__name__)}")
    for key, path in prim.build_views(params, out, command).items():
        print(f"{key} = {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
