import json

import numpy as np
import pytest

from conftest import MAIN_BUILD, ROOT, expect_fresh, main_job_json
from murocor import fab
from murocor.estimate import model as M
from murocor.estimate import run as R
from murocor.estimate import train as T
from murocor.files import source_commit

# off the cubic's design, inside the dies' usual spread (sigma_G of vth_n, vth_p, l_n, l_p)
OFF_DESIGN = [0.7, -1.3, 0.4, 1.1]


@pytest.fixture(scope="module")
def committed(kit):
    inputs = T.model_inputs(kit, MAIN_BUILD, "ci", "estimation", 11)
    return inputs, R.committed_model(ROOT / "models", inputs)[1]


@pytest.mark.spice
def test_g_off_the_design_against_a_direct_deck(kit, committed, own_build, capsys):
    inputs, model = committed
    assert not any(np.allclose(u, OFF_DESIGN, atol=0.05) for u in inputs["design"]["cubic_sigma_G"])
    decks = T.Decks(kit, inputs, own_build, 4)
    plan = []
    for sensor in inputs["sensors"]:
        t, v = fab.parse_sensor(sensor)
        plan.append(decks.study.deck(decks.types[t], v, "model.offdesign", "off the cubic's design",
                                     window=fab.WINDOW, offsets=T.offsets_in(OFF_DESIGN)))
    results = decks.study.runner.run(plan)
    swapped = [OFF_DESIGN[1], OFF_DESIGN[0], *OFF_DESIGN[2:]]
    with capsys.disabled():
        print()
    for sensor, m in zip(inputs["sensors"], results):
        direct = 100 * (decks.study.frequency(m) / (model["nominal_MHz"][sensor] * 1e6) - 1)
        g = M.predict(model, sensor, OFF_DESIGN, [0, 0, 0, 0])["mean"]
        bound = 3 * model["sensors"][sensor]["cubic_rms"]
        with capsys.disabled():
            print(f"{sensor}: direct deck {direct:+.4f} %, g {g:+.4f} %, residual "
                  f"{direct - g:+.5f} %, bound {bound:.5f} %")
        assert abs(direct - g) <= bound
        # the bound is tight enough to see g doubled or vth_n and vth_p swapped
        assert abs(g) / 2 > bound
        assert abs(M.predict(model, sensor, swapped, [0, 0, 0, 0])["mean"] - direct) > bound


@pytest.mark.spice
def test_the_models_check_of_the_main_job(kit, committed):
    inputs, model = committed
    path = MAIN_BUILD / "model" / model["key"] / "check.json"
    check = main_job_json(path)
    expect_fresh(path, "commit", check.get("commit"), source_commit())
    assert check["key"] == model["key"] and len(check["dies"]) == 3
    assert check["figures"] == 3 * len(inputs["sensors"]) == len(check["means"])
    assert len(check["sigmas"]) == check["figures"]
    assert check["within"] == check["figures"], json.dumps(check["means"], indent=1)


@pytest.mark.spice
def test_a_model_of_other_nominal_rings_is_refused(kit, committed, own_build):
    inputs, model = committed
    other = json.loads(json.dumps(model))
    sensor = inputs["sensors"][0]
    other["nominal_MHz"][sensor] += 1e-6
    decks = T.Decks(kit, inputs, own_build, 4)
    with pytest.raises(M.ModelError, match=f"{sensor}: the nominal ring runs at .* MHz now.*make model"):
        T.check_nominal(decks, other)
    assert T.check_nominal(decks, model) == {s: model["nominal_MHz"][s] * 1e6 for s in inputs["sensors"]}
