"""Eq. (4) on hand-made vectors, and the best and worst set whatever order the candidates come in."""
import math

import pytest

from murocor.roset import RoSetError, angle_deg, rmse_deg, score_sets


def test_orthogonal_known_angle_parallel():
    e = [[1, 0, 0, 0], [0, 1, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]
    assert rmse_deg(e)[0] == pytest.approx(0.0)
    # 60 degrees apart: one pair, 30 degrees from 90
    a, b = [1, 0, 0, 0], [0.5, math.sqrt(3) / 2, 0, 0]
    assert angle_deg(a, b) == pytest.approx(60.0)
    assert rmse_deg([a, b])[0] == pytest.approx(30.0)
    # parallel and anti-parallel: 90 degrees from 90
    assert rmse_deg([[1, 2, 3, 4], [2, 4, 6, 8]])[0] == pytest.approx(90.0)
    assert angle_deg([1, 2, 3, 4], [-1, -2, -3, -4]) == pytest.approx(180.0)
    # three vectors: pairs at 90, 45 and 45: sqrt(2 x 45^2 / 3)
    r, ang = rmse_deg([[1, 0, 0, 0], [0, 1, 0, 0], [1, 1, 0, 0]])
    assert r == pytest.approx(math.sqrt(2 * 45 ** 2 / 3))


def test_zero_vector_and_small_sets_fail():
    with pytest.raises(RoSetError):
        angle_deg([0, 0, 0, 0], [1, 0, 0, 0])
    with pytest.raises(RoSetError):
        rmse_deg([[1, 0, 0, 0]])


VECS = {"a": [1, 0, 0, 0], "b": [0, 1, 0, 0], "c": [0, 0, 1, 0], "d": [0, 0, 0, 1],
        "e": [1, 0.05, 0, 0], "f": [1, 0.1, 0.02, 0]}


@pytest.mark.parametrize("order", [list("abcdef"), list("fedcba"), list("cafebd")])
def test_best_and_worst_whatever_the_order(order):
    scored = score_sets(order, {k: VECS[k] for k in order}, 4)
    assert scored[0]["set"] == ["a", "b", "c", "d"] and scored[0]["rmse_deg"] == pytest.approx(0)
    assert scored[0]["cond_K"] == pytest.approx(1.0)
    worst = scored[-1]
    assert set(worst["set"]) >= {"a", "e", "f"}       # the three nearly parallel vectors
    assert worst["rmse_deg"] > 50
    with pytest.raises(RoSetError):
        score_sets(order, VECS, 7)
