"""One ngspice run in its own folder, one thread, and the table it wrote with wrdata or the values it
echoed.

A run that exits non-zero, a data file that is missing, a header that names other vectors, a line that
does not parse or a row count other than the sweep's raises RunError with the log's last lines.
"""
import math
import os
import subprocess
from pathlib import Path


class RunError(Exception):
    pass


def _tail(log, n=8):
    try:
        return "\n".join(Path(log).read_text(errors="replace").splitlines()[-n:])
    except OSError:
        return "(no log)"


def batch(folder, deck_text, deck, stale=()):
    """Write deck_text as folder/deck and run it, one thread; RunError when ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (*stale, "ngspice.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / deck).write_text(deck_text)
    # one thread a run: the pool runs several at once, and BSIM4's OpenMP would share the cores again
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env=env).returncode
        except FileNotFoundError:
            raise RunError("ngspice is not on PATH") from None
    if rc != 0:
        raise RunError(f"ngspice exited {rc} on {folder / deck}:\n{_tail(folder / 'ngspice.log')}")
    return folder


def run(folder, deck_text, data, vectors, rows, deck="fit.sp"):
    """Run deck_text in folder; return the columns of data as lists of floats, the sweep first."""
    folder = batch(folder, deck_text, deck, stale=(data,))
    if not (folder / data).is_file():
        raise RunError(f"ngspice wrote no {data} for {folder / deck}:\n{_tail(folder / 'ngspice.log')}")
    return read(folder / data, vectors, rows)


def measure(folder, deck_text, names, deck="d.sp"):
    """Run deck_text in folder; return {name: value} of the lines `name = value` it echoed."""
    folder = batch(folder, deck_text, deck)
    return values(folder / "ngspice.log", names)


def read(path, vectors, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise RunError(f"{path} is missing")
    lines = [ln for ln in Path(path).read_text().splitlines() if ln.strip()]
    if not lines:
        raise RunError(f"{path} is empty")
    head = lines[0].split()
    if [h.lower() for h in head[1:]] != [v.lower() for v in vectors]:
        raise RunError(f"{path}: header {head[1:]} names other vectors than {vectors}")
    columns = [[] for _ in head]
    for n, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(head):
            raise RunError(f"{path}:{n}: {len(cells)} columns, expected {len(head)}")
        for c, cell in enumerate(cells):
            try:
                v = float(cell)
            except ValueError:
                raise RunError(f"{path}:{n}: {cell!r} is not a number") from None
            if not math.isfinite(v):
                raise RunError(f"{path}:{n}: {cell!r} is not a finite number")
            columns[c].append(v)
    if len(lines) - 1 != rows:
        raise RunError(f"{path}: {len(lines) - 1} rows, expected {rows}")
    return columns


def version():
    """'ngspice-45' from `ngspice -v`; RunError when it cannot be read."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    raise RunError(f"`ngspice -v` printed no version: {text.strip()[:200]!r}")


def values(log, names):
    """{name: value} from the lines `name = value` that a deck echoed into its log; RunError when a
    name is missing, printed twice, or its value does not parse."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        left, eq, right = line.partition("=")
        key = left.strip()
        if eq and key in names:
            if key in found:
                raise RunError(f"{log}: {key} is printed twice")
            try:
                v = float(right.split()[0])
            except (ValueError, IndexError):
                raise RunError(f"{log}: {line.strip()!r} does not parse as {key} = number") from None
            if not math.isfinite(v):
                raise RunError(f"{log}: {key} = {right.strip()} is not a finite number")
            found[key] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise RunError(f"{log}: no value for {', '.join(missing)}:\n{_tail(log)}")
    return found
