# Test net drawn and extracted by Magic, written as SPEF and as a full SPICE netlist

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import networkx
import numpy

from .. import config as configuration
from .. import kit
from ..errors import InputError, SimulationError
from ..parasitics.network import spice_node
from ..parasitics.spef import header as spef_header

CASE = "magic_metal3_wire"
BARE = f"{CASE}_bare"
SCRIPT = configuration.ROOT / "tests" / "cases" / CASE / "draw.tcl"
MAGIC_TECH = "libs.tech/magic/ihp-sg13g2.tech"
TECH_VARIABLE = "AVTRUNC_MAGIC_TECH"

# Only a guard against a hung Magic; a normal run takes about a second.
HANG_GUARD_S = 120

# Magic port name, SPEF pin and direction
PINS = {"drv_Z": ("drv:Z", "O"), "ld1_A": ("ld1:A", "I")}
DRIVER = "drv_Z"
SINK = "ld1_A"

# ext2spice ties ground capacitance to the substrate node, which it calls SUB
GROUND = {"0", "SUB"}

LAYER = "Metal3"
WIDTH_UM = 0.2
SEGMENTS_UM = (("east", 1000.0), ("north", 500.0))
LIMIT_PERCENT = 10.0

ERROR_MARKERS = ("error", "couldn't", "cannot", "can't", "no such file", "unknown", "ambiguous",
                 "invalid", "usage:", "segmentation")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class MagicError(SimulationError):
    """A Magic run that failed, crashed, hung or wrote no netlist."""


def spice_value(text):
    """A SPICE number with an optional scale suffix (1.2k, 40.1f, 3meg), in SI; None if it is none."""
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        return None
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


# Magic run

@dataclass
class MagicRun:
    folder: Path
    netlists: list
    version: str
    log: Path


def magic_tech(tech=None):
    path = Path(tech) if tech is not None else kit.kit_root() / MAGIC_TECH
    if not path.is_file():
        raise InputError(path, None, "the Magic technology file is missing")
    return path


def run_magic(script, folder, tech=None, timeout=HANG_GUARD_S):
    """Run a drawing script in batch in folder; gives the netlists that it wrote."""
    script = Path(script).resolve()
    if not script.is_file():
        raise InputError(script, None, "no such Magic script")
    tech = magic_tech(tech)
    program = shutil.which("magic")
    if program is None:
        raise MagicError("magic is not on PATH")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    before = {path.name: path.stat().st_mtime_ns for path in folder.glob("*.spice")}

    environment = dict(os.environ)
    environment[TECH_VARIABLE] = str(tech.resolve())
    environment.pop("DISPLAY", None)
    log = folder / "magic.log"
    try:
        done = subprocess.run([program, "-dnull", "-noconsole", str(script)], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log.write_text(_text(expired.stdout) + _text(expired.stderr))
        raise MagicError(f"{script}: Magic did not finish within {timeout} s and was stopped (log {log})") from None
    output = done.stdout + done.stderr
    log.write_text(output)

    if done.returncode != 0:
        how = "crashed" if done.returncode < 0 or done.returncode > 128 else "failed"
        last = " | ".join(done.stderr.strip().splitlines()[-3:]) or "no message"
        raise MagicError(f"{script}: Magic {how} with exit status {done.returncode} ({last}; log {log})")
    # Paths are left out of the scan so that a folder named like a marker does not fail a run.
    for line in output.splitlines():
        plain = line.replace(str(script), "").replace(str(folder), "").replace(str(tech.resolve()), "")
        if any(marker in plain.lower() for marker in ERROR_MARKERS):
            raise MagicError(f"{script}: Magic reported: {line.strip()} (log {log})")
    netlists = [path for path in sorted(folder.glob("*.spice"))
                if before.get(path.name) != path.stat().st_mtime_ns]
    if not netlists:
        raise MagicError(f"{script}: Magic wrote no netlist in {folder} (log {log})")
    version = re.search(r"Magic (\d+\.\d+) revision (\d+)", output)
    if not version:
        raise MagicError(f"{script}: Magic printed no version line (log {log})")
    return MagicRun(folder, netlists, f"{version.group(1)}.{version.group(2)}", log)


def _text(data):
    if data is None:
        return ""
    return data.decode(errors="replace") if isinstance(data, bytes) else data


def drc_counts(run):
    """DRC count that the script printed for each cell."""
    counts = {}
    for line in run.log.read_text().splitlines():
        match = re.fullmatch(r"draw\.tcl: (\S+) DRC count (\d+)", line.strip())
        if match:
            counts[match.group(1)] = int(match.group(2))
    return counts


# ext2spice netlist

@dataclass
class Element:
    name: str
    a: str
    b: str
    value: float
    text: str
    line: int

    @property
    def kind(self):
        return self.name[0].upper()


@dataclass
class Extracted:
    path: Path
    name: str
    ports: list
    elements: list = field(default_factory=list)

    @property
    def resistors(self):
        return [element for element in self.elements if element.kind == "R"]

    @property
    def capacitors(self):
        return [element for element in self.elements if element.kind == "C"]

    def total_capacitance(self):
        return sum(element.value for element in self.capacitors)

    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for element in self.elements:
            for node in (element.a, element.b):
                if node not in GROUND:
                    seen.setdefault(node)
        return list(seen)


def read_extracted(path):
    """R and C elements of the one subcircuit in an ext2spice netlist, in SI."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or "not a text file"
        raise InputError(path, None, f"cannot read the netlist ({reason})") from None
    extracted = None
    ended = False
    names = set()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()

        def fail(message):
            raise InputError(path, number, message)

        if keyword == ".option":
            if len(words) != 2 or not words[1].lower().startswith("scale="):
                fail(f"only .option scale=... is expected here: {line.strip()}")
        elif keyword == ".subckt":
            if extracted is not None:
                fail("a second .subckt")
            if len(words) < 2:
                fail(".subckt without a name")
            extracted = Extracted(path, words[1], words[2:])
        elif keyword == ".ends":
            if extracted is None or ended:
                fail(".ends without its .subckt")
            ended = True
        elif keyword[0] in "rc":
            if extracted is None or ended:
                fail(f"element outside the subcircuit: {line.strip()}")
            if len(words) != 4:
                fail(f"an R or C element has four fields, this has {len(words)}: {line.strip()}")
            value = spice_value(words[3])
            if value is None:
                fail(f"value {words[3]} is not a SPICE number")
            if keyword[0] == "r" and value <= 0:
                fail(f"resistance {words[3]} is not positive")
            if keyword[0] == "c" and value < 0:
                fail(f"negative capacitance {words[3]}")
            if words[0] in names:
                fail(f"second element named {words[0]}")
            names.add(words[0])
            extracted.elements.append(Element(words[0], words[1], words[2], value, words[3], number))
        else:
            fail(f"not an R or C element, .subckt, .ends or .option scale: {line.strip()}")
    if extracted is None:
        raise InputError(path, None, "no .subckt in the netlist")
    if not ended:
        raise InputError(path, len(lines), f"subcircuit {extracted.name} has no .ends")
    return extracted


def series_resistance(resistors, start, end, where=""):
    """Resistance between two nodes of a resistor network (a path's sum where it is a path)."""
    nodes = list(dict.fromkeys([start, end] + [node for a, b, _ in resistors for node in (a, b)]))
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, value in resistors:
        if a == b:
            continue
        i, j = index[a], index[b]
        conductance[i, i] += 1 / value
        conductance[j, j] += 1 / value
        conductance[i, j] -= 1 / value
        conductance[j, i] -= 1 / value

    # Ground start and push one ampere into end; nodes that float away from start are dropped.
    reached = _reached(resistors, start)
    if end not in reached:
        raise InputError(where or "netlist", None, f"no resistor path from {start} to {end}")
    if end == start:
        return 0.0
    kept = [index[node] for node in nodes if node in reached and node != start]
    matrix = conductance[numpy.ix_(kept, kept)]
    current = numpy.zeros(len(kept))
    current[kept.index(index[end])] = 1.0
    return float(numpy.linalg.solve(matrix, current)[kept.index(index[end])])


def _reached(resistors, start):
    graph = networkx.Graph()
    graph.add_node(start)
    graph.add_edges_from((a, b) for a, b, _ in resistors)
    return networkx.node_connected_component(graph, start)


def path_resistance(extracted):
    triples = [(element.a, element.b, element.value) for element in extracted.resistors]
    return series_resistance(triples, DRIVER, SINK, extracted.path)


def series_sections(extracted):
    """Fewest resistors that a path from the driver to the sink passes; a chain's section count."""
    graph = networkx.MultiGraph()
    graph.add_nodes_from((DRIVER, SINK))
    graph.add_edges_from((element.a, element.b) for element in extracted.resistors)
    try:
        return networkx.shortest_path_length(graph, DRIVER, SINK)
    except networkx.NetworkXNoPath:
        raise InputError(extracted.path, None, f"no resistor path from {DRIVER} to {SINK}") from None


def node_capacitance(extracted):
    """Capacitance to ground on each node, in farad."""
    totals = dict.fromkeys(extracted.nodes(), 0.0)
    for element in extracted.capacitors:
        ends = [node for node in (element.a, element.b) if node not in GROUND]
        if len(ends) == 1:
            totals[ends[0]] += element.value
    return totals


def check_resistors(extracted, res_ext):
    """Every resist line of extresist's .res.ext must reach the netlist as one R element.

    ext2spice drops a resistor whose two ends are names of one node, and it does so silently.
    """
    path = Path(res_ext)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise InputError(path, None, f"cannot read extresist's output ({error.strerror})") from None
    wanted = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if words and words[0] == "resist":
            try:
                wanted.append((frozenset(word.strip('"') for word in words[1:3]), float(words[3]), number))
            except (IndexError, ValueError):
                raise InputError(path, number, f"unreadable resist line: {line.strip()}") from None
    if not wanted:
        raise InputError(path, None, "extresist wrote no resistor")
    found = [(frozenset((element.a, element.b)), element.value) for element in extracted.resistors]
    if len(found) != len(wanted):
        raise InputError(extracted.path, None,
                         f"{len(found)} resistors, but {path.name} has {len(wanted)}")
    for ends, value, number in wanted:
        if not any(ends == other and abs(value - ohm) <= 1e-5 * abs(value) for other, ohm in found):
            raise InputError(path, number, f"resistor {' '.join(sorted(ends))} {value} is not in {extracted.path.name}")


# Case files

def _node_names(extracted, name):
    """SPEF name of each node: the pins, then NET:N for inner nodes in order of appearance."""
    missing = [port for port in PINS if port not in extracted.ports]
    extra = [port for port in extracted.ports if port not in PINS]
    if missing or extra:
        raise InputError(extracted.path, None,
                         f"subcircuit {extracted.name} has ports {' '.join(extracted.ports)}, "
                         f"not exactly {' '.join(PINS)}")
    names = {port: pin for port, (pin, _) in PINS.items()}
    reached = _reached([(element.a, element.b, 0) for element in extracted.resistors], DRIVER)
    inner = 0
    for element in extracted.elements:
        ends = [node for node in (element.a, element.b) if node not in GROUND]
        if element.kind == "C" and len(ends) != 1:
            raise InputError(extracted.path, element.line,
                             f"capacitor {element.name} does not tie one node to ground ({element.a}, {element.b})")
        if element.kind == "R" and len(ends) != 2:
            raise InputError(extracted.path, element.line, f"resistor {element.name} touches ground")
        for node in ends:
            if node not in reached:
                raise InputError(extracted.path, element.line, f"node {node} has no resistor path to {DRIVER}")
            if node not in names:
                inner += 1
                names[node] = f"{name}:{inner}"
    if SINK not in reached:
        raise InputError(extracted.path, None, f"no resistor path from {DRIVER} to {SINK}")
    return names


def _safe_node(node, extracted, element):
    if not re.fullmatch(r"[A-Za-z0-9_.]+", node):
        raise InputError(extracted.path, element.line, f"node name {node} is not safe to hand to ngspice")
    return node


def case_texts(extracted, name=CASE, script="draw.tcl", version=""):
    """SPEF and full SPICE text of a case from Magic's netlist."""
    names = _node_names(extracted, name)
    capacitors = {}
    for element in extracted.capacitors:
        node = element.a if element.a not in GROUND else element.b
        capacitors[names[node]] = capacitors.get(names[node], 0.0) + element.value
    total = sum(capacitors.values())
    magic = f"Magic {version}".strip()

    spef = [
        f"// generated by avtrunc cases from Magic's extraction by {script}; do not edit",
        *spef_header(name, "avtrunc cases", "PIN_CAP NONE"),
        "",
        f"*D_NET {name} {total * 1e15:.10g}",
        "*CONN",
    ]
    spef += [f"*I {pin} {direction}" for pin, direction in PINS.values()]
    spef.append("*CAP")
    spef += [f"{n} {node} {value * 1e15:.10g}" for n, (node, value) in enumerate(capacitors.items(), 1)]
    spef.append("*RES")
    spef += [f"{n} {names[element.a]} {names[element.b]} {element.value:.10g}"
             for n, element in enumerate(extracted.resistors, 1)]
    spef += ["*END", ""]

    def spice(node, element):
        if node in GROUND:
            return "0"
        if node in PINS:
            return spice_node(PINS[node][0])
        return _safe_node(node, extracted, element)

    lines = [f"* generated by avtrunc cases from {script} ({magic}, extresist and ext2spice); do not edit",
             f".subckt {name} {' '.join(spice_node(pin) for pin, _ in PINS.values())}"]
    for element in extracted.elements:
        lines.append(f"{element.name} {spice(element.a, element)} {spice(element.b, element)} {element.text}")
    lines += [".ends", ""]
    return "\n".join(spef), "\n".join(lines)


def write_case(extracted, folder, name=CASE, script="draw.tcl", version=""):
    """Write NAME.spef and NAME.sp into folder from Magic's netlist; gives both paths."""
    spef, spice = case_texts(extracted, name, script, version)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spef_path = folder / f"{name}.spef"
    spice_path = folder / f"{name}.sp"
    spef_path.write_text(spef)
    spice_path.write_text(spice)
    return spef_path, spice_path


# Comparison with the generator

@dataclass
class Comparison:
    segments: list          # (name, length µm, ohm, farad) from kit metal data
    generator: tuple        # (ohm, farad) of the whole centreline
    magic: tuple            # (ohm, farad) of the wire with its via stacks
    bare: tuple             # (ohm, farad) of the Metal3 alone
    nodes: int
    resistors: int
    capacitors: int
    sections: int           # resistors in series from drv:Z to ld1:A
    largest: tuple          # (node, farad) of the node with the most capacitance

    @property
    def stacks(self):
        return self.magic[0] - self.bare[0], self.magic[1] - self.bare[1]

    def over_limit(self):
        """(quantity, extraction, difference %, explanation) where Magic and the generator differ by over 10 %."""
        found = []
        for index, quantity in enumerate(("R", "C")):
            generator = self.generator[index]
            wire = _percent(self.magic[index], generator)
            bare = _percent(self.bare[index], generator)
            if abs(bare) > LIMIT_PERCENT:
                found.append((quantity, "Metal3 alone", bare, "not explained"))
            if abs(wire) > LIMIT_PERCENT:
                if abs(bare) <= LIMIT_PERCENT:
                    share = _percent(self.magic[index], self.bare[index])
                    found.append((quantity, "wire with via stacks", wire,
                                  f"the via stacks and pads add {share:+.2f} % to the Metal3 alone"))
                else:
                    found.append((quantity, "wire with via stacks", wire, "not explained"))
        return found


def _count(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def _percent(value, reference):
    return 100.0 * (value - reference) / reference


def metal_comparison(extracted, bare, layer=LAYER, width_um=WIDTH_UM, segments_um=SEGMENTS_UM):
    """The generator's R and C for the centreline against Magic's two extractions."""
    segments = [(segment, length, *kit.wire_rc(layer, width_um, length)) for segment, length in segments_um]
    generator = kit.wire_rc(layer, width_um, sum(length for _, length in segments_um))
    return Comparison(
        segments=segments,
        generator=generator,
        magic=(path_resistance(extracted), extracted.total_capacitance()),
        bare=(path_resistance(bare), bare.total_capacitance()),
        nodes=len(extracted.nodes()),
        resistors=len(extracted.resistors),
        capacitors=len(extracted.capacitors),
        sections=series_sections(extracted),
        largest=max(node_capacitance(extracted).items(), key=lambda item: item[1]),
    )


def comparison_markdown(comparison, script="draw.tcl", version=""):
    magic = f"Magic {version}".strip()
    generator_ohm, generator_farad = comparison.generator
    stack_ohm, stack_farad = comparison.stacks
    largest_node, largest_farad = comparison.largest
    length = sum(segment[1] for segment in comparison.segments)
    lines = [
        f"<!-- generated by avtrunc cases from {magic}'s extraction by {script}; do not edit -->",
        "",
        f"# {CASE}: Magic against the generator",
        "",
        f"The wire is {length:g} um of minimum-width (0.2 um) Metal3 with a via1 and via2 stack down to "
        "Metal1 at each end. The generator takes the centreline with the kit's metal data. "
        "Magic measures the drawn polygon, whose Metal3 reaches 0.05 um past each via and fills the "
        "corner, so its area and perimeter come out a little larger.",
        "",
        "| quantity | generator | Magic, with via stacks | difference | Magic, Metal3 alone | difference |",
        "| --- | --- | --- | --- | --- | --- |",
        f"| R drv:Z to ld1:A (ohm) | {generator_ohm:.6g} | {comparison.magic[0]:.6g} | "
        f"{_percent(comparison.magic[0], generator_ohm):+.2f} % | {comparison.bare[0]:.6g} | "
        f"{_percent(comparison.bare[0], generator_ohm):+.2f} % |",
        f"| C to ground (fF) | {generator_farad * 1e15:.6g} | {comparison.magic[1] * 1e15:.6g} | "
        f"{_percent(comparison.magic[1], generator_farad):+.2f} % | {comparison.bare[1] * 1e15:.6g} | "
        f"{_percent(comparison.bare[1], generator_farad):+.2f} % |",
        "",
        "The generator's figures per segment of the centreline:",
        "",
        "| segment | length (um) | R (ohm) | C (fF) |",
        "| --- | --- | --- | --- |",
    ]
    lines += [f"| {segment} | {length_um:g} | {ohm:.6g} | {farad * 1e15:.6g} |"
              for segment, length_um, ohm, farad in comparison.segments]
    lines += [
        "",
        "## Via stacks and pads",
        "",
        f"The two via stacks with their Metal1 and Metal2 pads add {stack_ohm:.4g} ohm and "
        f"{stack_farad * 1e15:.4g} fF. These are measured as the difference between the two extractions, "
        "the wire with its stacks and the same Metal3 alone.",
        "",
        "## Extracted net",
        "",
        f"Magic's netlist has {_count(comparison.nodes, 'node')}, {_count(comparison.resistors, 'resistor')} "
        f"and {_count(comparison.capacitors, 'capacitor')} to ground. drv:Z reaches ld1:A through "
        f"{_count(comparison.sections, 'resistor')} in series, and the node with the most capacitance "
        f"({PINS.get(largest_node, (largest_node,))[0]}) holds {100 * largest_farad / comparison.magic[1]:.1f} % "
        "of the total.",
        "",
    ]
    if comparison.capacitors == 1:
        lines += [
            f"The capacitance is therefore lumped at one node. In {magic}, extresist adds nodes only at "
            "labels and device terminals, never along a straight run, and the nodes it adds get no share of "
            "the ground capacitance, so ext2spice leaves the whole of it on one node.",
            "",
        ]
    lines += [
        f"## Differences over {LIMIT_PERCENT:g} %",
        "",
    ]
    over = comparison.over_limit()
    if over:
        lines += ["| quantity | extraction | difference | explanation |", "| --- | --- | --- | --- |"]
        lines += [f"| {quantity} | {extraction} | {difference:+.2f} % | {why} |"
                  for quantity, extraction, difference, why in over]
    else:
        lines.append("None.")
    lines.append("")
    return "\n".join(lines)


# Regeneration

def _with_first_line(path, line):
    return f"{line}\n{Path(path).read_text()}"


def regenerate(folder, cases=None):
    """Draw and extract the case in the scratch folder, check it, and write the committed files.

    Everything is read and checked before the first file is written.
    """
    cases = Path(cases) if cases is not None else configuration.ROOT / "tests" / "cases"
    folder = Path(folder)
    run = run_magic(SCRIPT, folder)

    counts = drc_counts(run)
    for cell in (CASE, BARE):
        if cell not in counts:
            raise MagicError(f"{SCRIPT}: no DRC count for {cell} (log {run.log})")
        if counts[cell]:
            raise MagicError(f"{SCRIPT}: {cell} has {counts[cell]} DRC errors (log {run.log})")

    extracted = read_extracted(folder / f"{CASE}.spice")
    bare = read_extracted(folder / f"{BARE}.spice")
    check_resistors(extracted, folder / f"{CASE}.res.ext")
    check_resistors(bare, folder / f"{BARE}.res.ext")

    script = SCRIPT.relative_to(configuration.ROOT) if SCRIPT.is_relative_to(configuration.ROOT) else SCRIPT
    spef, spice = case_texts(extracted, CASE, str(script), run.version)
    comparison = comparison_markdown(metal_comparison(extracted, bare), "draw.tcl", run.version)
    stamp = f"generated by draw.tcl in Magic {run.version} for avtrunc cases; do not edit"
    outputs = {
        cases / CASE / f"{CASE}.mag": _with_first_line(folder / f"{CASE}.mag", f"# {stamp}"),
        cases / CASE / f"{CASE}.spice": _with_first_line(folder / f"{CASE}.spice", f"* {stamp}"),
        cases / CASE / f"{BARE}.spice": _with_first_line(folder / f"{BARE}.spice", f"* {stamp}"),
        cases / CASE / "metal_comparison.md": comparison,
        cases / f"{CASE}.spef": spef,
        cases / f"{CASE}.sp": spice,
    }
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(outputs)
