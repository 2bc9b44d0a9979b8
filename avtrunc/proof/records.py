"""Figures, records and the printed table of a proof bench."""

import csv
from dataclasses import dataclass, field

from ..errors import SimulationError
from ..parasitics.network import base_name


@dataclass
class Worst:
    """Worst delay and slew outcome of one label (a net, or a net at a stress point)."""

    delay: object = None
    slew: object = None

    def take(self, outcome):
        if self.delay is None or outcome.delay_ratio > self.delay.delay_ratio:
            self.delay = outcome
        if self.slew is None or outcome.slew_ratio > self.slew.slew_ratio:
            self.slew = outcome

    @property
    def passes(self):
        return max(self.delay.delay_ratio, self.slew.slew_ratio) <= 1.0


@dataclass
class Summary:
    model: str
    delay_ratio: float
    slew_ratio: float
    worst: dict = field(default_factory=dict)         # label -> Worst
    stale: list = field(default_factory=list)


def summarise(outcomes, model, corner, driver, excluded, nets=None):
    """Worst ratios of one model over the labels that are not excluded, and stale exclusions.

    excluded holds (model, label, corner, driver). A listed label that passes is stale, and so is
    one of the bench's nets (all nets where none are given) that it did not prove at all.
    """
    worst = {}
    for outcome in outcomes:
        if outcome.model == model:
            worst.setdefault(outcome.label, Worst()).take(outcome)
    if not worst:
        raise SimulationError(f"the bench measured nothing for the {model} model")
    listed = {label for kind, label, at, behind in excluded if (kind, at, behind) == (model, corner, driver)
              and (nets is None or base_name(label) in nets)}
    counted = [label for label in worst if label not in listed]
    delay = max((worst[label].delay.delay_ratio for label in counted), default=0.0)
    slew = max((worst[label].slew.slew_ratio for label in counted), default=0.0)
    stale = [label for label in worst if label in listed and worst[label].passes]
    stale += [f"{label} (not proven here)" for label in sorted(listed - set(worst))]
    return Summary(model, delay, slew, worst, stale)


COLUMNS = ["model", "label", "net", "slew_ns", "load_pf", "sink", "edge", "full_delay_ns", "model_delay_ns",
           "full_slew_ns", "model_slew_ns", "delay_ratio", "slew_ratio", "lower_bound", "refused", "point", "sinks"]

# what the point column holds: a point of the CI sample, another grid point, or a stress point
POINT_KINDS = ("sample", "grid", "stress")


def point_kind(outcome, sample):
    if outcome.stress:
        return "stress"
    return "sample" if (outcome.slew, outcome.load) in sample else "grid"


def write_csv(path, outcomes, sample=(), sinks=None):
    """The records of a bench. sample holds the (slew, load) of the CI sample's points, and sinks
    the sink count of each net."""
    sample = set(sample)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for o in outcomes:
            c = o.comparison
            writer.writerow([o.model, o.label, o.net, f"{o.slew * 1e9:.6g}", f"{o.load * 1e12:.6g}", o.sink,
                             "rise" if o.rising else "fall", f"{o.full_delay * 1e9:.6g}", f"{c.model_delay * 1e9:.6g}",
                             f"{o.full_slew * 1e9:.6g}", f"{c.model_slew * 1e9:.6g}",
                             f"{c.delay_ratio:.6g}", f"{c.slew_ratio:.6g}", int(c.bound), c.refused,
                             point_kind(o, sample), (sinks or {}).get(o.net, "")])


def table(outcomes, percent, floor_ps):
    """Every sink and edge of every point: full and model delay and slew in ps, errors and ratios."""
    group = f"{'full':>9} {'model':>9} {'error':>8} {'error':>7} {'ratio':>6}"
    units = f"{'ps':>9} {'ps':>9} {'ps':>8} {'%':>7} {'':>6}"
    lines = [
        f"ratio: |model - full| over the allowance, {percent:g} % of the full net's value or {floor_ps:g} ps "
        "if that is larger; 1 or less passes",
        f"{'':6} {'':26} {'':8} {'':8} {'':10} {'':4} {'delay':^42} {'slew':^42}",
        f"{'model':6} {'net':26} {'slew':>8} {'load':>8} {'sink':10} {'edge':4} {group} {group}",
        f"{'':6} {'':26} {'ns':>8} {'pF':>8} {'':10} {'':4} {units} {units}",
    ]
    for o in outcomes:
        c = o.comparison
        cells = []
        for full, model, ratio in ((o.full_delay, c.model_delay, c.delay_ratio), (o.full_slew, c.model_slew, c.slew_ratio)):
            if c.refused:
                cells.append(f"{full * 1e12:9.2f} {'refused':>9} {'':>8} {'':>7} {ratio:6.0f}")
            elif c.bound:
                cells.append(f"{full * 1e12:9.2f} {'unfinished':>9} {'':>8} {'':>7} {ratio:5.3f}+")
            else:
                error = model - full
                cells.append(f"{full * 1e12:9.2f} {model * 1e12:9.2f} {error * 1e12:8.2f} "
                             f"{100 * error / full:7.2f} {ratio:6.3f}")
        lines.append(f"{o.model:6} {o.label:26} {o.slew * 1e9:8.4g} {o.load * 1e12:8.4g} {o.sink:10} "
                     f"{'rise' if o.rising else 'fall':4} " + " ".join(cells))
    for reason in sorted({o.comparison.refused for o in outcomes if o.comparison.refused}):
        lines.append(f"refused: a model with {reason} was not simulated")
    if any(o.comparison.bound for o in outcomes):
        lines.append("a ratio marked + is a lower bound: the model had not finished that edge by the end of its window")
    return "\n".join(lines)
