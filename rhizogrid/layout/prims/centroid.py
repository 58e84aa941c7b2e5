"""Common-centroid grids of capacitor units: ratio groups that share one centroid in x and in y.

A grid is a list of rows, top row first, with one letter a unit (A for the first group, '.' for a
dummy inside the array). A linear gradient of the MiM's oxide across the array then changes every
group's value in the same proportion, so the ratio holds.
"""
from fractions import Fraction

from .pattern import PatternError, _spread

DUMMY = "."


def letters(count):
    return [chr(ord("A") + i) for i in range(count)]


def centroid(rows, letter):
    """(x, y) of a letter's units, in cells from the top left, as exact fractions."""
    cells = [(c, r) for r, row in enumerate(rows) for c, ch in enumerate(row) if ch == letter]
    return (Fraction(sum(x for x, _ in cells), len(cells)),
            Fraction(sum(y for _, y in cells), len(cells)))


def parse(text):
    """'ABA/BAB' (rows joined by '/', top row first) -> ['ABA', 'BAB']."""
    rows = [r.strip() for r in text.split("/")]
    if not rows or any(not r for r in rows):
        raise PatternError(f"pattern {text!r} has an empty row; rows are joined by '/'")
    if len({len(r) for r in rows}) != 1:
        raise PatternError(f"pattern {text!r} has rows of different lengths")
    return rows


def check(rows, counts):
    """Raise PatternError unless rows hold each group's count of units and all share a centroid."""
    names = letters(len(counts))
    bad = sorted(set("".join(rows)) - set(names) - {DUMMY})
    if bad:
        raise PatternError(f"pattern {'/'.join(rows)!r} has {''.join(bad)!r}; for {len(counts)} "
                           f"groups the letters are {''.join(names)} and {DUMMY!r} for a dummy")
    for name, count in zip(names, counts):
        found = sum(row.count(name) for row in rows)
        if found != count:
            raise PatternError(f"pattern {'/'.join(rows)!r} has {found} {name} units; "
                               f"the groups ask {count}")
    first = centroid(rows, names[0])
    for name in names[1:]:
        c = centroid(rows, name)
        if c != first:
            raise PatternError(f"pattern {'/'.join(rows)!r} puts the centroid of {names[0]} at "
                               f"({float(first[0]):g}, {float(first[1]):g}) and of {name} at "
                               f"({float(c[0]):g}, {float(c[1]):g}) units; they must be equal")
    return rows


def _shape(total, centre):
    """Rows and columns of the smallest grid of `total` cells, both odd when `centre`."""
    # aspect <= 2, squarer, then wider
    shapes = [(r * c, abs(r - c), -c, r, c) for r in range(1, total + 1) for c in range(1, total + 1)
              if r * c >= total and max(r, c) <= 2 * min(r, c)
              and (not centre or (r % 2 and c % 2))]
    return min(shapes)[3:]


def grid(counts):
    """A point-symmetric common-centroid grid for the groups' unit counts."""
    if not counts or any(n < 1 for n in counts):
        raise PatternError(f"groups {counts} need one or more units each")
    odd = [i for i, n in enumerate(counts) if n % 2]
    if len(counts) == 1:
        odd = []        # one group needs no centre cell
    # Groups take cell pairs mirrored through the centre, and an odd group the centre cell too, so
    # only one count may be odd.
    if len(odd) > 1:
        raise PatternError(
            f"groups {','.join(map(str, counts))}: {len(odd)} groups have an odd count of units, "
            "and only one can take the array's centre; a point-symmetric array cannot give them one "
            "centroid (double the counts, e.g. 2,2 for 1,1, or give --pattern)")
    rows, cols = _shape(sum(counts), bool(odd))
    # Largest group first, so the same counts in another order give the same grid, renamed. Pairs
    # go from the centre outward, dummies last.
    order = sorted(range(len(counts)), key=lambda i: (-counts[i], i))
    names = letters(len(counts))
    cells = [[DUMMY] * cols for _ in range(rows)]
    cy, cx = Fraction(rows - 1, 2), Fraction(cols - 1, 2)
    if odd:
        cells[rows // 2][cols // 2] = names[odd[0]]
    pairs = sorted({tuple(sorted([(r, c), (rows - 1 - r, cols - 1 - c)]))
                    for r in range(rows) for c in range(cols)
                    if (r, c) != (rows - 1 - r, cols - 1 - c)},
                   key=lambda p: ((p[0][0] - cy) ** 2 + (p[0][1] - cx) ** 2, p))
    slots = _spread([counts[i] // 2 for i in order], [names[i] for i in order])
    for (a, b), name in zip(pairs, slots):
        cells[a[0]][a[1]] = cells[b[0]][b[1]] = name
    if len(counts) == 1 and counts[0] % 2:
        # lone odd group's last unit
        free = [(rows // 2, cols // 2)] if rows % 2 and cols % 2 else [pairs[len(slots)][0]]
        cells[free[0][0]][free[0][1]] = names[0]
    return check(["".join(r) for r in cells], counts)
