# Yosys mapping of a small design onto our Liberty cells, proven equivalent to its RTL

import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from itertools import product
from pathlib import Path

from ..errors import InputError, SimulationError, line_of
from .library import read_library

HANG_GUARD_S = 300

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# truth tables over (x, y) = 00, 01, 10, 11
TWO_INPUT = {
    "nand": ((1, 1, 1, 0), "!(x*y)"),
    "nor": ((1, 0, 0, 0), "!(x+y)"),
    "and": ((0, 0, 0, 1), "x*y"),
    "or": ((0, 1, 1, 1), "x+y"),
}

YOSYS_ERROR = re.compile(r"(?:(?P<path>[^\s:][^:]*):(?P<line>\d+): )?ERROR: (?P<message>.*)")


class MappingError(SimulationError):
    """A mapped netlist that holds foreign cells or constants, or that differs from its RTL."""


@dataclass(frozen=True)
class Mapping:
    netlist: Path
    cells: dict               # cell type -> count
    folder: Path


@dataclass(frozen=True)
class TiedCell:
    """A cell of ours that gives a two-input gate when its inputs are joined to x or y."""

    cell: str
    output: str
    joins: tuple              # (pin, "x" or "y") for every input
    function: str
    area: float

    @property
    def name(self):
        return f"avtrunc_tied_{self.cell}"


# Liberty cells by function

def _single_output(library, name):
    """Inputs and the one output of a plain combinational cell; None for any other cell."""
    cell = library.cells[name]
    if cell.sequential:
        return None
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    outputs = [pin for pin in cell.pins.values() if pin.direction in ("output", "inout")]
    if len(outputs) != 1 or outputs[0].function is None or outputs[0].three_state is not None:
        return None
    return inputs, outputs[0].name


def truth_table(library, name):
    """Output of a plain combinational cell for every input vector, inputs in pin order."""
    found = _single_output(library, name)
    if found is None:
        return None
    inputs, output = found
    function = library.function(name, output)
    return tuple(function.evaluate(dict(zip(inputs, levels))) for levels in product((0, 1), repeat=len(inputs)))


def buffer_cell(library):
    """(cell, input, output) of the first buffer of the library by name; None when it has none."""
    for name in sorted(library.cells):
        found = _single_output(library, name)
        if found and len(found[0]) == 1 and truth_table(library, name) == (0, 1):
            return name, found[0][0], found[1]
    return None


def tied_cell(library):
    """The smallest cell that can stand in for a two-input gate; None when the library has such a gate.

    ABC maps only onto a library with a two-input AND, NAND, OR or NOR, and ours may have none.
    """
    candidates = []
    for name in sorted(library.cells):
        found = _single_output(library, name)
        if found is None or len(found[0]) < 2:
            continue
        inputs, output = found
        if not all(NAME.fullmatch(pin) for pin in (*inputs, output)):
            continue
        function = library.function(name, output)
        for sides in product("xy", repeat=len(inputs)):
            if len(set(sides)) < 2:
                continue
            table = tuple(function.evaluate({pin: levels[side == "y"] for pin, side in zip(inputs, sides)})
                          for levels in product((0, 1), repeat=2))
            for wanted, text in TWO_INPUT.values():
                if table == wanted:
                    if len(inputs) == 2:
                        return None
                    candidates.append((len(inputs), name, output, tuple(zip(inputs, sides)), text))
    if not candidates:
        return None
    missing = [candidate[1] for candidate in candidates if library.cells[candidate[1]].area is None]
    if missing:
        raise InputError(library.path, library.cells[missing[0]].line, f"cell {missing[0]} gives no area")
    _, _, name, output, joins, text = min((library.cells[candidate[1]].area, *candidate) for candidate in candidates)
    return TiedCell(name, output, joins, text, library.cells[name].area)


def _tied_liberty(tied):
    # no units, as the cell carries no timing
    return "\n".join([
        "library (avtrunc_tied) {",
        "  delay_model : table_lookup;",
        f"  cell ({tied.name}) {{",
        f"    area : {tied.area!r};",
        "    pin (x) { direction : input; }",
        "    pin (y) { direction : input; }",
        f'    pin ({tied.output}) {{ direction : output; function : "{tied.function}"; }}',
        "  }",
        "}",
    ]) + "\n"


def _tied_techmap(tied):
    joins = ", ".join(f".{pin}({side})" for pin, side in tied.joins)
    return (f"module {tied.name} (input x, input y, output {tied.output});\n"
            f"  {tied.cell} _TECHMAP_REPLACE_ ({joins}, .{tied.output}({tied.output}));\n"
            "endmodule\n")


# Yosys runs

@dataclass(frozen=True)
class Run:
    script: Path
    log: Path
    lines: list
    status: int


def _existing(path, what):
    path = Path(path)
    if not path.is_file():
        raise InputError(path, None, f"no such {what} file")
    return path.resolve()


def _word(path):
    text = str(path)
    if '"' in text or "\n" in text:
        raise InputError(path, None, "a path with a quote or a line break cannot go into a Yosys script")
    return f'"{text}"'


def _top_name(top, verilog):
    if not NAME.fullmatch(top or ""):
        raise InputError(verilog, None, f"top module {top!r} is not a plain Verilog name")
    return top


def _run(folder, name, lines, sources=()):
    """Run a Yosys script in folder; a run that fails or stops short raises, naming a source file where Yosys does."""
    program = shutil.which("yosys")
    if program is None:
        raise SimulationError("Yosys (yosys) is not on PATH")
    script = folder / f"{name}.ys"
    log = folder / f"{name}.log"
    script.write_text("\n".join(lines) + "\n")
    log.unlink(missing_ok=True)
    try:
        done = subprocess.run([program, "-q", "-l", log.name, script.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{script}: Yosys did not finish within {HANG_GUARD_S} s and was stopped") from None
    text = log.read_text() if log.is_file() else ""
    run = Run(script, log, text.splitlines(), done.returncode)
    if done.returncode != 0:
        _fail(run, done.stderr, sources)
    if not any(line.startswith("End of script.") for line in run.lines):
        raise SimulationError(f"{script}: Yosys printed no 'End of script.' line (log {log})")
    # ABC's own warnings are prefixed with "ABC:" and are left to ABC
    warnings = [line.strip() for line in run.lines if line.startswith("Warning:")]
    if warnings:
        raise SimulationError(f"{script}: Yosys warned: {warnings[0]} (log {log})")
    return run


def _fail(run, stderr, sources):
    lines = run.lines + stderr.splitlines()
    errors = [YOSYS_ERROR.search(line) for line in lines]
    errors = [match for match in errors if match]
    if not errors:
        last = lines[-1].strip() if lines else "no output"
        raise SimulationError(f"{run.script}: Yosys exited with status {run.status} ({last}; log {run.log})")
    error = errors[0]
    if error.group("path"):
        named = (run.script.parent / error.group("path")).resolve()
        for source in sources:
            if named == Path(source).resolve():
                raise InputError(source, int(error.group("line")), f"Yosys: {error.group('message').strip()}")
    raise SimulationError(f"{run.script}: Yosys failed: {error.group(0).strip()} (log {run.log})")


def _count(run, pattern):
    return sum(1 for line in run.lines if re.fullmatch(pattern, line.strip()))


def _section(run, title):
    """Lines of the one top-level section of the log under this title."""
    starts = [number for number, line in enumerate(run.lines) if re.fullmatch(rf"\d+\. {re.escape(title)}", line)]
    if len(starts) != 1:
        raise SimulationError(f"{run.script}: the log holds {len(starts)} sections '{title}' where one belongs "
                              f"(log {run.log})")
    start = starts[0] + 1
    end = next((number for number in range(start, len(run.lines)) if re.match(r"\d+\. ", run.lines[number])),
               len(run.lines))
    return run.lines[start:end]


# Mapping

def map_design(liberty, verilog, top, folder):
    """Synthesise verilog onto the cells of liberty, prove the netlist equivalent and count its cells."""
    liberty = _existing(liberty, "Liberty")
    verilog = _existing(verilog, "Verilog")
    top = _top_name(top, verilog)
    library = read_library(liberty)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}_mapped.v"
    netlist.unlink(missing_ok=True)

    tied = tied_cell(library)
    targets = [f"-liberty {_word(liberty)}"]
    if tied:
        (folder / "tied.lib").write_text(_tied_liberty(tied))
        (folder / "tied.v").write_text(_tied_techmap(tied))
        targets.append("-liberty tied.lib")

    lines = [
        "# RTL and our cells",
        f"read_liberty -lib {_word(liberty)}",
        f"read_verilog {_word(verilog)}",
        "",
        "# generic synthesis",
        f"synth -top {top} -flatten",
        "",
        "# cells of ours",
        f"abc {' '.join(targets)}",
    ]
    if tied:
        lines.append("techmap -map tied.v")
    lines.append("opt_clean")
    # Ports wired straight to other ports get a buffer cell, because a bare wire leaves no driver to time.
    buffer = buffer_cell(library)
    if buffer:
        lines += [f"insbuf -buf {' '.join(buffer)}", "opt_clean"]
    lines += [
        "check -assert",
        "",
        "# netlist",
        f"write_verilog -noattr {netlist.name}",
    ]
    run = _run(folder, "map", lines, sources=[verilog, liberty])
    if not netlist.is_file():
        raise SimulationError(f"{run.script}: Yosys wrote no netlist {netlist.name} (log {run.log})")

    cells = check_netlist(liberty, verilog, netlist, top, folder)
    reported = _reported_cells(run, tied, buffer)
    if cells != reported:
        raise SimulationError(f"{netlist}: the netlist holds {cells} where the log of ABC and insbuf "
                              f"reports {reported} (log {run.log})")
    return Mapping(netlist, cells, folder)


def _reported_cells(run, tied, buffer):
    """Cells by type that ABC and insbuf report in the log, the tied cell counted as its own cell."""
    reported = {}
    for line in _section(run, "Executing ABC pass (technology mapping using ABC)."):
        match = re.fullmatch(r"ABC RESULTS:\s+(\S+) cells:\s+(\d+)", line.strip())
        if match:
            kind = tied.cell if tied and match.group(1) == tied.name else match.group(1)
            reported[kind] = reported.get(kind, 0) + int(match.group(2))
    if not reported:
        raise SimulationError(f"{run.script}: ABC reported no cells (log {run.log})")
    if buffer:
        added = [line for line in _section(run, "Executing INSBUF pass (insert buffer cells for connected wires).")
                 if line.startswith("Add ")]
        if added:
            reported[buffer[0]] = reported.get(buffer[0], 0) + len(added)
    check = _section(run, "Executing CHECK pass (checking for obvious problems).")
    if "Found and reported 0 problems." not in check:
        raise SimulationError(f"{run.script}: the final check reports problems (log {run.log})")
    return reported


# Checks

def check_netlist(liberty, verilog, netlist, top, folder):
    """Cell counts of a mapped netlist that holds only cells of liberty and is equivalent to verilog."""
    liberty = _existing(liberty, "Liberty")
    verilog = _existing(verilog, "Verilog")
    netlist = _existing(netlist, "netlist")
    top = _top_name(top, verilog)
    library = read_library(liberty)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    cells = netlist_cells(library, netlist, top, folder)
    prove_equivalent(liberty, verilog, netlist, top, folder)
    return cells


def netlist_cells(library, netlist, top, folder):
    """Cell counts of the top module, after checking that every cell is ours and no pin is tied."""
    found = folder / "cells.json"
    found.unlink(missing_ok=True)
    lines = [
        f"read_verilog {_word(netlist)}",
        f"hierarchy -top {top}",
        "proc",
        f"write_json {found.name}",
    ]
    run = _run(folder, "cells", lines, sources=[netlist])
    try:
        module = json.loads(found.read_text())["modules"][top]
        ports = {name: port["bits"] for name, port in module["ports"].items()}
        cells = {name: (cell["type"], cell["connections"], cell.get("attributes", {}).get("src", ""))
                 for name, cell in module["cells"].items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise SimulationError(f"{run.script}: cannot read {found.name} ({error!r}; log {run.log})") from None

    counts = {}
    for name, (kind, connections, source) in sorted(cells.items()):
        line = re.search(r":(\d+)\.\d+-\d+\.\d+$", source)
        where = f"{netlist}:{line.group(1)}" if line else str(netlist)
        if kind not in library.cells:
            what = "an internal Yosys cell and " if "$" in kind else ""
            raise MappingError(f"{where}: cell {name} is {kind}, {what}not a cell of {library.path}")
        if library.cells[kind].sequential:
            raise MappingError(f"{where}: cell {name} is {kind}, a sequential cell, and the proof covers "
                               "combinational netlists only")
        for pin, bits in connections.items():
            if any(isinstance(bit, str) for bit in bits):
                raise MappingError(f"{where}: pin {pin} of cell {name} ({kind}) is tied to a constant, "
                                   "and our cells include no tie cell")
        counts[kind] = counts.get(kind, 0) + 1
    for name, bits in ports.items():
        if any(isinstance(bit, str) for bit in bits):
            line = line_of(netlist, name)
            where = f"{netlist}:{line}" if line else str(netlist)
            raise MappingError(f"{where}: port {name} is driven by a constant, and our cells include no tie cell")
    return counts


def prove_equivalent(liberty, verilog, netlist, top, folder):
    """Prove with a SAT miter that the netlist, its cells given their Liberty functions, matches the RTL."""
    lines = [
        "# RTL as gold",
        f"read_verilog {_word(verilog)}",
        f"hierarchy -check -top {top}",
        "proc",
        "flatten",
        f"rename {top} gold",
        "design -stash gold",
        "",
        "# netlist as gate",
        f"read_liberty -ignore_miss_func {_word(liberty)}",
        f"read_verilog {_word(netlist)}",
        f"hierarchy -check -top {top}",
        "flatten",
        f"rename {top} gate",
        "design -stash gate",
        "",
        "# miter",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -make_assert gold gate miter",
        "hierarchy -top miter",
        "sat -verify -prove-asserts -show-inputs -show-outputs miter",
    ]
    try:
        run = _run(folder, "equiv", lines, sources=[verilog, netlist, liberty])
    except SimulationError:
        log = folder / "equiv.log"
        text = log.read_text() if log.is_file() else ""
        if "SAT proof finished - model found: FAIL!" in text:
            raise MappingError(f"{netlist}: the netlist is not equivalent to {verilog} "
                               f"(counterexample in {log})") from None
        raise

    # exactly one assertion of the miter, proven
    checks = [
        (r'Creating miter cell "miter" with gold cell "gold" and gate cell "gate"\.', "the miter"),
        (r"Import proof for assert: \S+ when 1'1\.", "the miter's assertion"),
        (r"SAT proof finished - no model found: SUCCESS!", "the proof"),
    ]
    for pattern, what in checks:
        count = _count(run, pattern)
        if count != 1:
            raise SimulationError(f"{run.script}: the log shows {what} {count} times where once belongs "
                                  f"(log {run.log})")
