import math
import os
import re
import shutil
from pathlib import Path

import numpy
import pytest

from avtrunc.errors import InputError
from avtrunc.spice import cache, engine
from avtrunc.spice.engine import Run, Task, run_tasks

CASES = Path(__file__).parent / "cases" / "engine"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
LEVEL = 1 - math.exp(-1)


def rc_deck(load="c1 out 0 {cload}"):
    return f"rc step\n.param cload=1p\nvin in 0 pulse(0 1 0 1f 1f 1 2)\nr1 in out 1k\n{load}\n.end\n"


def divider_deck(volts):
    return f"divider\nvin in 0 {volts}\nr1 in out 1k\nr2 out 0 1k\n.end\n"


def step(stop="6n", alters=()):
    return Run(list(alters), f"tran 1p {stop} 0 1p", ["time", "v(out)"])


def crossing(result, level):
    time, value = result.vectors["time"], result.vectors["v(out)"]
    after = int(numpy.argmax(value >= level))
    assert after > 0
    return numpy.interp(level, value[after - 1:after + 1], time[after - 1:after + 1])


def key(deck, run, version, base=None, where="deck"):
    return cache.run_key(cache.deck_digest(deck, base, where), run, version)


def no_ngspice(monkeypatch):
    """Makes any start of ngspice, including the version probe, fail the test."""
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice was started for a cached run")
    monkeypatch.setattr(engine, "_simulate", refuse)
    monkeypatch.setattr(engine, "_probe_version", refuse)
    monkeypatch.setattr(engine, "_versions", {})


# simulation

def test_rc_step_at_time_constant(tmp_path):
    # 1 kohm and 1 pF give 1 ns, where a unit step has reached 1 - 1/e = 0.63212 V
    result = run_tasks([Task(rc_deck(), [step("3n")])], jobs=1, root=tmp_path)[0][0]
    assert result.ok, result.error
    value = numpy.interp(1e-9, result.vectors["time"], result.vectors["v(out)"])
    assert value == pytest.approx(LEVEL, rel=0.005)


@pytest.mark.parametrize("loads", [("1p", "2p"), ("2p", "1p")])
def test_alterparam_gives_each_time_constant(tmp_path, loads):
    runs = [step(alters=[f"alterparam cload={load}", "reset"]) for load in loads]
    results = run_tasks([Task(rc_deck(), runs)], jobs=1, root=tmp_path)[0]
    for load, result in zip(loads, results):
        assert result.ok, result.error
        assert crossing(result, LEVEL) == pytest.approx(1e3 * float(load[:-1]) * 1e-12, rel=0.005, abs=0)


def test_ac_vector_gives_real_part(tmp_path):
    # at f = 1/(2 pi RC) the low pass is 1/(1 + j), whose real part is 0.5
    frequency = 1 / (2 * math.pi * 1e3 * 1e-12)
    deck = "rc ac\nvin in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1p\n.end\n"
    run = Run([], f"ac lin 1 {frequency:.9g} {frequency:.9g}", ["frequency", "v(out)"])
    result = run_tasks([Task(deck, [run])], jobs=1, root=tmp_path)[0][0]
    assert result.ok, result.error
    assert result.vectors["frequency"][0] == pytest.approx(frequency)
    assert result.vectors["v(out)"][0] == pytest.approx(0.5, rel=1e-6)


def test_jobs_two_keep_task_order(tmp_path):
    # equal resistors halve the source: 3 V, 1 V and 2 V give 1.5 V, 0.5 V and 1.0 V
    tasks = [Task(divider_deck(volts), [Run([], "op", ["v(out)"])]) for volts in (3, 1, 2)]
    results = run_tasks(tasks, jobs=2, root=tmp_path)
    assert [result[0].vectors["v(out)"][0] for result in results] == pytest.approx([1.5, 0.5, 1.0])
    assert sorted(path.name for path in (tmp_path / "run").iterdir()) == ["w0", "w1"]


def test_jobs_never_exceed_tasks(tmp_path):
    run_tasks([Task(divider_deck(1), [Run([], "op", ["v(out)"])])], jobs=4, root=tmp_path)
    assert [path.name for path in (tmp_path / "run").iterdir()] == ["w0"]


def test_inverter_switches(tmp_path):
    models = KIT / "libs.tech" / "ngspice"
    deck = "\n".join([
        "inverter step",
        f".lib {models / 'models' / 'cornerMOSlv.lib'} mos_tt",
        f".include {KIT / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}",
        "vdd vdd 0 1.2",
        "vss vss 0 0",
        "vin a 0 pulse(0 1.2 100p 50p 50p 2n 4n)",
        "x1 y a vdd vss sg13g2_inv_1",
        "c1 y 0 10f",
        ".end",
    ])
    run = Run([], "tran 1p 1n", ["time", "v(y)"])
    result = run_tasks([Task(deck, [run])], jobs=1, root=tmp_path, spiceinit=models / ".spiceinit",
                       env={"PDK_ROOT": str(KIT.parent), "PDK": "ihp-sg13g2"})[0][0]
    assert result.ok, result.error
    time, output = result.vectors["time"], result.vectors["v(y)"]
    assert output[time < 100e-12].min() > 0.9 * 1.2
    assert output[-1] < 0.1 * 1.2


# failures

def test_syntax_error_fails_every_run(tmp_path):
    deck = "broken\nvin in 0 1\nr1 in out 1k\nxq in out nosuchcell\n.end\n"
    results = run_tasks([Task(deck, [step(), step("3n")])], jobs=1, root=tmp_path)[0]
    for result in results:
        assert not result.ok and result.vectors == {}
        assert "unknown subckt" in result.error


def test_timestep_too_small_fails(tmp_path):
    deck = "sources in parallel\nv1 in 0 1\nv2 in 0 2\nr1 in out 1k\nc1 out 0 1p\n.end\n"
    result = run_tasks([Task(deck, [step()])], jobs=1, root=tmp_path)[0][0]
    assert not result.ok and result.vectors == {}
    assert "timestep too small" in result.error.lower()


def test_bad_alter_fails_only_its_run(tmp_path):
    runs = [step(alters=["alterparam nosuchparam=2", "reset"]), step()]
    results = run_tasks([Task(rc_deck(), runs)], jobs=1, root=tmp_path)[0]
    assert not results[0].ok and "nosuchparam" in results[0].error
    assert results[1].ok


def test_quit_ends_the_task_and_the_next_task_runs(tmp_path):
    op = Run([], "op", ["v(out)"])
    later = Run([], "op", ["v(in)", "v(out)"])
    tasks = [Task(divider_deck(2), [op, Run(["quit"], "op", ["v(out)"]), later]), Task(divider_deck(4), [op])]
    first, second = run_tasks(tasks, jobs=1, root=tmp_path)
    assert first[0].ok and first[0].vectors["v(out)"][0] == pytest.approx(1.0)
    assert not first[1].ok and "exited" in first[1].error and first[1].vectors == {}
    assert not first[2].ok and "not simulated" in first[2].error
    assert second[0].ok and second[0].vectors["v(out)"][0] == pytest.approx(2.0)

    # the quit is a result of its own, the run after it was never tried
    version = f"{engine._version(tmp_path)} spiceinit none"
    digest = cache.deck_digest(tasks[0].deck)
    assert (tmp_path / "cache" / f"{cache.run_key(digest, tasks[0].runs[1], version)}.failed").is_file()
    assert not list((tmp_path / "cache").glob(f"{cache.run_key(digest, tasks[0].runs[2], version)}.*"))


def test_dead_worker_fails_its_runs_and_the_pool_goes_on(tmp_path):
    op = Run([], "op", ["v(out)"])
    end = Run([f"shell sh {CASES / 'end_worker.sh'}"], "op", ["v(out)"])
    tasks = [Task(divider_deck(2), [op, end, op]), Task(divider_deck(4), [op])]
    first, second = run_tasks(tasks, jobs=1, root=tmp_path, env={"AVTRUNC_END_WORKER": "1"})
    assert first[0].ok
    assert [result.ok for result in first[1:]] == [False, False]
    assert "worker ended" in first[1].error
    assert second[0].ok and second[0].vectors["v(out)"][0] == pytest.approx(2.0)
    assert not list((tmp_path / "cache").glob("*.failed"))


# cache

def test_second_call_is_served_from_cache(tmp_path, monkeypatch):
    tasks = [Task(rc_deck(), [step("3n")]), Task(divider_deck(3), [Run([], "op", ["v(out)"])])]
    fresh = run_tasks(tasks, jobs=2, root=tmp_path)
    no_ngspice(monkeypatch)
    again = run_tasks(tasks, jobs=2, root=tmp_path)
    for before, after in zip(sum(fresh, []), sum(again, [])):
        assert not before.cached and after.cached and after.ok
        for name, value in before.vectors.items():
            assert numpy.array_equal(after.vectors[name], value)


def test_failed_run_is_cached_as_failed(tmp_path, monkeypatch):
    task = Task(rc_deck(), [Run([], "tran 1p 3n", ["time", "v(nowhere)"])])
    first = run_tasks([task], jobs=1, root=tmp_path)[0][0]
    assert not first.ok and "v(nowhere)" in first.error
    assert len(list((tmp_path / "cache").glob("*.failed"))) == 1
    no_ngspice(monkeypatch)
    second = run_tasks([task], jobs=1, root=tmp_path)[0][0]
    assert second.cached and not second.ok and second.vectors == {}
    assert second.error == first.error


def test_included_file_simulates_relative_to_base(tmp_path):
    # rc_load.inc holds 2 pF, so the time constant is 2 ns
    task = Task(rc_deck(".include rc_load.inc"), [step()])
    result = run_tasks([task], jobs=1, root=tmp_path, base=CASES)[0][0]
    assert result.ok, result.error
    assert crossing(result, LEVEL) == pytest.approx(2e-9, rel=0.005, abs=0)


def test_key_follows_included_content_not_its_path(tmp_path):
    run = step()
    first, moved = tmp_path / "a", tmp_path / "b" / "c"
    first.mkdir()
    moved.mkdir(parents=True)
    shutil.copy(CASES / "rc_load.inc", first / "load.inc")
    shutil.copy(CASES / "rc_load.inc", moved / "other.inc")

    original = key(rc_deck(f".include {first / 'load.inc'}"), run, "v")
    assert key(rc_deck(f".include {moved / 'other.inc'}"), run, "v") == original
    assert key(rc_deck(".include other.inc"), run, "v", base=moved) == original

    (first / "load.inc").write_text("c1 out 0 2.5p\n")
    assert key(rc_deck(f".include {first / 'load.inc'}"), run, "v") != original


def test_key_leaves_out_the_comment_lines_of_an_included_file(tmp_path):
    run = step()
    body = (CASES / "rc_load.inc").read_text()
    (tmp_path / "a.inc").write_text("* The cells of bench pi_inv_1\n" + body)
    (tmp_path / "b.inc").write_text("* The cells of bench paths_inv_1\n  * another note\n" + body)
    assert key(rc_deck(f".include {tmp_path / 'a.inc'}"), run, "v") == key(rc_deck(f".include {tmp_path / 'b.inc'}"), run, "v")

    # a note at the end of a line still counts
    (tmp_path / "c.inc").write_text("* The cells of bench pi_inv_1\n" + body.replace("2p", "2p $ note"))
    assert key(rc_deck(f".include {tmp_path / 'c.inc'}"), run, "v") != key(rc_deck(f".include {tmp_path / 'a.inc'}"), run, "v")


def test_key_follows_run_and_version():
    deck = rc_deck()
    keys = {key(deck, step(), "v1"), key(deck, step(), "v2"), key(deck, step("3n"), "v1"),
            key(deck, step(alters=["reset"]), "v1"), key(deck, Run([], "tran 1p 6n 0 1p", ["time"]), "v1")}
    assert len(keys) == 5


def test_key_of_library_section_reads_only_that_section(tmp_path):
    library = tmp_path / "corners.lib"
    shutil.copy(CASES / "corners.lib", library)
    light = key(rc_deck(f".lib {library} light"), step(), "v")
    heavy = key(rc_deck(f".lib {library} heavy"), step(), "v")
    assert light != heavy

    library.write_text(library.read_text().replace("3p", "4p"))
    assert key(rc_deck(f".lib {library} light"), step(), "v") == light
    assert key(rc_deck(f".lib {library} heavy"), step(), "v") != heavy


def test_library_section_simulates(tmp_path):
    # the heavy section holds 3 pF, so the time constant is 3 ns
    task = Task(rc_deck(".lib corners.lib heavy"), [step("9n")])
    result = run_tasks([task], jobs=1, root=tmp_path, base=CASES)[0][0]
    assert result.ok, result.error
    assert crossing(result, LEVEL) == pytest.approx(3e-9, rel=0.005, abs=0)


def test_damaged_cache_entry_is_simulated_again(tmp_path):
    task = Task(divider_deck(3), [Run([], "op", ["v(out)"])])
    run_tasks([task], jobs=1, root=tmp_path)
    (entry,) = (tmp_path / "cache").glob("*.npz")
    entry.write_bytes(b"not a zip file")
    result = run_tasks([task], jobs=1, root=tmp_path)[0][0]
    assert result.ok and not result.cached
    assert result.vectors["v(out)"][0] == pytest.approx(1.5)


# bad input

def test_missing_include_names_the_deck_line(tmp_path):
    deck = rc_deck(".include nowhere.inc")
    with pytest.raises(InputError) as caught:
        run_tasks([Task(deck, [step()])], jobs=1, root=tmp_path, base=tmp_path)
    assert caught.value.line == 5 and "deck of task 0" in caught.value.path
    assert "nowhere.inc" in str(caught.value)
    assert not (tmp_path / "run").exists()


def test_missing_nested_include_names_the_including_file(tmp_path):
    outer = tmp_path / "outer.inc"
    outer.write_text("* outer\n.include inner.inc\n")
    with pytest.raises(InputError) as caught:
        key(rc_deck(f".include {outer}"), step(), "v")
    assert caught.value.path == str(outer) and caught.value.line == 2


def test_missing_library_section(tmp_path):
    with pytest.raises(InputError, match="section typical not found"):
        key(rc_deck(f".lib {CASES / 'corners.lib'} typical"), step(), "v", where="bench.sp")


def test_library_line_without_section():
    with pytest.raises(InputError, match="expected .lib FILE SECTION") as caught:
        key(rc_deck(f".lib {CASES / 'corners.lib'}"), step(), "v", where="bench.sp")
    assert caught.value.line == 5


def chain(folder, count):
    for number in range(1, count + 1):
        body = f".include level{number + 1}.inc\n" if number < count else "c1 out 0 1p\n"
        (folder / f"level{number}.inc").write_text(f"* level {number}\n{body}")
    return rc_deck(f".include {folder / 'level1.inc'}")


def test_include_depth_limit(tmp_path):
    deepest = tmp_path / "deepest"
    deepest.mkdir()
    key(chain(deepest, cache.INCLUDE_DEPTH), step(), "v")
    past = tmp_path / "past"
    past.mkdir()
    with pytest.raises(InputError, match="nested deeper"):
        key(chain(past, cache.INCLUDE_DEPTH + 1), step(), "v")


def test_include_loop_fails(tmp_path):
    loop = tmp_path / "loop.inc"
    loop.write_text("* includes itself\n.include loop.inc\n")
    with pytest.raises(InputError, match="nested deeper"):
        key(rc_deck(f".include {loop}"), step(), "v")


@pytest.mark.parametrize("deck, line, words", [
    ("rc step\nvin in 0 1\nr1 in 0 1k\n", 3, ".end last"),
    ("rc step\nvin in 0 1\n.control\nrun\n.endc\n.end\n", 3, ".control"),
    ("", None, ".end last"),
])
def test_garbled_deck(tmp_path, deck, line, words):
    with pytest.raises(InputError, match=re.escape(words)) as caught:
        run_tasks([Task(deck, [step()])], jobs=1, root=tmp_path)
    assert caught.value.line == line


def test_garbled_job_count(tmp_path, monkeypatch):
    task = Task(divider_deck(1), [Run([], "op", ["v(out)"])])
    monkeypatch.setenv("AVTRUNC_JOBS", "two")
    with pytest.raises(InputError, match="AVTRUNC_JOBS"):
        run_tasks([task], root=tmp_path)
    monkeypatch.setenv("AVTRUNC_JOBS", "0")
    with pytest.raises(InputError, match="at least one"):
        run_tasks([task], root=tmp_path)
    with pytest.raises(ValueError):
        run_tasks([task], jobs=0, root=tmp_path)


def test_spiceinit_text_is_part_of_the_key(tmp_path, monkeypatch):
    task = Task(divider_deck(3), [Run([], "op", ["v(out)"])])
    run_tasks([task], jobs=1, root=tmp_path)
    setup = tmp_path / "setup" / ".spiceinit"
    setup.parent.mkdir()
    setup.write_text("* plain setup\n")
    assert not run_tasks([task], jobs=1, root=tmp_path, spiceinit=setup)[0][0].cached
    no_ngspice(monkeypatch)
    assert run_tasks([task], jobs=1, root=tmp_path, spiceinit=setup)[0][0].cached


def test_missing_spiceinit(tmp_path):
    with pytest.raises(InputError, match="spiceinit"):
        run_tasks([Task(divider_deck(1), [Run([], "op", ["v(out)"])])], root=tmp_path,
                  spiceinit=tmp_path / "nokit" / ".spiceinit")


def test_version_names_ngspice(tmp_path):
    assert re.fullmatch(r"ngspice-\d+", engine._version(tmp_path))


@pytest.mark.parametrize("cores", [{0, 1}, {3}, {0, 1, 2, 5}])
def test_workers_follow_the_usable_cores(monkeypatch, cores):
    monkeypatch.delenv("AVTRUNC_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: set(cores))
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert engine._jobs(None) == len(cores)
    monkeypatch.setenv("AVTRUNC_JOBS", "3")
    assert engine._jobs(None) == 3


def test_tally_counts_simulated_and_cached_runs():
    results = [[engine.Result(True, "", cached=True), engine.Result(False, "boom")], [engine.Result(True, "")]]
    assert engine.tally(results) == (2, 1)
    assert engine.tally([]) == (0, 0)
