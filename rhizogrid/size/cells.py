"""The schematic netlists that `size` writes: ota, tia_fb and tia, one subcircuit each, every device
of the kit as the layout will draw it: a transistor as its fingers (one instance a finger, nf=1, as
the primitives write them, so that each finger draws its own mismatch in ngspice), C_c and C_f as
square cap_mim_m3_1 units with the top plate (the first pin) on the high-impedance side, R_f as equal
res_xhigh_po_0p69 segments in series.

tia_fb has a third pin, sub: the resistor's body terminal, which the kit's res_xhigh_po carries and
which the TIA ties to vss. tia brings tia_fb's output end out as its own pin, fb, which the level above
joins to out; the loop bench breaks the loop there, on the TIA as drawn.
"""
from rhizogrid import kit

PORTS = {"ota": "inp inn out ibias vdd vss", "tia_fb": "a b sub", "tia": "in vb out fb ibias vdd vss"}

# the op-amp's nets (Fig. 4 of *Cryogenic transimpedance amplifier for micromechanical capacitive
# sensors*): drain, gate, source, bulk of each device; the pair's bulk is its own source (its own well)
NETS = {"M1": "d1 inn tail tail", "M2": "d2 inp tail tail", "M3": "d1 d1 vss vss",
        "M4": "d2 d1 vss vss", "M5": "tail ibias vdd vdd", "M6": "out d2 vss vss",
        "M7": "out ibias vdd vdd", "M8": "ibias ibias vdd vdd"}


def _num(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


def finger(name, k):
    return f"X{name}_{k}"


def _head(cell, command, about):
    return [f"* {cell}: {about}",
            f"* written by `{command}`; do not edit, rerun the command",
            f".subckt {cell} {PORTS[cell]}"]


def _mim(name, top, bottom, n, side_um, fold=False):
    """n square cap_mim_m3_1 units, the top plate (the kit's first pin) on `top`."""
    u = _num(side_um)
    if fold:
        return [f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={u} L={u} m={n}"]
    return [f"X{name}_{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={u} L={u}" for k in range(n)]


def ota(design, command, fold=False):
    """The op-amp's netlist; fold=True writes each device as one instance of m fingers (ngspice's m:
    the same circuit), which ngspice's pole-zero search needs: it stalls on the many equal poles of
    separate fingers. The written cell is never folded."""
    lines = _head("ota", command, "two-stage Miller op-amp, lvt PMOS pair (Cryogenic transimpedance "
                  "amplifier for micromechanical capacitive sensors, Fig. 4)")
    # the benches sink this from ibias; a test holds each bench's source to it
    lines.insert(2, f"* I_bias = {design['ibias_a'] * 1e6:g} uA")
    for name, d in design["sizes"].items():
        model = kit.PREFIX + d["device"]
        if fold:
            lines.append(f"X{name} {NETS[name]} {model} W={_num(d['w_finger_um'])} "
                         f"L={_num(d['l_um'])} nf=1 m={d['m']}")
            continue
        for k in range(d["m"]):
            lines.append(f"{finger(name, k)} {NETS[name]} {model} W={_num(d['w_finger_um'])} "
                         f"L={_num(d['l_um'])} nf=1")
    lines += _mim("Cc", "d2", "out", design["cc_units"], design["mim_unit_um"], fold)
    return "\n".join(lines + [".ends", ""])


def tia_fb(design, command):
    lines = _head("tia_fb", command, "R_f parallel C_f, from a (in) to b (out)")
    n = design["rf_segments"]
    nodes = ["a"] + [f"r{k}" for k in range(1, n)] + ["b"]
    w = f"{design['rf_w_um']:.2f}".replace(".", "p")
    for k in range(n):
        lines.append(f"XRf_{k} {nodes[k]} {nodes[k + 1]} sub sky130_fd_pr__res_xhigh_po_{w} "
                     f"l={_num(design['rf_l_um'])}")
    lines += _mim("Cf", "a", "b", design["cf_units"], design["mim_unit_um"])
    return "\n".join(lines + [".ends", ""])


def tia(command):
    lines = _head("tia", command, "transimpedance amplifier: ota with inp at vb, tia_fb from in to fb, "
                  "fb joined to out above")
    lines += ["Xota vb in out ibias vdd vss ota", "Xfb in fb vss tia_fb"]
    return "\n".join(lines + [".ends", ""])
