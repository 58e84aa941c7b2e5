"""The schematic netlists that `size` writes, ota, tia_fb and tia, one subcircuit each. Every device
is written as the layout will draw it: a transistor as one nf=1 instance a finger, so that each finger
draws its own mismatch in ngspice, with the junction areas and perimeters of its row, C_c and C_f as
square cap_mim_m3_1 units, and R_f as equal res_xhigh_po segments in series.
"""
from rhizogrid import kit
from rhizogrid.layout import opamp

# tia's fb and out are joined one level up, so that the loop bench can break the loop on the TIA as
# drawn.
PORTS = {"ota": "inp inn out ibias vdd vss", "tia_fb": "a b sub", "tia": "in vb out fb ibias vdd vss"}

# d g s b (Fig. 4); the pair's bulk is its source, in a well of its own
NETS = {"M1": "d1 inn tail tail", "M2": "d2 inp tail tail", "M3": "d1 d1 vss vss",
        "M4": "d2 d1 vss vss", "M5": "tail ibias vdd vdd", "M6": "out d2 vss vss",
        "M7": "out ibias vdd vdd", "M8": "ibias ibias vdd vdd"}


def _number(v):
    return f"{v:.4f}".rstrip("0").rstrip(".")


def finger(name, k):
    return f"X{name}_{k}"


def _head(cell, command, about):
    return [f"* {cell}: {about}",
            f"* written by `{command}`; do not edit, rerun the command",
            f".subckt {cell} {PORTS[cell]}"]


def _mim(name, top, bottom, n, side_um, fold=False):
    """n square cap_mim_m3_1 units, the top plate (the kit's first pin) on `top`."""
    side = _number(side_um)
    if fold:
        return [f"X{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side} m={n}"]
    return [f"X{name}_{k} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={side} L={side}" for k in range(n)]


def ota(design, command, fold=False):
    """The op-amp's netlist, one instance a finger unless folded."""
    lines = _head("ota", command, "two-stage Miller op-amp, lvt PMOS pair (Cryogenic transimpedance "
                  "amplifier for micromechanical capacitive sensors, Fig. 4)")
    # A test holds every bench's ibias source to this line.
    lines.insert(2, f"* I_bias = {design['ibias_a'] * 1e6:g} uA")

    # transistors
    junctions = opamp.junctions(design["sizes"], design["cc_units"], design["mim_unit_um"])
    for name, device in design["sizes"].items():
        model = kit.PREFIX + device["device"]
        size = f"W={_number(device['w_finger_um'])} L={_number(device['l_um'])} nf=1"
        areas = [" ".join(f"{key}={value:.6g}" for key, value in zip(("ad", "as", "pd", "ps"), values))
                 for values in junctions[name]]
        # Folded to one instance of m fingers for ngspice's pole-zero search, which stalls on the many
        # equal poles of separate fingers. The written cell is never folded.
        if fold:
            if len(set(areas)) != 1:
                raise ValueError(f"{name}'s fingers differ in junction area, so they cannot be folded")
            lines.append(f"X{name} {NETS[name]} {model} {size} {areas[0]} m={device['m']}")
            continue
        for k in range(device["m"]):
            lines.append(f"{finger(name, k)} {NETS[name]} {model} {size} {areas[k]}")

    # C_c, top plate on d2
    lines += _mim("Cc", "d2", "out", design["cc_units"], design["mim_unit_um"], fold)
    return "\n".join(lines + [".ends", ""])


def tia_fb(design, command):
    lines = _head("tia_fb", command, "R_f parallel C_f, from a (in) to b (out)")

    # R_f segments
    segments = design["rf_segments"]
    nodes = ["a"] + [f"r{k}" for k in range(1, segments)] + ["b"]
    width = f"{design['rf_w_um']:.2f}".replace(".", "p")
    for k in range(segments):
        lines.append(f"XRf_{k} {nodes[k]} {nodes[k + 1]} sub sky130_fd_pr__res_xhigh_po_{width} "
                     f"l={_number(design['rf_l_um'])}")

    # C_f, top plate on in
    lines += _mim("Cf", "a", "b", design["cf_units"], design["mim_unit_um"])
    return "\n".join(lines + [".ends", ""])


def tia(command):
    lines = _head("tia", command, "transimpedance amplifier: ota with inp at vb, tia_fb from in to fb, "
                  "fb joined to out above")
    lines += ["Xota vb in out ibias vdd vss ota", "Xfb in fb vss tia_fb"]
    return "\n".join(lines + [".ends", ""])
