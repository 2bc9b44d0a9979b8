from pathlib import Path

import pytest

from avtrunc import cli
from avtrunc.liberty import holding
from avtrunc.parasitics.network import check_couplings, zero_couplings
from avtrunc.parasitics.spef import read_rnet, read_spef
from test_reduce_held import garbled, settings

FLOPS = Path(__file__).parent / "cases" / "spef" / "flops.spef"
COUNTER = Path(__file__).parent / "cases" / "counter" / "counter.spef"
COUNT = r"count\[3\]"

# count[3] and out list their one coupling in both nets, 1 fF
VICTIM_ENTRY = "4 *8:2 *5:1 0.001"
AGGRESSOR_ENTRY = "2 *8:2 *5:1 0.001"


def no_holds(*args, **kwargs):
    raise AssertionError("a holding resistance was measured")


def counted_holds(calls):
    def measure(requests, corner, library, root="build", seed=1, jobs=None):
        calls.append(list(requests))
        found = holding.Holds()
        for cell, pin in requests:
            found[cell, pin] = [holding.Hold(cell, pin, "held_low", 900.0, {})]
        return found
    return measure


def reduce(capsys, tmp_path, spef, share=None, method="pi"):
    out = tmp_path / ("out.spef" if method == "pi" else "out.sp")
    options = ["--config", str(settings(tmp_path, share))] if share is not None else []
    code = cli.main(["reduce", str(spef), "--out", str(out), "--method", method, *options,
                     "--cache", str(tmp_path / "build")])
    printed, err = capsys.readouterr()
    assert (code, err) == (0, "")
    return out, printed.splitlines()


# reading

@pytest.mark.parametrize("zero", ["0", "0.0", "0.000e+00", "-0"])
def test_exact_zero_is_dropped_as_read(tmp_path, zero):
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.013"), ("*D_NET *5 0.006", "*D_NET *5 0.005"),
                  (VICTIM_ENTRY, f"4 *8:2 *5:1 {zero}"), (AGGRESSOR_ENTRY, f"2 *8:2 *5:1 {zero}"))
    nets = {net.name: net for net in read_spef(spef)}
    assert nets[COUNT].couplings == [] and nets["out"].couplings == []
    assert [(node, other) for node, other, _ in nets[COUNT].zero_couplings] == [(f"{COUNT}:2", "out:1")]
    assert [(node, other) for node, other, _ in nets["out"].zero_couplings] == [("out:1", f"{COUNT}:2")]
    assert nets[COUNT].coupling_share() == 0.0
    assert zero_couplings(nets.values()) == (2, 2)


def test_smallest_coupling_above_zero_is_kept(tmp_path):
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.013"), ("*D_NET *5 0.006", "*D_NET *5 0.005"),
                  (VICTIM_ENTRY, "4 *8:2 *5:1 1e-9"), (AGGRESSOR_ENTRY, "2 *8:2 *5:1 1e-9"))
    nets = {net.name: net for net in read_spef(spef)}
    assert nets[COUNT].couplings == [(f"{COUNT}:2", "out:1", pytest.approx(1e-21, rel=1e-12))]
    assert nets[COUNT].zero_couplings == []
    assert zero_couplings(nets.values()) == (0, 0)


def test_zero_beside_a_real_coupling_counts_and_keeps_the_net_coupled(tmp_path):
    spef = garbled(tmp_path, (VICTIM_ENTRY, f"{VICTIM_ENTRY}\n5 *8:1 *11:1 0"), ("1 *11:1 0.002", "1 *11:1 0.002\n2 *11:1 *8:1 0"))
    nets = {net.name: net for net in read_spef(spef)}
    assert len(nets[COUNT].couplings) == 1
    assert nets["n3"].couplings == []
    assert zero_couplings(nets.values()) == (2, 1)


@pytest.mark.parametrize("victim, aggressor", [("0", "0.001"), ("0.001", "0")])
def test_zero_against_a_value_in_the_other_net_fails(tmp_path, victim, aggressor):
    spef = garbled(tmp_path, (VICTIM_ENTRY, f"4 *8:2 *5:1 {victim}"), (AGGRESSOR_ENTRY, f"2 *8:2 *5:1 {aggressor}"),
                  ("*D_NET *8 0.014", f"*D_NET *8 {0.013 + float(victim):g}"),
                  ("*D_NET *5 0.006", f"*D_NET *5 {0.005 + float(aggressor):g}"))
    with pytest.raises(Exception) as raised:
        check_couplings(read_spef(spef))
    assert "is 0 fF here and 1 fF" in str(raised.value) or "is 1 fF here and 0 fF" in str(raised.value)
    assert str(spef) in str(raised.value)


def test_zero_to_a_node_of_no_net_of_its_own_still_fails(tmp_path):
    spef = garbled(tmp_path, (VICTIM_ENTRY, f"{VICTIM_ENTRY}\n5 stray:1 other:1 0"))
    with pytest.raises(Exception, match="touches no node of net"):
        read_spef(spef)


# reduce

def test_net_with_only_zero_couplings_is_an_unheld_pi(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(holding, "measure_holds", no_holds)
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.013"), ("*D_NET *5 0.006", "*D_NET *5 0.005"),
                  (VICTIM_ENTRY, "4 *8:2 *5:1 0"), (AGGRESSOR_ENTRY, "2 *8:2 *5:1 0"))
    out, lines = reduce(capsys, tmp_path, spef)
    reduced = [net.name for net in read_rnet(out)]
    assert COUNT in reduced and "out" in reduced
    assert "\n*D_NET " not in out.read_text()
    assert not any("held" in line for line in lines if line.startswith(COUNT))
    assert lines[-2].startswith("summary: 6 nets reduced (6 uncoupled, 0 held), 0 passed through")
    assert lines[-2].endswith(", 2 zero couplings dropped as read (2 nets had no other)")


@pytest.mark.parametrize("share, held", [(None, False), (0.01, True)])
def test_net_with_a_tiny_coupling_stays_coupled(tmp_path, capsys, monkeypatch, share, held):
    calls = []
    monkeypatch.setattr(holding, "measure_holds", counted_holds(calls))
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.013"), ("*D_NET *5 0.006", "*D_NET *5 0.005"),
                  (VICTIM_ENTRY, "4 *8:2 *5:1 1e-9"), (AGGRESSOR_ENTRY, "2 *8:2 *5:1 1e-9"))
    out, lines = reduce(capsys, tmp_path, spef, share=share)
    reduced = [net.name for net in read_rnet(out)]
    assert (COUNT in reduced) == held
    assert bool(calls) == held
    if not held:
        assert [net.name for net in read_spef(out, reduced=True)] == [COUNT, "out"]
    assert lines[-2].endswith(", 0 zero couplings dropped as read (0 nets had no other)")


def test_prima_summary_counts_zero_couplings(tmp_path, capsys):
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.013"), ("*D_NET *5 0.006", "*D_NET *5 0.005"),
                  (VICTIM_ENTRY, "4 *8:2 *5:1 0"), (AGGRESSOR_ENTRY, "2 *8:2 *5:1 0"))
    _, lines = reduce(capsys, tmp_path, spef, method="prima")
    assert lines[-2].startswith("summary: 6 nets reduced in 6 PRIMA models")
    assert lines[-2].endswith(", 2 zero couplings dropped as read (2 nets had no other)")


def test_counter_lists_no_zero_coupling():
    # Our own design generator writes no coupling of 0, unlike OpenROAD.
    assert zero_couplings(read_spef(COUNTER)) == (0, 0)
