"""A stand-in for engine.run_tasks that answers avtrunc's own decks with numpy waveforms."""

import math
import re
from pathlib import Path

import numpy
from scipy.signal import lfilter, lfilter_zi

from avtrunc import config
from avtrunc.liberty.holding import IMPEDANCE, LEVEL
from avtrunc.spice import engine

# taken at import, before any test patches the engine
REAL_RUN_TASKS = engine.run_tasks

TOKEN = re.compile(r"'[^']*'|[^\s()]+")
FIELDS = {"r": 4, "c": 4, "l": 4, "v": 4, "i": 4, "e": 6}
SCALED = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
SCALES = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}


# deck text

def number(text, values):
    """A deck value: a number, with or without a SPICE scale suffix, or a quoted expression of
    the deck's parameters."""
    text = text.strip("'")
    found = SCALED.fullmatch(text)
    if found:
        return float(found.group(1)) * SCALES[(found.group(2) or "").lower()]
    return float(eval(text, {"__builtins__": {}}, dict(values)))


def parameters(lines, alters):
    """The deck's .param values once the run's alterparam commands are applied."""
    found = {}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, text in re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line[len(".param"):]):
                found[name] = text
    for command in alters:
        words = command.split(None, 1)
        if words[0] == "reset":
            continue
        if words[0] != "alterparam":
            raise AssertionError(f"the fake engine does not run {command!r}")
        name, text = words[1].split("=", 1)
        found[name.strip()] = text.strip()
    values = {}
    for name, text in found.items():
        values[name] = number(text, values)
    return values


def split_deck(lines):
    """(top-level element lines, {subckt name: (pins, element lines)}), each line as its words."""
    top, blocks, current = [], {}, None
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            blocks[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            blocks[current][1].append(words)
        elif not keyword.startswith("."):
            top.append(words)
    return top, blocks


def defined_subckts(lines):
    """Subcircuit names of the deck and of the files it includes."""
    names = set()
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            names.add(words[1].lower())
        elif words[0].lower() in (".include", ".inc") and Path(words[1]).is_file():
            for other in Path(words[1]).read_text(errors="replace").splitlines():
                if other.lower().startswith(".subckt"):
                    names.add(other.split()[1].lower())
    return names


def load_error(lines):
    """What ngspice would refuse the deck for: a short element line or an unknown subcircuit."""
    top, blocks = split_deck(lines)
    elements = top + [words for _, body in blocks.values() for words in body]
    for words in elements:
        if len(words) < FIELDS.get(words[0][0].lower(), 1):
            return f"Error on line: {' '.join(words)}: too few fields"
    known = defined_subckts(lines)
    for words in elements:
        if words[0][0].lower() == "x" and words[-1].lower() not in known:
            return f"Error: unknown subckt: {' '.join(words)}"
    return ""


def seen_capacitance(lines, values):
    """Capacitance on the driver output: loads and Xnet flattened, every capacitor counted that
    ties a node reached from the driver by resistors and inductors to ground or to another net.

    Controlled sources end the walk, so a pi's sink transfers, and the loads that they drive,
    stay out, as they do for the driver in ngspice.
    """
    top, blocks = split_deck(lines)
    elements, start = [], None
    for words in top:
        kind = words[0][0].lower()
        if words[0].lower() == "xnet":
            pins, body = blocks[words[-1]]
            outer = dict(zip(pins, words[1:-1]))
            start = words[1]
            for element in body:
                nodes = [node if node == "0" else outer.get(node, f"net.{node}") for node in element[1:3]]
                elements.append((element[0][0].lower(), nodes, element[3:]))
        elif kind in "rlc":
            elements.append((kind, words[1:3], words[3:]))
    if start is None:
        raise AssertionError("the proof deck has no Xnet instance")

    reached, frontier = {start}, [start]
    while frontier:
        node = frontier.pop()
        for kind, nodes, _ in elements:
            if kind in "rl" and node in nodes:
                other = nodes[1] if nodes[0] == node else nodes[0]
                if other != "0" and other not in reached:
                    reached.add(other)
                    frontier.append(other)
    return sum(number(rest[0], values) for kind, (first, second), rest in elements
               if kind == "c" and (first in reached) != (second in reached))


# waveforms

def time_axis(analysis):
    words = analysis.split()
    if words[0] != "tran":
        raise AssertionError(f"the fake engine has no waveform for {analysis!r}")
    step, stop = float(words[1]), float(words[2])
    count = round(stop / step) + 1
    if count > 1_000_000:
        raise AssertionError(f"{analysis!r} asks for {count} samples")
    return numpy.linspace(0.0, stop, count)


def source(lines, name, time, values):
    """The voltage of a DC or PWL source on the time axis."""
    for line in lines:
        words = line.split()
        if words and words[0].lower() == name:
            if "pwl" not in line.lower():
                return numpy.full(time.shape, number(words[3], values))
            tail = line[line.lower().index("pwl") + 3:]
            points = [number(token, values) for token in TOKEN.findall(tail)]
            return numpy.interp(time, points[0::2], points[1::2])
    raise AssertionError(f"the deck has no source {name}")


def supply(lines):
    return next(float(line.split()[3]) for line in lines if line.lower().startswith("vdd vdd 0 "))


def lag(drive, time, tau):
    """First-order response to a piecewise linear drive, exact at the samples of a uniform axis."""
    step = time[1] - time[0]
    decay = math.exp(-step / max(tau, 1e-18))
    share = tau / step * (1.0 - decay)
    numerator, denominator = [1.0 - share, share - decay], [1.0, -decay]
    start = lfilter_zi(numerator, denominator) * drive[0]
    return lfilter(numerator, denominator, drive, zi=start)[0]


class FakeEngine:
    """Answers the runs of avtrunc's proof, pin, holding and DC leak decks without ngspice.

    Every sink of a proof deck follows the driver input, inverted for an inverting arc, through
    one time constant of drive_ohms times the capacitance that the driver output sees. The
    receiver pin draws pin_farads, a held output sits at its rail behind holds[cell, state] or
    holds[state] ohms, and a DC leak run draws no current. Tasks for which real(task) is true
    go to ngspice. A run met again under the same cache root is answered as cached.
    """

    def __init__(self):
        self.drive_ohms = 1e3
        self.pin_farads = 3.5e-15
        self.holds = {"held_low": 1e3, "held_high": 2e3}
        self.real = None
        self.answered = {}
        self.drivers = config.load().drivers

    def __call__(self, tasks, jobs=None, root="build", spiceinit=None, env=None, base=None, runs=None):
        tasks = list(tasks)
        results = [None] * len(tasks)
        passed = [number for number, task in enumerate(tasks) if self.real and self.real(task)]
        if passed:
            found = REAL_RUN_TASKS([tasks[number] for number in passed], jobs=jobs, root=root, spiceinit=spiceinit,
                                   env=env, base=base, runs=runs)
            for number, answers in zip(passed, found):
                results[number] = answers

        root = Path(root).resolve()
        for number, task in enumerate(tasks):
            if results[number] is None:
                results[number] = [self.answer(root, task, run) for run in task.runs]
        return results

    def answer(self, root, task, run):
        key = root, task.deck, tuple(run.alters), run.analysis, tuple(run.vectors)
        if key in self.answered:
            known = self.answered[key]
            return engine.Result(known.ok, known.error, dict(known.vectors), cached=True)
        lines = task.deck.splitlines()
        error = load_error(lines)
        if error:
            result = engine.Result(False, f"deck failed to load:\n{error}")
        else:
            result = engine.Result(True, "", self.vectors(lines, run))
        self.answered[key] = result
        return result

    def vectors(self, lines, run):
        title = lines[0]
        if title.startswith("* avtrunc proof: "):
            return self.proof(lines, run)
        if title.startswith("* avtrunc receiver pin capacitance: "):
            return self.pin(lines, run)
        if title.startswith("* avtrunc holding resistance: "):
            return self.hold(lines, run)
        if title.startswith("* avtrunc DC leak ") and run.analysis == "op":
            return {name: numpy.zeros(1) for name in run.vectors}
        raise AssertionError(f"the fake engine has no answer for the deck {title!r}")

    def proof(self, lines, run):
        values = parameters(lines, run.alters)
        time = time_axis(run.analysis)
        vin = source(lines, "vin", time, values)
        driver = lines[0].split()[3]
        drive = supply(lines) - vin if self.drivers[driver].inverting else vin
        sink = lag(drive, time, self.drive_ohms * seen_capacitance(lines, values))
        found = {"time": time, "v(in)": vin}
        for name in run.vectors:
            if name not in found:
                if not name.startswith("v("):
                    raise AssertionError(f"the fake engine has no vector {name} in a proof deck")
                found[name] = sink
        return found

    def pin(self, lines, run):
        values = parameters(lines, run.alters)
        time = time_axis(run.analysis)
        vin = source(lines, "vin", time, values)
        return {"time": time, "vin#branch": -self.pin_farads * numpy.gradient(vin, time)}

    def hold(self, lines, run):
        # a sequential cell's operating point is taken to be held low
        cell = lines[0].split()[4]
        state = re.search(r"\bheld_(low|high)\b", lines[0])
        state = state.group(0) if state else "held_low"
        if run.analysis.startswith("tf "):
            return {IMPEDANCE: numpy.array([self.holds.get((cell, state), self.holds[state])])}
        return {LEVEL: numpy.array([supply(lines) if state == "held_high" else 0.0])}
