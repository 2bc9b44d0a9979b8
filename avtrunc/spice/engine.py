"""libngspice through ctypes, one worker process a run folder.

Each worker changes into its own folder, which holds the kit's .spiceinit, before ngSpice_Init,
because ngspice reads that file from the working folder. A deck is loaded once and its runs change
parameters with alterparam and reset. Every run is cached, a failed one as failed.
"""

import ctypes
import ctypes.util
import hashlib
import multiprocessing
import os
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures.process import BrokenProcessPool
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy

from ..errors import SimulationError
from . import cache

ERROR = re.compile(r"^(error|.*\berror:|.*timestep too small|.*simulation interrupted|.*doanalyses)", re.I)


@dataclass
class Run:
    alters: list
    analysis: str
    vectors: list


@dataclass
class Task:
    deck: str
    runs: list


@dataclass
class Result:
    ok: bool
    error: str
    vectors: dict = field(default_factory=dict)
    cached: bool = False


def library_path():
    name = os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    if not name:
        raise SimulationError("libngspice not found (set NGSPICE_LIBRARY)")
    if not os.path.isabs(name):
        for folder in ("/usr/local/lib", "/usr/lib", "/usr/lib/x86_64-linux-gnu"):
            if os.path.exists(os.path.join(folder, name)):
                return os.path.join(folder, name)
    return name


@lru_cache(maxsize=None)
def ngspice_version():
    """Names the library build: the SHA-256 of the shared library file."""
    path = library_path()
    digest = hashlib.sha256(Path(path).read_bytes()).hexdigest()
    return f"libngspice sha256:{digest}"


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
BackgroundRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Spice:
    """One libngspice instance in this process."""

    def __init__(self):
        self.lines = []
        self.exited = False
        self.lib = ctypes.CDLL(library_path())
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.callbacks = [SendChar(self._print), SendStat(lambda *a: 0), ControlledExit(self._exit),
                          BackgroundRunning(lambda *a: 0)]
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                              self.callbacks[3], None)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = True
        self.lines.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.lib.ngSpice_Command(text.encode())
        errors = [line for line in self.lines[start:] if ERROR.match(line)]
        return status, errors

    def load(self, deck):
        self.command("destroy all")
        self.command("remcirc")
        self.lines.clear()
        lines = deck.splitlines()
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        status = self.lib.ngSpice_Circ(array)
        errors = [line for line in self.lines if ERROR.match(line)]
        if status or errors or self.exited:
            return "deck failed to load: " + " | ".join(errors or self.lines[-5:])
        return ""

    def vector(self, name):
        pointer = self.lib.ngGet_Vec_Info(name.encode())
        if not pointer or not pointer.contents.v_realdata or pointer.contents.v_length <= 0:
            return None
        info = pointer.contents
        return numpy.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()


_spice = None


def _start(root, spiceinit, env, numbers):
    global _spice
    folder = Path(root) / "run" / f"w{numbers.get()}"
    folder.mkdir(parents=True, exist_ok=True)
    if spiceinit:
        shutil.copyfile(spiceinit, folder / ".spiceinit")
    os.environ.update(env or {})
    os.chdir(folder)
    _spice = Spice()


def _work(deck, runs):
    spice = _spice
    error = spice.load(deck)
    if error:
        return [(False, error, {}) for _ in runs]
    results = []
    for run in runs:
        if spice.exited:
            results.append((False, "ngspice exited earlier in this deck", {}))
            continue
        messages = []
        for alter in run.alters:
            status, errors = spice.command(alter)
            if status or errors:
                messages += errors or [f"{alter} returned {status}"]
        status, errors = spice.command(run.analysis)
        if status or errors or spice.exited:
            messages += errors or [f"{run.analysis} returned {status}"]
        vectors = {}
        if not messages:
            for name in run.vectors:
                value = spice.vector(name)
                if value is None:
                    messages.append(f"no vector {name}")
                else:
                    vectors[name] = value
        results.append((False, " | ".join(messages), {}) if messages else (True, "", vectors))
    if spice.exited:
        os._exit(3)
    return results


def run_tasks(tasks, jobs=None, root="build", spiceinit=None, env=None, base="."):
    """Runs every task; returns one list of Result a task, in task order."""
    root = Path(root).resolve()
    store = root / "cache"
    version = ngspice_version()
    answers = [[None] * len(task.runs) for task in tasks]
    keys = []
    todo = []
    for number, task in enumerate(tasks):
        expanded = cache.expand(task.deck, base)
        task_keys = [cache.key(expanded, run, version) for run in task.runs]
        keys.append(task_keys)
        for index, name in enumerate(task_keys):
            found = cache.load(store, name)
            if found is not None:
                answers[number][index] = Result(found[0], found[1], found[2], cached=True)
        if any(answer is None for answer in answers[number]):
            todo.append(number)

    if todo:
        jobs = int(jobs or os.environ.get("AVTRUNC_JOBS") or os.cpu_count() or 1)
        jobs = max(1, min(jobs, len(todo)))
        context = multiprocessing.get_context("spawn")
        numbers = context.Manager().Queue()
        for index in range(jobs):
            numbers.put(index)
        with ProcessPoolExecutor(jobs, mp_context=context, initializer=_start,
                                 initargs=(str(root), str(spiceinit) if spiceinit else None, env or {}, numbers)) as pool:
            futures = {number: pool.submit(_work, tasks[number].deck, tasks[number].runs) for number in todo}
            for number, future in futures.items():
                try:
                    outcome = future.result()
                except BrokenProcessPool:
                    outcome = [(False, "ngspice worker ended abnormally", {}) for _ in tasks[number].runs]
                for index, (ok, error, vectors) in enumerate(outcome):
                    cache.store(store, keys[number][index], ok, error, vectors)
                    answers[number][index] = Result(ok, error, vectors, cached=False)
    return answers
