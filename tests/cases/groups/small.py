"""Writes small.spice, an op-amp netlist in the form `size` writes, with few fingers a group."""
from pathlib import Path

NETS = {"M1": "d1 inn tail tail", "M2": "d2 inp tail tail", "M3": "d1 d1 vss vss", "M4": "d2 d1 vss vss",
        "M5": "tail ibias vdd vdd", "M6": "out d2 vss vss", "M7": "out ibias vdd vdd",
        "M8": "ibias ibias vdd vdd"}
# model, W, L, fingers
SIZES = {"M1": ("pfet_01v8_lvt", 2, 1, 4), "M2": ("pfet_01v8_lvt", 2, 1, 4),
         "M3": ("nfet_01v8_lvt", 1, 2, 4), "M4": ("nfet_01v8_lvt", 1, 2, 4),
         "M5": ("pfet_01v8", 1, 1, 4), "M6": ("nfet_01v8_lvt", 1.5, 1, 2),
         "M7": ("pfet_01v8", 1, 1, 6), "M8": ("pfet_01v8", 1, 1, 4)}

lines = ["* small.spice: written by small.py; a test input of the op-amp's groups",
         ".subckt ota inp inn out ibias vdd vss"]
for name, (model, w, l, count) in SIZES.items():
    lines += [f"X{name}_{k} {NETS[name]} sky130_fd_pr__{model} W={w:g} L={l:g} nf=1" for k in range(count)]
lines += ["XCc_0 d2 out sky130_fd_pr__cap_mim_m3_1 W=5 L=5", ".ends", ""]
Path(__file__).with_name("small.spice").write_text("\n".join(lines))
