"""Least PRIMA block count at which each case passes, behind each proof driver at each corner.

Runs `avtrunc prove` with PRIMA alone at 1, 2, ... blocks on a copy of the configuration and
reads the worst ratios that each run prints.
"""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LINE = re.compile(r"^prima\s+(\S+)\s+(\S+)(?: \(at least\))?\s+(\S+)", re.M)


def configuration(text, blocks):
    """The configuration with PRIMA alone in the proof and every net at the given block count."""
    text = re.sub(r'^models = \[.*\]$', 'models = ["prima"]', text, count=1, flags=re.M)
    text = re.sub(r"^blocks = \d+$", f"blocks = {blocks}", text, count=1, flags=re.M)
    text = re.sub(r"(\[prima\.blocks_by_net\]\n)(?:[^\[\n][^\n]*\n)*", r"\1", text)
    data = tomllib.loads(text)
    if data["proof"]["models"] != ["prima"] or data["prima"].get("blocks") != blocks or data["prima"].get("blocks_by_net"):
        raise SystemExit("least_blocks: could not set the block count in the configuration copy")
    return text


def worst(out):
    """{label: (delay ratio, slew ratio)} from the printed table of a bench."""
    found = {label: (float(delay), float(slew)) for label, delay, slew in LINE.findall(out)}
    if not found:
        raise SystemExit(f"least_blocks: no PRIMA line in the bench output:\n{out}")
    return found


def run(folder, config, driver, corner, blocks):
    where = folder / f"b{blocks}" / corner / driver
    command = [sys.executable, "-m", "avtrunc", "prove", "--driver", driver, "--corner", corner, "--config", str(config),
               "--dir", str(where), "--records", str(where / "records")]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env={**os.environ,
                          "AVTRUNC_JOBS": "1"})
    if done.returncode != 0:
        raise SystemExit(f"least_blocks: {' '.join(command)} failed:\n{done.stderr}")
    return (driver, corner, blocks), worst(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--most", type=int, default=3, help="largest block count tried")
    parser.add_argument("--jobs", type=int, default=2, help="benches run side by side, one ngspice run each")
    parser.add_argument("--dir", default="build/bench/least_blocks")
    args = parser.parse_args(argv)
    if args.most < 1 or args.jobs < 1:
        parser.error("--most and --jobs must be 1 or more")

    text = (ROOT / "config" / "avtrunc.toml").read_text()
    settings = tomllib.loads(text)
    drivers = settings["proof"]["drivers"]
    corners = [corner["name"] for corner in settings["corner"]]
    folder = (ROOT / args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    configs = {}
    for blocks in range(1, args.most + 1):
        configs[blocks] = folder / f"blocks_{blocks}.toml"
        configs[blocks].write_text(configuration(text, blocks))

    jobs = [(driver, corner, blocks) for blocks in configs for driver in drivers for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda job: run(folder, configs[job[2]], *job), jobs))

    labels = sorted({label for found in results.values() for label in found})
    print(f"{'case or stress point':34} {'driver':14} {'corner':16} least  worst delay / slew at each block count")
    for label in labels:
        for driver in drivers:
            for corner in corners:
                ratios = [results[driver, corner, blocks].get(label) for blocks in configs]
                if all(ratio is None for ratio in ratios):
                    continue
                passing = [blocks for blocks, ratio in zip(configs, ratios) if ratio and max(ratio) <= 1]
                least = str(passing[0]) if passing else f">{args.most}"
                cells = "  ".join(f"{blocks}: {ratio[0]:.3f}/{ratio[1]:.3f}" for blocks, ratio in zip(configs, ratios) if ratio)
                print(f"{label:34} {driver:14} {corner:16} {least:5}  {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
