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


@pytest.fixture(scope="module")
def inv_point(tmp_path_factory):
    """inv_1 at the slow low-supply corner, at the grid point of the kit's index values 0.3294 ns and
    0.18 pF: the characteriser's measurement, its raw run and what the run needs to be read again."""
    folder = tmp_path_factory.mktemp("inv")
    cfg = config.load()
    corner = cfg.corner(CORNER)
    _, levels = thresholds()
    cell = load_cell(CELL, folder / "cells")
    arc = cell.arcs()[0]
    slews, loads = library_grid(cfg, arc, corner)
    point = (slews[[round(slew * 1e13) for slew in slews].index(3294)],
             loads[[round(load * 1e16) for load in loads].index(1800)])
    header = folder / "header.sp"
    header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    runs = Runs(cfg, corner, header.resolve(), levels, folder)
    leakage = runs.leakage(cell)
    static = arc_leakage(cell, arc, leakage, corner.vdd)
    measured = runs.arcs([(cell, arc, [point], (slews[0], loads[-1]), static)])[0][point]

    # the same run again, for its vectors
    deck = runs.arc_deck(cell, arc, slews[0], loads[-1], 1e-9)
    result = runs.simulate([engine.Task(deck, [runs.point_run(*point, measured.window)])])[0][0]
    assert result.ok, result.error
    return {"cfg": cfg, "corner": corner, "runs": runs, "cell": cell, "arc": arc, "point": point,
            "measured": measured, "vectors": result.vectors, "static": static, "leakage": leakage}


def batch_edges(folder, corner, slew, load, hold):
    """Delay and slew of both output edges of inv_1 from batch ngspice with .meas, its deck written here."""
    cfg = config.load()
    header = liberty.read_header()
    vdd = corner.vdd
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cell.sp").write_text(kit.cell_subckt(CELL))
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    lead = 1e-9
    falling = lead + ramp + hold
    end = falling + ramp + hold
    half = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    lines = [
        f"* inv_1 at {corner.name}, one grid point, measured by ngspice itself",
        ".include models.sp",
        ".include cell.sp",
        f"vsupply vdd 0 {vdd}",
        f"vin a 0 pwl(0 0 {lead:.6e} 0 {lead + ramp:.6e} {vdd} {falling:.6e} {vdd} {falling + ramp:.6e} 0)",
        "xinv y a vdd 0 sg13g2_inv_1",
        f"cload y 0 {load:.6e}",
        f".tran 1p {end:.6e} 0 {ramp / 500:.6e}",
        f".meas tran fall_delay TRIG v(a) VAL={half} RISE=1 TARG v(y) VAL={half} FALL=1",
        f".meas tran rise_delay TRIG v(a) VAL={half} FALL=1 TARG v(y) VAL={half} RISE=1",
        f".meas tran fall_slew TRIG v(y) VAL={high} FALL=1 TARG v(y) VAL={low} FALL=1",
        f".meas tran rise_slew TRIG v(y) VAL={low} RISE=1 TARG v(y) VAL={high} RISE=1",
        ".end",
    ]
    found = batch_meas(folder, "batch.sp", lines, ["fall_delay", "rise_delay", "fall_slew", "rise_slew"])
    assert all(value > 0 for value in found.values())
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
    vectors = inv_point["vectors"]
    runs = inv_point["runs"]
    vdd = inv_point["corner"].vdd
    slew, load = inv_point["point"]
    window = inv_point["measured"].window
    ramp = runs.ramp(slew)

    # the inverter's output rises while its input falls, in the second half of the pulse
    input_rising = not output_rising
    start = 0.0 if input_rising else ramp + window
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
    cfg = config.load()
    corner = cfg.corner(XNOR_CORNER)
    _, levels = thresholds()
    cell = load_cell("sg13g2_xnor2_1", folder / "cells")
    header = folder / "header.sp"
    header.write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    runs = Runs(cfg, corner, header.resolve(), levels, folder)
    leakage = runs.leakage(cell)
    arcs = cell.states("A")
    jobs = []
    for arc in arcs:
        slews, loads = library_grid(cfg, arc, corner)
        jobs.append((cell, arc, [XNOR_POINT], (slews[0], loads[-1]), arc_leakage(cell, arc, leakage, corner.vdd)))
    found = runs.arcs(jobs)
    return {arc.levels["B"]: (arc, tables[XNOR_POINT]) for arc, tables in zip(arcs, found)}, corner


def xnor_batch(folder, corner, level, hold):
    """Delays and slews of Y as A rises then falls with B held at level, by ngspice's own .meas."""
    cfg = config.load()
    header = liberty.read_header()
    vdd = corner.vdd
    slew, load = XNOR_POINT
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "models.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cell.sp").write_text(kit.cell_subckt("sg13g2_xnor2_1"))
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    lead = 1e-9
    falling = lead + ramp + hold
    end = falling + ramp + hold
    half = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    # Y follows A when B is 1 and inverts it when B is 0
    first, second = ("RISE", "FALL") if level else ("FALL", "RISE")
    lines = [
        f"* xnor2_1 pin A with B at {level}, {corner.name}, measured by ngspice itself",
        ".include models.sp",
        ".include cell.sp",
        f"vsupply vdd 0 {vdd}",
        f"vb b 0 {vdd * level}",
        f"va a 0 pwl(0 0 {lead:.6e} 0 {lead + ramp:.6e} {vdd} {falling:.6e} {vdd} {falling + ramp:.6e} 0)",
        "xdut y a b vdd 0 sg13g2_xnor2_1",
        f"cload y 0 {load:.6e}",
        f".tran 1p {end:.6e} 0 {ramp / 500:.6e}",
        f".meas tran in_rise_delay TRIG v(a) VAL={half} RISE=1 TARG v(y) VAL={half} {first}=1",
        f".meas tran in_fall_delay TRIG v(a) VAL={half} FALL=1 TARG v(y) VAL={half} {second}=1",
        f".meas tran rise_slew TRIG v(y) VAL={low} RISE=1 TARG v(y) VAL={high} RISE=1",
        f".meas tran fall_slew TRIG v(y) VAL={high} FALL=1 TARG v(y) VAL={low} FALL=1",
        ".end",
    ]
    found = batch_meas(folder, "batch.sp", lines, ["in_rise_delay", "in_fall_delay", "rise_slew", "fall_slew"])
    rise_delay, fall_delay = ((found["in_rise_delay"], found["in_fall_delay"]) if level
                              else (found["in_fall_delay"], found["in_rise_delay"]))
    return {"rise_delay": rise_delay, "fall_delay": fall_delay,
            "rise_slew": found["rise_slew"], "fall_slew": found["fall_slew"]}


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
