"""libngspice through ctypes, with one worker process and one run folder per job."""

import ctypes
import ctypes.util
import hashlib
import json
import multiprocessing
import os
import shutil
import tempfile
from collections import deque
from dataclasses import dataclass, field
from multiprocessing.connection import wait
from pathlib import Path

import numpy

from ..errors import InputError, SimulationError
from . import cache


@dataclass
class Run:
    alters: list[str]
    analysis: str
    vectors: list[str]


@dataclass
class Task:
    deck: str
    runs: list[Run]


@dataclass
class Result:
    ok: bool
    error: str
    vectors: dict = field(default_factory=dict)
    cached: bool = False


def library_name():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY to its path)")
    return name


# output screening

def _is_error(line):
    text = line.strip()
    lower = text.lower()
    return (text.startswith("Error") or lower.startswith("error:") or text.startswith("doAnalyses")
            or "simulation interrupted" in lower or "timestep too small" in lower
            or "no such command" in lower)


def _explain(lines, fallback):
    """The lines worth showing for a failure."""
    picked = [line for stream, line in lines if stream == "stderr"
              and line.strip() and not line.lstrip().startswith(("Warning", "Note"))]
    picked += [line for stream, line in lines if stream != "stderr" and _is_error(line)]
    if not picked:
        picked = [line for _, line in lines[-5:] if line.strip()] or [fallback]
    return "\n".join(line.rstrip() for line in picked)


# ctypes binding

class _VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.POINTER(ctypes.c_double)),
                ("v_length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                   ctypes.c_void_p)
_BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _Spice:
    """The libngspice instance of this process."""

    def __init__(self, library):
        self.output = []
        self.exit_status = None
        try:
            self.lib = ctypes.CDLL(library)
        except OSError as error:
            raise SimulationError(f"cannot load libngspice ({library}): {error}") from None
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p

        # ngspice keeps the callback pointers, so they must live as long as the library
        self.callbacks = (_SendChar(self._print), _SendStat(lambda *_: 0), _ControlledExit(self._exit),
                          _BackgroundRunning(lambda *_: 0))
        status = self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                                       self.callbacks[3], None)
        if status != 0 or self.exit_status is not None or any(_is_error(line) for _, line in self.output):
            raise SimulationError("ngSpice_Init failed:\n" + _explain(self.output, f"status {status}"))

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        stream, _, rest = line.partition(" ")
        if stream in ("stdout", "stderr"):
            self.output.append((stream, rest))
        else:
            self.output.append(("stdout", line))
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exit_status = status
        self.output.append(("stderr", f"ngspice exited with status {status}"))
        return 0

    def command(self, text):
        return self.lib.ngSpice_Command(text.encode())

    def load(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        return self.lib.ngSpice_Circ(array)

    def plot(self):
        name = self.lib.ngSpice_CurPlot()
        return name.decode() if name else ""

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            return None
        info = pointer.contents
        if info.v_length <= 0:
            return None
        if info.v_realdata:
            return numpy.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        if info.v_compdata:
            return numpy.ctypeslib.as_array(info.v_compdata, shape=(info.v_length, 2))[:, 0].copy()
        return None

    def version(self):
        self.output.clear()
        self.command("version -s")
        for _, line in self.output:
            for word in line.split():
                if word.startswith("ngspice-"):
                    return word
        raise SimulationError("ngspice printed no version:\n" + _explain(self.output, "no output"))


# worker side

def _run_task(spice, lines, runs, send):
    """Simulates one deck; returns False when ngspice has exited and this process must end."""
    spice.output.clear()
    spice.command("set num_threads=1")
    status = spice.load(lines)
    if status != 0 or spice.exit_status is not None or any(_is_error(line) for _, line in spice.output):
        error = "deck failed to load:\n" + _explain(spice.output, f"ngSpice_Circ returned {status}")
        for index, *_ in runs:
            send(index, False, error, {}, True)
        if spice.exit_status is not None:
            return False
        spice.command("remcirc")
        return True

    for position, (index, alters, analysis, names) in enumerate(runs):
        spice.output.clear()
        spice.command("destroy all")
        before = spice.plot()
        statuses = []
        for command in [*alters, analysis]:
            statuses.append((command, spice.command(command)))
            if spice.exit_status is not None:
                break

        if spice.exit_status is not None:
            send(index, False, _explain(spice.output, "ngspice exited"), {}, True)
            for later, *_ in runs[position + 1:]:
                send(later, False, f"not simulated, ngspice exited during an earlier run of this deck "
                                   f"(status {spice.exit_status})", {}, False)
            return False

        failed = [f"{command} returned {status}" for command, status in statuses if status != 0]
        if failed or any(_is_error(line) for _, line in spice.output):
            send(index, False, _explain(spice.output, "; ".join(failed)), {}, True)
            continue
        if spice.plot() == before:
            send(index, False, f"{analysis} made no new plot:\n" + _explain(spice.output, "no output"), {}, True)
            continue

        vectors, missing = {}, []
        for name in names:
            value = spice.vector(name)
            if value is None:
                missing.append(name)
            else:
                vectors[name] = value
        if missing:
            send(index, False, f"no vector {', '.join(missing)} in plot {spice.plot()}", {}, True)
        else:
            send(index, True, "", vectors, True)

    spice.command("destroy all")
    spice.command("remcirc")
    return True


def _worker(folder, spiceinit, env, library, connection):
    try:
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / ".spiceinit"
        if spiceinit:
            shutil.copyfile(spiceinit, copy)
        else:
            _blank_spiceinit(copy)
        os.environ.update(env)
        os.chdir(folder)
        spice = _Spice(library)
    except Exception as error:
        connection.send(("fatal", f"{type(error).__name__}: {error}"))
        connection.close()
        os._exit(1)
    connection.send(("ready",))

    def send(index, ok, error, vectors, record):
        connection.send(("result", index, ok, error, vectors, record))

    while True:
        job = connection.recv()
        if job is None:
            break
        alive = _run_task(spice, job[1], job[2], send)
        connection.send(("done", job[0], alive))
        if not alive:
            break

    # Skip interpreter shutdown, because libngspice can crash in its own exit handlers.
    connection.close()
    os._exit(0)


def _blank_spiceinit(path):
    # ngspice falls back to ~/.spiceinit when the working folder has none, and
    # ngSpice_nospiceinit crashes ngspice 45 when called before ngSpice_Init.
    Path(path).write_text("* no kit setup for this run\n")


def _probe(library, connection):
    folder = tempfile.mkdtemp(prefix="avtrunc-probe-")
    try:
        _blank_spiceinit(Path(folder) / ".spiceinit")
        os.chdir(folder)
        spice = _Spice(library)
        version = spice.version()
        loaded = ""
        if os.path.exists("/proc/self/maps"):
            for line in Path("/proc/self/maps").read_text().splitlines():
                if "libngspice" in line and "/" in line:
                    loaded = line[line.index("/"):]
                    break
        connection.send(("ok", version, loaded))
    except Exception as error:
        connection.send(("fatal", f"{type(error).__name__}: {error}"))
    connection.close()
    shutil.rmtree(folder, ignore_errors=True)
    os._exit(0)


# caller side

_versions = {}


def _probe_version(library):
    context = multiprocessing.get_context("spawn")
    receiver, sender = context.Pipe(duplex=False)
    process = context.Process(target=_probe, args=(library, sender), daemon=True)
    process.start()
    sender.close()
    try:
        answer = receiver.recv()
    except EOFError:
        answer = ("fatal", "the process ended without an answer")
    process.join()
    if answer[0] != "ok":
        raise SimulationError(f"cannot read the ngspice version from {library}: {answer[1]}")
    return answer[1], answer[2]


def _version(root):
    """The version, remembered on disk by the loaded library file so a cached call needs no ngspice."""
    library = library_name()
    memo = Path(root) / "cache" / "ngspice-version.json"
    try:
        known = json.loads(memo.read_text())
        status = os.stat(known["file"])
        if known["library"] == library and known["signature"] == [status.st_mtime_ns, status.st_size, status.st_ino]:
            return known["version"]
    except (OSError, ValueError, KeyError, TypeError):
        pass

    if library not in _versions:
        _versions[library] = _probe_version(library)
    version, loaded = _versions[library]
    if loaded:
        status = os.stat(loaded)
        memo.parent.mkdir(parents=True, exist_ok=True)
        memo.write_text(json.dumps({"library": library, "file": loaded, "version": version,
                                    "signature": [status.st_mtime_ns, status.st_size, status.st_ino]}))
    return version


def usable_cores():
    """Cores this process may run on, so a job pinned to two cores runs two workers."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except (AttributeError, OSError):
        return os.cpu_count() or 1


def _jobs(jobs):
    if jobs is None:
        text = os.environ.get("AVTRUNC_JOBS", "").strip()
        if not text:
            return usable_cores()
        try:
            jobs = int(text)
        except ValueError:
            raise InputError("AVTRUNC_JOBS", None, f"expected a whole number of jobs, got {text!r}") from None
        if jobs < 1:
            raise InputError("AVTRUNC_JOBS", None, f"expected at least one job, got {jobs}")
        return jobs
    if int(jobs) != jobs or jobs < 1:
        raise ValueError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    return int(jobs)


def _check_deck(deck, where):
    lines = deck.splitlines()
    for number, line in enumerate(lines, 1):
        if line.strip().lower().startswith(".control"):
            raise InputError(where, number, "decks for the engine must not hold a .control block")
    filled = [number for number, line in enumerate(lines, 1) if line.strip()]
    if len(filled) < 2 or lines[filled[-1] - 1].strip().lower() != ".end":
        raise InputError(where, filled[-1] if filled else None, "a deck needs a title line first and .end last")


class _Slot:
    def __init__(self, number, process, connection):
        self.number = number
        self.process = process
        self.connection = connection
        self.ready = False
        self.job = None
        self.waiting = set()
        self.ending = False


def _simulate(queue, jobs, runs, spiceinit, env, library, on_result):
    """Runs every queued deck on `jobs` workers; on_result(task, run, ok, error, vectors, record)."""
    context = multiprocessing.get_context("spawn")
    slots = {}

    def start(number):
        receiver, sender = context.Pipe()
        folder = Path(runs) / f"w{number}"
        process = context.Process(target=_worker, args=(str(folder), spiceinit, env, library, sender), daemon=True)
        process.start()
        sender.close()
        slots[number] = _Slot(number, process, receiver)

    def hand(slot):
        slot.job = queue.popleft() if queue else None
        slot.waiting = {run[0] for run in slot.job[2]} if slot.job else set()
        try:
            slot.connection.send(slot.job)
        except OSError:
            pass

    def handle(slot, message):
        if message[0] == "fatal":
            raise SimulationError(f"ngspice worker {slot.number} could not start: {message[1]}")
        if message[0] == "ready":
            slot.ready = True
            hand(slot)
        elif message[0] == "result":
            _, run, ok, error, vectors, record = message
            slot.waiting.discard(run)
            on_result(slot.job[0], run, ok, error, vectors, record)
        elif message[0] == "done":
            slot.job = None
            if message[2]:
                hand(slot)
            else:
                slot.ending = True

    for number in range(jobs):
        start(number)
    try:
        while slots:
            watched = {}
            for slot in slots.values():
                watched[slot.connection] = slot
                watched[slot.process.sentinel] = slot
            for ready in wait(list(watched)):
                slot = watched[ready]
                if slot.number not in slots or slots[slot.number] is not slot:
                    continue
                try:
                    while slot.connection.poll():
                        handle(slot, slot.connection.recv())
                except (EOFError, OSError):
                    slot.process.join()
                if slot.process.is_alive():
                    continue

                slot.process.join()
                del slots[slot.number]
                if not slot.ready:
                    raise SimulationError(f"ngspice worker {slot.number} ended during start-up "
                                          f"(exit code {slot.process.exitcode})")
                for run in sorted(slot.waiting):
                    on_result(slot.job[0], run, False, f"the ngspice worker ended during this deck "
                              f"(exit code {slot.process.exitcode})", {}, False)
                if queue:
                    start(slot.number)
    finally:
        for slot in slots.values():
            if slot.process.is_alive():
                slot.process.terminate()
            slot.process.join()


def tally(results):
    """(simulated, from the cache) counts of run_tasks results."""
    flat = [result for runs in results for result in runs]
    cached = sum(1 for result in flat if result.cached)
    return len(flat) - cached, cached


def run_tasks(tasks, jobs=None, root="build", spiceinit=None, env=None, base=None, runs=None):
    """Results of every run of every task, in task order, from the cache where it has them.

    The cache lives in ROOT/cache and the worker folders in RUNS (default ROOT/run). Processes that
    run side by side share the cache but must each have their own RUNS.
    """
    tasks = list(tasks)
    root = Path(root).resolve()
    if spiceinit is not None:
        spiceinit = Path(spiceinit).resolve()
        if not spiceinit.is_file():
            raise InputError(spiceinit, None, "spiceinit file not found")
        spiceinit = str(spiceinit)
    env = {str(name): str(value) for name, value in (env or {}).items()}
    jobs = _jobs(jobs)

    # keys first, so a bad include fails before anything runs
    digests, decks = [], []
    for number, task in enumerate(tasks):
        where = f"deck of task {number}"
        _check_deck(task.deck, where)
        digests.append(cache.deck_digest(task.deck, base, where))
        decks.append(cache.absolute_includes(task.deck, base, where))

    # The .spiceinit loads the device models, so its text joins the version in every key. Otherwise
    # a kit deck that failed without it would be answered from the cache once it is given.
    setup = hashlib.sha256(Path(spiceinit).read_bytes()).hexdigest() if spiceinit else "none"

    results = [[None] * len(task.runs) for task in tasks]
    keys = [[None] * len(task.runs) for task in tasks]
    queue = deque()
    version = None
    for number, task in enumerate(tasks):
        missing = []
        for index, run in enumerate(task.runs):
            if version is None:
                version = f"{_version(root)} spiceinit {setup}"
            keys[number][index] = cache.run_key(digests[number], run, version)
            found = cache.lookup(root, keys[number][index], run.vectors)
            if found is None:
                missing.append((index, list(run.alters), run.analysis, list(run.vectors)))
            else:
                results[number][index] = Result(found[0], found[1], found[2], cached=True)
        if missing:
            queue.append((number, decks[number], missing))

    def on_result(number, index, ok, error, vectors, record):
        if record:
            cache.store(root, keys[number][index], ok, error, vectors)
        results[number][index] = Result(ok, error, vectors if ok else {}, cached=False)

    if queue:
        _simulate(queue, min(jobs, len(queue)), Path(runs) if runs else root / "run", spiceinit, env,
                  library_name(), on_result)

    for number, task in enumerate(tasks):
        for index in range(len(task.runs)):
            if results[number][index] is None:
                raise SimulationError(f"run {index} of task {number} returned no result")
    return results
