"""Command line of rhizogrid.

Every argument is checked before anything is drawn or written, so a bad one prints one line,
`rhizogrid: error: ...`, and exits 2 with no file or folder made.
"""
import argparse
import importlib
from importlib import metadata
import math
import re
import shlex
import sys
from pathlib import Path

from rhizogrid import corners, kit, passives, units
from rhizogrid.fit import DEFAULT_LENGTHS_UM
from rhizogrid.layout import BackendError
from rhizogrid.layout.prims import centroid
from rhizogrid.layout.prims.pattern import PatternError, check_pair, mirror_pattern, parse_ratio
from rhizogrid.layout.tech.sky130a import rules


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # argparse errors in the one-line form
        raise UsageError(message)


def _number(text, option):
    try:
        return float(text)
    except ValueError:
        raise UsageError(f"{option} {text!r} is not a number (um, without a unit)") from None


def _positive(text, option):
    number = _number(text, option)
    if not math.isfinite(number) or number <= 0:
        raise UsageError(f"{option} {text!r} must be a positive number")
    return number


def _integer(text, option, low):
    try:
        number = int(text)
    except ValueError:
        raise UsageError(f"{option} {text!r} is not an integer") from None
    if number < low:
        raise UsageError(f"{option} {number} must be {low} or more")
    return number


def _on_grid(length, option):
    """Refuses a length off the 5 nm grid rather than snapping it, so the netlist and the layout
    carry the length the user asked for."""
    if abs(length * 1000 / 5 - round(length * 1000 / 5)) > 1e-6:
        raise UsageError(f"{option} {length:g} um is off the 5 nm manufacturing grid")
    return length


def _grid_um(text, option):
    """A length in um on the 5 nm grid, any sign."""
    length = _number(text, option)
    if not math.isfinite(length):
        raise UsageError(f"{option} {text!r} is not a finite number")
    return _on_grid(length, option)


def _size(device, option, text, minimum, what):
    length = _positive(text, option)
    # Sizes below the smallest bin of models_fet.spice have no model. The 1e-9 um slack absorbs
    # float residue only, so a value 0.01 um short still fails.
    if length < minimum - 1e-9:
        raise UsageError(f"{option} {length:g} um is below {device.name}'s minimum {what} of "
                         f"{minimum:g} um")
    return _on_grid(length, option)


def _name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise UsageError(f"--name {text!r} is not a plain identifier (letters, digits, _)")
    return text


def _out(text):
    out = Path(text)
    if out.exists() and not out.is_dir():
        raise UsageError(f"--out {out} exists and is not a folder")
    return out


def _file(text, option):
    path = Path(text)
    if path.is_dir():
        raise UsageError(f"{option} {path} is a folder, not a file")
    return path


def _ring(args, params):
    """Adds --ring last and only when given, so a primitive without a ring keeps its parameters."""
    if args.ring:
        params["ring"] = args.ring
    return params


def _layout(module):
    """A module of rhizogrid.layout that loads laygo2, whose absence is reported here as at drawing."""
    try:
        return importlib.import_module(f"rhizogrid.layout.{module}")
    except BackendError as exc:
        raise UsageError(str(exc)) from None


def _drawable(device, length):
    """The row's own refusals of a device it has no template for, or of an lvtn gate under poly.1b."""
    try:
        _layout("prims.row").check_device(device.name, rules.from_um(length))
    except ValueError as exc:
        raise UsageError(str(exc)) from None


def _mos(args):
    """Parameters shared by the pair, the mirror and the row."""
    device = kit.device(args.device)
    # poly.1b asks more than the pfet_01v8_lvt bins do, so the row's check comes first
    _drawable(device, _positive(args.l, "--l"))
    w = _size(device, "--w", args.w, device.w_min_um, "W")
    l = _size(device, "--l", args.l, device.l_min_um, "L")
    nf = _integer(args.nf, "--nf", 1)
    if nf % 2:
        raise UsageError(f"--nf {nf} is odd; use an even nf, so that each unit starts and ends on "
                         "a source and neighbouring units share diffusion")
    dummies = _integer(args.dummies, "--dummies", 0)
    return {"device": device.name, "w": w, "l": l, "nf": nf, "dummies": dummies,
            "name": _name(args.name)}, _out(args.out)


def _diffpair(args):
    params, out = _mos(args)
    params["pattern"] = check_pair(args.pattern)
    return _ring(args, params), out


def _mirror(args):
    params, out = _mos(args)
    params["ratio"] = parse_ratio(args.ratio)
    params["pattern"] = mirror_pattern(params["ratio"])
    return _ring(args, params), out


def _row(args):
    params, out = _mos(args)
    return _ring(args, params), out


MIM = "cap_mim_m3_1"
RING_KINDS = ("ptap", "ntap")
TAP_W_UM = 0.29         # templates.tap strip (rules TAP_W)


def _mim_unit(text):
    match = re.fullmatch(r"\s*([^x\s]+)\s*x\s*([^x\s]+)\s*", text)
    if not match:
        raise UsageError(f"--unit {text!r} is not W x L in um, such as 10x10")
    size = []
    for side, key in zip(match.groups(), ("w", "l")):
        option = f"--unit {key.upper()}"
        length = _positive(side, option)
        # limits of the kit's MiM generator
        low = kit.generator_limit(MIM, f"{key}min")
        high = kit.generator_limit(MIM, f"{key}max")
        if not low - 1e-9 <= length <= high + 1e-9:
            raise UsageError(f"{option} {length:g} um is outside the kit's {MIM}, "
                             f"{low:g} to {high:g} um")
        size.append(_on_grid(length, option))
    return size


def _mim_groups(text):
    try:
        groups = [int(count) for count in text.split(",")]
    except ValueError:
        raise UsageError(f"--groups {text!r} is not unit counts joined by ',' "
                         "(such as 1,4)") from None
    if any(count < 1 for count in groups):
        raise UsageError(f"--groups {text!r}: every group needs one or more units")
    return groups


def _capmim(args):
    w, l = _mim_unit(args.unit)
    groups = _mim_groups(args.groups)
    if args.pattern:
        rows = centroid.check(centroid.parse(args.pattern), groups)
    else:
        rows = centroid.grid(groups)
    params = {"w": w, "l": l, "groups": groups, "pattern": "/".join(rows),
              "dummies": _integer(args.dummies, "--dummies", 0), "name": _name(args.name)}
    return _ring(args, params), _out(args.out)


def _resarray(args):
    r = units.positive(args.r, "--r")
    w = _positive(args.w, "--w")
    widths = [width for width in passives.RES_FIXED_WIDTHS_UM if abs(width - w) < 1e-9]
    if not widths:
        raise UsageError(f"--w {w:g} um is not one of the kit's res_xhigh_po widths "
                         f"({', '.join(f'{width:g}' for width in passives.RES_FIXED_WIDTHS_UM)})")
    w = widths[0]
    segments = _integer(args.segments, "--segments", 1)
    over = f"--r {args.r} over {segments} segment" + ("s" if segments > 1 else "")

    # body left past the two heads
    heads = 2 * passives.head_ohm(w, "tt")
    if r / segments <= heads:
        raise UsageError(f"{over} is {r / segments:.0f} Ohm a segment, "
                         f"not more than its two heads ({heads:.0f} Ohm at tt)")
    l = passives.segment_length_um(r, w, segments)
    lmin = kit.generator_limit(passives.xhigh_po_model(w)[len(kit.PREFIX):], "lmin")
    if l < lmin - 1e-9:
        if segments > 1:
            remedy = "; use fewer segments"
        elif w < max(passives.RES_FIXED_WIDTHS_UM):
            remedy = "; use a wider --w"
        else:
            remedy = ""
        raise UsageError(f"{over} needs l = {l:g} um a segment, under the kit's lmin of {lmin:g} um"
                         + remedy)

    params = {"r": r, "w": w, "segments": segments, "l": l,
              "dummies": _integer(args.dummies, "--dummies", 0), "name": _name(args.name)}
    return _ring(args, params), _out(args.out)


def _guardring(args):
    coordinates = args.box.split(",")
    if len(coordinates) != 4:
        raise UsageError(f"--box {args.box!r} is not X0,Y0,X1,Y1 in um")
    box = [_grid_um(text.strip(), "--box") for text in coordinates]
    if not (box[0] < box[2] and box[1] < box[3]):
        raise UsageError(f"--box {args.box!r}: X0 < X1 and Y0 < Y1, please")
    width = _grid_um(args.width, "--width")
    # The strip must hold a licon with 60 nm of tap each side (licon.5c).
    if width < TAP_W_UM - 1e-9:
        raise UsageError(f"--width {width:g} um is under the ring's least, {TAP_W_UM:g} um "
                         "(a licon and 60 nm of tap each side)")
    params = {"kind": args.kind, "box": box, "width": width, "name": _name(args.name)}
    return params, _out(args.out)


def _fit(args):
    device = kit.device(args.device)
    names = corners.parse(args.corners)
    lengths = [_size(device, "--l", text.strip(), device.l_min_um, "L") for text in args.l.split(",")]
    if len(set(lengths)) != len(lengths):
        raise UsageError(f"--l {args.l!r} names a length twice")
    w = _size(device, "--w", args.w, device.w_min_um, "W")
    return {"device": device, "corners": names, "lengths": lengths, "w": w}, _out(args.out)


def _size_block(args):
    if args.block != "tia":
        raise UsageError(f"unknown block {args.block!r}; `size` sizes: tia")
    values = {"rf": units.positive(args.rf, "--rf"), "cs": units.positive(args.cs, "--cs"),
              "cl": units.positive(args.cl, "--cl"), "gbw": units.positive(args.gbw, "--gbw"),
              "vb": units.value(args.vb, "--vb")}
    # The pair's gates sit at V_b, so a value outside the supply is refused before any fit is read.
    # The input range at each corner is checked once the design is known.
    if not 0 < values["vb"] < corners.VDD_V:
        raise UsageError(f"--vb {args.vb} is outside the supply, 0 to {corners.VDD_V:g} V")
    values.update({"fit": _out(args.fit), "out": _out(args.out), "cells": _out(args.cells),
                   "report": _file(args.report, "--report")})
    return values, values["out"]


def _groups(args):
    opamp = _layout("opamp")
    path = Path(args.netlist)
    if not path.is_file():
        raise UsageError(f"netlist {path} does not exist")
    if args.only and args.only not in opamp.ROLES:
        raise UsageError(f"--only {args.only!r} is not a group of the op-amp ({', '.join(opamp.ROLES)})")
    return {"netlist": path, "only": args.only}, _out(args.out)


BLOCKS = ("ota", "tia_fb", "tia")


def _block(args):
    if args.block not in BLOCKS:
        raise UsageError(f"unknown block {args.block!r}; `block` draws: {', '.join(BLOCKS)}")
    path = Path(args.netlist)
    if not path.is_file():
        raise UsageError(f"netlist {path} does not exist")
    blocks = _layout(f"blocks.{args.block}")
    return {"netlist": path, "prims": _out(args.prims), "module": blocks}, _out(args.out)


def _check_promises(args):
    for text, what in ((args.gds, "GDS"), (args.json, "promise file")):
        if not Path(text).is_file():
            raise UsageError(f"{what} {text} does not exist")
    return {"gds": Path(args.gds), "json": Path(args.json)}, None


def _cell_options(cell, name):
    cell.add_argument("--name", default=name, help=f"cell name (default {name})")
    cell.add_argument("--out", default="build/prims", help="output folder (default build/prims)")


def _add_prim(commands):
    prim = commands.add_parser("prim", help="draw one layout primitive: NAME.gds, NAME.spice, NAME.json")
    prims = prim.add_subparsers(dest="prim", required=True, metavar="PRIM", parser_class=Parser)

    # MOS pair, mirror and row
    for name, summary, check, fingers, unit_option in (
            ("diffpair", "common-centroid differential pair", _diffpair, "fingers per unit",
             ("--pattern", "ABBA", "unit pattern over A and B")),
            ("mirror", "interdigitated current mirror", _mirror, "fingers per unit",
             ("--ratio", "1:1", "unit ratio, input first (1:2, 1:1:2)")),
            ("row", "the fingers of one device in one row", _row, "fingers in all", None)):
        cell = prims.add_parser(name, help=summary)
        cell.add_argument("--device", required=True,
                          help="kit device with a layout template, such as nfet_01v8")
        cell.add_argument("--w", required=True, help="width per finger, um")
        cell.add_argument("--l", required=True, help="length, um")
        cell.add_argument("--nf", default="2", help=f"{fingers}, even (default 2)")
        if unit_option:
            option, default, text = unit_option
            cell.add_argument(option, default=default, help=f"{text} (default {default})")
        cell.add_argument("--dummies", default="2", help="dummy devices at each end (default 2)")
        _cell_options(cell, name)
        cell.set_defaults(check=check)

    # MiM array
    cell = prims.add_parser("capmim", help="unit MiM capacitor array, ratio groups on a common centroid")
    cell.add_argument("--unit", required=True, help="one unit's capm, W x L in um, such as 10x10")
    cell.add_argument("--groups", required=True, help="units of each capacitor, such as 1,4")
    cell.add_argument("--pattern", default="", help="the groups' grid, rows joined by '/', top first, "
                                                    "'.' a dummy (default: made from --groups)")
    cell.add_argument("--dummies", default="1", help="rings of dummy units around the array (default 1)")
    _cell_options(cell, "capmim")
    cell.set_defaults(check=_capmim)

    # resistor array
    widths = ", ".join(f"{width:g}" for width in passives.RES_FIXED_WIDTHS_UM)
    cell = prims.add_parser("resarray", help="res_xhigh_po of equal straight segments joined in metal")
    cell.add_argument("--r", required=True, help="resistance at tt, such as 500k")
    cell.add_argument("--w", required=True, help=f"poly width, um: {widths}")
    cell.add_argument("--segments", default="1", help="segments in series (default 1)")
    cell.add_argument("--dummies", default="1", help="dummy segments at each end (default 1)")
    _cell_options(cell, "resarray")
    cell.set_defaults(check=_resarray)

    # guard ring
    cell = prims.add_parser("guardring", help="P+ substrate or N-well guard ring around a box")
    cell.add_argument("--kind", required=True, choices=RING_KINDS, help="ptap or ntap")
    cell.add_argument("--box", required=True, help="the box it surrounds, X0,Y0,X1,Y1 in um; no shape "
                                                   "of the ring enters it")
    cell.add_argument("--width", default=f"{TAP_W_UM:g}",
                      help=f"the tap strip's width, um (default and least {TAP_W_UM:g})")
    _cell_options(cell, "guardring")
    cell.set_defaults(check=_guardring)

    # --ring, last in each help
    for name in ("diffpair", "mirror", "row", "capmim", "resarray"):
        prims.choices[name].add_argument(
            "--ring", choices=RING_KINDS, default=None,
            help="a guard ring around it all, ptap or ntap (default none)")


def _add_fit(commands):
    fit = commands.add_parser("fit", help="square-law K, V_t and V_A of a device over corners: "
                                          "OUT/DEVICE.json, OUT/DEVICE.png")
    fit.add_argument("--device", required=True, help=f"kit device: {', '.join(kit.DEVICES)}")
    fit.add_argument("--corners", default="tt,ss,ff",
                     help=f"comma-separated, of {', '.join(corners.TEMP_C)} (default tt,ss,ff)")
    lengths = ",".join(f"{length:g}" for length in DEFAULT_LENGTHS_UM)
    fit.add_argument("--l", default=lengths, help=f"lengths, um, comma-separated (default {lengths})")
    fit.add_argument("--w", default="10", help="width, um (default 10)")
    fit.add_argument("--out", default="build/fit", help="output folder (default build/fit)")
    fit.set_defaults(check=_fit)


def _add_size(commands):
    size = commands.add_parser("size", help="size a block from the fit: cells/*.spice, the predicted "
                                            "poles and their gap to ngspice")
    size.add_argument("block", help="the block to size: tia")
    size.add_argument("--rf", required=True, help="feedback resistance, e.g. 500k")
    size.add_argument("--cs", required=True, help="sensor (source) capacitance at in, e.g. 5p")
    size.add_argument("--vb", required=True, help="bias of the sensor plate, V, e.g. 0.9")
    size.add_argument("--cl", default="2p", help="load on out (default 2p)")
    size.add_argument("--gbw", default="5M", help="the op-amp's least GBW, Hz (default 5M)")
    size.add_argument("--fit", default="build/fit", help="the fits' folder, run there when missing "
                                                         "(default build/fit)")
    size.add_argument("--out", default="build/size", help="run folders and tia.json (default build/size)")
    size.add_argument("--cells", default="cells",
                      help="where ota, tia_fb and tia.spice go (default cells)")
    size.add_argument("--report", default="doc/sizing.md",
                      help="the generated report (default doc/sizing.md)")
    size.set_defaults(check=_size_block)


def _add_groups(commands):
    groups = commands.add_parser("groups", help="draw the op-amp's device groups from the netlist that "
                                                "`size` writes: each group's GDS, subcircuit and promises")
    groups.add_argument("netlist", help="the op-amp's netlist, such as cells/ota.spice")
    groups.add_argument("--only", default="", help="one group: pair, mirror, m6, bias or cc (default all)")
    groups.add_argument("--out", default="build/prims", help="output folder (default build/prims)")
    groups.set_defaults(check=_groups)


def _add_block(commands):
    block = commands.add_parser("block", help="draw a block from its netlist: the primitives' views, and "
                                              "the block's GDS and promise file")
    block.add_argument("block", help="the block: ota, tia_fb, or tia (which places the first two from --out)")
    block.add_argument("netlist", help="its netlist, such as cells/ota.spice")
    block.add_argument("--prims", default="build/prims", help="the primitives' folder (default build/prims)")
    block.add_argument("--out", default="build/blocks", help="output folder (default build/blocks)")
    block.set_defaults(check=_block)


def _add_check(commands):
    check = commands.add_parser("check", help="the project's own layout rules")
    rules = check.add_subparsers(dest="rule", required=True, metavar="RULE", parser_class=Parser)
    promises = rules.add_parser("promises", help="every guard ring and dummy that a promise file names "
                                                 "is in the GDS: one line a promise; exit 1 when one "
                                                 "is missing")
    promises.add_argument("gds", help="the layout, GDS")
    promises.add_argument("json", help="its promise file: a primitive's NAME.json or a block's")
    promises.set_defaults(check=_check_promises)


def parser():
    top = Parser(prog="rhizogrid", description="Readout front ends for MEMS capacitive sensors on sky130A.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND", parser_class=Parser)
    _add_prim(commands)
    _add_fit(commands)
    _add_size(commands)
    _add_groups(commands)
    _add_block(commands)
    _add_check(commands)
    return top


VALUE_OPTIONS = ("--rf", "--cs", "--vb", "--cl", "--gbw", "--r", "--box")


def _signed(argv):
    """`--rf -5k` as `--rf=-5k`. argparse takes a value that starts with '-' and is not a plain
    number for an option, so a negative value would be refused for the wrong reason."""
    words, indices = [], iter(range(len(argv)))
    for n in indices:
        word = argv[n]
        if word in VALUE_OPTIONS and n + 1 < len(argv) and re.match(r"-[\d.]", argv[n + 1]):
            words.append(f"{word}={argv[n + 1]}")
            next(indices)
        else:
            words.append(word)
    return words


def _draw(prim, params, out, command, laygo2):
    module = importlib.import_module(f"rhizogrid.layout.prims.{prim}")
    out.mkdir(parents=True, exist_ok=True)
    # backend in use
    print(f"backend = {laygo2.__name__} {metadata.version(laygo2.__name__)}")
    for key, path in module.build_views(params, out, command).items():
        print(f"{key} = {path}")
    return 0


def main(argv=None):
    words = sys.argv[1:] if argv is None else argv
    command = "rhizogrid " + shlex.join(words)
    try:
        args = parser().parse_args(_signed(words))
        params, out = args.check(args)
        if args.command == "groups":
            from rhizogrid.layout import opamp
            try:
                drawn = opamp.prepare(opamp.read(params["netlist"]), command, params["only"] or None)
            except opamp.GroupError as exc:
                raise UsageError(str(exc)) from None
        if args.command in ("prim", "groups", "block"):
            from rhizogrid.layout import backend
            try:
                laygo2 = backend()
            except BackendError as exc:
                raise UsageError(str(exc)) from None
        if args.command == "block":
            # drawn in memory, so that a block that cannot be drawn writes nothing
            try:
                module = params["module"]
                # tia places the blocks that --out already holds
                extra = {"blocks": out} if args.block == "tia" else {}
                block = module.draw(module.read(params["netlist"]), command, **extra)
            except params["module"].BlockError as exc:
                raise UsageError(str(exc)) from None
    except (UsageError, units.UnitError, kit.KitError, PatternError, corners.CornerError,
            passives.PassiveError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 2

    if args.command == "fit":
        from rhizogrid.fit import command as fit_command
        return fit_command.main(params, out, command)
    if args.command == "size":
        from rhizogrid.size import command as size_command
        return size_command.main(params, command)
    if args.command == "check":
        from rhizogrid.checks import promises
        return promises.main(params["gds"], params["json"])
    if args.command == "groups":
        from rhizogrid.layout import opamp
        print(f"backend = {laygo2.__name__} {metadata.version(laygo2.__name__)}")
        for group, group_params, netlist in drawn:
            for key, path in opamp.draw(group, group_params, netlist, out).items():
                print(f"{group}.{key} = {path}")
        return 0
    if args.command == "block":
        print(f"backend = {laygo2.__name__} {metadata.version(laygo2.__name__)}")
        for key, path in block.write(params["prims"], out).items():
            print(f"{key} = {path}")
        return 0
    return _draw(args.prim, params, out, command, laygo2)


if __name__ == "__main__":
    sys.exit(main())
