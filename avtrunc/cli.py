"""avtrunc command line: one verb a stage."""

import argparse
import sys
from pathlib import Path

from .errors import InputError, SimulationError


def cases(argv):
    parser = argparse.ArgumentParser(prog="avtrunc cases", description="write the test nets from kit metal data")
    parser.add_argument("--out", default="tests/cases")
    parser.add_argument("--config", default=None)
    args = parser.parse_args(argv)
    from . import config
    from .cases.generate import write_all
    for spef, spice in write_all(config.load(args.config), args.out):
        print(f"wrote {spef} and {spice}")
    return 0


def reduce(argv):
    parser = argparse.ArgumentParser(prog="avtrunc reduce", description="reduce each net of a SPEF file to a pi model")
    parser.add_argument("spef")
    parser.add_argument("--cell", required=True, help="driver cell, written as *CELL")
    parser.add_argument("--sink-ff", type=float, required=True, help="receiver pin capacitance at each sink, fF")
    parser.add_argument("--out", required=True, help="SPEF to write; a Tcl file of the same name goes beside it")
    args = parser.parse_args(argv)
    from .parasitics.spef import read_spef, write_pi_tcl, write_rnet
    from .reduce.pi import fit_pi
    reduced = []
    for net in read_spef(args.spef):
        model = fit_pi(net, {pin: args.sink_ff * 1e-15 for pin in net.sinks}, cell=args.cell)
        reduced.append(model.to_reduced(args.cell))
        print(f"{net.name}: C2 {model.c_near * 1e15:.2f} fF, R1 {model.r:.1f} ohm, C1 {model.c_far * 1e15:.2f} fF")
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    write_rnet(out, reduced)
    write_pi_tcl(out.with_suffix(".tcl"), reduced)
    print(f"wrote {out} and {out.with_suffix('.tcl')}")
    return 0


def prove(argv):
    from .proof.bench import main
    return main(argv)


def report(argv):
    from .proof.report import main
    return main(argv)


def pending(argv):
    parser = argparse.ArgumentParser(prog="avtrunc pending", description="check signoff/pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    args = parser.parse_args(argv)
    from .proof.pending import check
    problems = check(args.path)
    for line in problems:
        print(line, file=sys.stderr)
    return 1 if problems else 0


VERBS = {"cases": cases, "reduce": reduce, "prove": prove, "report": report, "pending": pending}


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv or argv[0] not in VERBS:
        print(f"usage: avtrunc {{{','.join(VERBS)}}} ...", file=sys.stderr)
        return 2
    try:
        return VERBS[argv[0]](argv[1:])
    except (InputError, SimulationError) as error:
        print(f"avtrunc {argv[0]}: {error}", file=sys.stderr)
        return 1
