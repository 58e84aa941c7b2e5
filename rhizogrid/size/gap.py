"""The gap between the design equations and ngspice at one corner. The simulated AC response is fitted
by the two-pole, one-zero model over the band that sets the phase margin, and each device's saturation
margin is read from the operating point.
"""
import numpy as np

from rhizogrid.size import equations as eq
from rhizogrid.size import polefit

# The fit stops where |A| falls under this, a little past the UGF. Above it the op-amp's higher poles
# and pole-zero pairs leave the two-pole model, and the margin does not depend on them.
FIT_FLOOR = 0.3


class GapError(ValueError):
    pass


def band(f_hz, h):
    """(f, h) up to the first point with |h| < FIT_FLOOR, that point excluded."""
    under = np.nonzero(np.abs(h) < FIT_FLOOR)[0]
    if under.size == 0:
        raise GapError(f"|A| never falls under {FIT_FLOOR:g} on the AC sweep")
    return f_hz[:under[0]], h[:under[0]]


def measured(f_hz, h):
    """Fitted p1, p2, z (Hz) and a0, and the simulated UGF (Hz) and margin (deg)."""
    f_band, h_band = band(f_hz, h)
    fitted = polefit.fit(f_band, h_band)
    try:
        pm, ugf = eq.margin_deg(f_hz, h)
    except ValueError as exc:
        raise GapError(str(exc)) from None
    return {"p1_hz": eq.hz(fitted["p1_rad"]), "p2_hz": eq.hz(fitted["p2_rad"]),
            "z_hz": eq.hz(fitted["z_rad"]), "a0_vv": fitted["a0"], "ugf_hz": ugf, "pm_deg": pm,
            "fit_to_hz": float(f_band[-1]), "fit_points": int(f_band.size)}


def regions(op, names):
    """{device: |V_DS| - |V_DSAT|, V}, negative in triode."""
    return {name: abs(op[f"{name.lower()}_vds"]) - abs(op[f"{name.lower()}_vdsat"]) for name in names}


# relative distance of a cancelling left-half-plane doublet (the bias line, the tail)
DOUBLET = 0.03
# poles and zeros under this belong to the ol bench's DC loop (1 GOhm, 1 F)
DC_LOOP_HZ = 1.0


def dominant(poles, zeros):
    """p1, p2 and z in Hz from ngspice's .pz (complex rad/s)."""
    # DC loop out
    poles = sorted((complex(p) for p in poles if abs(p) / (2 * np.pi) >= DC_LOOP_HZ), key=abs)
    zeros = [complex(z) for z in zeros if abs(z) / (2 * np.pi) >= DC_LOOP_HZ]

    # doublets out
    lhp = sorted((z for z in zeros if z.real < 0), key=abs)
    left = []
    for p in poles:
        twin = next((z for z in lhp if abs(z - p) <= DOUBLET * abs(p)), None)
        if twin is None:
            left.append(p)
        else:
            lhp.remove(twin)

    # two lowest poles, lowest right-half-plane zero
    # ngspice's zero search can stop early, so a list with no right-half-plane zero gives z None.
    rhp = sorted((z for z in zeros if z.real > 0), key=abs)
    if len(left) < 2:
        raise GapError(f"the pole-zero list leaves {len(left)} poles once the DC loop and the doublets "
                       "are dropped")
    return {"p1_hz": abs(left[0]) / (2 * np.pi), "p2_hz": abs(left[1]) / (2 * np.pi),
            "z_hz": abs(rhp[0]) / (2 * np.pi) if rhp else None}
