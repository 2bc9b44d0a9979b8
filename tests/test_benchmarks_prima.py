import importlib.util
import math
import re
from pathlib import Path
from types import SimpleNamespace

import networkx
import numpy
import pytest
import scipy.sparse.linalg

from avtrunc.parasitics import mna
from avtrunc.reduce import prima

SCRIPT = Path(__file__).resolve().parent.parent / "benchmarks" / "prima_trees.py"

spec = importlib.util.spec_from_file_location("prima_trees", SCRIPT)
prima_trees = importlib.util.module_from_spec(spec)
spec.loader.exec_module(prima_trees)


def run(capsys, *words):
    code = prima_trees.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def port_model(first, second):
    """A model of three ports and no states whose Y(0)·1 is (first, second, 0).

    The residuals sit on small entries, so they are exact to far better than the round-off bound,
    which the large third row sets.
    """
    small, large = 1e-3, 1.0
    G = numpy.array([[small, -small + first, 0.0], [-small + second, small, 0.0], [large, -large, 0.0]])
    return prima.PrimaModel("trio", "a:Z", ["b:A", "c:A"], G, numpy.zeros((3, 3)), 1)


# smoke run on two small sizes

def test_two_small_sizes_give_rows_checks_and_finite_growth(capsys):
    code, out, err = run(capsys, "--sizes", "200", "2000")
    assert code == 0, err
    for size in (200, 2000):
        found = re.search(rf"^\s+{size}\s+{size}\s+9\s+18\s+(\S+)\s+(\S+)\s+(\S+)$", out, re.M)
        assert found, out
        assert all(float(value) >= 0 for value in found.groups())
    assert "every size within 1e-06 of the full Y(s) and Y(0)·1 within round-off" in out
    for name in ("time", "stamp", "memory"):
        found = re.search(rf"^{name}_growth_200_2k = (\S+)$", out, re.M)
        assert found, out
        assert math.isfinite(float(found.group(1)))
    assert re.search(r"^numpy_version = \S+$", out, re.M) and re.search(r"^scipy_version = \S+$", out, re.M)


def test_repeats_keep_one_median_per_figure():
    result = prima_trees.measure(size=200, sinks=8, blocks=2, seed=1, repeats=3)
    assert result["nodes"] == 200 and result["ports"] == 9 and result["states"] == 18
    assert result["stamp_seconds"] > 0 and result["reduce_seconds"] > 0


# generated trees

def test_a_seed_gives_the_same_tree_and_another_seed_a_different_one():
    first, again, other = (prima_trees.generate_tree(500, 8, seed) for seed in (1, 1, 2))
    for name in ("parents", "ohms", "farads", "sinks"):
        assert numpy.array_equal(getattr(first, name), getattr(again, name))
    assert not numpy.array_equal(first.parents, other.parents)
    assert not numpy.array_equal(first.ohms, other.ohms)


@pytest.mark.parametrize("size, sinks", [(50, 3), (1000, 8), (10000, 8)])
def test_a_tree_has_the_asked_nodes_and_is_connected(size, sinks):
    tree = prima_trees.generate_tree(size, sinks, 1)
    net = prima_trees.tree_net(tree, f"tree{size}")
    assert len(net.nodes()) == size and len(net.resistors) == size - 1
    graph = net.graph()
    assert networkx.is_connected(graph)
    assert len(net.sinks) == len(set(net.sinks)) == sinks
    assert all(graph.degree(sink) == 1 for sink in net.sinks)
    ohms = numpy.array([value for _, _, value in net.resistors])
    farads = numpy.array([value for _, value in net.capacitors])
    assert numpy.all((ohms >= 4.4) & (ohms <= 13.2))
    assert numpy.all((farads >= 0.75e-15) & (farads <= 2.25e-15))


def test_too_few_leaves_for_the_sinks_fails_in_one_line(capsys):
    code, out, err = run(capsys, "--sizes", "30", "--sinks", "28")
    assert code == 1
    assert re.fullmatch(r"prima_trees: 30 nodes: the child exited with 1: the tree of 30 nodes from seed 1 "
                        r"has \d+ leaves, fewer than the 28 sinks\n", err)


# admittance check

def test_admittance_just_inside_the_limit_passes_and_just_past_fails():
    full = numpy.array([[2e-3 + 1e-4j, -1e-3], [-1e-3, 3e-3 + 2e-4j]])
    assert prima_trees.admittance_error("t", full, full * (1 + 0.99e-6)) == pytest.approx(0.99e-6, rel=1e-6)
    with pytest.raises(prima_trees.BenchmarkError, match=r"t: reduced Y\(s\) is 1.01e-06 .* \(limit 1e-06\)"):
        prima_trees.admittance_error("t", full, full * (1 + 1.01e-6))


def test_a_nan_admittance_fails():
    full = numpy.eye(2, dtype=complex)
    with pytest.raises(prima_trees.BenchmarkError, match="reduced Y"):
        prima_trees.admittance_error("t", full, full * numpy.nan)


def test_one_block_fails_at_the_two_block_check_frequency():
    net = prima_trees.tree_net(prima_trees.generate_tree(2000, 8, 1), "tree2000")
    full = mna.stamp(net)
    s = 2j * math.pi * prima_trees.check_frequency("tree2000", full, 2)
    expected = mna.admittance(full, s)
    assert prima_trees.admittance_error("tree2000", expected, prima.admittance(prima.reduce_prima(net, 2), s)) < 1e-7
    with pytest.raises(prima_trees.BenchmarkError, match="tree2000: reduced Y"):
        prima_trees.admittance_error("tree2000", expected, prima.admittance(prima.reduce_prima(net, 1), s))


def test_slowest_rate_is_the_smallest_dense_pole():
    full = mna.stamp(prima_trees.tree_net(prima_trees.generate_tree(300, 8, 1), "tree300"))
    dense = numpy.min(numpy.abs(mna.poles(full)))
    assert prima_trees.slowest_rate("tree300", full) == pytest.approx(dense, rel=1e-8)


def test_an_eigensolver_failure_or_a_right_half_plane_pole_fails(monkeypatch):
    full = mna.stamp(prima_trees.tree_net(prima_trees.generate_tree(300, 8, 1), "tree300"))

    def stuck(*args, **options):
        raise scipy.sparse.linalg.ArpackNoConvergence("no convergence", numpy.zeros(0), numpy.zeros((0, 0)))
    monkeypatch.setattr(scipy.sparse.linalg, "eigsh", stuck)
    with pytest.raises(prima_trees.BenchmarkError, match="tree300: no slowest pole .*no convergence"):
        prima_trees.slowest_rate("tree300", full)

    monkeypatch.setattr(scipy.sparse.linalg, "eigsh", lambda *args, **options: numpy.array([-5.0]))
    with pytest.raises(prima_trees.BenchmarkError, match="tree300: the slowest pole is at 5 rad/s, not in the left"):
        prima_trees.slowest_rate("tree300", full)


# DC check

def test_dc_residual_just_inside_round_off_passes_and_just_past_fails():
    limit = prima_trees.dc_limit(port_model(0.0, 0.0))
    assert limit == pytest.approx(3 * numpy.finfo(float).eps, rel=1e-12)
    worst, _ = prima_trees.dc_residual("t", port_model(0.99 * limit, 0.0))
    assert worst == pytest.approx(0.99 * limit, rel=1e-3)
    with pytest.raises(prima_trees.BenchmarkError, match=r"t: Y\(0\)·1 is .* A at a:Z, past round-off"):
        prima_trees.dc_residual("t", port_model(1.01 * limit, 0.0))


def test_dc_residual_keeps_the_larger_port_in_either_order():
    limit = prima_trees.dc_limit(port_model(0.0, 0.0))
    small, large = 0.2 * limit, 0.6 * limit
    for first, second in ((small, large), (large, small)):
        worst, _ = prima_trees.dc_residual("t", port_model(first, second))
        assert worst == pytest.approx(large, rel=1e-3)
    for first, second, port in ((0.5 * limit, 2 * limit, "b:A"), (2 * limit, 0.5 * limit, "a:Z")):
        with pytest.raises(prima_trees.BenchmarkError, match=f"at {port}, past round-off"):
            prima_trees.dc_residual("t", port_model(first, second))


# growth and labels

def test_growth_exponent_and_labels():
    assert prima_trees.growth("g", 1000, 10000, 2.0, 20.0) == pytest.approx(1.0)
    assert prima_trees.growth("g", 10000, 100000, 20.0, 2.0) == pytest.approx(-1.0)
    assert [prima_trees.size_label(size) for size in (200, 1000, 1500, 2000, 100000, 2000000)] == \
        ["200", "1k", "1500", "2k", "100k", "2M"]


@pytest.mark.parametrize("first, second", [(0.0, 5.0), (5.0, 0.0), (5.0, -1.0)])
def test_a_figure_that_is_not_positive_has_no_exponent(first, second):
    with pytest.raises(prima_trees.BenchmarkError, match="memory_growth_1k_10k: .* give no growth exponent"):
        prima_trees.growth("memory_growth_1k_10k", 1000, 10000, first, second)


# child process

def options():
    return SimpleNamespace(sinks=8, blocks=2, seed=1, repeats=1)


def test_a_child_that_exits_badly_fails(monkeypatch):
    monkeypatch.setattr(prima_trees, "CHILD", "import sys; sys.stderr.write('stack\\nout of luck\\n'); sys.exit(3)")
    with pytest.raises(prima_trees.BenchmarkError, match="^200 nodes: the child exited with 3: out of luck$"):
        prima_trees.run_child(200, options())


def test_a_child_killed_by_a_signal_fails(monkeypatch):
    monkeypatch.setattr(prima_trees, "CHILD", "import os, signal; os.kill(os.getpid(), signal.SIGKILL)")
    with pytest.raises(prima_trees.BenchmarkError, match="^200 nodes: the child was killed by signal 9: no message$"):
        prima_trees.run_child(200, options())


@pytest.mark.parametrize("printed", ["", "print('hello')", "print('{\"size\": 200}')"])
def test_a_child_without_a_result_fails(monkeypatch, printed):
    monkeypatch.setattr(prima_trees, "CHILD", printed or "pass")
    with pytest.raises(prima_trees.BenchmarkError, match="^200 nodes: the child printed no result"):
        prima_trees.run_child(200, options())


# bad options

@pytest.mark.parametrize("words, needle", [
    (["--sizes", "0"], "--sizes needs more nodes than the 8 sinks and the driver, got 0"),
    (["--sizes", "9"], "--sizes needs more nodes than the 8 sinks and the driver, got 9"),
    (["--sizes", "2000", "200"], "--sizes must increase, got 2000 200"),
    (["--sizes", "200", "200"], "--sizes must increase, got 200 200"),
    (["--sizes", "many"], "argument --sizes: invalid int value"),
    (["--blocks", "0"], "--blocks needs 1 or more, got 0"),
    (["--blocks", "two"], "argument --blocks: invalid int value"),
    (["--sinks", "0"], "--sinks needs 1 or more, got 0"),
    (["--repeats", "0"], "--repeats needs 1 or more, got 0"),
    (["--seed", "-1"], "--seed needs 0 or more, got -1"),
])
def test_bad_options_are_one_line(capsys, words, needle):
    code, out, err = run(capsys, *words)
    assert code == 2
    assert needle in err and len(err.strip().splitlines()) == 1 and out == ""
