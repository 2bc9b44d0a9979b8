
import pytest

from avtrunc import config, liberty
from avtrunc.parasitics.network import Net
from avtrunc.proof.points import Point, extend, grid_points, middles, offset, outside_grid, stress_points


def test_middles_are_geometric():
    grid = [1.0, 4.0, 16.0, 100.0]
    assert middles(grid, [0, -1]) == pytest.approx([2.0, 40.0])
    assert middles(grid, [-1, 0, 0]) == pytest.approx([2.0, 40.0])


def test_interval_out_of_range():
    with pytest.raises(ValueError):
        middles([1.0, 2.0, 3.0], [2])
    with pytest.raises(ValueError):
        middles([1.0, 2.0, 3.0], [-3])


def test_extend_sorts_and_rejects_bad_grids():
    assert extend([0.3, 0.1], [0.6, 0.3]) == [0.1, 0.3, 0.6]
    with pytest.raises(ValueError):
        extend([0.0, 1.0], [])
    with pytest.raises(ValueError):
        extend([1.0], [])


def test_offset_just_past_a_quarter():
    grid = [1.0, 16.0]
    assert offset(2.0, grid) == pytest.approx(0.25)
    assert offset(2.1, grid) > 0.25
    assert offset(1.9, grid) < 0.25
    with pytest.raises(ValueError):
        offset(16.0, grid)


@pytest.mark.parametrize("driver", ["sg13g2_inv_1", "sg13g2_buf_8"])
def test_r12_points_sit_a_quarter_interval_from_the_grid(driver):
    cfg = config.load()
    slews_index, loads_index = liberty.index_grid(driver)
    slews = extend(slews_index, [x * 1e-9 for x in cfg.slew_extra_ns])
    loads = extend(loads_index, [x * 1e-12 for x in cfg.load_extra_pf[driver]])
    intervals = cfg.proof["intervals"]
    for grid in (slews, loads):
        points = middles(grid, intervals)
        assert len(points) == 3
        assert points[-1] > grid[-2]            # the last interval is among them
        for value in points:
            assert offset(value, grid) >= 0.25


def test_grid_points_pair_every_middle():
    points = grid_points([1.0, 4.0, 16.0], [1.0, 9.0], [0, -1], [0])
    assert [(p.slew, p.load, p.stress) for p in points] == [(2.0, 3.0, ""), (8.0, 3.0, "")]


def test_grid_points_refuse_a_point_near_the_grid(monkeypatch):
    from avtrunc.proof import points as module
    # 1.2 lies 0.13 of the log interval from 1, inside the quarter that R12 keeps clear
    monkeypatch.setattr(module, "middles", lambda grid, intervals: [1.2])
    with pytest.raises(ValueError, match="within a quarter interval"):
        grid_points([1.0, 4.0], [1.0, 4.0], [0], [0])


def test_stress_points_of_one_driver_and_net():
    from avtrunc.config import StressPoint
    net = Net("tree", "d:Z", ["a:A", "b:A", "c:A"])
    stress = [StressPoint("heavy", "sg13g2_buf_8", "tree", 4e-11, 1e-12),
              StressPoint("other", "sg13g2_inv_1", "tree", 4e-11, 1e-12),
              StressPoint("elsewhere", "sg13g2_buf_8", "line", 4e-11, 1e-12)]
    found = stress_points(stress, "sg13g2_buf_8", net)
    assert found == [Point(4e-11, 3e-12, "heavy")]
    assert found[0].sink_load(net) == pytest.approx(1e-12, rel=1e-6, abs=0)


def test_whole_load_on_the_last_grid_load_lies_inside():
    # wire 0.4 pF, receivers 1 pF and two pins of 50 fF sum to 1.5 pF without round-off
    net = Net("pair", "d:Z", ["a:A", "b:A"])
    slews, loads = [1e-11, 4e-8], [1e-15, 1.5e-12]
    point = Point(2e-10, 1e-12)
    assert 0.4e-12 + 1e-12 + 2 * 50e-15 == loads[-1]
    assert outside_grid(net, 0.4e-12, point, 50e-15, [], slews, loads) == []
    past = outside_grid(net, 0.401e-12, point, 50e-15, [], slews, loads)
    assert len(past) == 1 and "whole load 1.501 pF" in past[0]
