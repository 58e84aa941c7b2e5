"""The two ngspice decks of a fit, for one device at one corner: a transfer sweep (I_DS against V_GS at
|V_DS| = V_DD / 2, every L at once) and an output sweep (I_DS against V_DS, one device for each L and
overdrive). Each device's drain current is read through its own 0 V source, so that devices sharing a
swept node keep their currents apart; the source and the bulk are at 0 V.

A PMOS is swept with negative voltages: the decks carry the device's sign, the caller's magnitudes do
not.
"""
from rhizogrid import corners, kit

# |V_DS| of the transfer sweep: V_DD / 2, mid-way in saturation for every overdrive in the window
VDS_SAT_V = corners.VDD_V / 2
# sweep steps, in V: 5 mV puts 80 points in the 0.4 V wide window; 10 mV puts 61 on the tangent
VGS_STEP_V = 0.005
VDS_STEP_V = 0.010


def _sign(device):
    return -1 if device.polarity == "p" else 1


def _head(title, device, corner):
    return [f"* rhizogrid fit: {title}, {device.name} at {corner}, {corners.TEMP_C[corner]:g} C",
            f".lib {kit.model_library()} {corner}",
            f".temp {corners.TEMP_C[corner]:g}"]


def _tail(sweep, stop_v, step_v, data, vectors, sign):
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc {sweep} 0 {sign * stop_v:g} {sign * step_v:g}",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end", ""]


def transfer(device, corner, w_um, ls_um):
    """Deck text and its vector names (i(vmN) for the N-th L)."""
    s = _sign(device)
    lines = _head(f"I_DS against V_GS at |V_DS| = {VDS_SAT_V:g} V", device, corner)
    lines += [f"Vd d 0 {s * VDS_SAT_V:g}", "Vg g 0 0"]
    vectors = []
    for n, l in enumerate(ls_um):
        lines += [f"Vm{n} d d{n} 0",
                  f"X{n} d{n} g 0 0 {device.model} w={w_um:g} l={l:g}"]
        vectors.append(f"i(vm{n})")
    return "\n".join(lines + _tail("Vg", corners.VDD_V, VGS_STEP_V, "transfer.txt", vectors, s)), vectors


def output(device, corner, w_um, biases):
    """Deck text and its vector names; biases is [(l_um, |V_GS|), ...], one device each."""
    s = _sign(device)
    lines = _head("I_DS against V_DS", device, corner)
    lines += ["Vd d 0 0"]
    vectors = []
    for n, (l, vgs) in enumerate(biases):
        lines += [f"Vg{n} g{n} 0 {s * vgs:.6g}",
                  f"Vm{n} d d{n} 0",
                  f"X{n} d{n} g{n} 0 0 {device.model} w={w_um:g} l={l:g}"]
        vectors.append(f"i(vm{n})")
    return "\n".join(lines + _tail("Vd", corners.VDD_V, VDS_STEP_V, "output.txt", vectors, s)), vectors


def points(stop_v, step_v):
    """The number of rows a sweep from 0 to stop_v in step_v writes."""
    return int(round(stop_v / step_v)) + 1
