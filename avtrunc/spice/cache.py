"""Result cache keyed by the expanded deck, the run and the ngspice library."""

import hashlib
import json
import re
from functools import lru_cache
from pathlib import Path

import numpy

from ..errors import InputError


@lru_cache(maxsize=None)
def _text(path):
    return Path(path).read_text(errors="replace")


@lru_cache(maxsize=None)
def _section(path, name):
    lines, inside = [], False
    for line in _text(path).splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 2:
            inside = words[1].lower() == name.lower()
            continue
        if words and words[0].lower() == ".endl":
            if inside:
                break
            continue
        if inside:
            lines.append(line)
    if not lines:
        raise InputError(path, None, f"no .lib section {name}")
    return "\n".join(lines)


def expand(text, base, where="deck", depth=0):
    """Deck text with every .include and .lib FILE SECTION read in and the paths dropped."""
    if depth > 20:
        raise InputError(where, None, "includes nested more than 20 deep")
    out = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword in (".include", ".inc") and len(words) >= 2:
            path = _resolve(words[1], base)
            if path is None:
                raise InputError(where, number, f"included file {words[1]} not found")
            out.append(expand(_text(path), path.parent, path, depth + 1))
        elif keyword == ".lib" and len(words) == 3:
            path = _resolve(words[1], base)
            if path is None:
                raise InputError(where, number, f"library {words[1]} not found")
            out.append(f".lib section {words[2].lower()}")
            out.append(expand(_section(path, words[2]), path.parent, path, depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def _resolve(name, base):
    name = name.strip("'\"")
    path = Path(name)
    if not path.is_absolute():
        path = Path(base) / path
    return path if path.is_file() else None


def key(expanded, run, version):
    digest = hashlib.sha256()
    for part in (expanded, json.dumps([run.alters, run.analysis, run.vectors]), version):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def load(folder, name):
    folder = Path(folder)
    failed = folder / f"{name}.failed"
    if failed.exists():
        return False, failed.read_text(), {}
    stored = folder / f"{name}.npz"
    if stored.exists():
        with numpy.load(stored) as data:
            return True, "", {k: data[k] for k in data.files}
    return None


def store(folder, name, ok, error, vectors):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if ok:
        temporary = folder / f"{name}.tmp.npz"
        numpy.savez(temporary, **vectors)
        temporary.replace(folder / f"{name}.npz")
    else:
        (folder / f"{name}.failed").write_text(error)
