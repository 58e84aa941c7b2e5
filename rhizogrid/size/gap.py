"""The gap between the design equations and ngspice at one corner: the two-pole, one-zero fit of the
simulated AC response over the band that sets the phase margin, and each device's saturation.

The fit runs from the first frequency up to the first where |A| falls under FIT_FLOOR, a little past
the unity-gain frequency: above it the op-amp's higher poles and pole-zero pairs (the mirror, the
bias line) leave the two-pole model, and the margin does not depend on them.
"""
import numpy as np

from rhizogrid.size import equations as eq
from rhizogrid.size import polefit

FIT_FLOOR = 0.3


class GapError(ValueError):
    pass


def band(f_hz, h):
    """(f, h) from the start up to the first point with |h| < FIT_FLOOR (that point excluded)."""
    mag = np.abs(h)
    under = np.nonzero(mag < FIT_FLOOR)[0]
    if under.size == 0:
        raise GapError(f"|A| never falls under {FIT_FLOOR:g} on the AC sweep")
    return f_hz[:under[0]], h[:under[0]]


def measured(f_hz, h):
    """Fitted p1, p2, z (Hz) and a0, and the simulated UGF (Hz) and margin (deg)."""
    fb, hb = band(f_hz, h)
    r = polefit.fit(fb, hb)
    try:
        pm, ugf = eq.margin_deg(f_hz, h)
    except ValueError as exc:
        raise GapError(str(exc)) from None
    return {"p1_hz": eq.hz(r["p1_rad"]), "p2_hz": eq.hz(r["p2_rad"]), "z_hz": eq.hz(r["z_rad"]),
            "a0_vv": r["a0"], "ugf_hz": ugf, "pm_deg": pm, "fit_to_hz": float(fb[-1]),
            "fit_points": int(fb.size)}


def regions(op, names):
    """{device: margin of |V_DS| over V_DSAT, V}; a device with a negative margin is in triode."""
    return {n: abs(op[f"{n.lower()}_vds"]) - abs(op[f"{n.lower()}_vdsat"]) for n in names}


# a left-half-plane pole and zero closer than this (relative) cancel: the bias line's and the
# tail's pole-zero pairs, which the two-pole model leaves out
DOUBLET = 0.03
# poles and zeros below this belong to the ol bench's DC loop (1 GOhm, 1 F) where the deck has it,
# not to the op-amp
DC_LOOP_HZ = 1.0


def dominant(poles, zeros):
    """p1, p2 and z in Hz from ngspice's .pz (complex rad/s): the DC loop's dropped, each doublet
    dropped, then the two lowest poles and the lowest right-half-plane zero. GapError when fewer are
    left."""
    ps = sorted((complex(p) for p in poles if abs(p) / (2 * np.pi) >= DC_LOOP_HZ), key=abs)
    zs = [complex(z) for z in zeros if abs(z) / (2 * np.pi) >= DC_LOOP_HZ]
    lhp = sorted((z for z in zs if z.real < 0), key=abs)
    left = []
    for p in ps:
        twin = next((z for z in lhp if abs(z - p) <= DOUBLET * abs(p)), None)
        if twin is None:
            left.append(p)
        else:
            lhp.remove(twin)
    rhp = sorted((z for z in zs if z.real > 0), key=abs)
    if len(left) < 2 or not rhp:
        raise GapError(f"the pole-zero list leaves {len(left)} poles and {len(rhp)} right-half-plane "
                       "zeros once the DC loop and the doublets are dropped")
    return {"p1_hz": abs(left[0]) / (2 * np.pi), "p2_hz": abs(left[1]) / (2 * np.pi),
            "z_hz": abs(rhp[0]) / (2 * np.pi)}
