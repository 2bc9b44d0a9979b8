"""Path outcomes, their worst figures and the records that the paths report reads."""

import csv
from dataclasses import dataclass, field

from ..errors import SimulationError
from ..parasitics.network import base_name
from ..proof.pending import PATH, PATH_SLEW
from ..proof.records import Worst


@dataclass
class PathOutcome:
    """One copy, receiver pin and output edge: ngspice against OpenSTA with our pi."""

    label: str
    net: str
    slew: float
    load: float
    sink: str
    rising: bool
    spice_delay: float
    spice_slew: float
    delay: float
    sink_slew: float
    delay_ratio: float
    slew_ratio: float
    cell_delay: float            # OpenSTA's arrival at the driver output
    dcalc_delay: float           # the driver arc's delay as report_dcalc gives it
    spef_rise: float             # rising arrival from the SPEF alone
    tcl_rise: float              # rising arrival from the Tcl file
    elmore: float
    others: dict = field(default_factory=dict)      # reduction or library -> (delay, slew, ratio, slew ratio)
    kit_past_limits: bool = False                   # the kit's tables were extrapolated on this path
    refused: str = ""                               # why OpenSTA did not time the path

    def line(self):
        edge = "rise" if self.rising else "fall"
        if self.refused:
            return f"{self.label:34} {self.slew * 1e9:9.4g} ns {self.load * 1e12:9.4g} pF {self.sink:8} {edge}  {self.refused}"
        return (f"{self.label:34} {self.slew * 1e9:9.4g} ns {self.load * 1e12:9.4g} pF {self.sink:8} {edge}  "
                f"ngspice {self.spice_delay * 1e9:9.4f} ns {self.spice_slew * 1e9:9.4f} ns  "
                f"OpenSTA {self.delay * 1e9:9.4f} ns {self.sink_slew * 1e9:9.4f} ns  "
                f"ratios {self.delay_ratio:7.4f} {self.slew_ratio:7.4f}")


@dataclass
class PathSummary:
    delay_ratio: float
    slew_ratio: float
    worst: dict                                        # label -> Worst
    listed: dict                                       # kind -> labels listed at this corner and driver
    unwritten: set                                     # labels whose pi the proof lists
    stale: list = field(default_factory=list)

    def passes(self, label):
        """Whether the pi of a net, or of one held state of it, may be written: the proof keeps it, and
        its paths pass at its grid points and its own stress points."""
        own = [name for name in self.worst if name == label or name.startswith(f"{label}@")]
        return bool(own) and all(name not in self.unwritten and self.worst[name].delay.delay_ratio <= 1.0
                                 and self.worst[name].slew.slew_ratio <= 1.0 for name in own)

    def text(self):
        lines = [f"{'net or stress point':34} {'worst path':>11} {'worst slew':>11}  counted"]
        for label, worst in self.worst.items():
            counted = " ".join(kind for kind, labels in (("delay", self.listed[PATH]),
                                                         ("slew", self.listed[PATH] | self.listed[PATH_SLEW]))
                               if label not in labels)
            if label in self.unwritten:
                counted += " (pi listed by the proof)"
            lines.append(f"{label:34} {worst.delay.delay_ratio:11.4f} {worst.slew.slew_ratio:11.4f}  "
                         f"{counted or 'no (listed)'}")
        lines += [f"listed but passes: {label}" for label in self.stale]
        return "\n".join(lines)


def summarise(outcomes, corner, driver, excluded, nets=None):
    """Worst path delay and slew ratios over the labels that are not listed, and the stale listings.

    excluded holds (kind, label, corner, driver) of every exclusion row. A label whose pi the proof
    lists still counts here, and its pi is not written.
    """
    worst = {}
    for outcome in outcomes:
        worst.setdefault(outcome.label, Worst()).take(outcome)
    if not worst:
        raise SimulationError("the paths bench measured nothing")

    def listed(kind):
        return {label for what, label, at, behind in excluded if (what, at, behind) == (kind, corner, driver)
                and (nets is None or base_name(label) in nets)}

    # a listed path leaves out both figures, a listed slew only the slew
    by_kind = {PATH: listed(PATH), PATH_SLEW: listed(PATH_SLEW)}
    delay = max((item.delay.delay_ratio for label, item in worst.items() if label not in by_kind[PATH]), default=0.0)
    slew = max((item.slew.slew_ratio for label, item in worst.items()
                if label not in by_kind[PATH] | by_kind[PATH_SLEW]), default=0.0)
    stale = [f"{PATH} {label}" for label in sorted(by_kind[PATH])
             if label in worst and worst[label].delay.delay_ratio <= 1.0]
    stale += [f"{PATH_SLEW} {label}" for label in sorted(by_kind[PATH_SLEW])
              if label in worst and worst[label].slew.slew_ratio <= 1.0]
    stale += [f"{kind} {label} (not timed here)" for kind, labels in by_kind.items()
              for label in sorted(labels - set(worst))]
    return PathSummary(delay, slew, worst, by_kind, listed("pi") & set(worst), stale)


OTHERS = ("pi_elmore", "two_pole", "kit")
COLUMNS = ["label", "net", "slew_ns", "load_pf", "sink", "edge", "spice_delay_ns", "sta_delay_ns", "spice_slew_ns",
           "sta_slew_ns", "delay_ratio", "slew_ratio", "cell_delay_ns", "dcalc_delay_ns", "spef_rise_ns", "tcl_rise_ns",
           "elmore_ns"]
COLUMNS += [f"{name}_{what}" for name in OTHERS for what in ("delay_ns", "slew_ns", "delay_ratio", "slew_ratio")]
COLUMNS += ["kit_past_limits", "refused"]


def write_csv(path, outcomes):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for item in outcomes:
            row = [item.label, item.net, f"{item.slew * 1e9:.6g}", f"{item.load * 1e12:.6g}", item.sink,
                   "rise" if item.rising else "fall"]
            row += [f"{value * 1e9:.6g}" for value in (item.spice_delay, item.delay, item.spice_slew, item.sink_slew)]
            row += [f"{item.delay_ratio:.4f}", f"{item.slew_ratio:.4f}"]
            row += [f"{value * 1e9:.6g}" for value in (item.cell_delay, item.dcalc_delay, item.spef_rise, item.tcl_rise,
                                                       item.elmore)]
            for name in OTHERS:
                found = item.others.get(name)
                row += ["", "", "", ""] if found is None else [f"{found[0] * 1e9:.6g}", f"{found[1] * 1e9:.6g}",
                                                              f"{found[2]:.4f}", f"{found[3]:.4f}"]
            row += ["yes" if item.kit_past_limits else "no", item.refused]
            writer.writerow(row)
