from pathlib import Path

import pytest

from avtrunc import config, liberty
from avtrunc.parasitics.network import Net
from avtrunc.parasitics.spef import read_spef
from avtrunc.liberty.axes import driver_grid, extend
from avtrunc.proof.points import (Point, grid_points, interval, middles, offset, outside_grid, sample_points,
                                  stress_points)

CASES = Path(__file__).parent / "cases"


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


@pytest.mark.parametrize("corner", [corner.name for corner in config.load().corners])
@pytest.mark.parametrize("driver", config.load().proof["drivers"])
def test_r12_points_sit_a_quarter_interval_from_the_grid(driver, corner):
    cfg = config.load()
    slews, loads = driver_grid(cfg, driver, corner)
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


# the CI sample (E4)

def test_the_committed_sample_is_the_four_points():
    cfg = config.load()
    assert cfg.proof["sample"] == [[0, 0], ["middle", 0], [-1, 0], [0, -1]]
    assert cfg.proof["intervals"] == [0, "middle", -1]


def test_interval_numbers_and_their_limits():
    assert [interval(number, 9) for number in (0, "middle", -1, 8, -9)] == [0, 4, 8, 8, 0]
    assert interval("middle", 6) == 3 and interval("middle", 1) == 0
    for bad in (9, -10, "centre", 1.0, True):
        with pytest.raises(ValueError):
            interval(bad, 9)


def test_sample_of_a_10x7_grid():
    # slews 1, 2, 4, ... 512 (nine intervals), loads 1, 3, 9, ... 729 (six intervals)
    slews = [2.0 ** k for k in range(10)]
    loads = [3.0 ** k for k in range(7)]
    cfg = config.load()
    points = sample_points(slews, loads, cfg.proof["sample"])
    root2, root3 = 2 ** 0.5, 3 ** 0.5
    expected = [(root2, root3), (16 * root2, root3), (256 * root2, root3), (root2, 243 * root3)]
    assert [(p.slew, p.load) for p in points] == [pytest.approx(pair) for pair in expected]
    assert all(not p.stress for p in points)
    # the sample is part of the nine points of make proof
    nine = grid_points(slews, loads, cfg.proof["intervals"], cfg.proof["intervals"])
    assert len(nine) == 9 and set(points) <= set(nine)


def test_sample_takes_a_repeated_pair_once():
    points = sample_points([1.0, 4.0], [1.0, 9.0], [[0, 0], [-1, -1], ["middle", 0]])
    assert [(p.slew, p.load) for p in points] == [(2.0, 3.0)]


def test_a_stress_point_joins_the_sample():
    cfg = config.load()
    slews, loads = driver_grid(cfg, "sg13g2_buf_8", "tt_1p20V_25C")
    [net] = [net for net in read_spef(CASES / "tree_metal2_4sinks.spef") if net.name == "tree_metal2_4sinks"]
    sample = sample_points(slews, loads, cfg.proof["sample"])
    joined = sample + stress_points(cfg.stress, "sg13g2_buf_8", net)
    assert len(joined) == 5
    [extra] = joined[4:]
    assert extra.stress == "heavy_sinks" and extra.slew == pytest.approx(0.0423882e-9)
    assert extra.sink_load(net) == pytest.approx(1.85903e-12)
    # another driver or case gains nothing
    assert stress_points(cfg.stress, "sg13g2_inv_1", net) == []
