"""The approx guard: a figure under 1e-9 compared without abs is refused, anything else is pytest's."""
import numpy as np
import pytest

import approx_guard


def test_guard_is_in_place():
    assert pytest.approx is approx_guard.approx


def test_the_hazard_it_guards():
    # 8 fF passes as 9.245 fF
    assert 8e-15 == approx_guard.ORIGINAL(9.245e-15, rel=1e-4)


def test_small_figure_without_abs_refused():
    with pytest.raises(approx_guard.ApproxError, match="9.245e-15 without abs"):
        approx_guard.approx(9.245e-15, rel=1e-4)


def test_small_figure_with_abs_compares():
    assert 8e-15 != approx_guard.approx(9.245e-15, rel=1e-4, abs=0)
    assert 9.2455e-15 == approx_guard.approx(9.245e-15, rel=1e-4, abs=0)


@pytest.mark.parametrize("figure, refused", [(0.999e-9, True), (1.001e-9, False), (-0.999e-9, True),
                                             (0.0, True)])
def test_just_either_side_of_the_limit(figure, refused):
    if refused:
        with pytest.raises(approx_guard.ApproxError):
            approx_guard.approx(figure, rel=1e-3)
    else:
        assert figure == approx_guard.approx(figure, rel=1e-3)


@pytest.mark.parametrize("expected", [[1.0, 1e-15], [1e-15, 1.0], {"a": 1.0, "b": 1e-15},
                                      {"b": 1e-15, "a": 1.0}, np.array([[1.0], [1e-15]]),
                                      np.array([1e-15, 1.0]), (1.0, 2e-13j)])
def test_small_figure_anywhere_in_a_collection_refused(expected):
    with pytest.raises(approx_guard.ApproxError):
        approx_guard.approx(expected, rel=1e-3)


def test_collection_of_large_figures_compares():
    assert [1.0, 2.0] == approx_guard.approx([1.0, 2.0], rel=1e-3)
    assert [1.0, 2.1] != approx_guard.approx([1.0, 2.0], rel=1e-3)


@pytest.mark.parametrize("garbled", ["9.245e-15", None])
def test_garbled_expected_value_fails(garbled):
    with pytest.raises(TypeError):
        approx_guard.approx(garbled, rel=1e-3)
