"""One ngspice run in its own folder on one thread, and the table or the values it wrote. A failed
run, or output that is missing, garbled or of the wrong length, raises RunError with the log's last
lines."""
import math
import os
import subprocess
from pathlib import Path


class RunError(Exception):
    pass


def _tail(log, line_count=8):
    try:
        return "\n".join(Path(log).read_text(errors="replace").splitlines()[-line_count:])
    except OSError:
        return "(no log)"


def batch(folder, deck_text, deck, stale=()):
    """Write deck_text as folder/deck and run it; RunError when ngspice fails."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (*stale, "ngspice.log"):
        (folder / name).unlink(missing_ok=True)
    (folder / deck).write_text(deck_text)
    # One thread a run: the pool already runs several at once, and BSIM4's OpenMP threads would
    # contend for the same cores.
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "ngspice.log", "w") as log:
        try:
            returncode = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, env=env).returncode
        except FileNotFoundError:
            raise RunError("ngspice is not on PATH") from None
    if returncode != 0:
        raise RunError(f"ngspice exited {returncode} on {folder / deck}:\n"
                       f"{_tail(folder / 'ngspice.log')}")
    return folder


def run(folder, deck_text, data, vectors, rows, deck="fit.sp"):
    """The columns of data as lists of floats, the sweep first."""
    folder = batch(folder, deck_text, deck, stale=(data,))
    if not (folder / data).is_file():
        raise RunError(f"ngspice wrote no {data} for {folder / deck}:\n{_tail(folder / 'ngspice.log')}")
    return read(folder / data, vectors, rows)


def measure(folder, deck_text, names, deck="d.sp"):
    """{name: value} of the lines `name = value` the deck echoed."""
    folder = batch(folder, deck_text, deck)
    return values(folder / "ngspice.log", names)


def read(path, vectors, rows):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not Path(path).is_file():
        raise RunError(f"{path} is missing")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{path} is empty")
    head = lines[0].split()
    if [name.lower() for name in head[1:]] != [vector.lower() for vector in vectors]:
        raise RunError(f"{path}: header {head[1:]} names other vectors than {vectors}")

    columns = [[] for _ in head]
    for number, line in enumerate(lines[1:], 2):
        cells = line.split()
        if len(cells) != len(head):
            raise RunError(f"{path}:{number}: {len(cells)} columns, expected {len(head)}")
        for column, cell in zip(columns, cells):
            try:
                value = float(cell)
            except ValueError:
                raise RunError(f"{path}:{number}: {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise RunError(f"{path}:{number}: {cell!r} is not a finite number")
            column.append(value)
    if len(lines) - 1 != rows:
        raise RunError(f"{path}: {len(lines) - 1} rows, expected {rows}")
    return columns


def version():
    """'ngspice-45' from `ngspice -v`."""
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise RunError("ngspice is not on PATH") from None
    for word in text.split():
        if word.startswith("ngspice-"):
            return word
    raise RunError(f"`ngspice -v` printed no version: {text.strip()[:200]!r}")


def values(log, names):
    """{name: value} of the lines `name = value` in a log, each name exactly once."""
    found = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        left, equals, right = line.partition("=")
        key = left.strip()
        if not (equals and key in names):
            continue
        if key in found:
            raise RunError(f"{log}: {key} is printed twice")
        try:
            value = float(right.split()[0])
        except (ValueError, IndexError):
            raise RunError(f"{log}: {line.strip()!r} does not parse as {key} = number") from None
        if not math.isfinite(value):
            raise RunError(f"{log}: {key} = {right.strip()} is not a finite number")
        found[key] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{log}: no value for {', '.join(missing)}:\n{_tail(log)}")
    return found
