import pytest

from murocor import ring_check as rc


def test_ppm_by_hand():
    """dF of 1.21034% against 1.20350%: 0.00684% of frequency, 68.4 ppm; the order does not
    matter."""
    assert rc.ppm(1.21034, 1.20350) == pytest.approx(68.4, abs=1e-9)
    assert rc.ppm(1.20350, 1.21034) == pytest.approx(68.4, abs=1e-9)
    assert rc.ppm(-0.5, -0.5) == 0.0


@pytest.mark.parametrize("k3, k4, within", [
    (-10.199, -10.0, True), (-10.201, -10.0, False),     # 2% of k
    (-9.801, -10.0, True), (-9.799, -10.0, False),
    (0.1099, 0.1, True), (0.1101, 0.1, False),           # 0.01% per sigma_G
    (0.0899, 0.1, False), (0.0901, 0.1, True),
])
def test_k_limits_just_either_side(k3, k4, within):
    assert rc.k_within(k3, k4) is within


def _rows(values):
    return [{"deck": deck, "ppm_stages": v, "ppm_today": 50.0 - v} for deck, v in values]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_deck_in_either_order(order):
    rows = _rows([("vth_n +1 sigma_G", 12.5), ("vth_p -1 sigma_G", 68.4),
                  ("l_n -1 sigma_G", 3.0)])[::order]
    assert rc.worst(rows, "stages")["deck"] == "vth_p -1 sigma_G"
    assert rc.worst(rows, "today")["deck"] == "l_n -1 sigma_G"
    tied = _rows([("b", 20.0), ("a", 20.0)])[::order]
    assert rc.worst(tied, "stages")["deck"] == "a"
    with pytest.raises(rc.CheckError):
        rc.worst([], "stages")


def test_the_50_ppm_limit_just_either_side():
    assert rc.within_limit(_rows([("a", 50.0), ("b", 3.0)]), "stages")
    assert not rc.within_limit(_rows([("a", 50.001), ("b", 3.0)]), "stages")
    assert not rc.within_limit(_rows([("b", 3.0), ("a", 50.001)]), "stages")
    with pytest.raises(rc.CheckError):
        rc.within_limit([], "stages")


def test_sets_of_a_table_whose_sensors_differ():
    """Five made-up sensors: the sets come back by name and are of the set size."""
    vectors = {"s1": [-4.0, -3.0, -0.2, -0.3], "s2": [-12.0, -1.5, -0.1, -0.4],
               "s3": [-1.2, -11.0, -0.3, -0.1], "s4": [-6.0, -2.0, -0.9, -0.2],
               "s5": [-2.5, -6.5, -0.2, -1.0]}
    sets = rc.sets_of(vectors)
    assert set(sets) == {"estimation", "eq4-best", "eq4-worst"}
    assert all(len(v) == 4 and set(v) <= set(vectors) for v in sets.values())
