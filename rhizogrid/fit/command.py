"""`rhizogrid fit` on checked arguments; nothing is written unless every corner and L was fitted."""
import sys
from datetime import datetime, timezone
from pathlib import Path

from rhizogrid import corners, kit
from rhizogrid.fit import deck, ngspice, report, run, squarelaw


def _header(device, params, command, version):
    return {"generator": f"written by `{command}`; do not edit, rerun the command",
            "run_utc": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"),
            "device": device.name, "model": device.model, "polarity": device.polarity,
            "kit": kit.KIT, "model_library": str(kit.model_library()), "ngspice": version,
            "transfer_vds_v": (-1 if device.polarity == "p" else 1) * deck.VDS_SAT_V,
            "window_above_vt_v": list(squarelaw.WINDOW_V), "tangent_vds_v": list(squarelaw.TANGENT_V),
            "va_overdrive_v": run.VA_OVERDRIVE_V, "output_overdrives_v": list(run.OVERDRIVES_V),
            "corner_temp_c": {corner: corners.TEMP_C[corner] for corner in params["corners"]}}


def main(params, out, command):
    device = params["device"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        version = ngspice.version()
        records, curves = run.fit(device, params["corners"], params["lengths"], params["w"], out)
    except (run.FitFailed, ngspice.RunError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1
    header = _header(device, params, command, version)

    json_path, png_path = out / f"{device.name}.json", out / f"{device.name}.png"
    report.plot(png_path, device.name, curves)
    worst = report.worst_corners(records)
    report.write_json(json_path, header, records, worst)

    print(f"{device.name}, W {params['w']:g} um, {version}")
    print(report.table(records))
    for figure, by_length in worst.items():
        label = report.WORST[figure][0]
        print(f"worst corner, {label}: "
              + ", ".join(f"{corner} at L {length} um" for length, corner in by_length.items()))
    print(f"json = {json_path}")
    print(f"png = {png_path}")
    return 0
