"""Values of the kit's res_xhigh_po and cap_mim_m3_1 at a corner, from their model cards.

The resistor is taken at 0 V across its body. The card's voltage terms (body bias and v(t1,t2))
move R by under 0.1 % at the TIA's 0.9 V and the heads' temperature coefficients are small, so both
are left out. The tests hold the value of a written netlist against ngspice.
"""
from rhizogrid import corners, kit

RES_FIXED_WIDTHS_UM = (0.35, 0.69, 1.41, 2.85, 5.73)   # the kit's res_xhigh_po_<w> subcircuits
RES_TNOM_C = 25.0


class PassiveError(ValueError):
    pass


def _check_width(w_um):
    if w_um not in RES_FIXED_WIDTHS_UM:
        raise PassiveError(f"res_xhigh_po width {w_um:g} um is not one of the kit's "
                           f"{', '.join(f'{w:g}' for w in RES_FIXED_WIDTHS_UM)}")


def _res_corner(corner):
    """rs, head and sw_polycd of the corner's res_xhigh_po."""
    file_name = f"parameters_res_{corners.PASSIVES[corner]}.spice"
    return (kit.corner_param(file_name, "sw_sky130_fd_pr__res_xhigh_po_rs"),
            kit.corner_param(file_name, "sw_poly_head_res"),
            # As the card has it, sw_polycd in metres is added to w in um, which moves R by about
            # 1e-8 of a part. The card, not the physics, is what ngspice simulates.
            kit.corner_param(f"parameters_fet_{corners.section(corner)}.spice", "sw_polycd"))


def _wc(w_um, polycd):
    """The card's wc: weff = w - 0.056 + 2 sw_polycd, less 0.0672 max(0.69 - w, 0)."""
    return w_um - 0.056 + 2 * polycd - 0.0672 * max(0.69 - w_um, 0.0)


def head_ohm(w_um, corner="tt"):
    """One head of a res_xhigh_po of width w: 188.2 / (wc + 1.41) * head."""
    _, head, polycd = _res_corner(corner)
    return 188.2 / (_wc(w_um, polycd) + 1.41) * head


def xhigh_po_ohm(w_um, l_um, corner="tt", temp_c=None):
    """One res_xhigh_po segment, body and both heads, at the corner and, when given, at temp_c."""
    _check_width(w_um)
    rs, _, polycd = _res_corner(corner)
    body = rs * (l_um - 0.0592) / _wc(w_um, polycd)
    if temp_c is not None:
        # body tc1 and tc2
        dt = temp_c - RES_TNOM_C
        body *= 1 + tc1_per_k(corner) * dt + 2.7e-6 * dt * dt
    return body + 2 * head_ohm(w_um, corner)


def tc1_per_k(corner="tt"):
    rs, _, _ = _res_corner(corner)
    return -1.47e-3 - 5e-7 * rs


def xhigh_po_length_um(r_ohm, w_um, corner="tt"):
    """Drawn l of one segment of r_ohm at the corner, before snapping, with no temperature term."""
    rs, _, polycd = _res_corner(corner)
    body = r_ohm - 2 * head_ohm(w_um, corner)
    if body <= 0:
        raise PassiveError(f"{r_ohm:g} Ohm is under the two heads of a {w_um:g} um res_xhigh_po "
                           f"({2 * head_ohm(w_um, corner):.0f} Ohm)")
    return body * _wc(w_um, polycd) / rs + 0.0592


def xhigh_po_model(w_um):
    """The kit's subcircuit of one width: 0.69 -> sky130_fd_pr__res_xhigh_po_0p69."""
    _check_width(w_um)
    return f"{kit.PREFIX}res_xhigh_po_{w_um:g}".replace(".", "p")


def segment_length_um(r_ohm, w_um, segments):
    """Body length of each of `segments` equal segments of r_ohm in all at tt, on the 5 nm grid."""
    return round(xhigh_po_length_um(r_ohm / segments, w_um, "tt") * 200) / 200


def mim_farad(w_um, l_um, corner="tt"):
    """One cap_mim_m3_1 of w x l at the corner: ca (w + dw)(l + dw)."""
    file_name = f"parameters_cap_{corners.PASSIVES[corner]}.spice"
    ca = kit.corner_param(file_name, "sw_cap_mim_ca")          # F/um2
    dw = kit.corner_param(file_name, "sw_cap_mim_dw") * 1e6    # um
    return ca * (w_um + dw) * (l_um + dw)
