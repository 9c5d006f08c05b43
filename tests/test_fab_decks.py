import io

import pytest

from conftest import CASES, run_hand_deck
from murocor import fab
from murocor import netlist as nl
from murocor import sensors as S

STAGES = 21
SENSOR = "ro1@1.20"

# (stage, device): (dvth mV, dl nm), as tests/cases/ro1_two_offsets.sp draws them
SAMPLE = {(3, "N0"): (70.0, 5.0), (11, "P0"): (-40.0, 12.0)}

# what a writer that drops, flips or misplaces the offsets would simulate instead
WRONG = {
    "signs flipped": {(3, "N0"): (-70.0, -5.0), (11, "P0"): (40.0, -12.0)},
    "NMOS source reversed": {(3, "N0"): (-70.0, 5.0), (11, "P0"): (-40.0, 12.0)},
    "PMOS source reversed": {(3, "N0"): (70.0, 5.0), (11, "P0"): (40.0, 12.0)},
    "other device type": {(3, "P0"): (70.0, 5.0), (11, "N0"): (-40.0, 12.0)},
}
ALONE = {"stage 3 XN0 alone": {(3, "N0"): (70.0, 5.0)},
         "stage 11 XP0 alone": {(11, "P0"): (-40.0, 12.0)}}


def _per_stage(offsets):
    out = [{} for _ in range(STAGES)]
    for (k, device), value in offsets.items():
        out[k][device] = value
    return out


@pytest.mark.spice
def test_sample_deck_against_a_hand_written_ring(kit, tmp_path):
    """A sample deck with two transistors offset (the rest at zero, G zero) lies within 0.1% of
    the hand-written ring of the kit's cell with those two stages written out in the deck. The nominal ring,
    the offsets with their signs flipped, either gate source the wrong way round, and the offsets
    on the other device type each lie more than 0.1% from it; each of the two transistors alone
    moves the frequency by more than 0.1%."""
    inputs = fab.resolve(kit, tmp_path, STAGES, 1, 1, 11, S.SIGMA_G, S.SIGMA_R, False, None,
                         [SENSOR])
    campaign = fab.Campaign(kit, inputs, tmp_path, 4, io.StringIO())
    campaign.study.chains([S.ro_types()["ro1"]])
    cases = {"sample": SAMPLE, **WRONG, **ALONE}
    decks = [campaign.sample_deck(SENSOR, 1, i, _per_stage(o), offsets=nl.Offsets())
             for i, o in enumerate(cases.values(), 1)]
    nominal = campaign.nominal_decks()[0]
    results = campaign.study.runner.run(decks + [nominal])
    freq = {name: campaign.study.frequency(m) for name, m in zip(list(cases) + ["nominal"], results)}

    n = campaign.study.nominal[("ro1", 1.2)]
    step = n["step_ps"]
    tran = f".tran {step:g}p {fab.WINDOW * S.READING.periods * n['period_pred_ns']:.6g}n"
    assert tran in decks[0].text, tran
    # the hand deck reads stage 0's node alone, over the reference's 12 periods after 4
    assert (S.REFERENCE.settle, S.REFERENCE.count) == (4, 12)
    stop = fab.WINDOW * S.REFERENCE.periods * n["period_pred_ns"]
    text = (CASES / "ro1_two_offsets.sp").read_text().format(step_ps=f"{step:g}",
                                                              stop_ns=f"{stop:.6g}")
    m = run_hand_deck(kit, tmp_path / "hand", "ro1_two_offsets", text)
    hand = 12 / m["span"]

    print(f"\nhand deck {hand / 1e6:.4f} MHz ({tran})")
    for name, f in freq.items():
        print(f"{name:22s} {f / 1e6:.4f} MHz, {1e2 * (f / hand - 1):+.4f}% from the hand deck, "
              f"{1e2 * (f / freq['nominal'] - 1):+.4f}% from nominal")
    assert abs(freq["sample"] / hand - 1) < 1e-3
    for name in ["nominal", *WRONG]:
        assert abs(freq[name] / hand - 1) > 1e-3, name
    for name in ALONE:
        assert abs(freq[name] / freq["nominal"] - 1) > 1e-3, name
