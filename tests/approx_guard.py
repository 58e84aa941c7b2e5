"""pytest.approx that refuses a figure under 1e-9 compared without an absolute tolerance."""
import math
import numbers

import numpy as np
import pytest

ORIGINAL = pytest.approx
# pytest's default abs is 1e-12
SMALLEST_WITHOUT_ABS = 1e-9


class ApproxError(Exception):
    pass


def magnitudes(expected):
    """Every number in expected (a number, or a dict, sequence or array of them), as magnitudes."""
    if isinstance(expected, dict):
        return [size for value in expected.values() for size in magnitudes(value)]
    if isinstance(expected, np.ndarray):
        return [size for value in expected.ravel().tolist() for size in magnitudes(value)]
    if isinstance(expected, (list, tuple, set, frozenset)):
        return [size for value in expected for size in magnitudes(value)]
    if isinstance(expected, numbers.Number) and not isinstance(expected, bool):
        return [abs(complex(expected))]
    return []


def approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:
        small = [size for size in magnitudes(expected) if not math.isnan(size) and size < SMALLEST_WITHOUT_ABS]
        if small:
            raise ApproxError(f"pytest.approx of {min(small):g} without abs: its default absolute "
                              "tolerance of 1e-12 is not under the figure (give abs=0 or compare in "
                              "a smaller unit)")
    return ORIGINAL(expected, rel=rel, abs=abs, nan_ok=nan_ok)
