"""`rhizogrid size tia` once its arguments are checked. The cells are staged in the run folder and
simulated there first, so that --cells and the report are written only when the fits, the design, every
run and every pole fit held and every device is in saturation.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

from rhizogrid import source
from rhizogrid.fit import ngspice
from rhizogrid.size import cells, fitdata, gap, polefit, procedure, report, sim


def _corner(design, cells_dir, corner, folder):
    op, frequency, response = sim.run_ac(design, cells_dir, corner, folder)
    return {"op": op, "measured": gap.measured(frequency, response),
            "regions": gap.regions(op, design["sizes"])}


def _design(params):
    """(design, the fit files read) from the fits, run where missing."""
    fits, used = {}, []
    for device in (procedure.PAIR, procedure.NMOS, procedure.PMOS):
        loaded = fitdata.load(params["fit"], device, procedure.DEVICE_CORNERS[device])
        fits[device] = loaded["table"]
        used.append(f"{loaded['path']} ({loaded['run_utc']} UTC)")
    return procedure.design(fits, params["rf"], params["cs"], params["vb"], params["cl"],
                            params["gbw"]), used


def _simulate(design, staged, out):
    """Every corner's ngspice results, one thread a corner."""
    corners = procedure.LOOP_CORNERS
    with ThreadPoolExecutor(max_workers=min(len(os.sched_getaffinity(0)), len(corners))) as pool:
        jobs = {c: pool.submit(_corner, design, staged, c, out / "runs" / c) for c in corners}
        return {c: job.result() for c, job in jobs.items()}


def main(params, command):
    out = Path(params["out"])
    try:
        design, used = _design(params)
    except procedure.RangeError as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 2
    except (fitdata.FitDataError, procedure.DesignError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1

    # staged cells
    texts = {"ota": cells.ota(design, command), "tia_fb": cells.tia_fb(design, command),
             "tia": cells.tia(command)}
    staged = out / "cells"
    staged.mkdir(parents=True, exist_ok=True)
    for name, netlist in texts.items():
        (staged / f"{name}.spice").write_text(netlist)

    # ngspice at every corner
    try:
        version = ngspice.version()
        sims = _simulate(design, staged, out)
    except (ngspice.RunError, polefit.PoleFitError, gap.GapError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1
    triode = [f"{name} at {c} ({margin:+.3f} V)" for c, result in sims.items()
              for name, margin in result["regions"].items() if margin < 0]
    if triode:
        print("rhizogrid: error: out of saturation: " + ", ".join(triode), file=sys.stderr)
        return 1

    # cells, report and JSON
    head = {"generator": f"written by `{command}`; do not edit, rerun the command", "command": command,
            "run_utc": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"), "commit": source.commit(),
            "ngspice": version, "fits": used}
    cells_dir = Path(params["cells"])
    cells_dir.mkdir(parents=True, exist_ok=True)
    for name, netlist in texts.items():
        (cells_dir / f"{name}.spice").write_text(netlist)
    Path(params["report"]).parent.mkdir(parents=True, exist_ok=True)
    Path(params["report"]).write_text(report.doc(design, sims, head))
    report.write_json(out / "tia.json", head, design, sims)

    # summary
    print(report.printed(design, sims))
    for name in texts:
        print(f"{name} = {cells_dir / (name + '.spice')}")
    print(f"report = {params['report']}")
    print(f"json = {out / 'tia.json'}")
    return 0
