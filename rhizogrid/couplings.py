"""The wiring capacitance between two nets of a netlist that signoff extracted.

    python -m rhizogrid.couplings build/extracted/ota_pair.spice da:s db:s ga:b gb:b

prints one `c_A_B_ff = value` a pair: the sum of the capacitors joining A and B in either order.
"""
import argparse
import re
import sys
from pathlib import Path

_CARD = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.IGNORECASE)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CouplingError(ValueError):
    pass


def _farad(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise CouplingError(f"{where}: cannot read {text!r} as a capacitance")
    return float(match[1]) * _SUFFIX[match[2].lower()]


def read(path):
    """{(net, net): farad}, each pair sorted, from the capacitor cards of a netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise CouplingError(f"{path}: cannot read the netlist ({exc.strerror})") from None
    caps, nets = {}, set()
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
        elif words[0][0] in "Xx":
            nets.update(word for word in words[1:] if "=" not in word)
        if words[0][0] not in "Cc":
            continue
        match = _CARD.match(line.strip())
        if not match:
            raise CouplingError(f"{path}:{number}: cannot read {line.strip()!r} as C NAME A B VALUE")
        a, b, value = match[1], match[2], _farad(match[3], f"{path}:{number}")
        key = tuple(sorted((a, b)))
        caps[key] = caps.get(key, 0.0) + value
        nets.update(key)
    if not caps:
        raise CouplingError(f"{path}: no capacitor card; was it extracted with parasitics?")
    return caps, nets


def between(caps, nets, a, b):
    for net in (a, b):
        if net not in nets:
            raise CouplingError(f"net {net} is not in the netlist")
    return caps.get(tuple(sorted((a, b))), 0.0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rhizogrid.couplings")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", help="A:B, the two nets")
    args = parser.parse_args(argv)
    try:
        caps, nets = read(args.netlist)
        lines = []
        for pair in args.pairs:
            names = pair.split(":")
            if len(names) != 2 or not all(names):
                raise CouplingError(f"{pair!r} is not A:B")
            lines.append(f"c_{names[0]}_{names[1]}_ff = {between(caps, nets, *names) * 1e15:.3f}")
    except CouplingError as exc:
        print(f"couplings: error: {exc}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
