
import pytest

from avtrunc import config, liberty
from avtrunc.proof.points import extend, middles, offset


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
