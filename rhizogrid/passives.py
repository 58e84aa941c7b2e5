"""Values of the kit's resistor and MiM capacitor, from their model cards, at a corner.

res_xhigh_po (models_resistors.spice, subcircuit sky130_fd_pr__res_xhigh_po), at 0 V across the body:
    leff = l - 0.0592, weff = w - 0.056 + 2 sw_polycd, wc = weff - 0.0672 max(0.69 - w, 0)
    R = rs leff / wc + 2 * 188.2 / (wc + 1.41) * head          (um; rs, head from the res corner)
and the body's temperature coefficients tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 about 25 C (the
head's are small and left out). The card's voltage terms (body bias and v(t1,t2)) move R by under
0.1 % at the TIA's 0.9 V and are left out too.
cap_mim_m3_1 (models_capacitors.spice): C = ca (w + dw)(l + dw), ca and dw from the cap corner.
The value a written netlist really has is held against ngspice in the tests.
"""
from rhizogrid import corners, kit

RES_FIXED_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's res_xhigh_po_<w> subcircuits
RES_TNOM_C = 25.0


class PassiveError(ValueError):
    pass


def _res_corner(corner):
    f = f"parameters_res_{corners.PASSIVES[corner]}.spice"
    return (kit.corner_param(f, "sw_sky130_fd_pr__res_xhigh_po_rs"),
            kit.corner_param(f, "sw_poly_head_res"),
            # as the card has it: sw_polycd is in metres but added to w in um, so it moves R by
            # about 1e-8 of a part; the card, not the physics, is what ngspice simulates
            kit.corner_param(f"parameters_fet_{corner}.spice", "sw_polycd"))


def _wc(w_um, polycd):
    return w_um - 0.056 + 2 * polycd - 0.0672 * max(0.69 - w_um, 0.0)


def head_ohm(w_um, corner="tt"):
    """One head of a res_xhigh_po of width w."""
    _, head, polycd = _res_corner(corner)
    return 188.2 / (_wc(w_um, polycd) + 1.41) * head


def xhigh_po_ohm(w_um, l_um, corner="tt", temp_c=None):
    """One res_xhigh_po segment, body and both heads, at the corner's res and (when given) at temp_c
    through the body's tc1 and tc2."""
    if w_um not in RES_FIXED_WIDTHS_UM:
        raise PassiveError(f"res_xhigh_po width {w_um:g} um is not one of the kit's "
                           f"{', '.join(f'{w:g}' for w in RES_FIXED_WIDTHS_UM)}")
    rs, _, polycd = _res_corner(corner)
    body = rs * (l_um - 0.0592) / _wc(w_um, polycd)
    if temp_c is not None:
        dt = temp_c - RES_TNOM_C
        body *= 1 + tc1_per_k(corner) * dt + 2.7e-6 * dt * dt
    return body + 2 * head_ohm(w_um, corner)


def tc1_per_k(corner="tt"):
    rs, _, _ = _res_corner(corner)
    return -1.47e-3 - 5e-7 * rs


def xhigh_po_length_um(r_ohm, w_um, corner="tt"):
    """Drawn l of one segment of r_ohm at the corner (no temperature term), before snapping."""
    rs, _, polycd = _res_corner(corner)
    body = r_ohm - 2 * head_ohm(w_um, corner)
    if body <= 0:
        raise PassiveError(f"{r_ohm:g} Ohm is under the two heads of a {w_um:g} um res_xhigh_po "
                           f"({2 * head_ohm(w_um, corner):.0f} Ohm)")
    return body * _wc(w_um, polycd) / rs + 0.0592


def xhigh_po_model(w_um):
    """The kit's subcircuit of one fixed width: 0.69 -> sky130_fd_pr__res_xhigh_po_0p69."""
    if w_um not in RES_FIXED_WIDTHS_UM:
        raise PassiveError(f"res_xhigh_po width {w_um:g} um is not one of the kit's "
                           f"{', '.join(f'{w:g}' for w in RES_FIXED_WIDTHS_UM)}")
    return f"{kit.PREFIX}res_xhigh_po_{w_um:g}".replace(".", "p")


def segment_length_um(r_ohm, w_um, segments):
    """Body length of each of `segments` equal segments in series for r_ohm at tt, on the 5 nm
    manufacturing grid."""
    return round(xhigh_po_length_um(r_ohm / segments, w_um, "tt") * 200) / 200


def mim_f(w_um, l_um, corner="tt"):
    """One cap_mim_m3_1 of w x l at the corner's cap."""
    f = f"parameters_cap_{corners.PASSIVES[corner]}.spice"
    ca = kit.corner_param(f, "sw_cap_mim_ca")          # F/um2
    dw = kit.corner_param(f, "sw_cap_mim_dw") * 1e6    # um
    return ca * (w_um + dw) * (l_um + dw)
