"""Common-centroid checks of the pair and palindromes of the mirror."""
from fractions import Fraction

import pytest

from rhizogrid.layout.prims.pattern import PatternError, check_pair, mirror_pattern, parse_ratio


def mean_position(pattern, letter):
    positions = [i for i, c in enumerate(pattern) if c == letter]
    return Fraction(sum(positions), len(positions))


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBAABBA"])
def test_pair_good(pattern):
    assert check_pair(pattern) == pattern


@pytest.mark.parametrize("pattern,says", [("AAB", "counts"), ("ABB", "counts"),
                                   ("AABB", "centroid"), ("BBAA", "centroid"),
                                   ("", "empty"), ("ABCA", "'C'")])
def test_pair_bad(pattern, says):
    with pytest.raises(PatternError, match=says):
        check_pair(pattern)


@pytest.mark.parametrize("ratio", ["1:1", "1:2", "2:3", "1:1:2"])
def test_mirror_palindrome(ratio):
    terms = parse_ratio(ratio)
    pattern = mirror_pattern(terms)
    letters = "ABCDEFGH"[:len(terms)]
    assert pattern == pattern[::-1] and set(pattern) == set(letters)
    counts = [pattern.count(letter) for letter in letters]
    # a doubled ratio still holds
    assert len({Fraction(c, t) for c, t in zip(counts, terms)}) == 1
    assert len({mean_position(pattern, letter) for letter in letters}) == 1


@pytest.mark.parametrize("text", ["1:0", "1:x", "2", "", "1:-1"])
def test_ratio_bad(text):
    with pytest.raises(PatternError):
        parse_ratio(text)
