"""ngspice on the written op-amp at one corner: its operating point, its AC response and, for the
tests, its pole-zero analysis. The bench is the ol bench, the op-amp's loop closed at DC through
1 GOhm and 1 F (inn follows out below a nanohertz), with AC on inp at V_b, C_L on out and I_bias sunk
from ibias. These ideal elements belong to the bench, not to the cell.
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
    given = design["input"]
    return ([f"* rhizogrid size: the op-amp's ol bench at {corner}"]
            + corners.header(corner)
            + [f'.include "{Path(cells_dir).resolve() / "ota.spice"}"',
               f"Vdd vdd 0 {given['vdd_v']:g}",
               f"Ib ibias 0 {design['ibias_a']:.6g}",
               f"Vin inp 0 dc {given['vb_v']:g} ac 1",
               "Xota inp inn out ibias vdd 0 ota",
               "Rdc out inn 1G",
               "Cdc inn 0 1",
               f"CL out 0 {given['cl_f']:.6g}"])


def probe(design, name):
    """ngspice's name of a device's first finger, for @m[...]."""
    # BSIM4 sits inside the kit's subcircuit as m<subcircuit name>
    model = kit.PREFIX + design["sizes"][name]["device"]
    return f"@m.xota.{cells.finger(name, 0).lower()}.m{model}"


def op_names(design):
    return [f"{name.lower()}_{figure}" for name in design["sizes"] for figure in OP_FIGURES]


def ac_deck(design, cells_dir, corner):
    lines = _bench(design, cells_dir, corner) + [".control", "set wr_singlescale", "set wr_vecnames",
                                                 "op"]

    # operating point
    for name in design["sizes"]:
        for figure in OP_FIGURES:
            lines.append(f'echo "{name.lower()}_{figure} = $&{probe(design, name)}[{figure}]"')
    lines += [f"echo \"idd_a = $&i(vdd)\"", 'echo "v_inn = $&v(inn)"']

    # AC response
    lines += [f"ac dec {AC_PER_DECADE} {AC_START_HZ:g} {AC_STOP_HZ:g}",
              "let hr = real(v(out))", "let hi = imag(v(out))",
              "wrdata ac.txt hr hi", ".endc", ".end", ""]
    return "\n".join(lines)


def ac_points():
    return int(round(AC_PER_DECADE * math.log10(AC_STOP_HZ / AC_START_HZ))) + 1


def run_ac(design, cells_dir, corner, folder):
    """(op values {name: value}, f_hz, complex A) at the corner; RunError on a failed run."""
    columns = ngspice.run(folder, ac_deck(design, cells_dir, corner), "ac.txt", ["hr", "hi"],
                          ac_points(), deck="ol.sp")
    op = ngspice.values(Path(folder) / "ngspice.log", op_names(design) + ["idd_a", "v_inn"])
    return op, np.asarray(columns[0]), np.asarray(columns[1]) + 1j * np.asarray(columns[2])


def pz_deck(design, cells_dir, corner, v_inn):
    """The ol bench for .pz, inn held at v_inn."""
    # v_inn (the DC loop's own operating point) replaces the 1 GOhm and 1 F, whose pole near a
    # microhertz, eleven decades under p2, stalls ngspice's pole search.
    lines = [line for line in _bench(design, cells_dir, corner) if not line.startswith(("Rdc", "Cdc"))]
    return "\n".join(lines + [f"Vinn inn 0 {v_inn:.9g}", ".control", "op", "pz inp 0 out 0 vol pz",
                               "print all", ".endc", ".end", ""])


def read_pz(log):
    """(poles, zeros) as complex rad/s from `print all` after a pz analysis."""
    poles, zeros = [], []
    for line in Path(log).read_text(errors="replace").splitlines():
        stripped = line.strip()
        if stripped.startswith(("pole(", "zero(")):
            try:
                real, imaginary = stripped.split("=", 1)[1].split(",")
                value = complex(float(real), float(imaginary))
            except ValueError:
                raise ngspice.RunError(f"{log}: {stripped!r} does not parse as a pole or zero") from None
            (poles if stripped.startswith("pole") else zeros).append(value)
    if not poles:
        raise ngspice.RunError(f"{log}: the pole-zero analysis printed no pole")
    return poles, zeros
