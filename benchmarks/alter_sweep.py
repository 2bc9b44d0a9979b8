"""Proof sweep by alter on one loaded deck against a reload of the deck for every point."""

import math
import shutil
import statistics
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from avtrunc import config as configuration
from avtrunc import kit, liberty
from avtrunc.cli import Parser, UsageError
from avtrunc.errors import InputError, SimulationError
from avtrunc.parasitics.spef import read_spef
from avtrunc.proof.bench import Bench, first_window
from avtrunc.proof.decks import Decks
from avtrunc.liberty.axes import driver_grid  # noqa: E402
from avtrunc.proof.points import grid_points
from avtrunc.spice import engine
from avtrunc.spice.measure import Edge, Thresholds

DRIVER = "sg13g2_inv_1"
CASE = "ladder_metal2_2mm"
CORNER = "tt_1p20V_25C"
CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
MODES = ("alter", "reload")

# Both modes run the same alters on the same deck text, so their delays should agree to rounding.
AGREEMENT = 1e-6


class BenchmarkError(Exception):
    """The two modes did not do equal, fresh work."""


@dataclass
class Sweep:
    net: object
    points: list
    windows: dict
    deck: str
    runs: list
    bench: Bench

    def tasks(self, mode):
        if mode == "alter":
            return [engine.Task(self.deck, list(self.runs))]
        return [engine.Task(self.deck, [run]) for run in self.runs]


@dataclass
class Timing:
    mode: str
    seconds: float
    decks: int
    runs: int
    results: list


def arguments(argv):
    parser = Parser(prog="alter_sweep", description="time a proof sweep by alter against a reload per point")
    parser.add_argument("--points", type=int, default=None, help="use the first N grid points (default all)")
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--dir", default="build/bench/alter_sweep")
    args = parser.parse_args(argv)
    if args.points is not None and args.points < 1:
        parser.error(f"--points needs 1 or more, got {args.points}")
    if args.repeats < 1:
        parser.error(f"--repeats needs 1 or more, got {args.repeats}")
    return args


def build(folder, count):
    """The full-net proof deck and one alter run for each of the first `count` grid points."""
    cfg = configuration.load()
    corner = cfg.corner(CORNER)
    spef = CASES / f"{CASE}.spef"
    found = [net for net in read_spef(spef) if net.name == CASE]
    if not found:
        raise InputError(spef, None, f"no net named {CASE}")
    net = found[0]
    full = CASES / f"{CASE}.sp"
    if not full.is_file():
        raise InputError(full, None, "missing full netlist of the case")

    header = liberty.read_header()
    if header.input_rise != header.output_rise:
        raise InputError(header.path, None, "input and output delay thresholds differ; the bench takes one")
    thresholds = Thresholds(header.input_rise, header.slew_lower_rise, header.slew_upper_rise)

    slews, loads = driver_grid(cfg, DRIVER, corner)
    intervals = cfg.proof["intervals"]
    try:
        points = grid_points(slews, loads, intervals, intervals)
    except ValueError as error:
        raise InputError(cfg.path, None, f"proof points of {DRIVER}: {error}") from None
    if count is not None:
        if count > len(points):
            raise UsageError(f"alter_sweep: --points {count} is more than the {len(points)} grid points of {DRIVER}")
        points = points[:count]

    # kit files, as prove writes them when signoff hands none
    folder.mkdir(parents=True, exist_ok=True)
    model_header = folder / "header.sp"
    model_header.write_text(kit.model_header(corner, cfg.seeds.get("ngspice", 1)))
    netlist = folder / "cells.sp"
    netlist.write_text("\n".join(kit.cell_subckt(cell) for cell in sorted({DRIVER, cfg.receiver.cell})) + "\n")

    decks = Decks(cfg, DRIVER, corner.vdd, model_header.resolve(), netlist.resolve(), thresholds)
    bench = Bench(cfg, corner, DRIVER, decks, folder, kit.kit_root() / kit.SPICEINIT, kit.environment())
    factor = cfg.proof["window_factor"]
    windows = {point: first_window(net, point, decks.ramp(point.slew), factor) for point in points}
    deck = decks.proof(net, "full", CASE, full.read_text(), points[0], windows[points[0]])
    runs = [bench.run(net, point, windows[point]) for point in points]
    return Sweep(net, points, windows, deck, runs, bench)


def time_mode(sweep, mode, folder):
    """One mode on one worker, with its own empty cache so that every run is simulated."""
    tasks = sweep.tasks(mode)
    root = Path(tempfile.mkdtemp(prefix=f"{mode}-", dir=folder))
    try:
        start = time.perf_counter()
        results = engine.run_tasks(tasks, jobs=1, root=root, spiceinit=sweep.bench.spiceinit,
                                   env=sweep.bench.env, runs=root / "run")
        seconds = time.perf_counter() - start
    finally:
        shutil.rmtree(root, ignore_errors=True)

    flat = [result for runs in results for result in runs]
    cached = sum(result.cached for result in flat)
    if cached:
        raise BenchmarkError(f"{mode}: {cached} of {len(flat)} results came from the cache")
    failed = [result.error for result in flat if not result.ok]
    if failed:
        raise SimulationError(f"{mode}: {len(failed)} of {len(flat)} runs failed, the first: {failed[0]}")
    decks = sum(1 for runs in results if runs)
    return Timing(mode, seconds, decks, len(flat), flat)


def relative_difference(first, second):
    scale = max(abs(first), abs(second))
    return abs(first - second) / scale if scale else 0.0


def compare_edges(label, first, second, limit=AGREEMENT):
    """Largest relative delay difference of two modes' edges {(sink, rising): Edge}; fails past limit."""
    if first.keys() != second.keys():
        raise BenchmarkError(f"{label}: the modes measured different edges")
    worst = 0.0
    for key in first:
        for edge in (first[key], second[key]):
            if not isinstance(edge, Edge):
                raise BenchmarkError(f"{label}: sink {key[0]} {'rise' if key[1] else 'fall'} did not finish "
                                     f"inside its window")
        difference = relative_difference(first[key].delay, second[key].delay)
        if difference > limit:
            raise BenchmarkError(f"{label}: sink {key[0]} {'rise' if key[1] else 'fall'} delay "
                                 f"{first[key].delay:.9g} s against {second[key].delay:.9g} s, "
                                 f"{difference:.3g} relative (limit {limit:g})")
        worst = max(worst, difference)
    return worst


def agreement(sweep, alter, reload):
    worst = 0.0
    for point, first, second in zip(sweep.points, alter.results, reload.results):
        window = sweep.windows[point]
        label = f"point at slew {point.slew:.4g} s, load {point.load:.4g} F"
        worst = max(worst, compare_edges(label, sweep.bench.sink_edges(sweep.net, first, point, window),
                                         sweep.bench.sink_edges(sweep.net, second, point, window)))
    return worst


def report(timings, ratios, worst, version):
    lines = [f"{'mode':8}{'decks loaded':>14}{'ngspice runs':>14}{'seconds':>10}{'runs per second':>17}"]
    for mode in MODES:
        mine = [timing for timing in timings if timing.mode == mode]
        seconds = statistics.median(timing.seconds for timing in mine)
        lines.append(f"{mode:8}{mine[0].decks:14d}{mine[0].runs:14d}{seconds:10.3f}{mine[0].runs / seconds:17.3f}")
    lines.append(f"largest relative delay difference between modes: {worst:.3g} (limit {AGREEMENT:g})")
    lines.append(f"alter_speedup = {statistics.median(ratios):.3f}")
    lines.append(f"ngspice_version = {version}")
    return "\n".join(lines)


def main(argv=None):
    try:
        args = arguments(argv)
        folder = Path(args.dir).resolve()
        sweep = build(folder, args.points)

        # The version is read here, so the timed calls find it in memory and start no probe.
        scratch = Path(tempfile.mkdtemp(prefix="version-", dir=folder))
        try:
            version = engine._version(scratch)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)

        print(f"alter sweep: {DRIVER} into {CASE} at {CORNER}, {len(sweep.points)} points, "
              f"{args.repeats} repeats, one ngspice worker")
        timings, ratios, worst = [], [], 0.0
        for repeat in range(args.repeats):
            order = MODES if repeat % 2 == 0 else MODES[::-1]
            pair = {mode: time_mode(sweep, mode, folder) for mode in order}
            alter, reload = pair["alter"], pair["reload"]
            if alter.runs != reload.runs:
                raise BenchmarkError(f"the modes ran {alter.runs} and {reload.runs} points")
            worst = max(worst, agreement(sweep, alter, reload))
            ratios.append(reload.seconds / alter.seconds)
            timings += [alter, reload]
            print(f"repeat {repeat + 1} ({order[0]} first): alter {alter.seconds:.3f} s, "
                  f"reload {reload.seconds:.3f} s, ratio {ratios[-1]:.3f}")
        if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
            raise BenchmarkError(f"a ratio is not a positive number: {ratios}")
        print()
        print(report(timings, ratios, worst, version))
        return 0
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    except (InputError, SimulationError, BenchmarkError) as error:
        # an input error is one line; a failed run keeps the ngspice lines after its first
        text = " ".join(str(error).split()) if isinstance(error, InputError) else str(error)
        print(f"alter_sweep: {text}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
