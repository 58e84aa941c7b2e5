"""Unit patterns of matched devices: common-centroid checks and mirror patterns.

A pattern is a string of unit letters placed left to right at equal pitch (A, B, ...). Two groups
share a centroid when the mean position of their units is equal; for the pair this is checked on the
user's pattern, for the mirror a palindrome is built, which shares the centroid by construction.
"""
from fractions import Fraction


class PatternError(ValueError):
    pass


def centroid(pattern, letter):
    pos = [i for i, c in enumerate(pattern) if c == letter]
    return Fraction(sum(pos), len(pos))


def check_pair(pattern):
    """Raise PatternError unless pattern is over A and B with equal counts and equal centroids."""
    if not pattern:
        raise PatternError("pattern is empty")
    bad = sorted(set(pattern) - {"A", "B"})
    if bad:
        raise PatternError(f"pattern {pattern!r} has letters {''.join(bad)!r}; only A and B are allowed")
    na, nb = pattern.count("A"), pattern.count("B")
    if na != nb:
        raise PatternError(f"pattern {pattern!r} has {na} A and {nb} B units; the counts must be equal")
    ca, cb = centroid(pattern, "A"), centroid(pattern, "B")
    if ca != cb:
        raise PatternError(f"pattern {pattern!r} puts the centroid of A at unit {float(ca):g} "
                           f"and of B at {float(cb):g}; they must be equal")
    return pattern


def parse_ratio(text):
    """'1:2' -> [1, 2]; every term a positive integer, at least two terms."""
    try:
        terms = [int(t) for t in text.split(":")]
    except ValueError:
        raise PatternError(f"ratio {text!r} is not integers joined by ':' (such as 1:1 or 2:3)") from None
    if len(terms) < 2 or any(t < 1 for t in terms):
        raise PatternError(f"ratio {text!r} needs two or more positive integer terms")
    return terms


def _spread(counts, letters):
    """Interleave units so that each letter is spread evenly (largest remainder first)."""
    total = sum(counts)
    out, placed = [], [0] * len(counts)
    for k in range(total):
        # the letter furthest behind its even share goes next; ties go to the earlier letter
        lag = [(k + 1) * c / total - p for c, p in zip(counts, placed)]
        j = max(range(len(counts)), key=lambda i: (lag[i], -i))
        out.append(letters[j])
        placed[j] += 1
    return "".join(out)


def mirror_pattern(terms):
    """A palindromic pattern for ratio terms (A the input, B, C, ... the outputs).

    A palindrome gives every letter the same centroid. It exists when at most one count is odd
    (that letter takes the centre); otherwise every count is doubled first.
    """
    letters = [chr(ord("A") + i) for i in range(len(terms))]
    counts = list(terms)
    if sum(c % 2 for c in counts) > 1:
        counts = [2 * c for c in counts]
    half = _spread([c // 2 for c in counts], letters)
    centre = "".join(l for l, c in zip(letters, counts) if c % 2)
    # the reversed half first, so that the two halves do not meet in a run of one letter
    pattern = half[::-1] + centre + half
    for l in letters[1:]:
        assert centroid(pattern, l) == centroid(pattern, "A")
    return pattern
