"""avtrunc command line: one verb a stage."""

import argparse
import sys

from .errors import InputError, SimulationError

VERBS = {
    "cases": ("avtrunc.cases.command", "write the test nets from kit metal data, as SPEF and SPICE"),
    "reduce": ("avtrunc.reduce.command", "reduce each net of a SPEF file to a pi model, as SPEF and OpenSTA Tcl"),
    "prove": ("avtrunc.proof.command", "prove the reduced models of every case net behind one driver cell"),
    "characterize": ("avtrunc.characterize.command", "write the driver Liberty of one corner from ngspice runs"),
    "liberty-report": ("avtrunc.characterize.report", "write the driver Liberty report from signoff's output"),
    "settled-probe": ("avtrunc.characterize.settled", "check a driver Liberty against runs from the operating point"),
    "axes": ("avtrunc.proof.axes", "measure the largest sink slew of each corner and the heaviest net, for [grid]"),
    "paths": ("avtrunc.paths.command", "time driver and wire in OpenSTA against ngspice, behind one driver cell"),
    "bt-check": ("avtrunc.proof.frequency", "measure the balanced-truncation models of the case nets against their bound"),
    "report": ("avtrunc.proof.report", "write the proof report from the bench records"),
    "paths-report": ("avtrunc.paths.report", "write the paths report from the paths records"),
    "pending": ("avtrunc.proof.pending", "check signoff/pending"),
}


class UsageError(Exception):
    """A command line that cannot be read."""


class Parser(argparse.ArgumentParser):
    """argparse with a one-line error instead of usage text and exit."""

    def error(self, message):
        raise UsageError(f"{self.prog}: {message} (see {self.prog} --help)")


def usage():
    lines = ["usage: avtrunc VERB [options]   (avtrunc VERB --help for each verb's options)", "", "verbs:"]
    width = max(len(verb) for verb in VERBS)
    lines += [f"  {verb:{width}} {about}" for verb, (_, about) in VERBS.items()]
    return "\n".join(lines)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv and argv[0] in ("-h", "--help", "help"):
        print(usage())
        return 0
    if not argv or argv[0] not in VERBS:
        given = f"unknown verb {argv[0]!r}" if argv else "no verb given"
        print(f"avtrunc: {given}; the verbs are {', '.join(VERBS)} (see avtrunc --help)", file=sys.stderr)
        return 2
    verb = argv[0]
    try:
        module = __import__(VERBS[verb][0], fromlist=["main"])
        return module.main(argv[1:])
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    except InputError as error:
        print(f"avtrunc {verb}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except SimulationError as error:
        # ngspice's own lines follow the first, so they are kept
        print(f"avtrunc {verb}: {error}", file=sys.stderr)
        return 1
