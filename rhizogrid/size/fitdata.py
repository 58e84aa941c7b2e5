"""K, V_t and V_A of a device at each corner and length, read from the JSON of `rhizogrid fit`.
K is the fit's k_sat, eq. 1's K times 1 + lambda |V_DS| at the transfer sweep's 0.9 V. The op-amp's
devices sit near that drain voltage, so I_D = (k_sat W / 2L) V_ov^2 there.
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
        for point in points:
            table.setdefault(point["corner"], {})[float(point["l_um"])] = Square(
                vt=float(point["vt_v"]), k=float(point["k_sat_a_per_v2"]), va=float(point["va_v"]),
                l_um=float(point["l_um"]))
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise FitDataError(f"{path} cannot be read as a fit of {device}: {exc}") from None
    if doc.get("device") != device:
        raise FitDataError(f"{path} is a fit of {doc.get('device')!r}, not {device}")
    missing = [c for c in corner_names if c not in table]
    if missing:
        raise FitDataError(f"{path} has no fit at corner {', '.join(missing)}")
    lengths = [sorted(table[c]) for c in corner_names]
    if any(at_corner != lengths[0] for at_corner in lengths):
        raise FitDataError(f"{path}: the corners were fitted at different lengths")
    return {"table": table, "run_utc": doc.get("run_utc"), "generator": doc.get("generator"),
            "path": str(path)}


def load(fit_dir, device, corner_names, run_missing=True):
    """{'table': {corner: {L: Square}}, ...} of one device, fitted first when missing."""
    path = Path(fit_dir) / f"{device}.json"
    if not path.is_file():
        if not run_missing:
            raise FitDataError(f"{path} is missing; run `rhizogrid fit --device {device} "
                               f"--corners {','.join(corner_names)} --out {fit_dir}`")
        from rhizogrid.fit import DEFAULT_LENGTHS_UM, command
        kit_device = kit.device(device)
        fit_command = f"rhizogrid fit --device {device} --corners {','.join(corner_names)} --out {fit_dir}"
        print(f"fit missing: {fit_command}")
        params = {"device": kit_device, "corners": list(corner_names),
                  "lengths": list(DEFAULT_LENGTHS_UM), "w": 10.0}
        if command.main(params, fit_dir, fit_command) != 0:
            raise FitDataError(f"{fit_command} failed")
    return _load(path, device, corner_names)
