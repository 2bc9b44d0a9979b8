# The full net of a point runs once for every model kind, and a second bench meets it in the cache

from pathlib import Path

import numpy
import pytest

from avtrunc import config
from avtrunc.parasitics.network import join
from avtrunc.parasitics.spef import read_spef
from avtrunc.proof.bench import Bench
from avtrunc.proof.decks import Decks
from avtrunc.proof.models import kinds as model_kinds
from avtrunc.liberty.axes import driver_grid
from avtrunc.proof.points import sample_points
from avtrunc.spice import engine
from avtrunc.spice.measure import Thresholds

ROOT = Path(__file__).resolve().parent.parent
DRIVER = "sg13g2_inv_1"
CASE = "ladder_metal2_2mm"
VDD = 1.2
DELAY = 20e-12


def alter(run, name):
    for command in run.alters:
        if command.startswith(f"alterparam {name}="):
            return float(command.split("=", 1)[1])
    raise AssertionError(f"run without alterparam {name}: {run.alters}")


def waveforms(run, slew_span):
    """An input ramp up and back down, and every sink its inverted copy DELAY later."""
    if run.analysis == "op":
        return {name: numpy.zeros(1) for name in run.vectors}
    ramp = alter(run, "slew") / slew_span
    window = alter(run, "wnd")
    time = numpy.linspace(0.0, 2 * ramp + 2 * window, 4001)
    corners = [0.0, ramp, 2 * ramp, ramp + window, 2 * ramp + window]
    vin = numpy.interp(time, corners, [0.0, 0.0, VDD, VDD, 0.0])
    sink = VDD - numpy.interp(time, [corner + DELAY for corner in corners], [0.0, 0.0, VDD, VDD, 0.0])
    found = {"time": time, "v(in)": vin}
    found.update({name: sink for name in run.vectors if name.startswith("v(") and name != "v(in)"})
    return found


@pytest.fixture
def pool(monkeypatch):
    """The worker pool replaced by waveforms in the test's process; the cache and the tally stay real.

    Returns the title line of every deck that was simulated, once a run.
    """
    titles = []

    def simulate(queue, jobs, runs, spiceinit, env, library, on_result):
        while queue:
            number, lines, missing = queue.popleft()
            for index, alters, analysis, names in missing:
                titles.append(lines[0])
                vectors = waveforms(engine.Run(alters, analysis, names), 0.6)
                on_result(number, index, True, "", vectors, True)

    monkeypatch.setattr(engine, "_simulate", simulate)
    monkeypatch.setattr(engine, "_version", lambda root: "ngspice-fake")
    monkeypatch.setattr(engine, "library_name", lambda: "libngspice-fake")
    return titles


def bench_of(cfg, tmp_path, name):
    header = tmp_path / "header.sp"
    netlist = tmp_path / "cells.sp"
    spiceinit = tmp_path / "spiceinit"
    for path in (header, netlist, spiceinit):
        path.write_text("* stand-in\n")
    decks = Decks(cfg, DRIVER, VDD, header, netlist, Thresholds(0.5, 0.2, 0.8))
    return Bench(cfg, cfg.corner("tt_1p20V_25C"), DRIVER, decks, tmp_path / name, spiceinit, {},
                 root=tmp_path / "cache_root")


def the_net():
    everything = read_spef(ROOT / "tests" / "cases" / f"{CASE}.spef")
    net = join([net for net in everything if net.name == CASE][0], everything)
    return net, {CASE: (CASE, (ROOT / "tests" / "cases" / f"{CASE}.sp").read_text())}


def test_the_full_net_runs_once_a_point_for_two_models(pool, tmp_path):
    cfg = config.load()
    net, subckts = the_net()
    points = sample_points(*driver_grid(cfg, DRIVER, "tt_1p20V_25C"), cfg.proof["sample"])
    points_of = {net.name: points}
    bench = bench_of(cfg, tmp_path, "first")

    window, references = bench.full([net], points_of, subckts)
    after_full = bench.simulated
    kinds = model_kinds(cfg, ["pi", "prima"])
    checked = []
    for kind in kinds:
        outcomes, checks = bench.model(kind, [net], points_of, {net.name: {pin: 3e-15 for pin in net.sinks + net.quiet_sinks}}, window, references)
        assert outcomes and all(check.passes for check in checks)
        assert max(max(outcome.delay_ratio, outcome.slew_ratio) for outcome in outcomes) < 1e-6
        checked.append(checks)

    full = [title for title in pool if "through the full model" in title]
    assert len(points) == 4 and len(full) == len(points) == after_full
    played = {kind.name: sum(f"through the {kind.name} model" in title for title in pool) for kind in kinds}
    assert played == {"pi": len(points), "prima": len(points)}
    # the rest are the DC operating points of the model checks, one a fitted model
    fitted = sum(len(checks) for checks in checked)
    assert len(pool) == len(full) + sum(played.values()) + fitted
    assert (bench.simulated, bench.cached) == (len(pool), 0)


def test_a_second_bench_takes_the_full_net_from_the_cache(pool, tmp_path):
    cfg = config.load()
    net, subckts = the_net()
    points = sample_points(*driver_grid(cfg, DRIVER, "tt_1p20V_25C"), cfg.proof["sample"])
    first = bench_of(cfg, tmp_path, "first")
    window, references = first.full([net], {net.name: points}, subckts)
    simulated = len(pool)

    second = bench_of(cfg, tmp_path, "second")
    again, measured = second.full([net], {net.name: points}, subckts)
    assert len(pool) == simulated
    assert (second.simulated, second.cached) == (0, len(points))
    assert again == window
    assert {key: {edge: (value.delay, value.slew) for edge, value in edges.items()}
            for key, edges in measured.items()} == \
        {key: {edge: (value.delay, value.slew) for edge, value in edges.items()} for key, edges in references.items()}
