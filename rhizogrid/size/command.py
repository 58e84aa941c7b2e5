"""`rhizogrid size tia` once its arguments are checked: read (or run) the fits, size, write the cells
into the run folder, simulate them at tt, ss and ff, fit their poles, and only when all of it held,
copy the cells to --cells and write the report and OUT/tia.json.

Exit 2: V_b outside the input range (the range is printed). Exit 1: a fit, a design step, a run or a
pole fit that failed, or a device out of saturation; nothing is written to --cells or the report.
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
    op, f, h = sim.run_ac(design, cells_dir, corner, folder)
    return {"op": op, "measured": gap.measured(f, h), "regions": gap.regions(op, design["sizes"])}


def main(params, command):
    out = Path(params["out"])
    try:
        fits, used = {}, []
        for dev in (procedure.PAIR, procedure.NMOS, procedure.PMOS):
            got = fitdata.load(params["fit"], dev, procedure.CORNERS)
            fits[dev] = got["table"]
            used.append(f"{got['path']} ({got['run_utc']} UTC)")
        design = procedure.design(fits, params["rf"], params["cs"], params["vb"], params["cl"],
                                  params["gbw"])
    except procedure.RangeError as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 2
    except (fitdata.FitDataError, procedure.DesignError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1
    texts = {"ota": cells.ota(design, command), "tia_fb": cells.tia_fb(design, command),
             "tia": cells.tia(command)}
    staged = out / "cells"
    staged.mkdir(parents=True, exist_ok=True)
    for name, t in texts.items():
        (staged / f"{name}.spice").write_text(t)
    try:
        version = ngspice.version()
        with ThreadPoolExecutor(max_workers=min(len(os.sched_getaffinity(0)), 3)) as pool:
            jobs = {c: pool.submit(_corner, design, staged, c, out / "runs" / c) for c in procedure.CORNERS}
            sims = {c: j.result() for c, j in jobs.items()}
    except (ngspice.RunError, polefit.PoleFitError, gap.GapError) as exc:
        print(f"rhizogrid: error: {exc}", file=sys.stderr)
        return 1
    triode = [f"{n} at {c} ({m:+.3f} V)" for c, s in sims.items() for n, m in s["regions"].items() if m < 0]
    if triode:
        print("rhizogrid: error: out of saturation: " + ", ".join(triode), file=sys.stderr)
        return 1
    head = {"generator": f"written by `{command}`; do not edit, rerun the command", "command": command,
            "run_utc": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M"), "commit": source.commit(),
            "ngspice": version, "fits": used}
    cells_dir = Path(params["cells"])
    cells_dir.mkdir(parents=True, exist_ok=True)
    for name, t in texts.items():
        (cells_dir / f"{name}.spice").write_text(t)
    Path(params["report"]).parent.mkdir(parents=True, exist_ok=True)
    Path(params["report"]).write_text(report.doc(design, sims, head))
    report.write_json(out / "tia.json", head, design, sims)
    print(report.printed(design, sims))
    for name in texts:
        print(f"{name} = {cells_dir / (name + '.spice')}")
    print(f"report = {params['report']}")
    print(f"json = {out / 'tia.json'}")
    return 0
