import re
from pathlib import Path

import numpy
import pytest

from avtrunc import cli
from avtrunc.parasitics.network import port_nodes
from avtrunc.parasitics.spef import read_spef
from avtrunc.reduce import prima

CASES = Path(__file__).parent / "cases"
FLOPS = CASES / "spef" / "flops.spef"


def reduce(capsys, *args):
    code = cli.main(["reduce", *[str(arg) for arg in args]])
    out, err = capsys.readouterr()
    return code, out, err


def subckts(path):
    return re.findall(r"^\.subckt (\S+) (.*)$", Path(path).read_text(), re.M)


def test_every_net_written_with_its_pins(tmp_path, capsys):
    out = tmp_path / "flops_prima.sp"
    code, printed, _ = reduce(capsys, FLOPS, "--out", out, "--method", "prima")
    assert code == 0
    assert out.read_text().startswith("* PRIMA models written by avtrunc reduce")
    found = dict(subckts(out))
    nets = {net.name: net for net in read_spef(FLOPS)}

    # count[3] couples to out, so out's pins follow count[3]'s in one model
    assert len(found) == len(nets) - 1
    for name, net in nets.items():
        if name == "out":
            continue
        expected = net.ports + (nets["out"].ports if name == r"count\[3\]" else [])
        assert found[port_nodes([name])[0]] == " ".join(port_nodes(expected))
    assert "dc_leak_ratio" in printed and "m=" not in out.read_text()
    assert printed.splitlines()[-2] == ("summary: 6 nets reduced in 5 PRIMA models (1 of them as aggressors kept "
                                        "with their victim), 0 couplings grounded, 0 zero couplings dropped as read (0 nets had no other)")


def test_blocks_option_sets_the_order(tmp_path, capsys):
    spef = CASES / "ladder_metal2_2mm.spef"
    for blocks, states in ((1, 2), (3, 6)):
        out = tmp_path / f"ladder_{blocks}.sp"
        code, printed, _ = reduce(capsys, spef, "--out", out, "--method", "prima", "--blocks", blocks)
        assert code == 0
        assert f"{blocks} blocks, {states} reduced nodes" in printed


@pytest.mark.parametrize("args, message", [
    (["--method", "prima", "--blocks", "0"], "--blocks must be 1 or more"),
    (["--blocks", "2"], "--blocks is for --method prima"),
    (["--method", "lanczos"], "invalid choice"),
])
def test_bad_options(tmp_path, capsys, args, message):
    code, _, err = reduce(capsys, FLOPS, "--out", tmp_path / "x.sp", *args)
    assert code == 2 and message in err
    assert not (tmp_path / "x.sp").exists()


def test_model_failing_its_checks_is_not_written_and_old_file_stays(tmp_path, capsys, monkeypatch):
    out = tmp_path / "kept.sp"
    out.write_text("* an earlier file\n")
    monkeypatch.setattr(prima, "poles", lambda model: numpy.array([-1e9, 1e6]))
    code, _, err = reduce(capsys, FLOPS, "--out", out, "--method", "prima")
    assert code == 1
    assert re.search(r"flops.spef:\d+: .*fails its checks .*1 unstable poles.* not written", err)
    assert out.read_text() == "* an earlier file\n"
    assert [path.name for path in tmp_path.iterdir()] == ["kept.sp"]


def test_leaking_model_is_refused(tmp_path, capsys, monkeypatch):
    real = prima.reduce_prima

    def leaky(net, blocks, tolerance, cell=""):
        model = real(net, blocks, tolerance, cell)
        model.G[0, 0] += 1.1e-9          # 0.91 GΩ from the driver to ground
        return model

    monkeypatch.setattr(prima, "reduce_prima", leaky)
    code, _, err = reduce(capsys, FLOPS, "--out", tmp_path / "x.sp", "--method", "prima")
    assert code == 1 and "dc_leak_ratio 1.1" in err


def test_every_net_of_the_coupled_counter(tmp_path, capsys):
    # The counter's trunks face the next net's driver pin, so its joined nets carry capacitance
    # between a pin and an inner node, and every pin must stand in exactly one model.
    spef = CASES / "counter" / "counter.spef"
    out = tmp_path / "counter_prima.sp"
    code, printed, err = reduce(capsys, spef, "--out", out, "--method", "prima")
    assert (code, err) == (0, "")
    nets = read_spef(spef)
    pins = [node for name, ports in subckts(out) for node in ports.split()]
    assert sorted(pins) == sorted(port_nodes([pin for net in nets for pin in net.ports]))
    assert printed.splitlines()[-2] == ("summary: 15 nets reduced in 9 PRIMA models (6 of them as aggressors kept "
                                        "with their victim), 24 couplings grounded, 0 zero couplings dropped as read (0 nets had no other)")
