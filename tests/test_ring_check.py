import hashlib
import io
import json
import re

import numpy as np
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
    return [{"deck": deck, "window_ppm": v, "step_error_ppm": 50.0 - v} for deck, v in values]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_deck_in_either_order(order):
    rows = _rows([("vth_n +1 sigma_G", 12.5), ("vth_p -1 sigma_G", 68.4),
                  ("l_n -1 sigma_G", 3.0)])[::order]
    assert rc.largest(rows, "window_ppm")["deck"] == "vth_p -1 sigma_G"
    assert rc.largest(rows, "step_error_ppm")["deck"] == "l_n -1 sigma_G"
    tied = _rows([("b", 20.0), ("a", 20.0)])[::order]
    assert rc.largest(tied, "window_ppm")["deck"] == "a"
    with pytest.raises(rc.CheckError):
        rc.largest([], "window_ppm")


@pytest.mark.parametrize("track, found", [
    ([1.20350, 1.21875], None),                      # 152.5 ppm
    ([1.20350, 1.21875, 1.218851], 2),               # 10.1 ppm would not do; 1.01 ppm does
    ([1.0, 1.0009991], 1),                           # 9.991 ppm: converged
    ([1.0, 1.0010001], None),                        # 10.001 ppm: not
    ([1.0, 0.9989999], None),                        # either sign
    ([1.0, 1.002, 1.004, 1.0040999], 3),             # the third halving
    ([1.0, 1.002, 1.004, 1.006], None),              # halvings exhausted
    ([1.0], None),
])
def test_halving_rule_just_either_side_of_10_ppm(track, found):
    assert rc.converged_at(track) == found


def test_halving_rule_takes_the_first_pair():
    assert rc.converged_at([1.0, 1.0005, 1.0005]) == 1


@pytest.mark.parametrize("new, today, within", [
    (60.0, 50.0, True), (60.001, 50.0, False), (0.0, 0.0, True), (10.0, 0.0, True),
    (10.001, 0.0, False), (5.0, 80.0, True)])
def test_step_rule_just_either_side(new, today, within):
    assert rc.step_within(new, today) is within


def test_effect_on_g_by_hand():
    """A diagonal gain of -10, -5, -1 and -2 % per sigma_G: 100 ppm (0.01 %) of dF on the second
    sensor moves vth_p alone, by 0.01 / -5 sigma_G = -0.07 mV; a sensor outside the set moves
    nothing."""
    gain = {"a": [-10.0, 0, 0, 0], "b": [0, -5.0, 0, 0], "c": [0, 0, -1.0, 0],
            "d": [0, 0, 0, -2.0], "e": [1.0, 1.0, 1.0, 1.0]}
    chosen = ["a", "b", "c", "d"]
    got = rc.effect_on_g(gain, chosen, "b", 0.01)
    assert got == pytest.approx({"vth_n": 0.0, "vth_p": -0.07, "l_n": 0.0, "l_p": 0.0}, abs=1e-12)
    got = rc.effect_on_g(gain, chosen, "c", -0.02)
    assert got["l_n"] == pytest.approx(0.02)
    assert rc.effect_on_g(gain, chosen, "e", 0.01) is None


def test_effect_on_g_through_a_full_gain():
    gain = {"a": [-10.0, -2.0, 0.1, -0.5], "b": [-1.0, -8.0, -0.2, -0.9],
            "c": [-3.0, -3.0, -0.3, -0.1], "d": [-0.5, -6.0, 0.0, -1.0]}
    chosen = list(gain)
    got = rc.effect_on_g(gain, chosen, "c", 0.015)
    sigma = np.array(list(rc.S.SIGMA_G.values()))
    moved = np.array([got[p] for p in rc.S.PARAMS]) / sigma
    # the estimates' move reproduces the dF error on that sensor alone
    assert np.array([gain[s] for s in chosen]) @ moved == pytest.approx([0, 0, 0.015, 0],
                                                                        abs=1e-12)


def test_sets_of_a_table_whose_sensors_differ():
    """Five made-up sensors: the sets come back by name and are of the set size."""
    vectors = {"s1": [-4.0, -3.0, -0.2, -0.3], "s2": [-12.0, -1.5, -0.1, -0.4],
               "s3": [-1.2, -11.0, -0.3, -0.1], "s4": [-6.0, -2.0, -0.9, -0.2],
               "s5": [-2.5, -6.5, -0.2, -1.0]}
    sets = rc.sets_of(vectors)
    assert set(sets) == {"estimation", "eq4-best", "eq4-worst"}
    assert all(len(v) == 4 and set(v) <= set(vectors) for v in sets.values())


class _StubRunner:
    """Made-up ring periods: each deck's own offset, plus an error of its reading that shrinks
    to a quarter with each halving of the step."""
    ERROR = {"": 1e-5, ".stages": 3e-5, ".running": 0.5e-5, ".ref": 2e-5}

    def __init__(self, kit, build, jobs, label="", stream=None, **kwargs):
        self.recorded_seconds, self.deck_seconds = {}, {}
        self.names = []

    def measures(self, deck):
        if deck.name.startswith("chain."):
            return {"d_a": 1.1e-9, "d_b": 1.3e-9}
        halvings = int(re.search(r"\.halved(\d)$", deck.name).group(1)) if ".halved" in deck.name \
            else 0
        base = re.sub(r"\.halved\d$", "", deck.name)
        suffix = next((x for x in (".stages", ".running", ".ref") if base.endswith(x)), "")
        base = base[:len(base) - len(suffix)] if suffix else base
        own = 0.0 if base.endswith(".nom") else int(hashlib.sha256(base.encode()).hexdigest()[:6], 16) / 2 ** 24
        period = 5e-9 * (1 + 1e-3 * own) * (1 + self.ERROR[suffix] * (0.5 + own) / 4 ** halvings)
        out = {}
        for name, first, last in re.findall(r"\.measure tran (span\d+) .*?RISE=(\d+) .*?RISE=(\d+)",
                                            deck.text):
            out[name] = period * (int(last) - int(first))
        for name in re.findall(r"\.measure tran (state\d+) FIND", deck.text):
            out[name] = 0.6
        return out

    def run(self, decks, progress=True, failures="raise"):
        self.names += [d.name for d in decks]
        for d in decks:
            self.recorded_seconds[d.name] = 2.0
        return [self.measures(d) for d in decks]


def test_the_whole_check_on_a_stubbed_runner(kit, tmp_path, monkeypatch):
    runners = []

    def make(*args, **kwargs):
        runners.append(_StubRunner(*args, **kwargs))
        return runners[-1]
    monkeypatch.setattr(rc.S, "Runner", make)
    check = rc.run(kit, tmp_path, 1, stream=io.StringIO())
    judged = [r for r in check["rows"] if r["part"] != "nominal"]
    assert len(judged) == 332
    assert {r["part"] for r in judged} == {"sensors", "fab", "screening"}
    assert all(r["converged"] for r in judged) and check["unconverged"] == []
    # 10 to 24 ppm at the first halving, under 10 at the second
    assert {r["halvings"] for r in judged} <= {1, 2}
    names = [n for runner in runners for n in runner.names if not n.startswith("chain.")]
    states = [n for n in names if n.endswith(".state")]
    assert len(states) == len(set(states)) == 15
    names = [n for n in names if not n.endswith(".state")]
    assert len(names) == len(set(names)) == check["decks"]
    assert not any(".halved3" in n for n in names)
    assert sum(".halved1" in n and n.endswith(".ref.halved1") for n in names) >= 332
    # both candidates at each deck's converged step, never at the production step twice
    for c in rc.CANDIDATES:
        converged = [n for n in names if f".{c}.halved" in n]
        assert len(converged) >= 332
        assert all(n.endswith((".halved1", ".halved2")) for n in converged)
    for r in judged:
        for c in rc.CANDIDATES:
            assert r[f"window_{c}_ppm"] == pytest.approx(rc.ppm(r[f"df_{c}_converged"],
                                                                r["df_converged"]))
            assert r[f"step_{c}_within"] is (r[f"error_{c}_ppm"] <= r["error_today_ppm"] + 10.0)
        assert (r["step_error_G"] is None) is (r["sensor"] not in check["estimation_set_sampled"])
    # the step's error moves G with the sign of the production step's dF less the converged one
    gain = {}
    for k in check["k_rows"]:
        gain.setdefault(k["sensor"], []).append(k["k3"])
    row = next(r for r in judged if r["step_error_G"] and r["df_ref"] != r["df_converged"])
    assert row["step_error_G"] == pytest.approx(rc.effect_on_g(
        gain, check["estimation_set_sampled"], row["sensor"], row["df_ref"] - row["df_converged"]))
    for c in rc.CANDIDATES:
        assert check["kept"][c] is all(r[f"window_{c}_within"] and r[f"step_{c}_within"]
                                       for r in judged)
    # the stub's every-stage error is three times murocor's, its running start's half
    assert check["kept"] == {"stages": False, "running": True}
    assert check["adopted"] == "running"
    text = rc.report(check)
    assert "## The production step's own error" in text
    assert "## The every-stage reading" in text and "## The running start" in text
    assert "Murocor's reading is replaced by the running start." in text
    assert text.count("\n| sensors |") + text.count("\n| fab |") + text.count("\n| screening |") \
        >= 332


def test_a_deck_that_never_converges_is_named(kit, tmp_path, monkeypatch, capsys):
    """With an error of the reference 100 times larger, most decks still move by 10 ppm or more
    at the third halving: the report and check.json are written, and the command fails naming
    them."""
    class Slow(_StubRunner):
        ERROR = {"": 1e-5, ".stages": 3e-5, ".running": 1e-5, ".ref": 2e-3}
    monkeypatch.setattr(rc.S, "Runner", Slow)
    out = tmp_path / "ring_check.md"
    assert rc.main(["--jobs", "1", "--build", str(tmp_path / "build"), "--out", str(out)]) == 1
    check = json.loads((tmp_path / "build" / "ring_check" / "check.json").read_text())
    assert len(check["unconverged"]) > 250 and check["adopted"] is None
    assert check["kept"] == {"stages": False, "running": False}
    assert "ro1@1.08 vth_n -1 sigma_G" in check["unconverged"]
    # the third halving ran, and no fourth
    assert "ref/3" in check["core_seconds"] and "ref/4" not in check["core_seconds"]
    assert "did not converge in 3 halvings" in out.read_text()
    assert re.search(r"\d+ decks did not converge in 3 halvings of the step: ro1@1\.08 vth_n -1 "
                     r"sigma_G, ", capsys.readouterr().err)
