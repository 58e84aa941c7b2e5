"""The fit's results that sizing reads: K, V_t and V_A of a device at a corner and length, from
FIT/DEVICE.json, which `rhizogrid fit` writes (and which is run here when it is missing).

K is taken as the fit's k_sat, eq. 1's K times 1 + lambda |V_DS| at the transfer sweep's |V_DS| of
0.9 V: the op-amp's devices sit near that drain voltage, so I_D = (k_sat W / 2L) V_ov^2 there.
"""
import json
from dataclasses import dataclass
from pathlib import Path

from rhizogrid import kit


class FitDataError(Exception):
    pass


@dataclass(frozen=True)
class Square:
    vt: float       # V, signed as the device's
    k: float        # A/V^2, at |V_DS| = 0.9 V
    va: float       # V, positive
    l_um: float

    @property
    def lam(self):
        return 1 / self.va


def _load(path, device, corner_names):
    try:
        doc = json.loads(Path(path).read_text())
        points = doc["points"]
        table = {}
        for p in points:
            table.setdefault(p["corner"], {})[float(p["l_um"])] = Square(
                vt=float(p["vt_v"]), k=float(p["k_sat_a_per_v2"]), va=float(p["va_v"]),
                l_um=float(p["l_um"]))
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise FitDataError(f"{path} cannot be read as a fit of {device}: {exc}") from None
    if doc.get("device") != device:
        raise FitDataError(f"{path} is a fit of {doc.get('device')!r}, not {device}")
    missing = [c for c in corner_names if c not in table]
    if missing:
        raise FitDataError(f"{path} has no fit at corner {', '.join(missing)}")
    lengths = [sorted(table[c]) for c in corner_names]
    if any(ls != lengths[0] for ls in lengths):
        raise FitDataError(f"{path}: the corners were fitted at different lengths")
    return {"table": table, "run_utc": doc.get("run_utc"), "generator": doc.get("generator"),
            "path": str(path)}


def load(fit_dir, device, corner_names, run_missing=True):
    """{'table': {corner: {L: Square}}, ...} of one device; the fit is run when its JSON is missing."""
    path = Path(fit_dir) / f"{device}.json"
    if not path.is_file():
        if not run_missing:
            raise FitDataError(f"{path} is missing; run `rhizogrid fit --device {device} "
                               f"--corners {','.join(corner_names)} --out {fit_dir}`")
        from rhizogrid.fit import DEFAULT_LS_UM, command
        dev = kit.device(device)
        cmd = f"rhizogrid fit --device {device} --corners {','.join(corner_names)} --out {fit_dir}"
        print(f"fit missing: {cmd}")
        params = {"device": dev, "corners": list(corner_names), "ls": list(DEFAULT_LS_UM), "w": 10.0}
        if command.main(params, fit_dir, cmd) != 0:
            raise FitDataError(f"{cmd} failed")
    return _load(path, device, corner_names)
