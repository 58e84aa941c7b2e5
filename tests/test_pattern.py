"""Common-centroid checks of the pair and palindromes of the mirror."""
from fractions import Fraction

import pytest

from rhizogrid.layout.prims.pattern import PatternError, check_pair, mirror_pattern, parse_ratio


def mean_position(pattern, letter):
    pos = [i for i, c in enumerate(pattern) if c == letter]
    return Fraction(sum(pos), len(pos))


@pytest.mark.parametrize("p", ["ABBA", "BAAB", "ABBAABBA"])
def test_pair_good(p):
    assert check_pair(p) == p


@pytest.mark.parametrize("p,msg", [("AAB", "counts"), ("ABB", "counts"),
                                   ("AABB", "centroid"), ("BBAA", "centroid"),
                                   ("", "empty"), ("ABCA", "'C'")])
def test_pair_bad(p, msg):
    with pytest.raises(PatternError, match=msg):
        check_pair(p)


@pytest.mark.parametrize("ratio", ["1:1", "1:2", "2:3", "1:1:2"])
def test_mirror_palindrome(ratio):
    terms = parse_ratio(ratio)
    p = mirror_pattern(terms)
    letters = "ABCDEFGH"[:len(terms)]
    assert p == p[::-1] and set(p) == set(letters)
    counts = [p.count(x) for x in letters]
    # the same multiple of every term (a doubled ratio keeps the ratio)
    assert len({Fraction(c, t) for c, t in zip(counts, terms)}) == 1
    assert len({mean_position(p, x) for x in letters}) == 1


@pytest.mark.parametrize("text", ["1:0", "1:x", "2", "", "1:-1"])
def test_ratio_bad(text):
    with pytest.raises(PatternError):
        parse_ratio(text)
