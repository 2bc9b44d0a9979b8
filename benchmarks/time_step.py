"""Time-step study: the CI sample's figures at several transient step settings against 8000 points.

    python benchmarks/time_step.py proof     # every proof bench of the CI sample, each setting
    python benchmarks/time_step.py library   # the CI characterisation sample, each setting
    python benchmarks/time_step.py table     # the study's tables and picks from what ran
    python benchmarks/time_step.py committed # every cell of the committed files at 8000 points

Each setting runs from its own cold cache and run folder, with a copy of the configuration that
differs in [proof] or [library] time_points alone. The cost of a run is the CPU time of its
command and of the ngspice workers it waited for, so it does not depend on what else shares the
machine.
"""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = re.compile(r"^ngspice runs: (\d+) simulated, (\d+) from the cache$", re.M)
FIGURE = re.compile(r"^(\w+_ratio) = (\S+)$", re.M)
REFERENCE = 8000
SETTINGS = [250, 500, 1000, 2000, "ngspice"]

# The pick bounds: 2 % of each figure's allowance. A proof ratio is error over allowance, so it may
# move by 0.02. A library table value may move by a tenth of the [[rebuilt]] tolerance of 1 % or
# 0.5 ps, and an energy table, which has no time floor, by 0.1 % of its largest value.
PROOF_BOUND = 0.02
LIBRARY_PERCENT = 0.1
LIBRARY_PS = 0.05
TIME_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_power", "fall_power")


def name_of(setting):
    return str(setting)


def parse_setting(text):
    return text if text == "ngspice" else int(text)


# configuration copies

def configuration(text, section, setting):
    """The configuration text with time_points of one section set to setting, and nothing else changed."""
    start = re.search(rf"^\[{section}\]\s*$", text, re.M)
    if not start:
        raise SystemExit(f"time_step: the configuration has no [{section}] section")
    end = re.search(r"^\[", text[start.end():], re.M)
    stop = start.end() + end.start() if end else len(text)
    body, count = re.subn(r"^time_points = .*$", f"time_points = {json.dumps(setting)}", text[start.end():stop],
                          flags=re.M)
    if count != 1:
        raise SystemExit(f"time_step: [{section}] holds {count} time_points lines, not one")
    changed = text[:start.end()] + body + text[stop:]
    if tomllib.loads(changed)[section]["time_points"] != setting:
        raise SystemExit(f"time_step: [{section}] time_points did not take {setting!r}")
    return changed


# running

class Failed(Exception):
    """A command of one setting that failed: the setting fails, and the study goes on."""


def run(command, env, log):
    """(CPU seconds of the command and its waited-for workers, wall seconds, stdout)."""
    start = time.perf_counter()
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=stream, text=True)
        out = process.stdout.read()
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - start
    Path(log).with_suffix(".out").write_text(out)
    if process.returncode != 0:
        last = [line for line in Path(log).read_text().splitlines() if line.strip()][-1:] or ["no message"]
        raise Failed(f"exit {process.returncode}: {last[0]}")
    return usage.ru_utime + usage.ru_stime, wall, out


def counted(out, command):
    found = RUNS.findall(out)
    if not found:
        raise SystemExit(f"time_step: no run count in the output of {' '.join(command)}")
    return sum(int(simulated) for simulated, _ in found), sum(int(cached) for _, cached in found)


def proof_job(folder, setting, driver, corner, jobs):
    where = folder / "proof" / name_of(setting)
    command = [sys.executable, "-m", "avtrunc", "prove", "--points", "sample", "--driver", driver,
               "--corner", corner, "--config", str(where / "avtrunc.toml"), "--cache", str(where / "cache"),
               "--dir", str(where / "run" / corner / driver), "--records", str(where / "records")]
    cpu, wall, out = run(command, {**os.environ, "AVTRUNC_JOBS": str(jobs)}, where / "logs" / f"{corner}_{driver}.log")
    simulated, cached = counted(out, command)
    return {"setting": setting, "driver": driver, "corner": corner, "cpu_s": cpu, "wall_s": wall,
            "simulated": simulated, "cached": cached, "figures": dict(FIGURE.findall(out))}


def library_job(folder, setting, corner, cell, jobs):
    where = folder / "library" / name_of(setting)
    command = [sys.executable, "-m", "avtrunc", "characterize", "--corner", corner, "--cell", cell,
               "--config", str(where / "avtrunc.toml"), "--cache", str(where / "cache"),
               "--cells-dir", str(where / "cells" / cell), "--dir", str(where / "run" / corner / cell),
               "--out", str(where / "liberty" / cell)]
    cpu, wall, out = run(command, {**os.environ, "AVTRUNC_JOBS": str(jobs)}, where / "logs" / f"{corner}_{cell}.log")
    simulated, cached = counted(out, command)
    return {"setting": setting, "cell": cell, "corner": corner, "cpu_s": cpu, "wall_s": wall,
            "simulated": simulated, "cached": cached}


def launch(kind, folder, settings, work, parallel):
    """Every (setting, item) job, the reference first since it is the longest; results to kind.json."""
    text = (ROOT / "config" / "avtrunc.toml").read_text()
    section = "proof" if kind == "proof" else "library"
    for setting in settings:
        where = folder / kind / name_of(setting)
        (where / "logs").mkdir(parents=True, exist_ok=True)
        (where / "avtrunc.toml").write_text(configuration(text, section, setting))
    done = []
    with ThreadPoolExecutor(parallel) as pool:
        futures = [pool.submit(*job) for job in work]
        for job, future in zip(work, futures):
            try:
                done.append(future.result())
            except Failed as error:
                # a failed reference leaves nothing to compare with
                if job[2] == REFERENCE:
                    raise SystemExit(f"time_step: a reference run failed, {error}") from None
                done.append({"setting": job[2], "item": list(job[3:-1]), "failed": str(error)})
            print(json.dumps(done[-1]), flush=True)
    (folder / f"{kind}.json").write_text(json.dumps(done, indent=1))


# comparison

def proof_records(path):
    import csv
    if not path.is_file():
        raise SystemExit(f"time_step: missing proof records {path}")
    found = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (row["model"], row["label"], row["slew_ns"], row["load_pf"], row["sink"], row["edge"])
            try:
                found[key] = (float(row["delay_ratio"]), float(row["slew_ratio"]))
            except (KeyError, ValueError, TypeError):
                raise SystemExit(f"time_step: {path}: a garbled record {row}") from None
    if not found:
        raise SystemExit(f"time_step: {path} holds no records")
    return found


def proof_change(reference, other, where):
    """(largest change of a delay or slew ratio, the record that holds it) of one bench.

    Points are matched by slew and load, so both runs must hold the same records.
    """
    if set(reference) != set(other):
        raise SystemExit(f"time_step: {where}: the setting's records are not the reference's "
                         f"({len(set(reference) ^ set(other))} differ)")
    worst = (-1.0, None)
    for key, ratios in reference.items():
        for kind, ours, theirs in zip(("delay", "slew"), other[key], ratios):
            change = abs(ours - theirs)
            if change > worst[0]:
                worst = (change, (*key, kind, theirs, ours))
    return worst


TABLE = re.compile(r"^\s*(\w+) \((\w+)\) \{\s*$")


def liberty_tables(path):
    """{(cell, pin, related pin, when, table, row, column): value} of the tables of a file that our writer made."""
    if not path.is_file():
        raise SystemExit(f"time_step: missing Liberty file {path}")
    found, cell, pin, related, when, table, row = {}, None, None, None, None, None, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("cell ("):
            cell = text.split("(")[1].split(")")[0].strip('" ')
        elif text.startswith("pin ("):
            pin = text.split("(")[1].split(")")[0].strip('" ')
        elif text.startswith("timing ()") or text.startswith("internal_power ()"):
            related, when = None, None
        elif text.startswith("related_pin"):
            related = text.split(":")[1].strip(' ";')
        elif text.startswith("when"):
            when = text.split(":", 1)[1].strip(' ";')
        elif TABLE.match(line) and TABLE.match(line).group(1) in TIME_TABLES + ENERGY_TABLES:
            table, row = TABLE.match(line).group(1), None
        elif table and text.startswith("values"):
            row = 0
        elif table and row is not None and text.startswith('"'):
            try:
                values = [float(item) for item in text.split('"')[1].split(",")]
            except ValueError:
                raise SystemExit(f"time_step: {path}:{number}: a garbled table row") from None
            for column, value in enumerate(values):
                found[cell, pin, related, when, table, row, column] = value
            row += 1
            if text.endswith(");"):
                table, row = None, None
    if not found:
        raise SystemExit(f"time_step: {path} holds no tables")
    return found


def library_change(reference, other, where):
    """(largest change over its bound, the entry that holds it) of the tables of one file.

    A time table's bound is 0.1 % of the reference value or 0.05 ps, and an energy table's 0.1 %
    of the value or of the table's largest magnitude, whichever is larger.
    """
    if set(reference) != set(other):
        raise SystemExit(f"time_step: {where}: the setting's tables are not the reference's "
                         f"({len(set(reference) ^ set(other))} entries differ)")
    largest = {}
    for key, value in reference.items():
        largest[key[:5]] = max(largest.get(key[:5], 0.0), abs(value))
    worst = (-1.0, None)
    for key, value in reference.items():
        if key[4] in TIME_TABLES:
            bound = max(LIBRARY_PERCENT / 100 * abs(value), LIBRARY_PS * 1e-3)
        else:
            bound = LIBRARY_PERCENT / 100 * max(abs(value), largest[key[:5]])
        ratio = abs(other[key] - value) / bound
        if ratio > worst[0]:
            worst = (ratio, (*key, value, other[key]))
    return worst


def allowance_change(reference, other, where):
    """(largest change of a time table over the 5 % or 2 ps allowance, the entry that holds it, and
    the count of entries over it) between a reference and another file's entries of the same keys."""
    missing = [key for key in reference if key not in other]
    if missing:
        raise SystemExit(f"time_step: {where}: {len(missing)} reference entries are not in the other file")
    worst, over = (-1.0, None), 0
    for key, value in reference.items():
        if key[4] not in TIME_TABLES:
            continue
        ratio = abs(other[key] - value) / max(0.05 * abs(value), 2e-3)
        over += ratio > 1
        if ratio > worst[0]:
            worst = (ratio, (*key, value, other[key]))
    return worst[0], worst[1], over


def committed_table(folder, corners, cells, run):
    """Each committed cell and corner against its run at 8000 points a window."""
    lines = [f"Committed Liberty against {REFERENCE} points a window ({run}).", "",
             "| corner | cell | time entries | over 0.1 % or 0.05 ps | over the allowance | worst over the allowance | where |",
             "|---|---|---|---|---|---|---|"]
    for corner in corners:
        committed = liberty_tables(ROOT / "liberty" / f"avtrunc_sg13g2_{corner}.lib")
        for cell in cells:
            reference = liberty_tables(folder / "library" / name_of(REFERENCE) / "liberty" / cell /
                                       f"avtrunc_sg13g2_{corner}.lib")
            reference = {key: value for key, value in reference.items() if key[0] == cell}
            times = {key: value for key, value in reference.items() if key[4] in TIME_TABLES}
            study = sum(abs(committed[key] - value) > max(LIBRARY_PERCENT / 100 * abs(value), LIBRARY_PS * 1e-3)
                        for key, value in times.items())
            ratio, entry, over = allowance_change(reference, committed, f"{corner} {cell}")
            where = (f"{entry[1]}<-{entry[2]} {entry[4]} row {entry[5]} column {entry[6]}: "
                     f"{entry[8] * 1e3:.2f} ps in the file, {entry[7] * 1e3:.2f} ps at {REFERENCE}")
            lines.append(f"| {corner} | {cell} | {len(times)} | {study} | {over} | {ratio:.2f} | {where} |")
    return "\n".join(lines)


def pick(changes, costs, bound):
    """The cheapest setting whose change is at most bound, or None.

    changes and costs are {setting: number}. Equal costs go to the setting given first.
    """
    passing = [setting for setting in changes if changes[setting] <= bound]
    if not passing:
        return None
    return min(passing, key=lambda setting: costs[setting])


# tables

def results(folder, kind):
    path = folder / f"{kind}.json"
    if not path.is_file():
        raise SystemExit(f"time_step: {path} is missing; run `time_step.py {kind}` first")
    return json.loads(path.read_text())


def failures(done):
    """{setting: (count, first reason)} of the settings with a failed command."""
    found = {}
    for entry in done:
        if "failed" in entry:
            count, reason = found.get(entry["setting"], (0, entry["failed"]))
            found[entry["setting"]] = (count + 1, reason)
    return found


def settled(done):
    """(the settings whose every command ran, in run order; failures of the others)."""
    failed = failures(done)
    return [setting for setting in dict.fromkeys(entry["setting"] for entry in done) if setting not in failed], failed


def proof_table(folder):
    done = results(folder, "proof")
    settings, failed = settled(done)
    reference = {(entry["driver"], entry["corner"]): entry for entry in done if entry["setting"] == REFERENCE}
    benches = list(reference)
    rows, changes, costs = [], {}, {}
    for setting in settings:
        mine = {(entry["driver"], entry["corner"]): entry for entry in done if entry["setting"] == setting}
        if set(mine) != set(benches):
            raise SystemExit(f"time_step: setting {setting} ran {len(mine)} benches, the reference {len(benches)}")
        worst, figure = (-1.0, None), (-1.0, None)
        for driver, corner in benches:
            records = proof_records(folder / "proof" / name_of(setting) / "records" / corner / f"{driver}.csv")
            truth = proof_records(folder / "proof" / name_of(REFERENCE) / "records" / corner / f"{driver}.csv")
            change = proof_change(truth, records, f"{driver} at {corner}, setting {setting}")
            if change[0] > worst[0]:
                worst = (change[0], (driver, corner, *change[1]))
            for name, value in reference[driver, corner]["figures"].items():
                moved = abs(float(mine[driver, corner]["figures"][name]) - float(value))
                if moved > figure[0]:
                    figure = (moved, (driver, corner, name, value, mine[driver, corner]["figures"][name]))
        cpu = sum(entry["cpu_s"] for entry in mine.values())
        simulated = sum(entry["simulated"] for entry in mine.values())
        changes[setting], costs[setting] = worst[0], cpu
        rows.append((setting, simulated, cpu, worst, figure))
    return rows, changes, costs, failed


def library_table(folder):
    done = results(folder, "library")
    settings, failed = settled(done)
    items = [(entry["corner"], entry["cell"]) for entry in done if entry["setting"] == REFERENCE]
    rows, changes, costs = [], {}, {}
    for setting in settings:
        mine = [entry for entry in done if entry["setting"] == setting]
        if sorted((entry["corner"], entry["cell"]) for entry in mine) != sorted(items):
            raise SystemExit(f"time_step: setting {setting} did not run the reference's cells and corners")
        worst = (-1.0, None)
        for corner, cell in items:
            name = f"avtrunc_sg13g2_{corner}.lib"
            truth = liberty_tables(folder / "library" / name_of(REFERENCE) / "liberty" / cell / name)
            tables = liberty_tables(folder / "library" / name_of(setting) / "liberty" / cell / name)
            change = library_change(truth, tables, f"{cell} at {corner}, setting {setting}")
            if change[0] > worst[0]:
                worst = (change[0], (corner, *change[1]))
        cpu = sum(entry["cpu_s"] for entry in mine)
        simulated = sum(entry["simulated"] for entry in mine)
        changes[setting], costs[setting] = worst[0], cpu
        rows.append((setting, simulated, cpu, worst))
    return rows, changes, costs, failed


def table(folder, run):
    lines = []
    if (folder / "proof.json").is_file():
        rows, changes, costs, failed = proof_table(folder)
        chosen = pick({s: c for s, c in changes.items() if s != REFERENCE}, costs, PROOF_BOUND)
        lines += [f"Proof, CI sample of the six benches at four corners ({run})", "",
                  "| time_points | ngspice runs | CPU s | CPU against 8000 | largest ratio change | where | largest change of a bench figure |",
                  "|---|---|---|---|---|---|---|"]
        for setting, simulated, cpu, worst, figure in rows:
            where = " ".join(str(part) for part in worst[1][:8]) if worst[1] else ""
            moved = f"{figure[0]:.4f} ({figure[1][0]} {figure[1][1]} {figure[1][2]})" if figure[1] else ""
            lines.append(f"| {setting} | {simulated} | {cpu:.0f} | {cpu / costs[REFERENCE]:.2f} | {worst[0]:.4f} | "
                         f"{where} | {moved} |")
        lines += [f"| {setting} | failed | | | | {count} commands failed, first: {reason} | |"
                  for setting, (count, reason) in failed.items()]
        lines += ["", f"pick: {chosen} (the cheapest with every ratio within {PROOF_BOUND} of 8000 points)", ""]
    if (folder / "library.json").is_file():
        rows, changes, costs, failed = library_table(folder)
        chosen = pick({s: c for s, c in changes.items() if s != REFERENCE}, costs, 1.0)
        lines += [f"Characterisation, CI sample cells at four corners ({run})", "",
                  "| time_points | ngspice runs | CPU s | CPU against 8000 | largest change over its bound | where |",
                  "|---|---|---|---|---|---|"]
        for setting, simulated, cpu, worst in rows:
            where = " ".join(str(part) for part in worst[1] if part is not None) if worst[1] else ""
            lines.append(f"| {setting} | {simulated} | {cpu:.0f} | {cpu / costs[REFERENCE]:.2f} | {worst[0]:.3f} | {where} |")
        lines += [f"| {setting} | failed | | | | {count} commands failed, first: {reason} |"
                  for setting, (count, reason) in failed.items()]
        lines += ["", f"pick: {chosen} (the cheapest with every table value within {LIBRARY_PERCENT} % or "
                      f"{LIBRARY_PS} ps of 8000 points)"]
    if not lines:
        raise SystemExit(f"time_step: nothing has run in {folder}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("kind", choices=("proof", "library", "table", "committed"))
    parser.add_argument("--settings", nargs="+", type=parse_setting, default=SETTINGS)
    parser.add_argument("--parallel", type=int, default=os.cpu_count(), help="commands side by side")
    parser.add_argument("--reference-jobs", type=int, default=1, help="AVTRUNC_JOBS of each reference command")
    parser.add_argument("--dir", default="build/time_step")
    parser.add_argument("--run", default="no run named", help="words naming the run, for the tables")
    args = parser.parse_args(argv)
    folder = (ROOT / args.dir).resolve()
    settings = [REFERENCE] + [setting for setting in args.settings if setting != REFERENCE]

    cfg = tomllib.loads((ROOT / "config" / "avtrunc.toml").read_text())
    corners = [corner["name"] for corner in cfg["corner"]]
    if args.kind == "proof":
        work = [(proof_job, folder, setting, driver, corner, args.reference_jobs if setting == REFERENCE else 1)
                for setting in settings for driver in cfg["proof"]["drivers"] for corner in corners]
        launch("proof", folder, settings, work, args.parallel)
    elif args.kind == "library":
        work = [(library_job, folder, setting, corner, cell, args.reference_jobs if setting == REFERENCE else 1)
                for setting in settings for corner in corners for cell in cfg["library"]["sample"][corner]]
        launch("library", folder, settings, work, args.parallel)
    elif args.kind == "committed":
        work = [(library_job, folder, REFERENCE, corner, cell, 1)
                for corner in corners for cell in cfg["library"]["cells"]]
        launch("library", folder, [REFERENCE], work, args.parallel)
        print(committed_table(folder, corners, cfg["library"]["cells"], args.run))
        return 0
    print(table(folder, args.run))
    return 0


if __name__ == "__main__":
    sys.exit(main())
