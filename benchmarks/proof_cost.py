"""Count and cost of the proofs: ngspice runs and seconds for each driver, case and corner.

Each case is proven alone with a cold cache, pinned to the given cores with AVTRUNC_JOBS set to
their count, so the figures are those of a machine with that many cores.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = re.compile(r"^ngspice runs: (\d+) simulated, (\d+) from the cache$", re.M)


def prove(driver, corner, case, cores, folder):
    with tempfile.TemporaryDirectory(dir=folder) as cache:
        command = ["taskset", "-c", ",".join(str(core) for core in cores), sys.executable, "-m", "avtrunc", "prove",
                   "--driver", driver, "--corner", corner, "--case", case, "--cache", cache,
                   "--dir", str(folder / corner / driver / case), "--records", str(folder / "records" / case)]
        start = time.perf_counter()
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env={**os.environ, "AVTRUNC_JOBS": str(len(cores))})
        seconds = time.perf_counter() - start
    if done.returncode != 0:
        raise SystemExit(f"proof_cost: {' '.join(command)} failed:\n{done.stderr}")
    found = RUNS.search(done.stdout)
    if not found:
        raise SystemExit(f"proof_cost: no run count in the output of {' '.join(command)}")
    if int(found.group(2)):
        raise SystemExit(f"proof_cost: {found.group(2)} results came from a cache that should be empty")
    return int(found.group(1)), seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--cores", type=int, nargs="+", default=[0, 1], help="cores to pin each proof to")
    parser.add_argument("--driver", action="append", help="default: every proof driver")
    parser.add_argument("--corner", action="append", help="default: every corner")
    parser.add_argument("--case", action="append", help="default: every case")
    parser.add_argument("--dir", default="build/bench/proof_cost")
    args = parser.parse_args(argv)

    settings = tomllib.loads((ROOT / "config" / "avtrunc.toml").read_text())
    drivers = args.driver or settings["proof"]["drivers"]
    corners = args.corner or [corner["name"] for corner in settings["corner"]]
    cases = args.case or [case["name"] for case in settings["case"]]
    folder = (ROOT / args.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    print(f"proof cost on {len(args.cores)} cores, models {', '.join(settings['proof']['models'])}, cold cache")
    print()
    print("| driver | corner | case | ngspice runs | seconds | seconds a run |")
    print("|---|---|---|---|---|---|")
    total_runs, total_seconds = 0, 0.0
    for driver in drivers:
        for corner in corners:
            for case in cases:
                runs, seconds = prove(driver, corner, case, args.cores, folder)
                total_runs += runs
                total_seconds += seconds
                print(f"| {driver} | {corner} | {case} | {runs} | {seconds:.1f} | {seconds / runs:.2f} |", flush=True)
    print(f"| all | | | {total_runs} | {total_seconds:.1f} | {total_seconds / total_runs:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
