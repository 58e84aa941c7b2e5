"""The one subcircuit of a netlist that `size` writes, read line by line for the layout that draws it."""
from pathlib import Path


def subcircuit(path, error, alone):
    """(the .subckt line's words and place, [(line, place)] of the lines inside) of a netlist that
    holds one subcircuit; `error` is raised with the reason, and `alone` names the cell it holds."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise error(f"{path}: cannot read the netlist ({exc.strerror})") from None
    header, body, inside, ended = None, [], False, False
    for number, raw in enumerate(text.splitlines(), 1):
        line, where = raw.strip(), f"{path}:{number}"
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt":
            if inside or ended:
                raise error(f"{where}: a second .subckt; the netlist holds {alone} alone")
            header, inside = (words, where), True
            continue
        if words[0].lower() == ".ends":
            if not inside:
                raise error(f"{where}: .ends without .subckt")
            inside, ended = False, True
            continue
        if not inside:
            raise error(f"{where}: {line!r} lies outside the subcircuit")
        body.append((line, where))
    if not ended:
        raise error(f"{path}: no complete .subckt ... .ends")
    return header, body
