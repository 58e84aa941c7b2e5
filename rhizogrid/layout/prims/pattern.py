"""Unit patterns of matched devices: common-centroid checks and mirror patterns.

A pattern is a string of unit letters (A, B, ...) placed left to right at equal pitch, and two
groups share a centroid when the mean positions of their units are equal. The pair's pattern is
the user's and is checked, while the mirror's is built as a palindrome, which shares the centroid.
"""
from fractions import Fraction


class PatternError(ValueError):
    pass


def centroid(pattern, letter):
    positions = [i for i, c in enumerate(pattern) if c == letter]
    return Fraction(sum(positions), len(positions))


def check_pair(pattern):
    """Raise PatternError unless pattern is over A and B with equal counts and equal centroids."""
    if not pattern:
        raise PatternError("pattern is empty")
    bad = sorted(set(pattern) - {"A", "B"})
    if bad:
        raise PatternError(f"pattern {pattern!r} has letters {''.join(bad)!r}; only A and B are allowed")
    count_a, count_b = pattern.count("A"), pattern.count("B")
    if count_a != count_b:
        raise PatternError(f"pattern {pattern!r} has {count_a} A and {count_b} B units; "
                           "the counts must be equal")
    centroid_a, centroid_b = centroid(pattern, "A"), centroid(pattern, "B")
    if centroid_a != centroid_b:
        raise PatternError(f"pattern {pattern!r} puts the centroid of A at unit {float(centroid_a):g} "
                           f"and of B at {float(centroid_b):g}; they must be equal")
    return pattern


def parse_ratio(text):
    """'1:2' -> [1, 2]; two or more positive integer terms."""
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
        # furthest behind goes next
        lag = [(k + 1) * c / total - p for c, p in zip(counts, placed)]
        j = max(range(len(counts)), key=lambda i: (lag[i], -i))
        out.append(letters[j])
        placed[j] += 1
    return "".join(out)


def mirror_pattern(terms):
    """A palindromic pattern for ratio terms, A the input."""
    letters = [chr(ord("A") + i) for i in range(len(terms))]
    counts = list(terms)
    # at most one odd count
    if sum(c % 2 for c in counts) > 1:
        counts = [2 * c for c in counts]
    half = _spread([c // 2 for c in counts], letters)
    centre = "".join(letter for letter, c in zip(letters, counts) if c % 2)
    # Reversed half first, so the halves do not meet in a run of one letter.
    pattern = half[::-1] + centre + half
    for letter in letters[1:]:
        assert centroid(pattern, letter) == centroid(pattern, "A")
    return pattern
