"""Time and peak memory of the dense balanced-truncation route against scipy's Lyapunov solver."""

import gc
import json
import os
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
import scipy
import scipy.linalg

from avtrunc.cli import Parser, UsageError
from avtrunc.errors import InputError
from avtrunc.parasitics import mna
from avtrunc.parasitics.network import Net
from avtrunc.reduce import bt

HERE = Path(__file__).resolve().parent

# Metal2-like section; the tree draws each value within ±50 % of these
SECTION_OHM = 8.8
SECTION_FARAD = 1.5e-15
SPREAD = 0.5

# chance that a new tree node extends the last branch rather than hanging off any earlier node
EXTEND = 0.9

SINKS = 6
SEED = 1
ORDER = 4

# largest |σ_ours − σ_scipy| / σ1 over the values above the zero threshold
AGREEMENT = 1e-8

# the ladder at its full size by our route, on one core
LADDER_STATES = 3000
LADDER_SECONDS = 20.0
LADDER_BYTES = 2e9

# Each run has its own interpreter, so the peak resident memory is that run's alone.
CHILD = "import sys; sys.path.insert(0, sys.argv[1]); import bt_dense; sys.exit(bt_dense.child(sys.argv[2]))"


class BenchmarkError(Exception):
    """A net that could not be built, reduced or compared."""


@dataclass
class Run:
    net: str
    route: str
    states: int
    seconds: float
    steps: dict
    baseline_kilobytes: int
    peak_kilobytes: int
    hankel: list


@dataclass
class Agreement:
    threshold: float
    compared: int
    absolute: float
    relative: float


def arguments(argv):
    parser = Parser(prog="bt_dense", description="time dense balanced truncation against scipy's Lyapunov solver")
    parser.add_argument("--states-ladder", type=int, default=LADDER_STATES, help="inner nodes of the ladder")
    parser.add_argument("--states-tree", type=int, default=1000, help="inner nodes of the tree")
    parser.add_argument("--no-scipy", action="store_true", help="skip scipy's route")
    args = parser.parse_args(argv)
    for option, least in (("states_ladder", ORDER + 1), ("states_tree", max(ORDER + 1, SINKS))):
        if getattr(args, option) < least:
            parser.error(f"--{option.replace('_', '-')} needs {least} or more, got {getattr(args, option)}")
    return args


# nets

def ladder_net(states):
    """Driver, states inner nodes with their own capacitance, far-end sink, in equal sections."""
    name = f"ladder{states}"
    nodes = ["drv:Z", *(f"{name}:{k}" for k in range(1, states + 1)), "load:A"]
    resistors = [(a, b, SECTION_OHM) for a, b in zip(nodes, nodes[1:])]
    capacitors = [(node, SECTION_FARAD) for node in nodes[1:-1]]
    return Net(name, "drv:Z", ["load:A"], resistors, capacitors, source="ladder of equal Metal2 sections")


def tree_net(states, sinks=SINKS, seed=SEED):
    """Random tree of states inner nodes under the driver, each sink pin on its own section.

    The sinks take the branch ends first and then other inner nodes, so small trees still get
    every sink.
    """
    name = f"tree{states}"
    rng = numpy.random.default_rng(seed)
    later = numpy.arange(1, states + 1)
    parents = numpy.where(rng.random(states) < EXTEND, later - 1, rng.integers(0, later))
    ohms = SECTION_OHM * rng.uniform(1 - SPREAD, 1 + SPREAD, states + sinks)
    farads = SECTION_FARAD * rng.uniform(1 - SPREAD, 1 + SPREAD, states)

    children = numpy.bincount(parents, minlength=states + 1)
    ends = numpy.flatnonzero(children[1:] == 0) + 1
    inside = numpy.flatnonzero(children[1:] > 0) + 1
    taps = numpy.concatenate((rng.permutation(ends), rng.permutation(inside)))[:sinks]

    names = ["drv:Z", *(f"{name}:{k}" for k in later)]
    pins = [f"load{k}:A" for k in range(1, sinks + 1)]
    resistors = [(names[parent], names[k], float(ohm)) for k, parent, ohm in zip(later, parents, ohms)]
    resistors += [(names[tap], pin, float(ohm)) for tap, pin, ohm in zip(taps, pins, ohms[states:])]
    capacitors = [(names[k], float(farad)) for k, farad in zip(later, farads)]
    return Net(name, "drv:Z", pins, resistors, capacitors, source=f"random tree of seed {seed}")


def build(shape, states):
    return ladder_net(states) if shape == "ladder" else tree_net(states)


# the two routes

def state_space(net):
    space = bt.proper_part(mna.stamp(net), net)
    if space.states == 0:
        raise BenchmarkError(f"{net.name}: the net has no states")
    return space


def our_route(net):
    steps = {}
    start = time.perf_counter()
    system = mna.stamp(net)
    steps["stamp"] = time.perf_counter() - start

    start = time.perf_counter()
    space = bt.proper_part(system, net)
    steps["proper_part"] = time.perf_counter() - start

    start = time.perf_counter()
    grammian = bt.symmetric_grammian(space, net)
    steps["grammian"] = time.perf_counter() - start

    start = time.perf_counter()
    _, hankel, _ = bt.balance(space, grammian, grammian, ORDER)
    steps["balance"] = time.perf_counter() - start
    return space.states, steps, hankel


def scipy_route(net):
    space = state_space(net)
    steps = {}
    start = time.perf_counter()
    grammian = scipy.linalg.solve_continuous_lyapunov(space.A, -space.B @ space.B.T)
    steps["lyapunov"] = time.perf_counter() - start

    # with both grammians the same matrix, the Hankel values are its eigenvalues
    start = time.perf_counter()
    hankel = numpy.sort(numpy.clip(numpy.linalg.eigvalsh(grammian), 0.0, None))[::-1]
    steps["eigvalsh"] = time.perf_counter() - start
    return space.states, steps, hankel


ROUTES = {"ours": our_route, "scipy": scipy_route}


# one run in a child process

def resident_kilobytes():
    try:
        with open("/proc/self/status") as status:
            for line in status:
                if line.startswith("VmRSS:"):
                    return int(line.split()[1])
    except OSError as error:
        raise BenchmarkError(f"cannot read resident memory: {error}") from None
    raise BenchmarkError("/proc/self/status has no VmRSS line")


def measure(route, shape, states):
    net = build(shape, states)
    gc.collect()
    baseline = resident_kilobytes()
    found, steps, hankel = ROUTES[route](net)
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
    if found != states:
        raise BenchmarkError(f"{net.name}: the state space has {found} states, not {states}")
    if not numpy.all(numpy.isfinite(hankel)):
        raise BenchmarkError(f"{net.name}: {route} gave Hankel values that are not finite")
    return dict(net=net.name, route=route, states=found, seconds=sum(steps.values()), steps=steps,
                baseline_kilobytes=baseline, peak_kilobytes=peak, hankel=[float(value) for value in hankel])


def child(request):
    try:
        result = measure(**json.loads(request))
    except (BenchmarkError, InputError) as error:
        print(" ".join(str(error).split()), file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


def run_child(route, shape, states):
    label = f"{shape}{states} by {route}"
    request = json.dumps(dict(route=route, shape=shape, states=states))
    # one BLAS thread, set before the child imports numpy
    single = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}
    done = subprocess.run([sys.executable, "-c", CHILD, str(HERE), request], capture_output=True, text=True,
                          env={**os.environ, **single})
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines()
        how = f"was killed by signal {-done.returncode}" if done.returncode < 0 else f"exited with {done.returncode}"
        raise BenchmarkError(f"{label}: the child {how}: {lines[-1] if lines else 'no message'}")
    lines = done.stdout.strip().splitlines()
    try:
        return Run(**json.loads(lines[-1]))
    except (IndexError, ValueError, TypeError):
        raise BenchmarkError(f"{label}: the child printed no result: {done.stdout.strip()[-200:]!r}") from None


# agreement

def above(hankel, states):
    values = numpy.asarray(hankel)
    return int(numpy.count_nonzero(values >= bt.zero_threshold(values, states)))


def compare(name, ours, theirs, states, limit=AGREEMENT):
    """Differences over the values that either route puts at or above our zero threshold."""
    ours, theirs = numpy.asarray(ours), numpy.asarray(theirs)
    if ours.shape != theirs.shape or not len(ours):
        raise BenchmarkError(f"{name}: {len(ours)} Hankel values by our route against {len(theirs)} by scipy's")
    if not ours[0] > 0:
        raise BenchmarkError(f"{name}: the largest Hankel value by our route is {ours[0]:g}")
    threshold = bt.zero_threshold(ours, states)
    kept = numpy.maximum(ours, theirs) >= threshold
    difference = numpy.abs(ours[kept] - theirs[kept])
    absolute = float(numpy.max(difference) / ours[0])
    relative = float(numpy.max(difference / numpy.maximum(ours[kept], theirs[kept])))
    if not absolute <= limit:
        raise BenchmarkError(f"{name}: the Hankel values differ by {absolute:.3g} of σ1 "
                             f"(limit {limit:g}) over the {int(kept.sum())} above {threshold:.3g}")
    return Agreement(threshold, int(kept.sum()), absolute, relative)


# report

TABLE = f"{'net':<12}{'route':<7}{'states':>7}{'seconds':>10}{'peak MB':>9}{'setup MB':>10}{'above':>7}"


def row(run):
    return (f"{run.net:<12}{run.route:<7}{run.states:7d}{run.seconds:10.3f}{run.peak_kilobytes / 1024:9.1f}"
            f"{run.baseline_kilobytes / 1024:10.1f}{above(run.hankel, run.states):7d}")


def step_lines(runs):
    lines = []
    for run in runs:
        steps = "  ".join(f"{step} {seconds:.3f}" for step, seconds in run.steps.items())
        lines.append(f"{run.net:<12}{run.route:<7}{steps}")
    return lines


AGREEMENT_TABLE = f"{'net':<12}{'threshold':>11}{'compared':>10}{'|Δσ|/σ1':>11}{'|Δσi|/σi':>11}"


def agreement_row(name, agreement):
    return (f"{name:<12}{agreement.threshold:11.3g}{agreement.compared:10d}{agreement.absolute:11.3g}"
            f"{agreement.relative:11.3g}")


def ladder_verdict(run):
    seconds, megabytes = run.seconds, run.peak_kilobytes / 1024
    met = run.seconds <= LADDER_SECONDS and run.peak_kilobytes * 1024 <= LADDER_BYTES
    return (f"{run.net} by our route: {seconds:.2f} s (limit {LADDER_SECONDS:g} s), peak {megabytes:.0f} MB "
            f"(limit {LADDER_BYTES / 2**20:.0f} MB): {'met' if met else 'missed'}")


def main(argv=None):
    try:
        args = arguments(argv)
        nets = [("ladder", args.states_ladder), ("tree", args.states_tree)]
        routes = ["ours"] if args.no_scipy else ["ours", "scipy"]
        print(f"dense balanced truncation, order {ORDER}, tree of seed {SEED} with {SINKS} sinks, "
              "one child process and one BLAS thread a run")
        print(TABLE, flush=True)
        runs = {}
        for shape, states in nets:
            for route in routes:
                runs[shape, route] = run_child(route, shape, states)
                print(row(runs[shape, route]), flush=True)
        print("peak MB is the child's whole resident peak; setup MB is its resident memory after imports "
              "and the net; above counts the Hankel values at or above n·ε·σ1")
        print()
        print("\n".join(step_lines(runs.values())))

        if not args.no_scipy:
            print()
            print(AGREEMENT_TABLE)
            for shape, states in nets:
                ours, theirs = runs[shape, "ours"], runs[shape, "scipy"]
                print(agreement_row(ours.net, compare(ours.net, ours.hankel, theirs.hankel, states)))
            print(f"every net within {AGREEMENT:g} of σ1")

        if args.states_ladder == LADDER_STATES:
            print()
            print(ladder_verdict(runs["ladder", "ours"]))
        print(f"numpy_version = {numpy.__version__}")
        print(f"scipy_version = {scipy.__version__}")
        return 0
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    except BenchmarkError as error:
        print(f"bt_dense: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
