import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from avtrunc.proof.measurement import Unfinished
from avtrunc.spice import engine
from avtrunc.spice.measure import Edge

SCRIPT = Path(__file__).resolve().parent.parent / "benchmarks" / "alter_sweep.py"
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("alter_sweep", SCRIPT)
alter_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(alter_sweep)


def run(capsys, *words):
    code = alter_sweep.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def edges(delay, fall=2e-10):
    return {("ld1:A", True): Edge(delay, 1e-10, True, 1e-9), ("ld1:A", False): Edge(fall, 1e-10, False, 1e-9)}


# smoke run on two points

def test_two_points_give_equal_runs_and_a_speedup(tmp_path, capsys, fake_engine):
    code, out, err = run(capsys, "--points", "2", "--repeats", "1", "--dir", str(tmp_path / "bench"))
    assert code == 0, err
    rows = {}
    for mode in ("alter", "reload"):
        found = re.search(rf"^{mode}\s+(\d+)\s+(\d+)\s+(\S+)\s+(\S+)$", out, re.M)
        assert found, out
        rows[mode] = [float(value) for value in found.groups()]
    assert rows["alter"][0] == 1 and rows["reload"][0] == 2
    assert rows["alter"][1] == rows["reload"][1] == 2
    speedup = re.search(r"^alter_speedup = (\S+)$", out, re.M)
    assert speedup, out
    assert math.isfinite(float(speedup.group(1))) and float(speedup.group(1)) > 0
    assert re.search(r"^ngspice_version = ngspice-\S+$", out, re.M)


# agreement of the two modes

def test_delays_just_inside_the_limit_agree_in_either_order():
    near, far = 1e-10, 1e-10 * (1 + 0.99e-6)
    assert alter_sweep.compare_edges("p", edges(near), edges(far)) == pytest.approx(0.99e-6, rel=1e-3)
    assert alter_sweep.compare_edges("p", edges(far), edges(near)) == pytest.approx(0.99e-6, rel=1e-3)


def test_delays_just_past_the_limit_fail_in_either_order():
    near, far = 1e-10, 1e-10 * (1 + 1.01e-6)
    for first, second in ((near, far), (far, near)):
        with pytest.raises(alter_sweep.BenchmarkError, match=r"ld1:A rise delay .* relative \(limit 1e-06\)"):
            alter_sweep.compare_edges("p", edges(first), edges(second))


def test_the_largest_difference_is_kept_whichever_edge_has_it():
    small, large = 1 + 0.2e-6, 1 + 0.6e-6
    for rise, fall in ((small, large), (large, small)):
        worst = alter_sweep.compare_edges("p", edges(1e-10, 2e-10), edges(1e-10 * rise, 2e-10 * fall))
        assert worst == pytest.approx(0.6e-6, rel=1e-3)


def test_an_unfinished_edge_fails():
    cut = edges(1e-10)
    cut["ld1:A", False] = Unfinished(False, 3e-10, 1e-10)
    with pytest.raises(alter_sweep.BenchmarkError, match="ld1:A fall did not finish"):
        alter_sweep.compare_edges("p", edges(1e-10), cut)


def test_a_cached_result_fails(tmp_path, monkeypatch):
    def cached(tasks, **options):
        return [[engine.Result(True, "", {}, cached=True) for _ in task.runs] for task in tasks]
    monkeypatch.setattr(engine, "run_tasks", cached)
    sweep = alter_sweep.Sweep(None, [], {}, "", [engine.Run([], "tran 1p 1n", ["time"])] * 2,
                              SimpleNamespace(spiceinit=None, env={}))
    with pytest.raises(alter_sweep.BenchmarkError, match="reload: 2 of 2 results came from the cache"):
        alter_sweep.time_mode(sweep, "reload", tmp_path)


# bad input

@pytest.mark.parametrize("words, needle", [
    (["--points", "0"], "--points needs 1 or more, got 0"),
    (["--repeats", "0"], "--repeats needs 1 or more, got 0"),
    (["--points", "10"], "--points 10 is more than the 9 grid points of sg13g2_inv_1"),
    (["--repeats", "two"], "argument --repeats: invalid int value"),
])
def test_bad_options_are_one_line_and_write_nothing(tmp_path, capsys, words, needle):
    folder = tmp_path / "bench"
    code, out, err = run(capsys, *words, "--dir", str(folder))
    assert code == 2
    assert needle in err and len(err.strip().splitlines()) == 1 and out == ""
    assert not folder.exists()


def test_missing_case_file_is_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(alter_sweep, "CASES", tmp_path)
    code, out, err = run(capsys, "--dir", str(tmp_path / "bench"))
    assert code == 1
    assert f"{tmp_path / 'ladder_metal2_2mm.spef'}: cannot read SPEF" in err
    assert not (tmp_path / "bench").exists()


def test_garbled_case_file_is_named_with_its_line(tmp_path, capsys, monkeypatch):
    lines = (CASES / "ladder_metal2_2mm.spef").read_text().splitlines()
    number = lines.index("*CAP") + 2
    lines[number - 1] = "1 drv:Z"
    (tmp_path / "ladder_metal2_2mm.spef").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(alter_sweep, "CASES", tmp_path)
    code, out, err = run(capsys, "--dir", str(tmp_path / "bench"))
    assert code == 1
    assert f"{tmp_path / 'ladder_metal2_2mm.spef'}:{number}:" in err
    assert len(err.strip().splitlines()) == 1
    assert not (tmp_path / "bench").exists()
