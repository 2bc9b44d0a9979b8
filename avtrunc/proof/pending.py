"""Reading signoff/pending: our own exclusion rows, and the rule that no accuracy row stands there."""

import re
import sys
from pathlib import Path

from ..errors import InputError

ACCURACY = re.compile(r"\b(pi|prima)_(delay|slew)_ratio\b|\bpath(_slew)?_ratio\b|\bpath_(delay|slew)_"
                      r"|^[^:]+:(arcs|reference)\b|\bkit_median_error")

# whole paths through OpenSTA are listed beside the model kinds of the proof, a slew miss apart
PATH = "path"
PATH_SLEW = "path_slew"
NUMBER = re.compile(r"\d")


def rows(path):
    """(line number, key, reason) of each row; blank lines and # comments are skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(path, None, f"cannot read the pending list ({error.strerror})") from None
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise InputError(path, number, f"row {parts[0]!r} gives no reason")
        found.append((number, parts[0], parts[1].strip()))
    return found


def exclusions(path, models=None):
    """{(model, net, corner, driver)} from rows excluded:MODEL:NET:CORNER:DRIVER.

    NET may be NET@STRESS for a stress point. Each row must give its measured error.
    """
    if models is None:
        from .models import NAMES
        models = (*NAMES, PATH, PATH_SLEW)
    found = set()
    if not Path(path).exists():
        raise InputError(path, None, "missing pending list")
    for number, key, reason in rows(path):
        if not key.startswith("excluded:"):
            continue
        parts = key.split(":")
        if len(parts) != 5 or not all(parts[1:]):
            raise InputError(path, number, f"{key}: an exclusion is excluded:MODEL:NET:CORNER:DRIVER")
        if parts[1] not in models:
            raise InputError(path, number, f"{key}: unknown model {parts[1]} (the models are {', '.join(models)})")
        if not NUMBER.search(reason):
            raise InputError(path, number, f"{key}: the reason must give the measured error")
        found.add(tuple(parts[1:]))
    return found


def check(path):
    """Problems with the list: an accuracy row on it, or a malformed exclusion. Empty when sound."""
    problems = []
    for number, key, reason in rows(path):
        if ACCURACY.search(key):
            problems.append(f"{path}:{number}: accuracy row {key} may not stand on the pending list")
    try:
        exclusions(path)
    except InputError as error:
        problems.append(str(error))
    return problems


def main(argv=None):
    from ..cli import Parser
    parser = Parser(prog="avtrunc pending", description="check signoff/pending")
    parser.add_argument("path", nargs="?", default="signoff/pending")
    args = parser.parse_args(argv)
    problems = check(args.path)
    for line in problems:
        print(line, file=sys.stderr)
    return 1 if problems else 0
