"""The transfer and output decks of a fit, for one device at one corner. Each device's drain current is
read through its own 0 V source, so that devices sharing a swept node keep their currents apart. A PMOS
is swept with negative voltages: the decks carry the device's sign, the caller's magnitudes do not."""
from rhizogrid import corners, kit

# V_DD / 2 keeps every overdrive of the fit window in saturation
VDS_SAT_V = corners.VDD_V / 2
# sweep steps, V: 5 mV puts 80 points in the 0.4 V window, 10 mV puts 61 on the tangent
VGS_STEP_V = 0.005
VDS_STEP_V = 0.010


def _sign(device):
    return -1 if device.polarity == "p" else 1


def _head(title, device, corner):
    return [f"* rhizogrid fit: {title}, {device.name} at {corner}, {corners.TEMP_C[corner]:g} C",
            f".lib {kit.model_library()} {corners.section(corner)}",
            f".temp {corners.TEMP_C[corner]:g}"]


def _tail(sweep, stop_v, step_v, data, vectors, sign):
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc {sweep} 0 {sign * stop_v:g} {sign * step_v:g}",
            f"wrdata {data} " + " ".join(vectors),
            ".endc",
            ".end", ""]


def transfer(device, corner, w_um, lengths_um):
    """Deck text and its vector names, i(vmN) for the N-th L."""
    sign = _sign(device)
    lines = _head(f"I_DS against V_GS at |V_DS| = {VDS_SAT_V:g} V", device, corner)
    lines += [f"Vd d 0 {sign * VDS_SAT_V:g}", "Vg g 0 0"]
    vectors = []
    for n, length in enumerate(lengths_um):
        lines += [f"Vm{n} d d{n} 0",
                  f"X{n} d{n} g 0 0 {device.model} w={w_um:g} l={length:g}"]
        vectors.append(f"i(vm{n})")
    lines += _tail("Vg", corners.VDD_V, VGS_STEP_V, "transfer.txt", vectors, sign)
    return "\n".join(lines), vectors


def output(device, corner, w_um, biases):
    """Deck text and its vector names; one device for each (L um, |V_GS|) of biases."""
    sign = _sign(device)
    lines = _head("I_DS against V_DS", device, corner)
    lines += ["Vd d 0 0"]
    vectors = []
    for n, (length, vgs) in enumerate(biases):
        lines += [f"Vg{n} g{n} 0 {sign * vgs:.6g}",
                  f"Vm{n} d d{n} 0",
                  f"X{n} d{n} g{n} 0 0 {device.model} w={w_um:g} l={length:g}"]
        vectors.append(f"i(vm{n})")
    lines += _tail("Vd", corners.VDD_V, VDS_STEP_V, "output.txt", vectors, sign)
    return "\n".join(lines), vectors


def points(stop_v, step_v):
    """Rows written by a sweep from 0 to stop_v."""
    return int(round(stop_v / step_v)) + 1
