"""A Liberty file cut down to some of its cells, for comparing a rebuilt sample with the committed file."""

import re
from pathlib import Path

from .. import kit
from ..errors import InputError

GROUP = re.compile(r"\s*(cell|lu_table_template|power_lut_template)\s*\(\s*\"?([^\s\")]+)\"?\s*\)\s*\{")


def _spans(path, text):
    """(kind, name, start, end) of every group directly inside the library group, by character."""
    spans = []
    depth = 0
    index = 0
    opened = None
    while index < len(text):
        if text.startswith("/*", index):
            end = text.find("*/", index + 2)
            if end < 0:
                raise InputError(path, text.count("\n", 0, index) + 1, "comment that is never closed")
            index = end + 2
            continue
        char = text[index]
        if char == '"':
            end = text.find('"', index + 1)
            if end < 0:
                raise InputError(path, text.count("\n", 0, index) + 1, "string that is never closed")
            index = end + 1
            continue
        if char == "{":
            if depth == 1:
                start = text.rfind("\n", 0, index) + 1
                match = GROUP.match(text, start)
                opened = (match.group(1), match.group(2), start) if match and match.end() == index + 1 else None
            depth += 1
        elif char == "}":
            depth -= 1
            if depth < 0:
                raise InputError(path, text.count("\n", 0, index) + 1, "'}' closes no group")
            if depth == 1 and opened:
                end = text.find("\n", index)
                spans.append((*opened, len(text) if end < 0 else end + 1))
                opened = None
        index += 1
    if depth != 0:
        raise InputError(path, None, "the library group is never closed")
    return spans


def _owner(template, cells):
    """The cell of a template named KIND_CELL_NUMBER, None for any other template."""
    _, _, rest = template.partition("_")
    cell, _, number = rest.rpartition("_")
    return cell if cell in cells and number.isdigit() else None


def keep_cells(path, cells):
    """The file's text with every cell group but those named left out, and the templates of those
    cells (named delay_CELL and energy_CELL) with them."""
    path = Path(path)
    text = "\n".join(kit.read_lines(path)) + "\n"
    spans = _spans(path, text)
    present = {name for kind, name, _, _ in spans if kind == "cell"}
    missing = [cell for cell in cells if cell not in present]
    if missing:
        raise InputError(path, None, f"no cell {', '.join(missing)} in the file")
    dropped = []
    for kind, name, start, end in spans:
        owner = name if kind == "cell" else _owner(name, present)
        if owner is not None and owner not in cells:
            dropped.append((start, end))
    kept, last = [], 0
    for start, end in dropped:
        kept.append(text[last:start])
        last = end
    kept.append(text[last:])
    return "".join(kept)
