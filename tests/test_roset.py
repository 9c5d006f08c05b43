import itertools
import math
import random

import numpy as np
import pytest

from murocor.roset import RoSetError, angle_deg, estimation_set, rmse_deg, score_sets, vth_gain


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


def test_vth_gain_known_answers():
    diagonal = [[10, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]
    assert vth_gain(diagonal) == pytest.approx(0.1)
    # the larger of the two Vth rows, whichever it is
    assert vth_gain([[10, 0, 0, 0], [0, 5, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]) == pytest.approx(0.2)
    assert vth_gain([[5, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]) == pytest.approx(0.2)
    # the L rows of the inverse do not count: they are 10 here
    K = [[10, 0, 0, 0], [0, 10, 0, 0], [0, 0, 0.1, 0], [0, 0, 0, 0.1]]
    assert vth_gain(K) == pytest.approx(0.1)
    # L_n leaking into the Vth_n sensor: row [0.1, 0, -0.1, 0] of the inverse
    assert vth_gain([[10, 0, 1, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]) == pytest.approx(
        math.sqrt(2) / 10)
    # five sensors, two of them on Vth_n: least squares averages them
    K = [[10, 0, 0, 0], [10, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]
    assert vth_gain(K) == pytest.approx(0.1)
    K = [[10, 0, 0, 0], [10, 0, 0, 0], [0, 10, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]]
    assert vth_gain(K) == pytest.approx(0.1 / math.sqrt(2))


@pytest.mark.parametrize("K", [
    [[10, 0, 0, 0], [20, 0, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]],      # Vth_p unseen
    [[10, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 1], [0, 0, 2, 2]],      # L_n and L_p alike
    [[10, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0]],                    # three sensors
])
def test_a_set_blind_to_a_parameter_has_infinite_gain(K):
    assert vth_gain(K) == math.inf


@pytest.mark.parametrize("K", [
    [[math.nan, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]],
    [[math.inf, 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]],
    [10, 10, 1, 1],
    [[10], [10], [1], [1]],
    [[[10, 0, 0, 0]]],
    [[10, 0, 0, 0], [0, 10, 0], [0, 0, 1, 0], [0, 0, 0, 1]],
    [["ten", 0, 0, 0], [0, 10, 0, 0], [0, 0, 1, 0], [0, 0, 0, 1]],
    np.zeros((0, 4)),
], ids=["nan", "inf", "flat", "one-column", "three-axes", "ragged", "word", "no-sensor"])
def test_garbled_sensitivities_are_refused(K):
    with pytest.raises(RoSetError, match="sensitivities"):
        vth_gain(K)


# a and e sense Vth_n alone (gains 1/10 and 1/9.9 with b, c, d); a set lacking b, c or d is blind
NEAR = {"a": [10, 0, 0, 0], "b": [0, 10, 0, 0], "c": [0, 0, 1, 0], "d": [0, 0, 0, 1],
        "e": [9.9, 0, 0, 0]}


def _orders(names, n=6):
    rng = random.Random(5)
    out = [sorted(names), sorted(names, reverse=True)]
    while len(out) < n:
        out.append(rng.sample(sorted(names), len(names)))
    return out


@pytest.mark.parametrize("swap", [False, True], ids=["better-named-first", "better-named-last"])
def test_estimation_set_whatever_the_order(swap):
    """1/10 against 1/9.9: the better set wins whether its names come first or last."""
    vectors = dict(NEAR)
    better, worse = ["a", "b", "c", "d"], ["b", "c", "d", "e"]
    if swap:
        vectors["a"], vectors["e"] = NEAR["e"], NEAR["a"]
        better, worse = worse, better
    for order in _orders(vectors):
        scored = score_sets(order, {k: vectors[k] for k in order}, 4)
        best = estimation_set(scored)
        assert best["set"] == better and best["vth_gain"] == pytest.approx(0.1)
        ranked = sorted(scored, key=lambda s: s["vth_gain"])
        assert ranked[1]["set"] == worse and ranked[1]["vth_gain"] == pytest.approx(1 / 9.9)
        assert all(math.isinf(s["vth_gain"]) for s in ranked[2:])


def test_estimation_set_is_not_the_eq4_set():
    """Small orthogonal vectors win Eq. (4); large, slightly skewed ones give the least gain,
    sqrt(101) / 99 from the inverse of [[10, 1], [1, 10]]."""
    vectors = {"c": [0, 0, 1, 0], "d": [0, 0, 0, 1], "p": [0.1, 0, 0, 0], "q": [0, 0.1, 0, 0],
               "r": [10, 1, 0, 0], "s": [1, 10, 0, 0]}
    for order in _orders(vectors):
        scored = score_sets(order, {k: vectors[k] for k in order}, 4)
        assert scored[0]["set"] == ["c", "d", "p", "q"]
        assert scored[0]["vth_gain"] == pytest.approx(10)
        best = estimation_set(scored)
        assert best["set"] == ["c", "d", "r", "s"]
        assert best["vth_gain"] == pytest.approx(math.sqrt(101) / 99)


def test_no_set_that_tells_every_parameter_apart_fails():
    blind = {"a": [10, 0, 0, 0], "b": [0, 10, 0, 0], "c": [0, 0, 1, 0], "d": [0, 0, 2, 0],
             "e": [1, 1, 1, 0]}
    for order in _orders(blind, 3):
        with pytest.raises(RoSetError, match="tells every parameter apart"):
            estimation_set(score_sets(order, {k: blind[k] for k in order}, 4))
    with pytest.raises(RoSetError, match="no sets"):
        estimation_set([])


def test_vectors_of_other_lengths_are_refused():
    vectors = {"a": [1, 0, 0, 0], "b": [0, 1, 0, 0], "c": [0, 0, 1, 0], "d": [0, 0, 1], "e": [0, 0, 0, 1]}
    with pytest.raises(RoSetError, match=r"vectors of \[3, 4\] parameters"):
        score_sets(list(vectors), vectors, 4)
