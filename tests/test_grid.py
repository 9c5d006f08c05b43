import json

import pytest

from murocor import grid as gr

XS = [0.0, 1.0, 3.0]
YS = [10.0, 20.0, 50.0]
T = [[1.0, 2.0, 7.0],
     [3.0, 5.0, 11.0],
     [4.0, 9.0, 20.0]]


def test_on_grid_points():
    for i, x in enumerate(XS):
        for j, y in enumerate(YS):
            assert gr.bilinear(XS, YS, T, x, y) == pytest.approx(T[i][j])


def test_off_grid_first_interval_both_axes():
    # x=0.25 (t=0.25), y=12.5 (u=0.25): by hand
    v = 0.75 * 0.75 * 1 + 0.25 * 0.75 * 3 + 0.75 * 0.25 * 2 + 0.25 * 0.25 * 5
    assert gr.bilinear(XS, YS, T, 0.25, 12.5) == pytest.approx(v)


def test_off_grid_last_interval_both_axes():
    # x=2.5 (interval 1, t=0.75), y=41 (interval 1, u=0.7)
    t, u = 0.75, 0.7
    v = (1 - t) * (1 - u) * 5 + t * (1 - u) * 9 + (1 - t) * u * 11 + t * u * 20
    assert gr.bilinear(XS, YS, T, 2.5, 41.0) == pytest.approx(v)
    # swapping the axes' roles gives another value: the orientation matters
    assert gr.bilinear(XS, YS, T, 2.5, 41.0) != pytest.approx(
        gr.bilinear(XS, YS, [list(r) for r in zip(*T)], 2.5, 41.0))


def test_outside_and_bad_axes_fail():
    with pytest.raises(gr.GridError):
        gr.bilinear(XS, YS, T, 3.5, 20)
    with pytest.raises(gr.GridError):
        gr.bilinear(XS, YS, T, 1.0, 9.0)
    with pytest.raises(gr.GridError):
        gr.bilinear([0, 0, 1], YS, T, 0.5, 20)
    with pytest.raises(gr.GridError):
        gr.bilinear(XS, YS, T[:2], 0.5, 20)


def test_miss_ratio_limits():
    # 5% of 100 ps = 5 ps; 2 ps floor below 40 ps
    assert gr.miss_ratio(105.01e-3, 100e-3) > 1 > gr.miss_ratio(104.99e-3, 100e-3)
    assert gr.miss_ratio(12.01e-3, 10e-3) > 1 > gr.miss_ratio(11.99e-3, 10e-3)


def test_refine_study_finds_the_bent_interval():
    xs, ys = [0.0, 1.0, 2.0], [0.0, 1.0]
    dx, dy = [0.0, 0.5, 1.0, 1.5, 2.0], [0.0, 0.5, 1.0]
    # linear in the first x interval, a bend in the second (values in ns)
    f = lambda x, y: 0.1 + 0.1 * x + (0.2 * (x - 1) ** 2 if x > 1 else 0) + 0.01 * y
    dense = [[f(x, y) for y in dy] for x in dx]
    study = gr.refine_study(xs, ys, dx, dy, {"t": dense})
    assert study["worst_x"][0] < 0.05 < 0.5 < study["worst_x"][1]
    # a flat table before or after the bent one does not change the worst
    for flat in ("a", "z"):
        with_flat = gr.refine_study(xs, ys, dx, dy, {flat: [[0.1] * 3 for _ in dx], "t": dense})
        assert with_flat["worst_x"] == study["worst_x"]


def test_refine_study_finds_the_bent_load_interval():
    # the load axis is judged on its own: linear in the first load interval, a bend in the second
    xs, ys = [0.0, 1.0], [0.0, 1.0, 2.0]
    dx, dy = [0.0, 0.5, 1.0], [0.0, 0.5, 1.0, 1.5, 2.0]
    f = lambda x, y: 0.1 + 0.01 * x + 0.1 * y + (0.2 * (y - 1) ** 2 if y > 1 else 0)
    dense = [[f(x, y) for y in dy] for x in dx]
    study = gr.refine_study(xs, ys, dx, dy, {"t": dense})
    assert study["worst_y"][0] < 0.05 < 0.5 < study["worst_y"][1]
    assert max(study["worst_x"]) < 0.05
    for flat in ("a", "z"):
        with_flat = gr.refine_study(xs, ys, dx, dy, {flat: [[0.1] * 5 for _ in dx], "t": dense})
        assert with_flat["worst_y"] == study["worst_y"]


@pytest.mark.parametrize("bent", [0, 2], ids=["first-interval", "last-interval"])
def test_refine_line_finds_the_bent_interval_of_a_one_axis_table(bent):
    xs, dx = [0.0, 1.0, 2.0, 3.0], [0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0]
    # pulse widths in ns, straight but for a bend inside one interval
    f = lambda x: 0.1 + 0.1 * x + (0.08 * (x - bent) * (bent + 1 - x) if bent <= x <= bent + 1 else 0)
    study = gr.refine_line(xs, dx, {"w": [f(x) for x in dx]})
    others = [r for i, r in enumerate(study["worst_x"]) if i != bent]
    assert max(others) < 0.05 < 0.5 < study["worst_x"][bent]
    for flat in ("a", "z"):
        with_flat = gr.refine_line(xs, dx, {flat: [0.1] * len(dx), "w": [f(x) for x in dx]})
        assert with_flat["worst_x"] == study["worst_x"]


def test_a_one_axis_lookup_off_the_grid_and_in_its_last_interval():
    xs, values = [0.0186, 0.5, 1.263, 2.5074], [0.11, 0.27, 0.40, 0.53]
    assert gr.linear(xs, values, 0.25) == pytest.approx(0.11 + (0.25 - 0.0186) / 0.4814 * 0.16)
    assert gr.linear(xs, values, 2.0) == pytest.approx(0.40 + (2.0 - 1.263) / 1.2444 * 0.13)
    assert gr.linear(xs, values, 2.5074) == pytest.approx(0.53)
    with pytest.raises(gr.GridError):
        gr.linear(xs, values, 2.6)
    with pytest.raises(gr.GridError):
        gr.linear(xs, values[:3], 1.0)


def test_a_study_rewrites_only_its_own_entries_of_the_grid_points(tmp_path):
    path = tmp_path / "grid_points.json"
    path.write_text(json.dumps({"added": {"other_cell": {"T": {"load": [0.5]}}}}))
    gr.write_points(path, "cell", {"recovery": {"constrained": [0.1234567], "related": []},
                                     "pulse": {"constrained": [0.2]}}, "cell constraints", ["c"])
    gr.write_points(path, "cell", {"T": {"slew": [], "load": [0.0038]}}, "cell", ["a"])
    gr.write_points(path, "cell", {"T": {"slew": [], "load": [0.0066]}}, "cell", ["b"])
    points = json.loads(path.read_text())
    assert points["added"] == {"other_cell": {"T": {"load": [0.5]}},
                               "cell": {"recovery": {"constrained": [0.123457], "related": []},
                                        "pulse": {"constrained": [0.2]},
                                        "T": {"slew": [], "load": [0.0066]}}}
    assert points["study"] == {"cell constraints": ["c"], "cell": ["b"]}
