"""avtrunc prove as the proof tests run it, the figures it prints, and batch ngspice with .meas."""

import csv
import math
import os
import re
import shutil
import subprocess

from avtrunc import cli, kit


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


def batch_meas(folder, deck, lines, names):
    """{name: value} of the .meas lines of a deck that batch ngspice runs in folder, the kit's
    .spiceinit beside it. Each name must be measured once and be finite."""
    shutil.copyfile(kit.kit_root() / kit.SPICEINIT, folder / ".spiceinit")
    (folder / deck).write_text("\n".join(lines) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice command is not installed"
    done = subprocess.run([ngspice, "-b", deck], cwd=folder, env=dict(os.environ, **kit.environment()),
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr

    # Batch ngspice ends with 0 when a .meas fails, leaving only a "failed!" line on stderr.
    failed = re.findall(r"^\s*\.meas\S* tran (\S+) .* failed!", done.stderr, re.M | re.I)
    assert not failed, f"unresolved .meas {', '.join(failed)} in {folder / deck}:\n{done.stderr}"
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", done.stdout, re.M)
        assert len(values) == 1, f".meas {name} not found once in the batch output:\n{done.stdout}\n{done.stderr}"
        found[name] = float(values[0])
        assert math.isfinite(found[name]), f".meas {name} = {values[0]}"
    return found
