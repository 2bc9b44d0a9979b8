"""avtrunc prove as the proof tests run it, and the figures it prints."""

import csv
import re

from avtrunc import cli


def records_of(folder):
    if not (folder / "proof.csv").is_file():
        return []
    with open(folder / "proof.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def prove(tmp_path, capsys, *options):
    """avtrunc prove in its own folder; (exit code, stdout, records of the run)."""
    folder = tmp_path / "run"
    code = cli.main(["prove", *options, "--dir", str(folder), "--records", str(tmp_path / "records")])
    out = capsys.readouterr().out
    return code, out, records_of(folder)


def figure(out, name):
    found = re.search(rf"^{name} = (\S+)$", out, re.M)
    assert found, f"{name} missing from the bench output"
    return float(found.group(1))
