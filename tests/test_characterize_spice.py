from pathlib import Path

import numpy
import pytest

from avtrunc import config, kit, liberty
from avtrunc.characterize.cells import load_cell
from avtrunc.characterize.command import thresholds
from avtrunc.characterize.grid import library_grid
from avtrunc.characterize.runs import Runs, arc_leakage
from avtrunc.spice import engine
from proving import batch_meas

CELL = "sg13g2_inv_1"
CORNER = "ss_0p675V_125C"

# agreement of the characteriser with batch ngspice, relative
TOLERANCE = 0.005


def characteriser(folder, corner_name, cell_name):
    """The characteriser's runs for one cell at one corner, with their model header in folder."""
    cfg = config.load()
    corner = cfg.corner(corner_name)
    _, levels = thresholds()
    cell = load_cell(cell_name, folder / "cells")
    header = folder / "header.sp"
    header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    return cfg, corner, cell, Runs(cfg, corner, header.resolve(), levels, folder)


@pytest.fixture(scope="module")
def inv_point(tmp_path_factory):
    """inv_1 at the slow low-supply corner, at the grid point of the kit's index values 0.3294 ns and
    0.18 pF: the characteriser's measurement, its raw run and what the run needs to be read again."""
    folder = tmp_path_factory.mktemp("inv")
    cfg, corner, cell, runs = characteriser(folder, CORNER, CELL)
    arc = cell.arcs()[0]
    slews, loads = library_grid(cfg, arc, corner)
    point = (slews[[round(slew * 1e13) for slew in slews].index(3294)],
             loads[[round(load * 1e16) for load in loads].index(1800)])
    leakage = runs.leakage(cell)
    static = arc_leakage(cell, arc, leakage, corner.vdd)
    measured = runs.arcs([(cell, arc, [point], (slews[0], loads[-1]), static)])[0][point]

    # the same runs again, for their vectors
    deck = runs.arc_deck(cell, arc, slews[0], loads[-1], 1e-9)
    results = runs.simulate([engine.Task(deck, runs.point_runs(*point, measured.window))])[0]
    assert all(result.ok for result in results), [result.error for result in results]
    return {"cfg": cfg, "corner": corner, "runs": runs, "cell": cell, "arc": arc, "point": point,
            "measured": measured, "vectors": [result.vectors for result in results], "static": static,
            "leakage": leakage}


def batch_edge(folder, corner, cell, ports, levels, slew, load, hold, input_rising, pulse=False):
    """Delay and slew of the output edge that follows one input ramp, from batch ngspice with .meas.

    The deck is written here. The input sits at its first level in the operating point and ramps
    after 1 ns. With pulse, it first makes the opposite edge and is held there for hold before the
    measured edge, as a pulse of the old characteriser did. levels holds the side inputs' rails.
    """
    cfg = config.load()
    header = liberty.read_header()
    vdd = corner.vdd
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cell.sp").write_text(kit.cell_subckt(cell))
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    lead = 1e-9
    first, last = (0.0, vdd) if input_rising else (vdd, 0.0)
    shape = [(0.0, first), (lead, first), (lead + ramp, last)]
    if pulse:
        shape = [(0.0, last), (lead, last), (lead + ramp, first), (lead + ramp + hold, first),
                 (lead + 2 * ramp + hold, last)]
    end = shape[-1][0] + hold
    half = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    edge = "RISE" if input_rising else "FALL"
    sources = [f"v{name.lower()} {name.lower()} 0 {vdd * level}" for name, level in levels.items()]
    nodes = " ".join({"VDD": "vdd", "VSS": "0"}.get(port, port.lower()) for port in ports)
    lines = [
        f"* {cell} at {corner.name}, one point, measured by ngspice itself",
        ".include models.sp",
        ".include cell.sp",
        f"vsupply vdd 0 {vdd}",
        *sources,
        "vin in 0 pwl(" + " ".join(f"{time:.6e} {value}" for time, value in shape) + ")",
        f"xdut {nodes} {cell}",
        f"cload out 0 {load:.6e}",
        f".tran 1p {end:.6e} 0 {ramp / 500:.6e}",
        f".meas tran delay TRIG v(in) VAL={half} {edge}=LAST TARG v(out) VAL={half} CROSS=LAST",
        f".meas tran t_low TRIG AT=0 TARG v(out) VAL={low} CROSS=LAST",
        f".meas tran t_high TRIG AT=0 TARG v(out) VAL={high} CROSS=LAST",
        ".end",
    ]
    found = batch_meas(folder, "batch.sp", lines, ["delay", "t_low", "t_high"])
    assert found["delay"] > 0
    return found["delay"], abs(found["t_high"] - found["t_low"])


def batch_edges(folder, corner, slew, load, hold):
    """Delay and slew of both output edges of inv_1, each from its own batch deck."""
    ports = [{"A": "in", "Y": "out"}.get(port, port) for port in kit.cell_ports(CELL)]
    found = {}
    for input_rising, output in ((True, "fall"), (False, "rise")):
        delay, slew_out = batch_edge(folder / output, corner, CELL, ports, {}, slew, load, hold, input_rising)
        found[f"{output}_delay"], found[f"{output}_slew"] = delay, slew_out
    return found


def test_grid_point_agrees_with_batch_ngspice(tmp_path, inv_point):
    measured = inv_point["measured"]
    slew, load = inv_point["point"]
    batch = batch_edges(tmp_path / "batch", inv_point["corner"], slew, load, measured.window)
    assert measured.rise.delay == pytest.approx(batch["rise_delay"], rel=TOLERANCE, abs=0)
    assert measured.fall.delay == pytest.approx(batch["fall_delay"], rel=TOLERANCE, abs=0)
    assert measured.rise.slew == pytest.approx(batch["rise_slew"], rel=TOLERANCE, abs=0)
    assert measured.fall.slew == pytest.approx(batch["fall_slew"], rel=TOLERANCE, abs=0)

    # a swapped edge or a factor of 2 would not pass
    assert measured.rise.delay != pytest.approx(batch["fall_delay"], rel=TOLERANCE, abs=0)
    assert 2 * measured.fall.slew != pytest.approx(batch["fall_slew"], rel=TOLERANCE, abs=0)


def hand_energy(inv_point, output_rising):
    """Internal energy of one output edge worked out here: the supply's charge over the edge's
    window, less the load capacitor's charge C times its voltage step where the output rises, less
    each static state's leakage for its share of the window, times the supply."""
    runs = inv_point["runs"]
    vdd = inv_point["corner"].vdd
    slew, load = inv_point["point"]
    window = inv_point["measured"].window
    ramp = runs.ramp(slew)

    # the inverter's output rises while its input falls, in the second run of the point
    input_rising = not output_rising
    vectors = inv_point["vectors"][0 if input_rising else 1]
    start = 0.0
    stop = start + ramp + window
    time = vectors["time"]
    inside = (time >= start) & (time <= stop)
    t, supply, out = time[inside], -vectors["vdd#branch"][inside], vectors["v(out)"][inside]
    charge = float(numpy.sum((supply[1:] + supply[:-1]) / 2 * numpy.diff(t)))
    if output_rising:
        charge -= load * (out[-1] - out[0])

    # leakage of the state before the input's 50 % crossing, then of the state after it
    low, high = inv_point["static"]
    before, after = (low, high) if input_rising else (high, low)
    vin = vectors["v(in)"][inside]
    level = 0.5 * vdd
    index = numpy.nonzero((vin[:-1] < level) != (vin[1:] < level))[0][-1]
    crossing = t[index] + (level - vin[index]) * (t[index + 1] - t[index]) / (vin[index + 1] - vin[index])
    charge -= before * (crossing - t[0]) + after * (t[-1] - crossing)
    return vdd * charge


def test_internal_energy_against_a_hand_calculation(inv_point):
    measured = inv_point["measured"]
    rise, fall = hand_energy(inv_point, True), hand_energy(inv_point, False)
    assert measured.rise.energy == pytest.approx(rise, rel=0.02, abs=0)
    assert measured.fall.energy == pytest.approx(fall, rel=0.02, abs=0)

    # the two edges differ by far more than the tolerance, so a swapped edge or a factor of 2 fails
    assert abs(rise - fall) > 0.2 * max(abs(rise), abs(fall))
    assert 2 * measured.rise.energy != pytest.approx(rise, rel=0.02, abs=0)
    assert measured.rise.energy != pytest.approx(fall, rel=0.02, abs=0)


def test_leakage_follows_the_input_state(inv_point):
    # the inverter's two states leak differently, and each value is the supply current at its
    # operating point times the supply
    leakage = inv_point["leakage"]
    assert sorted(leakage) == [(0,), (1,)]
    assert all(watts > 0 for watts in leakage.values())
    low, high = inv_point["static"]
    vdd = inv_point["corner"].vdd
    assert low * vdd == pytest.approx(leakage[(0,)], abs=0) and high * vdd == pytest.approx(leakage[(1,)], abs=0)
    assert leakage[(0,)] != pytest.approx(leakage[(1,)], rel=0.05, abs=0)


# xnor2_1 pin A in both side states, against a deck written here

XNOR_CORNER = "tt_0p75V_25C"
XNOR_POINT = (0.3294e-9, 0.0941e-12)


@pytest.fixture(scope="module")
def xnor_a(tmp_path_factory):
    """{B level: Measured} of xnor2_1 pin A at one point at tt_0p75V_25C, from the characteriser."""
    folder = tmp_path_factory.mktemp("xnor")
    cfg, corner, cell, runs = characteriser(folder, XNOR_CORNER, "sg13g2_xnor2_1")
    leakage = runs.leakage(cell)
    arcs = cell.states("A")
    jobs = []
    for arc in arcs:
        slews, loads = library_grid(cfg, arc, corner)
        jobs.append((cell, arc, [XNOR_POINT], (slews[0], loads[-1]), arc_leakage(cell, arc, leakage, corner.vdd)))
    found = runs.arcs(jobs)
    return {arc.levels["B"]: (arc, tables[XNOR_POINT]) for arc, tables in zip(arcs, found)}, corner


def xnor_batch(folder, corner, level, hold):
    """Delays and slews of Y as A rises and as A falls, each from its own deck, with B held at level."""
    slew, load = XNOR_POINT
    ports = [{"A": "in", "Y": "out"}.get(port, port) for port in kit.cell_ports("sg13g2_xnor2_1")]
    found = {}
    for input_rising in (True, False):
        # Y follows A when B is 1 and inverts it when B is 0
        output = "rise" if input_rising == bool(level) else "fall"
        delay, slew_out = batch_edge(folder / output, corner, "sg13g2_xnor2_1", ports, {"B": level}, slew, load,
                                     hold, input_rising)
        found[f"{output}_delay"], found[f"{output}_slew"] = delay, slew_out
    return found


@pytest.mark.parametrize("level, sense", [(0, "negative_unate"), (1, "positive_unate")])
def test_xnor2_pin_a_in_both_senses_agrees_with_batch_ngspice(tmp_path, xnor_a, level, sense):
    by_level, corner = xnor_a
    arc, measured = by_level[level]
    assert arc.sense == sense and arc.when == ("B" if level else "!B")
    batch = xnor_batch(tmp_path / "batch", corner, level, measured.window)
    assert measured.rise.delay == pytest.approx(batch["rise_delay"], rel=TOLERANCE)
    assert measured.fall.delay == pytest.approx(batch["fall_delay"], rel=TOLERANCE)
    assert measured.rise.slew == pytest.approx(batch["rise_slew"], rel=TOLERANCE)
    assert measured.fall.slew == pytest.approx(batch["fall_slew"], rel=TOLERANCE)

    # the two senses differ by more than the tolerance, so a swapped side state would not pass
    other = by_level[1 - level][1]
    assert other.rise.delay != pytest.approx(batch["rise_delay"], rel=TOLERANCE)


# a221oi_1 A1 with A2 high at ss_1p08V_125C: the rising output after a long hold of A1 is slower
# than after a short one, because the inner nodes of the pull-up stack have had time to settle

A221_CORNER = "ss_1p08V_125C"
A221_POINT = (0.0576e-9, 0.0024e-12)


def test_an_edge_starts_from_the_settled_input(tmp_path):
    cfg, corner, cell, runs = characteriser(tmp_path, A221_CORNER, "sg13g2_a221oi_1")
    arc = cell.arc("A1", {"A2": 1, "B1": 0, "B2": 0, "C1": 0})
    slews, loads = library_grid(cfg, arc, corner)
    static = arc_leakage(cell, arc, runs.leakage(cell), corner.vdd)
    measured = runs.arcs([(cell, arc, [A221_POINT], (slews[0], loads[-1]), static)])[0][A221_POINT]

    ports = [{"A1": "in", "Y": "out"}.get(port, port) for port in kit.cell_ports(cell.name)]
    side = {"A2": 1, "B1": 0, "B2": 0, "C1": 0}
    settled, _ = batch_edge(tmp_path / "settled", corner, cell.name, ports, side, *A221_POINT, measured.window,
                            False)
    short, _ = batch_edge(tmp_path / "short", corner, cell.name, ports, side, *A221_POINT, 1e-9, False,
                          pulse=True)
    assert measured.rise.delay == pytest.approx(settled, rel=TOLERANCE)

    # one nanosecond of hold gives a rising delay more than 5 % shorter, which the table must not take
    assert short < 0.95 * settled
    assert measured.rise.delay != pytest.approx(short, rel=0.05)
