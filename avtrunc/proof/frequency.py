"""avtrunc bt-check: balanced-truncation models of the case nets against their bound on a frequency grid."""

from dataclasses import dataclass
from pathlib import Path

import numpy

from .. import config as configuration
from ..checks import LEAK_OHMS, unstable_count
from ..cli import Parser
from ..errors import InputError, locate
from ..parasitics import mna
from ..reduce.bt import reduce_bt
from .command import read_case_net

PER_DECADE = 100

# A model whose bound is below this share of the net's largest |Y| is held to the share instead,
# since the two admittances are computed by different routes and round-off is all that parts them.
ROUNDOFF = 1e-9


@dataclass
class Measured:
    net: str
    balanced: object
    error: float                  # largest singular value of Y − Y_r over the grid, S
    largest: float                # largest singular value of Y over the grid, S
    unstable: int
    leak_ratio: float

    @property
    def allowance(self):
        return allowance(self.balanced.bound, self.largest)

    @property
    def ratio(self):
        return self.error / self.allowance


def allowance(bound, largest):
    """The bound, or the round-off floor where the bound is smaller (a bound of 0 included)."""
    return max(bound, ROUNDOFF * largest)


def frequency_grid(band, per_decade=PER_DECADE):
    """PER_DECADE points a decade from a decade below the band to a decade above it, in Hz."""
    low, high = numpy.log10(band[0]) - 1.0, numpy.log10(band[1]) + 1.0
    count = int(round((high - low) * per_decade)) + 1
    return numpy.logspace(low, high, count)


def leak_ratio(model):
    """Largest DC port current with every port at 1 V, over that of a 1 GΩ leak at 1 V."""
    current = model.admittance(0.0).real @ numpy.ones(len(model.ports))
    return float(numpy.max(numpy.abs(current))) * LEAK_OHMS


def measure(net, balanced, frequencies):
    system = mna.stamp(net)
    if system.names[:system.ports] != balanced.model.ports:
        raise InputError(*locate(net.source, net.name), f"net {net.name}: the model's ports differ from the net's")
    error = largest = 0.0
    for frequency in frequencies:
        s = 2j * numpy.pi * frequency
        full = mna.admittance(system, s)
        difference = full - balanced.model.admittance(s)
        error = max(error, float(numpy.linalg.norm(difference, 2)))
        largest = max(largest, float(numpy.linalg.norm(full, 2)))
    if not (numpy.isfinite(error) and numpy.isfinite(largest) and largest > 0):
        raise InputError(*locate(net.source, net.name), f"net {net.name}: the admittance on the grid is not a number")
    return Measured(net.name, balanced, error, largest, unstable_count(balanced.model.poles()),
                    leak_ratio(balanced.model))


def case_net(name, cases_dir):
    spef = Path(cases_dir) / f"{name}.spef"
    if not spef.is_file():
        raise InputError(spef, None, f"missing SPEF of case {name}")
    return read_case_net(spef, name)


def parser():
    result = Parser(prog="avtrunc bt-check",
                    description="Reduce every case net by balanced truncation and measure each model's error "
                                "on a frequency grid against its bound.")
    result.add_argument("--config", default=None, help="configuration (default config/avtrunc.toml)")
    result.add_argument("--case", action="append", help="one case net (repeat for more; default every case)")
    result.add_argument("--order", type=int, help="states kept in every net, in place of [bt] order")
    result.add_argument("--cases-dir", default="tests/cases", help="folder of the case SPEF files")
    return result


def main(argv=None):
    args = parser().parse_args(argv)
    cfg = configuration.load(args.config)
    settings = cfg.bt
    names = args.case or [case.name for case in cfg.cases]
    for name in names:
        cfg.case(name)
    nets = [case_net(name, args.cases_dir) for name in names]
    frequencies = frequency_grid(settings.band)

    results = []
    for net in nets:
        order = args.order if args.order is not None else settings.order_for(net.name)
        balanced = reduce_bt(net, order, settings.most_states, settings.pre_states)
        results.append(measure(net, balanced, frequencies))

    print(f"balanced truncation on {len(frequencies)} points from {frequencies[0]:.3g} Hz to {frequencies[-1]:.3g} Hz")
    print(f"{'net':28} {'states':>6} {'order':>5} {'zeros':>5} {'bound S':>10} {'error S':>10} "
          f"{'ratio':>8} {'unstable':>8} {'leak':>9}")
    for result in results:
        balanced = result.balanced
        print(f"{result.net:28} {balanced.full_states:6d} {balanced.order:5d} {balanced.zeros:5d} "
              f"{balanced.bound:10.4g} {result.error:10.4g} {result.ratio:8.4f} {result.unstable:8d} "
              f"{result.leak_ratio:9.3g}")
        for note in balanced.notes:
            print(f"  {result.net}: {note}")
    worst = max(results, key=lambda result: result.ratio)
    print(f"worst bound ratio on {worst.net}")
    exact = [result.net for result in results if result.balanced.exact]
    print(f"kept exactly: {' '.join(exact) if exact else 'none'}")
    print(f"bt_bound_ratio = {worst.ratio:.4f}")
    print(f"unstable_poles = {sum(result.unstable for result in results)}")
    print(f"dc_leak_ratio = {max(result.leak_ratio for result in results):.4g}")
    return 0
