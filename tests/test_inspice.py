# The proof deck through InSpice's own ngspice binding against our engine

import json
import os
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy
import pytest

from avtrunc import config, kit, liberty
from avtrunc.parasitics.spef import read_spef
from avtrunc.proof.bench import Bench, first_window
from avtrunc.proof.decks import Decks
from avtrunc.liberty.axes import driver_grid
from avtrunc.proof.points import grid_points
from avtrunc.spice import engine
from avtrunc.spice.measure import Edge, Thresholds

CASES = Path(__file__).parent / "cases"
DRIVER = "sg13g2_inv_1"
CASE = "ladder_metal2_2mm"
AGREEMENT = 0.001

# libngspice reads .spiceinit from the working folder at start-up, and a second instance must
# not live in the pytest process, so InSpice runs in a child started in the deck's folder.
CHILD = """
import json, sys, numpy
from InSpice.Spice.NgSpice.Shared import NgSpiceShared
commands, names = json.loads(sys.argv[1])
spice = NgSpiceShared.new_instance()
spice.exec_command("set num_threads=1")
spice.load_circuit(open("deck.sp").read())
for command in commands:
    spice.exec_command(command)
analysis = spice.plot(None, spice.last_plot).to_analysis()
vectors = [analysis.time if name == "time" else analysis[name[2:-1]] for name in names]
numpy.save("vectors.npy", numpy.array(vectors, dtype=float))
"""


@pytest.fixture(scope="module")
def setup(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inspice")
    cfg = config.load()
    corner = cfg.corner("tt_1p20V_25C")
    header = liberty.read_header()
    thresholds = Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)
    (folder / "header.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cells.sp").write_text("".join(kit.cell_subckt(cell) for cell in sorted({DRIVER, cfg.receiver.cell})))
    decks = Decks(cfg, DRIVER, corner.vdd, folder / "header.sp", folder / "cells.sp", thresholds)
    bench = Bench(cfg, corner, DRIVER, decks, folder, kit.kit_root() / kit.SPICEINIT, kit.environment(), root=folder)

    # slew and load at the middles of interval 3, as in the second-simulation test
    slews, loads = driver_grid(cfg, DRIVER, corner)
    [point] = grid_points(slews, loads, [3], [3])
    [net] = [net for net in read_spef(CASES / f"{CASE}.spef") if net.name == CASE]
    window = first_window(net, point, decks.ramp(point.slew), cfg.proof["window_factor"])
    return bench, net, point, window


def deck_and_run(setup, point):
    bench, net, _, window = setup
    deck = bench.decks.proof(net, "full", CASE, (CASES / f"{CASE}.sp").read_text(), point, window)
    return deck, bench.run(net, point, window)


def edges(setup, point, vectors):
    bench, net, _, window = setup
    found = bench.sink_edges(net, engine.Result(True, "", vectors), point, window)
    assert len(found) == 2 and all(isinstance(edge, Edge) for edge in found.values()), found
    return found


def through_engine(setup, point):
    bench = setup[0]
    deck, run = deck_and_run(setup, point)
    [[result]] = engine.run_tasks([engine.Task(deck, [run])], jobs=1, root=bench.folder, spiceinit=bench.spiceinit,
                                  env=bench.env, runs=bench.folder / "engine")
    assert result.ok and not result.cached, result.error
    return edges(setup, point, result.vectors)


def through_inspice(setup, point, name, garble=None):
    bench = setup[0]
    deck, run = deck_and_run(setup, point)
    if garble:
        deck = garble(deck)
    folder = bench.folder / name
    folder.mkdir()
    shutil.copyfile(bench.spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run([sys.executable, "-c", CHILD, json.dumps([[*run.alters, run.analysis], run.vectors])],
                          cwd=folder, env=dict(os.environ, **bench.env), capture_output=True, text=True, timeout=600)
    output = done.stdout[-1500:] + done.stderr[-1500:]
    assert done.returncode == 0, f"InSpice could not run {folder / 'deck.sp'}:\n{output}"
    saved = numpy.load(folder / "vectors.npy")
    assert saved.shape[0] == len(run.vectors) and saved.shape[1] > 100, f"{folder}: vectors of shape {saved.shape}"
    return edges(setup, point, dict(zip(run.vectors, saved)))


def differences(reference, other):
    """Relative difference of delay and slew of every edge, over the reference's value."""
    return {(key[1], quantity): abs(getattr(other[key], quantity) / getattr(reference[key], quantity) - 1)
            for key in reference for quantity in ("delay", "slew")}


@pytest.fixture(scope="module")
def reference(setup):
    return through_engine(setup, setup[2])


def test_inspice_agrees_with_the_engine(setup, reference):
    found = differences(reference, through_inspice(setup, setup[2], "same"))
    assert len(found) == 4
    assert all(value <= AGREEMENT for value in found.values()), found


def test_ten_percent_more_load_is_caught(setup, reference):
    # Every sink's load up by 10 % must show on both edges, so the agreement above is no accident.
    heavier = replace(setup[2], load=setup[2].load * 1.1)
    found = differences(reference, through_inspice(setup, heavier, "heavier"))
    assert len(found) == 4
    assert all(value > AGREEMENT for value in found.values()), found


def test_a_deck_inspice_cannot_run_fails(setup):
    def garble(deck):
        assert f" {DRIVER}\n" in deck
        return deck.replace(f" {DRIVER}\n", " nokit_inv_1\n", 1)

    with pytest.raises(AssertionError, match=r"InSpice could not run .*garbled/deck\.sp"):
        through_inspice(setup, setup[2], "garbled", garble)
