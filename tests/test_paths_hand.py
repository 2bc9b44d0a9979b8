import math
import re
from pathlib import Path

import pytest

from avtrunc import config
from avtrunc.liberty import read_header, read_library
from avtrunc.parasitics.network import join
from avtrunc.parasitics.spef import read_spef, write_pi_tcl, write_rnet
from avtrunc.paths.design import Copy, detailed_copy, driver_arc_pins, reduced_copy, write_verilog
from avtrunc.proof.decks import receiver_arcs
from avtrunc.proof.points import Point
from avtrunc.reduce.pi import fit_pi
from avtrunc.sta.paths import time_paths

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty" / "avtrunc_sg13g2_tt_1p20V_25C.lib"

# a point between the grid's indices on both axes
SLEW = 0.3e-9
SINK_LOAD = 20e-15
PIN = 3.749e-15


def table(kind):
    """(slews, loads, values) of sg13g2_inv_1's A to Y table in ns and pF, read from the file as text."""
    text = LIBERTY.read_text()
    cell = text[text.index("cell (sg13g2_inv_1)"):]
    body = cell[cell.index(f"{kind} ("):]
    body = body[:body.index("}")]
    numbers = [[float(value) for value in group.split(",")]
               for group in re.findall(r'"([^"]*)"', body)]
    slews, loads, rows = numbers[0], numbers[1], numbers[2:]
    return slews, loads, rows


def by_hand(kind, slew, load):
    """Bilinear interpolation in the grid cell that holds the point."""
    slews, loads, rows = table(kind)
    i = max(index for index in range(len(slews) - 1) if slews[index] <= slew)
    j = max(index for index in range(len(loads) - 1) if loads[index] <= load)
    x = (slew - slews[i]) / (slews[i + 1] - slews[i])
    y = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - x) * (1 - y) * rows[i][j] + x * (1 - y) * rows[i + 1][j]
            + (1 - x) * y * rows[i][j + 1] + x * y * rows[i + 1][j + 1])


def ramp_through_pole(full, tau):
    """50 % delay that one pole of time constant tau adds to a ramp lasting full."""
    def level(t):
        if t <= full:
            return (t - tau * (1 - math.exp(-t / tau))) / full
        return 1 - tau / full * (math.exp(full / tau) - 1) * math.exp(-t / tau)

    low, high = 0.0, full + 20 * tau
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if level(middle) < 0.5 else (low, middle)
    return low - full / 2


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """inv_1 into ladder_metal2_2mm at tt_1p20V_25C, timed by OpenSTA from our pi's Tcl file."""
    folder = tmp_path_factory.mktemp("hand")
    cfg = config.load()
    everything = read_spef(ROOT / "tests" / "cases" / "ladder_metal2_2mm.spef")
    net = join(everything[0], everything)
    point = Point(SLEW, SINK_LOAD)
    model = fit_pi(net, {sink: SINK_LOAD + PIN for sink in net.sinks}, cell="sg13g2_inv_1")
    copy = Copy(1, net, point, model)
    arc = cfg.drivers["sg13g2_inv_1"]
    library = read_library(LIBERTY)
    verilog = folder / "paths.v"
    cases = write_verilog(verilog, [copy], library, arc, {net.name: receiver_arcs(cfg, net)})
    reduced = [reduced_copy(copy, arc)]
    write_rnet(folder / "paths.spef", reduced, design="paths", program="avtrunc paths")
    write_pi_tcl(folder / "paths.tcl", reduced, read_header(LIBERTY))
    write_rnet(folder / "detailed.spef", [], design="paths", program="avtrunc paths",
               detailed=[detailed_copy(copy, arc)])
    pins = list(copy.sinks.values())
    arcs = [driver_arc_pins(copy, arc)]
    timing = time_paths(folder, "tcl", LIBERTY, verilog, "paths", {copy.port: SLEW}, cases, pins, arcs,
                        tcl=[folder / "paths.tcl"])
    return timing, pins[0], arcs[0], model


def hand_sum(timing, arcs, model, rising, swap=False, cell_factor=1.0, wire_factor=1.0):
    """Cell delay from the table at the point's slew and OpenSTA's Ceff, plus the Elmore pole on the
    driver's output ramp."""
    edge = "rise" if rising else "fall"
    found = [item for item in timing.arcs[arcs] if item.to_edge == edge]
    assert found and len({item.ceff for item in found}) == 1
    ceff = found[0].ceff * 1e12
    own = ("cell_fall", "fall_transition") if rising == swap else ("cell_rise", "rise_transition")
    cell = by_hand(own[0], SLEW * 1e9, ceff) * 1e-9
    output_slew = by_hand(own[1], SLEW * 1e9, ceff) * 1e-9
    (elmore,) = model.elmore.values()
    wire = ramp_through_pole(output_slew / 0.6, wire_factor * elmore)
    return cell_factor * cell + wire


@pytest.mark.parametrize("rising", [True, False])
def test_the_arrival_is_the_table_delay_plus_the_wire(timed, rising):
    timing, pin, arcs, model = timed
    arrival = timing.arrival[pin][0 if rising else 1]
    assert hand_sum(timing, arcs, model, rising) == pytest.approx(arrival, rel=0.01)

    # a factor of 2 on either part, or the other edge's table, is caught
    for wrong in (dict(cell_factor=2.0), dict(cell_factor=0.5), dict(wire_factor=2.0), dict(wire_factor=0.5),
                  dict(swap=True)):
        assert hand_sum(timing, arcs, model, rising, **wrong) != pytest.approx(arrival, rel=0.01), wrong


def test_the_hand_interpolation_is_off_the_grid_in_both_axes(timed):
    timing, _, arcs, _ = timed
    slews, loads, _ = table("cell_rise")
    ceff = timing.arcs[arcs][0].ceff * 1e12
    assert SLEW * 1e9 not in slews and ceff not in loads
    assert slews[0] < SLEW * 1e9 < slews[-1] and loads[0] < ceff < loads[-1]


def through_pole(driver_slew, elmore):
    """The slew at a load: the driver's slew and the 20 % to 80 % time of one pole, in quadrature."""
    return math.hypot(driver_slew, math.log(4) * elmore)


@pytest.mark.parametrize("rising", [True, False])
def test_the_receiver_pin_slew_is_the_driver_slew_through_the_elmore_pole(timed, rising):
    timing, pin, arcs, model = timed
    index, other = (0, 1) if rising else (1, 0)
    (elmore,) = model.elmore.values()
    driver = timing.slew[arcs[1]]
    sink = timing.slew[pin][index]
    assert through_pole(driver[index], elmore) == pytest.approx(sink, rel=0.02)
    for wrong in (through_pole(driver[index], 2 * elmore), through_pole(driver[other], elmore),
                  through_pole(2 * driver[index], elmore), through_pole(driver[index] / 2, elmore)):
        assert wrong != pytest.approx(sink, rel=0.02)

    # OpenSTA's driver waveform lies within a fifth of its table's slew at Ceff, which anchors the
    # scale, and the ratio of its two edges follows the tables, which catches a swapped edge
    tables = {}
    for edge, kind in (("rise", "rise_transition"), ("fall", "fall_transition")):
        (ceff,) = {item.ceff for item in timing.arcs[arcs] if item.to_edge == edge}
        tables[edge] = by_hand(kind, SLEW * 1e9, ceff * 1e12) * 1e-9
    own, swapped = ("rise", "fall") if rising else ("fall", "rise")
    assert tables[own] == pytest.approx(driver[index], rel=0.2)
    assert 2 * tables[own] != pytest.approx(driver[index], rel=0.2)
    assert tables[own] / tables[swapped] == pytest.approx(driver[index] / driver[other], rel=0.1)
    assert tables[swapped] / tables[own] != pytest.approx(driver[index] / driver[other], rel=0.1)
