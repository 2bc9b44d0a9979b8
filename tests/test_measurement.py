import math

import numpy
import pytest

from avtrunc.parasitics.network import Net
from avtrunc.proof.bench import CELL_GUESS, first_window, next_window
from avtrunc.proof.measurement import Unfinished, compare, measure
from avtrunc.proof.points import Point, by_load
from avtrunc.spice.measure import Edge, Thresholds

LIBERTY = Thresholds(0.5, 0.2, 0.8)


def ramp(time, start, rise, vdd=1.0, falling=False):
    value = numpy.clip((numpy.asarray(time) - start) / rise, 0.0, 1.0) * vdd
    return vdd - value if falling else value


# comparison with the full net

def test_compare_by_hand():
    # full 1.00 ns and 0.40 ns; model 1.03 ns and 0.43 ns
    # delay: 30 ps over 5 % of 1 ns = 50 ps gives 0.6; slew: 30 ps over 20 ps gives 1.5
    found = compare(Edge(1.0e-9, 0.40e-9, True, 0.0), Edge(1.03e-9, 0.43e-9, True, 0.0), 5.0, 2e-12)
    assert found.delay_ratio == pytest.approx(0.6)
    assert found.slew_ratio == pytest.approx(1.5)
    assert (found.model_delay, found.model_slew, found.bound) == (1.03e-9, 0.43e-9, False)


def test_compare_in_both_directions():
    reference = Edge(1.0e-9, 0.40e-9, False, 0.0)
    fast = compare(reference, Edge(0.97e-9, 0.37e-9, False, 0.0), 5.0, 2e-12)
    slow = compare(reference, Edge(1.03e-9, 0.43e-9, False, 0.0), 5.0, 2e-12)
    assert (fast.delay_ratio, fast.slew_ratio) == pytest.approx((slow.delay_ratio, slow.slew_ratio))


def test_compare_just_past_the_floor():
    # 5 % of 30 ps is 1.5 ps, so the 2 ps floor holds
    reference = Edge(30e-12, 30e-12, True, 0.0)
    assert compare(reference, Edge(32e-12, 30e-12, True, 0.0), 5.0, 2e-12).delay_ratio == pytest.approx(1.0)
    assert compare(reference, Edge(32.01e-12, 30e-12, True, 0.0), 5.0, 2e-12).delay_ratio > 1.0


def test_unfinished_is_a_lower_bound():
    # the model reached 1.3 ns of delay and 0.5 ns of slew at least, against 1.0 and 0.4
    found = compare(Edge(1.0e-9, 0.4e-9, True, 0.0), Unfinished(True, 1.3e-9, 0.5e-9), 5.0, 2e-12)
    assert found.bound
    assert found.delay_ratio == pytest.approx(6.0)
    assert found.slew_ratio == pytest.approx(5.0)
    assert math.isnan(found.model_delay)


def test_compare_refuses_swapped_edges_and_an_unmeasured_reference():
    with pytest.raises(ValueError):
        compare(Edge(1e-9, 1e-9, True, 0.0), Edge(1e-9, 1e-9, False, 0.0), 5.0, 2e-12)
    with pytest.raises(TypeError):
        compare(Unfinished(True, 1e-9, 0.0), Edge(1e-9, 1e-9, True, 0.0), 5.0, 2e-12)


# measurement stage

def test_measure_a_finished_edge():
    time = numpy.linspace(0, 10e-9, 10001)
    vin = ramp(time, 1e-9, 1e-9)
    vout = ramp(time, 3e-9, 2e-9, falling=True)
    edge = measure(time, vin, vout, 1.0, LIBERTY, True, False, 0.0, 10e-9)
    assert isinstance(edge, Edge)
    # input 50 % at 1.5 ns, output 50 % at 4 ns; 80 % to 20 % takes 0.6 of 2 ns
    assert edge.delay == pytest.approx(2.5e-9, rel=1e-6, abs=0)
    assert edge.slew == pytest.approx(1.2e-9, rel=1e-6, abs=0)


def test_measure_an_edge_cut_off_before_half_swing():
    time = numpy.linspace(0, 10e-9, 10001)
    vin = ramp(time, 1e-9, 1e-9)
    vout = ramp(time, 8e-9, 10e-9)          # passes 20 % at 10 ns, the window's end
    edge = measure(time, vin, vout, 1.0, LIBERTY, True, True, 0.0, 9.5e-9)
    assert edge == Unfinished(True, pytest.approx(8e-9, rel=1e-6, abs=0), 0.0)


def test_measure_an_edge_cut_off_after_half_swing():
    time = numpy.linspace(0, 10e-9, 10001)
    vin = ramp(time, 1e-9, 1e-9)
    vout = ramp(time, 2e-9, 10e-9)          # 20 % at 4 ns, 50 % at 7 ns, 80 % at 10 ns
    edge = measure(time, vin, vout, 1.0, LIBERTY, True, True, 0.0, 9e-9)
    assert isinstance(edge, Unfinished)
    assert edge.delay_at_least == pytest.approx(5.5e-9, rel=1e-6, abs=0)
    assert edge.slew_at_least == pytest.approx(5e-9, rel=1e-6, abs=0)


# windows and load groups

def ladder():
    return Net("line", "d:Z", ["a:A", "b:A"], resistors=[("d:Z", "a:A", 600.0), ("a:A", "b:A", 400.0)],
               capacitors=[("a:A", 30e-15), ("b:A", 20e-15)])


def test_first_window_by_hand():
    # 1 kohm of wire under 50 fF of wire and 150 fF of load is 0.2 ns; with 1 ns for the cell,
    # five times 1.2 ns is 6 ns after a 0.3 ns ramp
    assert CELL_GUESS == 1e-9
    assert first_window(ladder(), Point(0.18e-9, 150e-15), 0.3e-9, 5.0) == pytest.approx(6.3e-9, rel=1e-6, abs=0)
    assert first_window(ladder(), Point(0.18e-9, 50e-15), 0.3e-9, 5.0) == pytest.approx(5.8e-9, rel=1e-6, abs=0)


@pytest.mark.parametrize("window, needed, expected", [(2e-9, 3e-9, 4e-9), (2e-9, 5e-9, 5e-9), (2e-9, 4e-9, 4e-9)])
def test_next_window_in_both_orders(window, needed, expected):
    assert next_window(window, needed) == expected


def test_points_grouped_by_load():
    points = [Point(1e-10, 2e-14), Point(2e-10, 5e-14), Point(3e-10, 2e-14), Point(1e-10, 5e-14, "heavy")]
    groups = by_load(points)
    assert list(groups) == [2e-14, 5e-14]
    assert groups[2e-14] == [points[0], points[2]]
    assert groups[5e-14] == [points[1], points[3]]


def test_point_shares_its_load_among_sinks():
    point = Point(1e-10, 90e-15)
    assert point.sink_load(ladder()) == pytest.approx(45e-15, rel=1e-6, abs=0)
    assert point.label(ladder()) == "line"
    assert Point(1e-10, 90e-15, "heavy").label(ladder()) == "line@heavy"


def test_table_by_hand():
    from avtrunc.proof.bench import Outcome
    from avtrunc.proof.records import table
    # full 400 ps and 500 ps, model 410 ps and 490 ps: +10 ps is 2.5 % and 0.5 of the 20 ps allowance,
    # -10 ps is -2 % and 0.4 of 25 ps
    outcome = Outcome("pi", "line", "line", 0.1e-9, 0.02e-12, "ld1:A", False, 400e-12, 500e-12,
                      compare(Edge(400e-12, 500e-12, False, 0.0), Edge(410e-12, 490e-12, False, 0.0), 5.0, 2e-12))
    lines = table([outcome], 5.0, 2.0).splitlines()
    assert lines[0].startswith("ratio: |model - full| over the allowance, 5 % of the full net's value or 2 ps")
    assert "delay" in lines[1] and "slew" in lines[1]
    assert lines[3].split() == ["ns", "pF", "ps", "ps", "ps", "%", "ps", "ps", "ps", "%"]
    assert lines[4].split() == ["pi", "line", "0.1", "0.02", "ld1:A", "fall",
                                "400.00", "410.00", "10.00", "2.50", "0.500",
                                "500.00", "490.00", "-10.00", "-2.00", "0.400"]
    assert len(lines) == 5
