import importlib.util
import re
from pathlib import Path

import numpy
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "benchmarks" / "bt_dense.py"

spec = importlib.util.spec_from_file_location("bt_dense", SCRIPT)
bt_dense = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bt_dense)


def run(capsys, *words):
    code = bt_dense.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_small_nets_agree_with_scipy(capsys):
    code, out, err = run(capsys, "--states-ladder", "60", "--states-tree", "40")
    assert code == 0, err
    for net, states in (("ladder60", 60), ("tree40", 40)):
        for route in ("ours", "scipy"):
            assert re.search(rf"^{net}\s+{route}\s+{states}\s", out, re.M), out
        found = re.search(rf"^{net}\s+\S+\s+(\d+)\s+(\S+)\s+(\S+)$", out, re.M)
        assert found, out
        assert 0 < int(found.group(1)) <= states
        assert float(found.group(2)) <= 1e-8
    assert "every net within 1e-08 of σ1" in out


def test_a_difference_past_the_limit_fails():
    ours = numpy.array([1.0, 0.5, 1e-3, 0.0])
    assert bt_dense.compare("n", ours, ours * (1 + 0.9e-8), 4).absolute == pytest.approx(0.9e-8, rel=1e-6)
    with pytest.raises(bt_dense.BenchmarkError, match=r"^n: the Hankel values differ by 1.1e-08 of σ1 "):
        bt_dense.compare("n", ours, ours * (1 + 1.1e-8), 4)


@pytest.mark.parametrize("words, needle", [
    (["--states-ladder", "0"], "bt_dense: --states-ladder needs 5 or more, got 0"),
    (["--states-tree", "many"], "bt_dense: argument --states-tree: invalid int value: 'many'"),
])
def test_bad_options_are_one_line(capsys, words, needle):
    code, out, err = run(capsys, *words)
    assert code == 2
    assert needle in err and len(err.strip().splitlines()) == 1 and out == ""
