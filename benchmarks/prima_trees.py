"""Time and peak memory of stamp and reduce_prima on random RC trees of growing size."""

import gc
import json
import math
import os
import resource
import statistics
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy
import scipy
import scipy.sparse.linalg

from avtrunc.cli import Parser, UsageError
from avtrunc.errors import InputError
from avtrunc.parasitics import mna
from avtrunc.parasitics.network import Net
from avtrunc.reduce import prima

HERE = Path(__file__).resolve().parent

# Metal2-like section, each value drawn within ±50 % of these
SECTION_OHM = 8.8
SECTION_FARAD = 1.5e-15
SPREAD = 0.5

# chance that a new node extends the last branch rather than hanging off any earlier node
EXTEND = 0.9

# relative Frobenius difference allowed between the full and the reduced Y(s)
AGREEMENT = 1e-6

# The check frequency sits below the full net's slowest pole by TRUNCATION^(1/(2·blocks)), so
# that the first unmatched moment, of order 2·blocks, leaves about a tenth of AGREEMENT. At the
# two-block frequency a one-block model is off by far more than AGREEMENT.
TRUNCATION = AGREEMENT / 10

# Each size runs in its own interpreter, so the peak resident memory is that size's alone.
CHILD = "import sys; sys.path.insert(0, sys.argv[1]); import prima_trees; sys.exit(prima_trees.child(sys.argv[2]))"


class BenchmarkError(Exception):
    """A size that could not be built, reduced or checked."""


@dataclass
class Tree:
    """Node 0 is the driver, which has no section of its own."""

    parents: numpy.ndarray
    ohms: numpy.ndarray
    farads: numpy.ndarray
    sinks: numpy.ndarray
    seed: int

    @property
    def size(self):
        return len(self.parents)


@dataclass
class Measurement:
    size: int
    nodes: int
    ports: int
    states: int
    stamp_seconds: float
    reduce_seconds: float
    peak_kilobytes: int
    frequency: float
    admittance_error: float
    dc_residual: float
    dc_limit: float


def arguments(argv):
    parser = Parser(prog="prima_trees", description="time PRIMA and its stamp on random RC trees of growing size")
    parser.add_argument("--sizes", type=int, nargs="+", default=[1000, 10000, 100000], help="node counts")
    parser.add_argument("--blocks", type=int, default=2)
    parser.add_argument("--sinks", type=int, default=8)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--repeats", type=int, default=1, help="timed runs in each child, the median is kept")
    args = parser.parse_args(argv)
    for option in ("blocks", "sinks", "repeats"):
        if getattr(args, option) < 1:
            parser.error(f"--{option} needs 1 or more, got {getattr(args, option)}")
    if args.seed < 0:
        parser.error(f"--seed needs 0 or more, got {args.seed}")
    for size in args.sizes:
        if size <= args.sinks + 1:
            parser.error(f"--sizes needs more nodes than the {args.sinks} sinks and the driver, got {size}")
    if any(later <= earlier for earlier, later in zip(args.sizes, args.sizes[1:])):
        parser.error(f"--sizes must increase, got {' '.join(map(str, args.sizes))}")
    return args


# tree and net

def generate_tree(size, sinks, seed):
    rng = numpy.random.default_rng(seed)
    later = numpy.arange(1, size)
    parents = numpy.where(rng.random(size - 1) < EXTEND, later - 1, rng.integers(0, later))
    ohms = SECTION_OHM * rng.uniform(1 - SPREAD, 1 + SPREAD, size - 1)
    farads = SECTION_FARAD * rng.uniform(1 - SPREAD, 1 + SPREAD, size - 1)

    children = numpy.bincount(parents, minlength=size)
    leaves = numpy.flatnonzero(children[1:] == 0) + 1
    if len(leaves) < sinks:
        raise BenchmarkError(f"the tree of {size} nodes from seed {seed} has {len(leaves)} leaves, "
                             f"fewer than the {sinks} sinks")
    chosen = numpy.sort(rng.choice(leaves, sinks, replace=False))

    return Tree(numpy.concatenate(([-1], parents)), numpy.concatenate(([0.0], ohms)),
                numpy.concatenate(([0.0], farads)), chosen, seed)


def tree_net(tree, name):
    pins = {0: "drv:Z"} | {int(node): f"load{k}:A" for k, node in enumerate(tree.sinks, 1)}
    names = [pins.get(k, f"{name}:{k}") for k in range(tree.size)]
    resistors = [(names[parent], names[k], float(ohm))
                 for k, (parent, ohm) in enumerate(zip(tree.parents[1:], tree.ohms[1:]), 1)]
    capacitors = [(names[k], float(farad)) for k, farad in enumerate(tree.farads[1:], 1)]
    return Net(name, names[0], [pins[int(node)] for node in tree.sinks], resistors, capacitors,
               source=f"random tree of seed {tree.seed}")


# model checks

def slowest_rate(label, system):
    """Smallest root of det(G_ii - λ·C_ii) of the full net with its ports grounded, in rad/s."""
    _, _, _, Gii, _, _, _, Cii = system.split()
    try:
        values = scipy.sparse.linalg.eigsh(Gii.tocsc(), k=1, M=Cii.tocsc(), sigma=0, which="LM",
                                           return_eigenvectors=False)
    except (ValueError, RuntimeError, scipy.sparse.linalg.ArpackError) as error:
        raise BenchmarkError(f"{label}: no slowest pole for the check frequency: {error}") from None
    rate = float(values[0])
    if not (math.isfinite(rate) and rate > 0):
        raise BenchmarkError(f"{label}: the slowest pole is at {-rate:g} rad/s, not in the left half-plane")
    return rate


def check_frequency(label, system, blocks):
    return TRUNCATION ** (1 / (2 * blocks)) * slowest_rate(label, system) / (2 * math.pi)


def admittance_error(label, full, reduced, limit=AGREEMENT):
    error = float(numpy.linalg.norm(reduced - full) / numpy.linalg.norm(full))
    if not error <= limit:
        raise BenchmarkError(f"{label}: reduced Y(s) is {error:.3g} from the full net's, relative (limit {limit:g})")
    return error


def dc_limit(model):
    """Round-off bound of Y(0)·1: order · eps · cond(G_ii) · max|G| of the model."""
    _, _, _, Gii, _, _, _, _ = model.split()
    condition = numpy.linalg.cond(Gii) if Gii.shape[0] else 1.0
    return model.G.shape[0] * numpy.finfo(float).eps * condition * numpy.max(numpy.abs(model.G))


def dc_residual(label, model):
    """Largest current out of a port at DC with every port at one volt; fails past dc_limit."""
    current = prima.admittance(model, 0.0) @ numpy.ones(len(model.ports))
    worst = float(numpy.max(numpy.abs(current)))
    limit = dc_limit(model)
    if not worst <= limit:
        port = model.ports[int(numpy.argmax(numpy.abs(current)))]
        raise BenchmarkError(f"{label}: Y(0)·1 is {worst:.3g} A at {port}, past round-off ({limit:.3g} A)")
    return worst, limit


# one size in a child process

def resident_kilobytes():
    try:
        with open("/proc/self/status") as status:
            for line in status:
                if line.startswith("VmRSS:"):
                    return int(line.split()[1])
    except OSError as error:
        raise BenchmarkError(f"cannot read resident memory: {error}") from None
    raise BenchmarkError("/proc/self/status has no VmRSS line")


def stamp_seconds(net):
    start = time.perf_counter()
    system = mna.stamp(net)
    return time.perf_counter() - start, len(system.names)


def measure(size, sinks, blocks, seed, repeats):
    gc.collect()
    baseline = resident_kilobytes()
    tree = generate_tree(size, sinks, seed)
    label = f"tree{size}"
    net = tree_net(tree, label)

    # timed runs
    stamps, reductions = [], []
    for _ in range(repeats):
        seconds, nodes = stamp_seconds(net)
        stamps.append(seconds)
        start = time.perf_counter()
        model = prima.reduce_prima(net, blocks)
        reductions.append(time.perf_counter() - start)

    # The peak is read before the checks, whose complex factorisation of the full net is no
    # part of the reduction.
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss - baseline

    # checks
    full = mna.stamp(net)
    frequency = check_frequency(label, full, blocks)
    s = 2j * math.pi * frequency
    error = admittance_error(label, mna.admittance(full, s), prima.admittance(model, s))
    residual, limit = dc_residual(label, model)

    return dict(size=size, nodes=nodes, ports=len(model.ports), states=model.states,
                stamp_seconds=statistics.median(stamps), reduce_seconds=statistics.median(reductions),
                peak_kilobytes=peak, frequency=frequency, admittance_error=error,
                dc_residual=residual, dc_limit=limit)


def child(request):
    try:
        result = measure(**json.loads(request))
    except (BenchmarkError, InputError) as error:
        print(" ".join(str(error).split()), file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


def run_child(size, args):
    request = json.dumps(dict(size=size, sinks=args.sinks, blocks=args.blocks, seed=args.seed, repeats=args.repeats))
    # one BLAS thread, so the figures are those of one core whatever the machine has
    single = {name: "1" for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS")}
    done = subprocess.run([sys.executable, "-c", CHILD, str(HERE), request], capture_output=True, text=True,
                          env={**os.environ, **single})
    if done.returncode != 0:
        lines = done.stderr.strip().splitlines()
        how = f"was killed by signal {-done.returncode}" if done.returncode < 0 else f"exited with {done.returncode}"
        raise BenchmarkError(f"{size} nodes: the child {how}: {lines[-1] if lines else 'no message'}")
    lines = done.stdout.strip().splitlines()
    try:
        return Measurement(**json.loads(lines[-1]))
    except (IndexError, ValueError, TypeError):
        raise BenchmarkError(f"{size} nodes: the child printed no result: {done.stdout.strip()[-200:]!r}") from None


# report

def size_label(size):
    for step, suffix in ((1_000_000, "M"), (1000, "k")):
        if size % step == 0:
            return f"{size // step}{suffix}"
    return str(size)


def growth(name, small, large, first, second):
    """log(second/first) over log(large/small); a figure that is not positive has no exponent."""
    if not (first > 0 and second > 0):
        raise BenchmarkError(f"{name}: {first:g} and {second:g} give no growth exponent")
    return math.log(second / first) / math.log(large / small)


TABLE = f"{'size':>8}{'nodes':>9}{'ports':>7}{'states':>8}{'stamp s':>10}{'reduce s':>10}{'peak MB':>9}"


def row(result):
    return (f"{result.size:8d}{result.nodes:9d}{result.ports:7d}{result.states:8d}{result.stamp_seconds:10.4f}"
            f"{result.reduce_seconds:10.4f}{result.peak_kilobytes / 1024:9.1f}")


def checks(results):
    lines = [f"{'size':>8}{'check f (Hz)':>14}{'Y error':>11}{'Y(0)·1 (A)':>12}{'round-off (A)':>15}"]
    for result in results:
        lines.append(f"{result.size:8d}{result.frequency:14.4g}{result.admittance_error:11.3g}"
                     f"{result.dc_residual:12.3g}{result.dc_limit:15.3g}")
    return lines


def growth_lines(results):
    lines = []
    for small, large in zip(results, results[1:]):
        span = f"{size_label(small.size)}_{size_label(large.size)}"
        for name, figure in (("time", "reduce_seconds"), ("stamp", "stamp_seconds"), ("memory", "peak_kilobytes")):
            key = f"{name}_growth_{span}"
            exponent = growth(key, small.size, large.size, getattr(small, figure), getattr(large, figure))
            lines.append(f"{key} = {exponent:.3f}")
    return lines


def main(argv=None):
    try:
        args = arguments(argv)
        print(f"PRIMA on random RC trees: seed {args.seed}, {args.sinks} sinks, {args.blocks} blocks, "
              f"repeats {args.repeats}, one child process per size")
        print(TABLE, flush=True)
        results = []
        for size in args.sizes:
            results.append(run_child(size, args))
            print(row(results[-1]), flush=True)
        print("reduce s is the whole of reduce_prima, its own stamp included; peak MB is over the child's "
              "resident memory after imports")
        print()
        print("\n".join(checks(results)))
        print(f"every size within {AGREEMENT:g} of the full Y(s) and Y(0)·1 within round-off")
        print()
        print("\n".join(growth_lines(results)))
        print(f"numpy_version = {numpy.__version__}")
        print(f"scipy_version = {scipy.__version__}")
        return 0
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    except BenchmarkError as error:
        print(f"prima_trees: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
