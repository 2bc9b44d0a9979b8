# Whole-path timing from the paths template

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .run import StaError, run

MARKER = "@paths "
KINDS = ("parasitics", "units", "arrival", "slew", "dcalc", "limits", "end")

TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12}
CAPACITANCE_UNITS = {"1pF": 1e-12, "1fF": 1e-15}

EDGES = {"^": "rise", "v": "fall"}

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
MIN_MAX = rf"({NUMBER}):({NUMBER})"
ARRIVAL = re.compile(rf"r {MIN_MAX} f {MIN_MAX}")
SLEW_LINE = re.compile(rf"(\S+) \^ {MIN_MAX} v {MIN_MAX}")
UNIT = re.compile(r"(\w+) (\S+)")

# report_dcalc lines that carry a value we keep
SENSE = re.compile(r"Arc sense: (\S+)")
ARC_EDGES = re.compile(r"(\S+) ([\^v]) -> (\S+) ([\^v])")
PI_MODEL = re.compile(rf"Pi model C2={NUMBER} Rpi={NUMBER} C1={NUMBER}, Ceff=({NUMBER})")
DELAY = re.compile(rf"Delay = ({NUMBER})")
SLEW = re.compile(rf"Slew = ({NUMBER})")

# report_dcalc lines that we read past: the cell, the table lookup and the separators
DCALC_OTHER = [re.compile(pattern) for pattern in (
    r"Library: \S+",
    r"Cell: \S+",
    r"Arc type: \S.*",
    rf"P = {NUMBER} V = {NUMBER} T = {NUMBER}",
    rf"-+ \w+ = {NUMBER}",
    rf"\|\s+\w+ = {NUMBER}",
    rf"\|(\s+{NUMBER})+",
    r"v\s+-+",
    rf"{NUMBER} \|(\s+{NUMBER})+",
    rf"Table value = {NUMBER}",
    rf"PVT scale factor = {NUMBER}",
    rf"Driver waveform slew = {NUMBER}",
    r"\.+",
)]

# report_check_types -violators
LIMIT_TITLES = {"max slew": "Slew", "max capacitance": "Cap"}
LIMIT_HEADER = re.compile(r"Pin\s+Limit\s+(\S+)\s+Slack")
LIMIT_ROW = re.compile(rf"(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER}) \((VIOLATED|MET)\)")


@dataclass
class DcalcArc:
    sense: str
    from_edge: str
    to_edge: str
    ceff: float | None
    delay: float
    slew: float


@dataclass
class Timing:
    arrival: dict
    slew: dict
    arcs: dict
    warnings: list
    all_warnings: list
    units: dict
    violations: list = field(default_factory=list)      # past the tables' limits, where only reported


def time_paths(folder, name, liberty, netlist, top, transitions, cases, pins, arcs,
               spef=(), tcl=(), reduce=False, calculator=None, limits="fail"):
    """Arrivals, slews and driver arcs of a design from OpenSTA, in seconds and farads.

    liberty is one path or a list, transitions maps an input port to seconds and cases maps
    a port to 0 or 1. Each arc is (from pin, to pin) of a driver cell, and its to pin is
    reported along with pins. A violated max_transition or max_capacitance fails the run, or
    with limits="report" is only listed, for a library that is a comparison and not ours.
    """
    if limits not in ("fail", "report"):
        raise ValueError(f"limits is fail or report, not {limits!r}")
    libraries = [liberty] if isinstance(liberty, (str, Path)) else list(liberty)
    arcs = [tuple(arc) for arc in arcs]
    variables = {
        "liberty_files": [_absolute(path) for path in libraries],
        "netlist": _absolute(netlist),
        "top": top,
        "transitions": [item for port, seconds in transitions.items() for item in (port, _ns(port, seconds))],
        "cases": [item for port, value in cases.items() for item in (port, _case(port, value))],
        "calculator": calculator or "",
        "spef_files": [_absolute(path) for path in spef],
        "tcl_files": [_absolute(path) for path in tcl],
        "reduce": 1 if reduce else 0,
        "pins": reported_pins(pins, arcs),
        "arcs": [pin for arc in arcs for pin in arc],
    }
    result = run("paths", variables, folder, name)
    return read_report(result.lines, pins, arcs, result.log, limits)


def _absolute(path):
    return str(Path(path).resolve())


def _ns(port, seconds):
    value = float(seconds)
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"input transition of {port} is {seconds!r}, where a time of 0 s or more belongs")
    return f"{value * 1e9:.9g}"


def _case(port, value):
    if value not in (0, 1):
        raise ValueError(f"case value of {port} is {value!r}, where 0 or 1 belongs")
    return int(value)


def reported_pins(pins, arcs):
    """The pins, then the to pin of every arc, each once."""
    return list(dict.fromkeys(list(pins) + [to for _, to in arcs]))


# Report reader

class _Log:
    def __init__(self, lines, log):
        self.lines = lines
        self.log = log

    def fail(self, message, number=None):
        raise StaError(self.log, message, number)


def read_report(lines, pins, arcs, log, limits="fail"):
    """Timing from the lines of a paths template log; log names the file in errors."""
    report = _Log(lines, log)
    arcs = [tuple(arc) for arc in arcs]

    for number, line in enumerate(lines, 1):
        if line.startswith("Error"):
            report.fail(f"sta reported {line.strip()}", number)

    sections = _sections(report)
    wanted = [("parasitics", ""), ("units", ""), ("limits", ""), ("end", "")]
    pins = reported_pins(pins, arcs)
    wanted += [("arrival", pin) for pin in pins] + [("slew", pin) for pin in pins]
    wanted += [("dcalc", f"{source} {target}") for source, target in arcs]
    for kind, key in wanted:
        if (kind, key) not in sections:
            marker = f"{MARKER}{kind} {key}".rstrip()
            report.fail(f"no {kind} report{' for ' + key if key else ''} (no line '{marker}')")
    for (kind, key), (start, _) in sections.items():
        if (kind, key) not in wanted:
            report.fail(f"{kind} report for {key or 'nothing'} that was not asked for", start)

    _, body = sections["end", ""]
    for number, line in body:
        report.fail(f"unexpected line after the end of the report: '{line}'", number)

    warnings = []
    for number, line in sections["parasitics", ""][1]:
        if not line.startswith("Warning"):
            report.fail(f"unexpected line while the parasitics were read: '{line}'", number)
        warnings.append(line)

    units, time_scale, capacitance_scale = _units(report, sections["units", ""])
    scales = {"time": (time_scale, units["time"][1:]), "capacitance": (capacitance_scale, units["capacitance"][1:])}
    violations = _limits(report, sections["limits", ""], scales, limits == "fail")

    arrival = {pin: _arrival(report, pin, sections["arrival", pin], time_scale) for pin in pins}
    slew = {pin: _slew(report, pin, sections["slew", pin], time_scale) for pin in pins}
    found = {arc: _dcalc(report, arc, sections["dcalc", f"{arc[0]} {arc[1]}"], time_scale, capacitance_scale)
             for arc in arcs}
    return Timing(arrival=arrival, slew=slew, arcs=found, warnings=warnings,
                  all_warnings=[line for line in lines if line.startswith("Warning")], units=units,
                  violations=violations)


def _sections(report):
    """(kind, key) of every marker line, with the marker's line number and the non-blank lines up to the next."""
    sections = {}
    current = None
    for number, line in enumerate(report.lines, 1):
        if line.startswith(MARKER):
            kind, _, key = line[len(MARKER):].partition(" ")
            if kind not in KINDS:
                report.fail(f"unknown marker '{line}'", number)
            if (kind, key) in sections:
                report.fail(f"marker '{line}' is printed twice", number)
            current = sections[kind, key] = (number, [])
        elif current is not None and line.strip():
            current[1].append((number, line))
    return sections


def _single(report, what, section):
    start, body = section
    if not body:
        report.fail(f"sta printed no {what}", start)
    if len(body) > 1:
        report.fail(f"sta printed {len(body)} lines for the {what} where one belongs", body[1][0])
    return body[0]


def _units(report, section):
    units = {}
    for number, line in section[1]:
        match = UNIT.fullmatch(line.strip())
        if match is None:
            report.fail(f"cannot read the unit line '{line}'", number)
        units[match.group(1)] = (match.group(2), number)
    scales = []
    for quantity, known in (("time", TIME_UNITS), ("capacitance", CAPACITANCE_UNITS)):
        if quantity not in units:
            report.fail(f"no {quantity} unit in the unit report", section[0])
        text, number = units[quantity]
        if text not in known:
            report.fail(f"unknown {quantity} unit {text} (known: {', '.join(known)})", number)
        scales.append(known[text])
    return {"time": units["time"][0], "capacitance": units["capacitance"][0]}, *scales


def _arrival(report, pin, section, scale):
    number, line = _single(report, f"arrival at {pin}", section)
    match = ARRIVAL.fullmatch(line.strip())
    if match is None:
        report.fail(f"cannot read the arrival at {pin} from '{line}'", number)
    # each edge is printed as MIN:MAX, and we take the max
    return float(match.group(2)) * scale, float(match.group(4)) * scale


def _slew(report, pin, section, scale):
    number, line = _single(report, f"slew at {pin}", section)
    match = SLEW_LINE.fullmatch(line.strip())
    if match is None:
        report.fail(f"cannot read the slew at {pin} from '{line}'", number)
    if match.group(1) != pin:
        report.fail(f"slew report for {match.group(1)} where {pin} was asked for", number)
    return float(match.group(3)) * scale, float(match.group(5)) * scale


def _port(pin):
    return pin.rsplit("/", 1)[-1]


def _dcalc(report, arc, section, time_scale, capacitance_scale):
    source, target = arc
    start, body = section
    found = []
    sense = None
    current = None

    def finish():
        if current is None:
            return
        for field in ("delay", "slew"):
            if current[field] is None:
                report.fail(f"arc {current['text']} of {source} -> {target} has no {field.title()} line",
                            current["line"])
        found.append(DcalcArc(sense, current["from"], current["to"], current["ceff"],
                              current["delay"], current["slew"]))

    for number, line in body:
        text = line.strip()
        if match := SENSE.fullmatch(text):
            finish()
            sense, current = match.group(1), None
        elif match := ARC_EDGES.fullmatch(text):
            finish()
            if sense is None:
                report.fail(f"arc {text} comes before any 'Arc sense' line", number)
            if (match.group(1), match.group(3)) != (_port(source), _port(target)):
                report.fail(f"arc {text} where {_port(source)} -> {_port(target)} was asked for", number)
            current = {"text": text, "line": number, "from": EDGES[match.group(2)], "to": EDGES[match.group(4)],
                       "ceff": None, "delay": None, "slew": None}
        elif match := PI_MODEL.fullmatch(text):
            _store(report, current, "ceff", float(match.group(1)) * capacitance_scale, text, number)
        elif match := DELAY.fullmatch(text):
            _store(report, current, "delay", float(match.group(1)) * time_scale, text, number)
        elif match := SLEW.fullmatch(text):
            _store(report, current, "slew", float(match.group(1)) * time_scale, text, number)
        elif not any(pattern.fullmatch(text) for pattern in DCALC_OTHER):
            report.fail(f"cannot read the delay calculation line '{line}'", number)
    finish()

    if not found:
        report.fail(f"no arcs in the delay calculation of {source} -> {target}", start)
    return found


def _store(report, arc, field, value, text, number):
    if arc is None:
        report.fail(f"'{text}' outside of an arc", number)
    if arc[field] is not None:
        report.fail(f"second {field} of the arc {arc['text']}: '{text}'", number)
    arc[field] = value


def _limits(report, section, scales, fail=True):
    violations = []
    kind = None
    header = False
    for number, line in section[1]:
        text = line.strip()
        if text in LIMIT_TITLES:
            kind, header = text, False
        elif match := LIMIT_HEADER.fullmatch(text):
            if kind is None or match.group(1) != LIMIT_TITLES[kind]:
                report.fail(f"limit table header '{text}' out of place", number)
            header = True
        elif re.fullmatch(r"-+", text) and header:
            continue
        elif (match := LIMIT_ROW.fullmatch(text)) and header:
            if match.group(5) == "VIOLATED":
                quantity = "time" if kind == "max slew" else "capacitance"
                violations.append((number, match.group(1), kind, match.group(3), match.group(2),
                                   scales[quantity][1]))
        else:
            report.fail(f"cannot read the limit check line '{line}'", number)

    # OpenSTA extrapolates past the last index of a table, so a violated limit fails the run
    listed = [f"{pin} {kind} {value} {unit} over its limit {limit} {unit}"
              for _, pin, kind, value, limit, unit in violations]
    if violations and fail:
        report.fail(f"library limits exceeded: {', '.join(listed)}", violations[0][0])
    return listed
