"""Short report of the proofs from the bench records in build/proof."""

import csv
import datetime
import subprocess
from pathlib import Path

from ..errors import InputError
from ..parasitics.network import base_name
from . import pending as pending_list
from .decks import STATES
from .records import COLUMNS, POINT_KINDS

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p75V_25C", "ss_0p675V_125C"]


def read_records(folder):
    """Every row of every record, each with its driver, corner and the file and line it came from."""
    records = sorted(Path(folder).glob("*/*.csv"))
    if not records:
        raise InputError(folder, None, "no proof records; run the benches first")
    found = []
    for record in records:
        corner, driver = record.parent.name, record.stem
        with open(record, newline="") as handle:
            rows = list(csv.DictReader(handle))
        if not rows:
            raise InputError(record, 2, "empty proof record")
        for number, row in enumerate(rows, 2):
            try:
                row["delay"], row["slew"] = float(row["delay_ratio"]), float(row["slew_ratio"])
                row["slew_s"], row["load_f"] = float(row["slew_ns"]) * 1e-9, float(row["load_pf"]) * 1e-12
                if row["point"] not in POINT_KINDS or any(row[column] is None for column in COLUMNS):
                    raise ValueError
            except (KeyError, TypeError, ValueError):
                raise InputError(record, number, "garbled proof row") from None
            row.update(driver=driver, corner=corner, where=f"{record}:{number}")
            found.append(row)
    return found


GRID_POINTS = ("sample", "grid")


def largest_sink_slew(rows, corner, folder="the proof records"):
    """The row of the largest full-net sink slew over the grid points of a corner, behind every
    driver. Stress points lie off the grid and do not count."""
    mine = [row for row in rows if row["corner"] == corner and row["point"] in GRID_POINTS]
    if not mine:
        raise InputError(folder, None, f"no proof records of grid points at {corner}")
    worst, largest = None, None
    for row in mine:
        try:
            slew = float(row["full_slew_ns"])
        except (TypeError, ValueError):
            raise InputError(row.get("where", folder), None, "garbled full_slew_ns") from None
        if worst is None or slew > largest:
            worst, largest = row, slew
    return worst


def sink_slew_table(rows):
    """The largest sink slew of each corner that the records hold, as [grid.sink_slew_ns] takes it."""
    corners = sorted({row["corner"] for row in rows if row["point"] in GRID_POINTS}, key=corner_order)
    lines = ["| corner | largest sink slew, ns | behind | net | input slew, ns | load, pF | sink and edge |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        row = largest_sink_slew(rows, corner)
        lines.append(f"| {corner} | {float(row['full_slew_ns']):.4g} | {row['driver']} | {row['net']} | "
                     f"{float(row['slew_ns']):.4g} | {float(row['load_pf']):.4g} | {row['sink']} {row['edge']} |")
    return lines


def worst_rows(rows):
    """{(model, label, driver, corner): (worst delay row, worst slew row)}."""
    worst = {}
    for row in rows:
        key = row["model"], row["label"], row["driver"], row["corner"]
        best = worst.setdefault(key, [None, None])
        if best[0] is None or row["delay"] > best[0]["delay"]:
            best[0] = row
        if best[1] is None or row["slew"] > best[1]["slew"]:
            best[1] = row
    return worst


def collect(folder):
    return worst_rows(read_records(folder))


def is_stress(label):
    """A stress point's label is NET@POINT; a held state of a coupled net (NET@held_low) is not one."""
    return any(part not in STATES for part in label.split("@")[1:])


def unit_of(label):
    """The net, or the held state of a coupled net, that a label belongs to."""
    parts = label.split("@")
    return "@".join(part for number, part in enumerate(parts) if number == 0 or part in STATES)


def misses(row):
    return max(row["delay"], row["slew"]) > 1.0


def missing_rows(worst, excluded, run):
    """signoff/pending rows for each model, label, corner and driver that misses and is not listed."""
    found = []
    for (model, label, driver, corner), (delay, slew) in sorted(worst.items()):
        if (model, label, corner, driver) in excluded or max(delay["delay"], slew["slew"]) <= 1.0:
            continue
        found.append(f"excluded:{model}:{label}:{corner}:{driver}  {run}: worst delay ratio {delay['delay']:.2f} "
                     f"({delay['edge']} at {delay['sink']}, {float(delay['model_delay_ns']):.4g} ns against "
                     f"{float(delay['full_delay_ns']):.4g} ns), worst slew ratio {slew['slew']:.2f} ({slew['edge']} "
                     f"at {slew['sink']}, {float(slew['model_slew_ns']):.4g} ns against {float(slew['full_slew_ns']):.4g} ns)")
    return found


def stress_candidates(rows):
    """Misses at grid points of a model that the CI sample writes, the worst per model, net and driver.

    A model is written at a corner where each held state of its net passes at every sample and
    stress point. Its misses at the other grid points are what the sample cannot see.
    """
    units = {}
    for row in rows:
        key = row["model"], unit_of(row["label"]), row["driver"], row["corner"]
        units.setdefault(key, []).append(row)
    failing = set()
    for (model, unit, driver, corner), members in units.items():
        judged = [row for row in members if row["point"] in ("sample", "stress")]
        if not judged or any(misses(row) for row in judged):
            failing.add((model, base_name(unit), driver, corner))
    worst = {}
    for (model, unit, driver, corner), members in units.items():
        if (model, base_name(unit), driver, corner) in failing:
            continue
        for row in members:
            if row["point"] != "grid" or not misses(row):
                continue
            key = model, base_name(unit), driver
            if key not in worst or max(row["delay"], row["slew"]) > max(worst[key]["delay"], worst[key]["slew"]):
                worst[key] = row
    return [worst[key] for key in sorted(worst)]


def candidate_entry(row):
    """A [[stress]] entry for config/avtrunc.toml."""
    driver = row["driver"].removeprefix("sg13g2_")
    try:
        sinks = int(row["sinks"])
    except ValueError:
        raise InputError(row["where"], None, "proof row gives no sink count") from None
    return "\n".join([
        "[[stress]]",
        f'name = "{row["model"]}_{driver}_{row["corner"]}"',
        f'driver = "{row["driver"]}"',
        f'case = "{row["net"]}"',
        f"slew_ns = {float(row['slew_ns']):.6g}",
        f"sink_load_pf = {float(row['load_pf']) / sinks:.6g}",
    ])


def corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def summary_table(worst, excluded):
    """Worst ratio of each model behind each driver at each corner, over the labels not excluded."""
    drivers = sorted({key[2] for key in worst})
    models = sorted({key[0] for key in worst})
    corners = sorted({key[3] for key in worst}, key=corner_order)
    lines = ["| driver | model | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for driver in drivers:
        for model in models:
            cells = []
            for corner in corners:
                keys = [key for key in worst if (key[0], key[2], key[3]) == (model, driver, corner)]
                listed = [key for key in keys if (model, key[1], corner, driver) in excluded]
                counted = [key for key in keys if key not in listed]
                if not keys:
                    cells.append("not run")
                    continue
                if counted:
                    top = max(counted, key=lambda key: max(worst[key][0]["delay"], worst[key][1]["slew"]))
                    ratio = max(worst[top][0]["delay"], worst[top][1]["slew"])
                    cell = f"{ratio:.4f} ({top[1]})"
                else:
                    cell = "none counted"
                if listed:
                    cell += f", {len(listed)} excluded"
                cells.append(cell)
            lines.append(f"| {driver} | {model} | " + " | ".join(cells) + " |")
    return lines


def ratio_table(worst, stress):
    """Delay and slew ratio of each model, net and driver, a column a corner."""
    keys = sorted({(key[0], key[1], key[2]) for key in worst if is_stress(key[1]) == stress})
    corners = sorted({key[3] for key in worst}, key=corner_order)
    lines = ["| model | net | driver | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for model, label, driver in keys:
        cells = []
        for corner in corners:
            found = worst.get((model, label, driver, corner))
            if found is None:
                cells.append("")
                continue
            mark = " (at least)" if "1" in (found[0]["lower_bound"], found[1]["lower_bound"]) else ""
            if found[0]["refused"] or found[1]["refused"]:
                mark = " (refused)"
            cells.append(f"{found[0]['delay']:.4f} / {found[1]['slew']:.4f}{mark}")
        lines.append(f"| {model} | {label} | {driver} | " + " | ".join(cells) + " |")
    return lines


def miss_table(worst):
    """Where each missing model, net, driver and corner has its worst delay and slew."""
    lines = ["| model | net | driver | corner | delay ratio | worst delay point | slew ratio | worst slew point |",
             "|---|---|---|---|---|---|---|---|"]
    order = sorted(worst, key=lambda key: (key[0], key[1], key[2], corner_order(key[3])))
    for key in order:
        rows = worst[key]
        if not (rows[0]["delay"] > 1 or rows[1]["slew"] > 1):
            continue
        cells = []
        for row, ratio, full in zip(rows, ("delay", "slew"), ("full_delay_ns", "full_slew_ns")):
            mark = " (at least)" if row["lower_bound"] == "1" else ""
            if row["refused"]:
                mark = f" (refused: {row['refused']})"
            where = (f"{row['sink']} {row['edge']}, slew {float(row['slew_ns']):.3g} ns, "
                     f"load {float(row['load_pf']):.3g} pF, full net {float(row[full]):.4g} ns")
            cells += [f"{row[ratio]:.4f}{mark}", where]
        lines.append(f"| {key[0]} | {key[1]} | {key[2]} | {key[3]} | " + " | ".join(cells) + " |")
    return lines


def render(worst, run, excluded=frozenset(), candidates=(), sink_slews=()):
    lines = [
        "<!-- generated by `avtrunc report` from the proof bench records; do not edit -->",
        "# Proof of the reduced models",
        "",
        f"Made from the records of {run}.",
        "A ratio is the error over the allowance of 5 % or 2 ps, whichever is larger, and passes at 1 or less.",
        "Each is the worst over the points, every sink and both output edges. A ratio marked 'at least' comes",
        "from a model that had not finished its edge by the end of its window. The load of a grid point is",
        "the net's total receiver load, shared equally among its sinks. A coupled net is judged in each held",
        "state of its aggressor, as NET@held_low and NET@held_high.",
        "",
        "## Worst ratio behind each driver",
        "",
        "The worst of delay and slew over every net and stress point that is not listed as excluded in",
        "signoff/pending, with the net that holds it, and the count of excluded ones.",
        "",
        *summary_table(worst, excluded),
        "",
        "## Grid points",
        "",
        "Delay ratio / slew ratio.",
        "",
        *ratio_table(worst, stress=False),
    ]
    if len(sink_slews) > 2:
        lines += ["", "## Largest sink slew", "",
                  "The largest full-net slew at any sink over the grid points behind every driver, at each",
                  "corner. The slew axis of every driver at that corner ends at the first index at or above it",
                  "([grid.sink_slew_ns] in config/avtrunc.toml).", "", *sink_slews]
    stress = ratio_table(worst, stress=True)
    if len(stress) > 2:
        lines += ["", "## Stress points", "",
                  "Points that missed in an earlier run, kept at their own load (NET@POINT), apart from the grid.", "",
                  *stress]
    missed = miss_table(worst)
    lines += ["", "## Misses", ""]
    if len(missed) > 2:
        lines += ["Each model, net, driver and corner over 1, with its worst points.", "", *missed]
    else:
        lines += ["None."]
    lines += ["", "## Stress point candidates", ""]
    if candidates:
        lines += ["Grid points where a model misses while the CI sample passes it, the worst for each model, net",
                  "and driver. Each joins the sample once its entry is added to config/avtrunc.toml.", "", "```toml"]
        lines += "\n\n".join(candidate_entry(row) for row in candidates).splitlines()
        lines += ["```"]
    else:
        lines += ["None. Every model that the CI sample passes also passes at the other grid points of these records."]
    return "\n".join(lines) + "\n"


def report_arguments(argv, prog, description, records, out, benches):
    """The options of a report verb; without --run the run is named by the day and the commit."""
    from ..cli import Parser
    parser = Parser(prog=prog, description=description)
    parser.add_argument("--records", default=records)
    parser.add_argument("--out", default=out)
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--run", default=None, help="words naming the run that made the records")
    parser.add_argument("--missing", action="store_true",
                        help="print a signoff/pending row for every miss that is not listed, and write no report")
    args = parser.parse_args(argv)
    if args.run is None:
        try:
            commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
        except OSError:
            commit = ""
        day = datetime.date.today().isoformat()
        args.run = f"the {benches} on {day}" + (f" at commit {commit}" if commit else "")
    return args


def main(argv=None):
    args = report_arguments(argv, "avtrunc report", "write the proof report from the bench records", "build/proof",
                            "reports/proof.md", "proof benches")
    rows = read_records(args.records)
    excluded = pending_list.exclusions(args.pending)
    if args.missing:
        for line in missing_rows(worst_rows(rows), excluded, args.run):
            print(line)
        return 0
    text = render(worst_rows(rows), args.run, excluded, stress_candidates(rows), sink_slew_table(rows))
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"wrote {out}")
    return 0
