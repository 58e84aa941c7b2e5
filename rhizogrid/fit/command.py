"""`rhizogrid fit` once its arguments are checked: run, write OUT/DEVICE.json and OUT/DEVICE.png, print
the table. A failed run or a sweep that cannot be fitted prints the reason and exits 1; the JSON is
written only when every corner and L was fitted."""
import sys
from datetime import datetime, timezone
from pathlib import Path

from rhizogrid import corners, kit
from rhizogrid.fit import deck, ngspice, report, run, squarelaw


def main(params, out, command):
    dev = params["device"]
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        version = ngspice.version()
        records, curves = run.fit(dev, params["corners"], params["ls"], params["w"], out)
    except (run.FitFailed, ngspice.RunError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1
    head = {"generator": f"written by `{command}`; do not edit, rerun the command",
            "run_utc": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"),
            "device": dev.name, "model": dev.model, "polarity": dev.polarity,
            "kit": kit.KIT, "model_library": str(kit.model_library()), "ngspice": version,
            "transfer_vds_v": (-1 if dev.polarity == "p" else 1) * deck.VDS_SAT_V,
            "window_above_vt_v": list(squarelaw.WINDOW_V), "tangent_vds_v": list(squarelaw.TANGENT_V),
            "va_overdrive_v": run.VA_OVERDRIVE_V, "output_overdrives_v": list(run.OVERDRIVES_V),
            "corner_temp_c": {c: corners.TEMP_C[c] for c in params["corners"]}}
    json_path, png_path = out / f"{dev.name}.json", out / f"{dev.name}.png"
    report.plot(png_path, dev.name, curves)
    worst = report.worst_corners(records)
    report.write_json(json_path, head, records, worst)
    print(f"{dev.name}, W {params['w']:g} um, {version}")
    print(report.table(records))
    for fig, per_l in worst.items():
        how = report.WORST[fig][0]
        print(f"worst corner, {how}: " + ", ".join(f"{c} at L {l} um" for l, c in per_l.items()))
    print(f"json = {json_path}")
    print(f"png = {png_path}")
    return 0
