# The step probe's allowance, its worst pick over the edges and its grid points

from types import SimpleNamespace

import pytest

from tests.test_benchmarks_scripts import load

step = load("step_probe")


def measured(rise_delay, rise_slew, fall_delay, fall_slew):
    return SimpleNamespace(rise=SimpleNamespace(delay=rise_delay, slew=rise_slew),
                           fall=SimpleNamespace(delay=fall_delay, slew=fall_slew))


def test_the_allowance_is_five_percent_or_two_ps():
    # 100 ps: 5 ps allowed; 10 ps: the 2 ps floor
    assert step.ratio(105.0e-12, 100e-12) == pytest.approx(1.0, rel=1e-12)
    assert step.ratio(105.1e-12, 100e-12) > 1
    assert step.ratio(12.0e-12, 10e-12) == pytest.approx(1.0, rel=1e-12)
    assert step.ratio(12.1e-12, 10e-12) > 1
    # the fine run is the reference: the coarse value against the fine one, not the other way
    assert step.ratio(84.01e-12, 52.45e-12) == pytest.approx(31.56 / 2.6225, rel=1e-3)


@pytest.mark.parametrize("value", [None, float("nan"), "52 ps"])
def test_a_missing_or_garbled_time_fails(value):
    with pytest.raises(ValueError, match="not a measured time"):
        step.ratio(value, 50e-12)
    with pytest.raises(ValueError, match="not a measured time"):
        step.ratio(50e-12, value)


def test_the_worst_change_leads_whichever_edge_holds_it():
    fine = measured(100e-12, 100e-12, 100e-12, 100e-12)
    rise_worst = step.changes(measured(100e-12, 120e-12, 100e-12, 110e-12), fine)
    fall_worst = step.changes(measured(100e-12, 110e-12, 100e-12, 120e-12), fine)
    assert rise_worst[0][1:3] == ("rise", "slew") and rise_worst[0][0] == pytest.approx(4.0, rel=1e-9)
    assert fall_worst[0][1:3] == ("fall", "slew") and fall_worst[0][0] == pytest.approx(4.0, rel=1e-9)
    delay_worst = step.changes(measured(130e-12, 100e-12, 100e-12, 100e-12), fine)
    assert delay_worst[0][1:3] == ("rise", "delay")


def test_the_points_are_the_slowest_slews_at_the_lightest_loads():
    slews, loads = [1e-11, 1e-10, 1e-9, 2e-8], [1e-15, 2e-14, 5e-14]
    assert step.probe_points(slews, loads) == [(2e-8, 1e-15), (1e-9, 1e-15), (2e-8, 2e-14)]
    with pytest.raises(ValueError, match="no slowest pair"):
        step.probe_points([1e-11], loads)
