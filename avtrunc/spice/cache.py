"""Simulation results on disk, keyed by what ngspice actually reads."""

import hashlib
import json
import os
import shlex
from pathlib import Path

import numpy

from ..errors import InputError

INCLUDE_DEPTH = 16

_texts = {}
_digests = {}


def _signature(path):
    status = os.stat(path)
    return (status.st_mtime_ns, status.st_size, status.st_ino)


def _lines(path):
    signature = _signature(path)
    known = _texts.get(path)
    if known is None or known[0] != signature:
        known = (signature, Path(path).read_text(errors="replace").splitlines())
        _texts[path] = known
    return known[1]


# include lines

def _words(line, where, number):
    try:
        return shlex.split(line, comments=False, posix=True)
    except ValueError:
        raise InputError(where, number, f"unbalanced quote in {line.strip()!r}") from None


def _reference(line, where, number, top):
    """(file, section or None) named by an .include or .lib line, else None."""
    stripped = line.lstrip()
    if not stripped.startswith("."):
        return None
    keyword = stripped.split(None, 1)[0].lower()
    if keyword in (".include", ".inc"):
        words = _words(stripped, where, number)
        if len(words) != 2:
            raise InputError(where, number, f"expected {keyword} FILE")
        return words[1], None
    if keyword == ".lib":
        words = _words(stripped, where, number)
        if len(words) == 3:
            return words[1], words[2]
        if top:
            raise InputError(where, number, "expected .lib FILE SECTION")
    return None


def _locate(name, folder, where, number):
    path = Path(os.path.expanduser(name))
    if not path.is_absolute():
        path = Path(folder) / path
    path = Path(os.path.abspath(path))
    if not path.is_file():
        raise InputError(where, number, f"file {name} not found (looked for {path})")
    return str(path)


def _section(path, name, where, number):
    lines, numbers, inside, found = [], [], False, False
    for index, line in enumerate(_lines(path), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib" and len(words) == 2:
            if inside:
                break
            inside = words[1].lower() == name.lower()
            found = found or inside
            continue
        if keyword == ".endl" and inside:
            break
        if inside:
            lines.append(line)
            numbers.append(index)
    if not found:
        raise InputError(where, number, f"section {name} not found in {path}")
    return lines, numbers


# expanded digests

def _digest(lines, numbers, folder, where, depth, top=False):
    """SHA-256 of lines with each referenced file replaced by its own digest, and the files read."""
    digest = hashlib.sha256()
    used = set()
    for line, number in zip(lines, numbers):
        # A comment line of an included file is no input to ngspice. signoff names the bench in the
        # first line of its cell netlist, so two benches of the same cells share their runs this way.
        if not top and line.lstrip().startswith("*"):
            continue
        reference = _reference(line, where, number, top)
        if reference is None:
            digest.update(line.encode() + b"\n")
            continue
        path = _locate(reference[0], folder, where, number)
        inner, files = _file_digest(path, reference[1], where, number, depth + 1)
        used |= files
        digest.update(b"\0" + (reference[1] or "").lower().encode() + b"\0" + inner.encode() + b"\n")
    return digest.hexdigest(), used


def _file_digest(path, section, where, number, depth):
    if depth > INCLUDE_DEPTH:
        raise InputError(where, number, f"includes nested deeper than {INCLUDE_DEPTH}")
    known = _digests.get((path, section))
    if known is not None and all(_signature(file) == signature for file, signature in known[1]):
        return known[0], {file for file, _ in known[1]}

    if section is None:
        lines = _lines(path)
        numbers = range(1, len(lines) + 1)
    else:
        lines, numbers = _section(path, section, where, number)
    digest, used = _digest(lines, numbers, os.path.dirname(path), path, depth)
    used.add(path)

    _digests[(path, section)] = (digest, [(file, _signature(file)) for file in used])
    return digest, used


def deck_digest(deck, base=None, where="deck"):
    """Digest of a deck with its includes and library sections read in and their paths left out."""
    lines = deck.splitlines()
    return _digest(lines, range(1, len(lines) + 1), base or os.getcwd(), where, 0, top=True)[0]


def absolute_includes(deck, base=None, where="deck"):
    """Deck lines with every relative include or library path made absolute."""
    folder = base or os.getcwd()
    lines = deck.splitlines()
    for index, line in enumerate(lines):
        reference = _reference(line, where, index + 1, True)
        if reference is None:
            continue
        path = _locate(reference[0], folder, where, index + 1)
        keyword = line.split(None, 1)[0]
        quoted = f'"{path}"' if any(character.isspace() for character in path) else path
        lines[index] = " ".join([keyword, quoted] + ([reference[1]] if reference[1] else []))
    return lines


def run_key(digest, run, version):
    text = json.dumps([digest, list(run.alters), run.analysis, list(run.vectors), version])
    return hashlib.sha256(text.encode()).hexdigest()


# storage

def lookup(root, name, vectors):
    """(ok, error, vectors) stored under name, or None when absent or unreadable."""
    folder = Path(root) / "cache"
    failed = folder / f"{name}.failed"
    if failed.is_file():
        return False, failed.read_text(), {}
    stored = folder / f"{name}.npz"
    if not stored.is_file():
        return None

    # A damaged entry is simulated again rather than trusted.
    try:
        with numpy.load(stored, allow_pickle=False) as data:
            names = [str(item) for item in data["names"]]
            if names != list(vectors):
                return None
            return True, "", {vector: numpy.array(data[f"v{index}"]) for index, vector in enumerate(names)}
    except (OSError, ValueError, KeyError):
        return None


def store(root, name, ok, error, vectors):
    folder = Path(root) / "cache"
    folder.mkdir(parents=True, exist_ok=True)
    temporary = folder / f"{name}.{os.getpid()}.tmp"
    if ok:
        arrays = {f"v{index}": numpy.asarray(value) for index, value in enumerate(vectors.values())}
        with open(temporary, "wb") as stream:
            numpy.savez(stream, names=numpy.array(list(vectors), dtype=str), **arrays)
        temporary.replace(folder / f"{name}.npz")
        (folder / f"{name}.failed").unlink(missing_ok=True)
    else:
        temporary.write_text(error)
        temporary.replace(folder / f"{name}.failed")
        (folder / f"{name}.npz").unlink(missing_ok=True)
