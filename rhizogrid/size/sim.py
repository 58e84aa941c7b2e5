"""ngspice on the written op-amp: its operating point (each device's V_DS, V_DSAT, I_D, g_m) and its
AC response at a corner, and the pole-zero analysis that checks the pole fit once.

The bench is the specification's ol bench: the op-amp's loop closed at DC through 1 GOhm and 1 F
(inn follows out below a nanohertz), AC on inp at V_b, C_L on out, I_bias sunk from ibias. These
ideal elements are the bench's, not the cell's.
"""
import math
from pathlib import Path

import numpy as np

from rhizogrid import corners, kit
from rhizogrid.fit import ngspice
from rhizogrid.size import cells

AC_PER_DECADE = 50
AC_START_HZ, AC_STOP_HZ = 1.0, 1e9
OP_FIGURES = ("vds", "vdsat", "id", "gm", "gds", "vth")


def _bench(design, cells_dir, corner):
    inp = design["input"]
    return ([f"* rhizogrid size: the op-amp's ol bench at {corner}"]
            + corners.header(corner)
            + [f'.include "{Path(cells_dir).resolve() / "ota.spice"}"',
               f"Vdd vdd 0 {inp['vdd_v']:g}",
               f"Ib ibias 0 {design['ibias_a']:.6g}",
               f"Vin inp 0 dc {inp['vb_v']:g} ac 1",
               "Xota inp inn out ibias vdd 0 ota",
               "Rdc out inn 1G",
               "Cdc inn 0 1",
               f"CL out 0 {inp['cl_f']:.6g}"])


def probe(design, name):
    """ngspice's name of the first finger of a device, for @m[...]: BSIM4 sits inside the kit's
    subcircuit as m<subcircuit name>."""
    model = kit.PREFIX + design["sizes"][name]["device"]
    return f"@m.xota.{cells.finger(name, 0).lower()}.m{model}"


def op_names(design):
    return [f"{n.lower()}_{f}" for n in design["sizes"] for f in OP_FIGURES]


def ac_deck(design, cells_dir, corner):
    lines = _bench(design, cells_dir, corner) + [".control", "set wr_singlescale", "set wr_vecnames",
                                                 "op"]
    for n in design["sizes"]:
        for f in OP_FIGURES:
            lines.append(f'echo "{n.lower()}_{f} = $&{probe(design, n)}[{f}]"')
    lines += [f"echo \"idd_a = $&i(vdd)\"", 'echo "v_inn = $&v(inn)"',
              f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
              "let hr = real(v(out))", "let hi = imag(v(out))",
              "wrdata ac.txt hr hi", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_points():
    return int(round(AC_PER_DECADE * math.log10(AC_STOP_HZ / AC_START_HZ))) + 1


def run_ac(design, cells_dir, corner, folder):
    """(op values {name: value}, f_hz, complex A) at the corner; RunError on a failed run."""
    cols = ngspice.run(folder, ac_deck(design, cells_dir, corner), "ac.txt", ["hr", "hi"],
                       ac_points(), deck="ol.sp")
    op = ngspice.values(Path(folder) / "ngspice.log", op_names(design) + ["idd_a", "v_inn"])
    return op, np.asarray(cols[0]), np.asarray(cols[1]) + 1j * np.asarray(cols[2])


def pz_deck(design, cells_dir, corner, v_inn):
    """The ol bench with inn held at v_inn (the DC loop's own operating point) in place of the 1 GOhm
    and 1 F: the loop's pole near a microhertz, eleven decades under p2, stalls ngspice's pole
    search."""
    lines = [ln for ln in _bench(design, cells_dir, corner) if not ln.startswith(("Rdc", "Cdc"))]
    return "\n".join(lines + [f"Vinn inn 0 {v_inn:.9g}", ".control", "op", "pz inp 0 out 0 vol pz",
                               "print all", ".endc", ".end", ""])


def read_pz(log):
    """(poles, zeros) as complex rad/s from `print all` after a pz analysis; RunError when none."""
    poles, zeros = [], []
    for line in Path(log).read_text(errors="replace").splitlines():
        s = line.strip()
        if s.startswith(("pole(", "zero(")):
            try:
                re_, im = s.split("=", 1)[1].split(",")
                v = complex(float(re_), float(im))
            except ValueError:
                raise ngspice.RunError(f"{log}: {s!r} does not parse as a pole or zero") from None
            (poles if s.startswith("pole") else zeros).append(v)
    if not poles:
        raise ngspice.RunError(f"{log}: the pole-zero analysis printed no pole")
    return poles, zeros
