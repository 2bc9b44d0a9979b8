from pathlib import Path


class InputError(Exception):
    """Bad input: names the file and, where known, the line."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        where = f"{self.path}:{line}" if line else self.path
        super().__init__(f"{where}: {message}")


class SimulationError(Exception):
    """An ngspice or Magic run that failed or could not start."""


def line_of(path, needle):
    """First line of a text file holding needle, for error messages; None when absent."""
    try:
        for number, text in enumerate(Path(path).read_text().splitlines(), 1):
            if needle in text:
                return number
    except OSError:
        return None
    return None


def line_in(path, header, needle):
    """First line holding needle inside the TOML table that starts at the line header; None when absent."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        return None
    inside = False
    for number, text in enumerate(lines, 1):
        stripped = text.strip()
        if stripped.startswith("["):
            inside = stripped == header
        elif inside and needle in text:
            return number
    return None


def locate(source, name):
    """Path and line of a FILE:LINE source string, for InputError."""
    path, _, line = source.rpartition(":")
    if path and line.isdigit():
        return path, int(line)
    return source or f"net {name}", None


def net_error(net, message):
    """InputError at the SPEF line of a net (or a model fitted from it)."""
    name = getattr(net, "name", None) or getattr(net, "net", "")
    return InputError(*locate(net.source, name), f"net {name}: {message}")
