from pathlib import Path

import numpy
import pytest

from avtrunc import cli, config
from avtrunc.liberty import holding
from avtrunc.liberty.holding import Hold, Holds
from avtrunc.parasitics.mna import stamp
from avtrunc.parasitics.network import Held, Net, join
from avtrunc.parasitics.spef import read_rnet, read_spef
from avtrunc.reduce.moments import driver_moments, port_moments

ROOT = Path(__file__).resolve().parent.parent
FLOPS = Path(__file__).parent / "cases" / "spef" / "flops.spef"
COUNT = r"count\[3\]"

# count[3] carries 14 fF of wire, 1 fF of it coupling to out, which carries 6 fF
COUNT_SHARE = 1.0 / 14.0
OUT_SHARE = 1.0 / 6.0


def settings(tmp_path, share):
    text = config.DEFAULT.read_text()
    assert text.count("coupled_pi_max_share = 0.0") == 1
    path = tmp_path / "avtrunc.toml"
    path.write_text(text.replace("coupled_pi_max_share = 0.0", f"coupled_pi_max_share = {share!r}"))
    return path


def garbled(tmp_path, *replacements):
    text = FLOPS.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "garbled.spef"
    path.write_text(text)
    return path


def fake_holds(ohms):
    """measure_holds that answers {(cell, state): ohm} with no simulation."""
    def measure(requests, corner, library, root="build", seed=1, jobs=None):
        found = Holds()
        for cell, pin in requests:
            found[cell, pin] = [Hold(cell, pin, state, ohms[cell, state], {})
                                for state in ("held_low", "held_high") if (cell, state) in ohms]
        return found
    return measure


INVERTER = {("sg13g2_inv_1", "held_low"): 900.0, ("sg13g2_inv_1", "held_high"): 1700.0,
            ("sg13g2_dfrbp_1", "held_low"): 1000.0}


def reduce(capsys, tmp_path, *args, share=None):
    options = ["--config", settings(tmp_path, share)] if share is not None else []
    code = cli.main(["reduce", *[str(arg) for arg in args], *map(str, options), "--cache", str(tmp_path / "build")])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def line_of(path, needle):
    return next(n for n, text in enumerate(Path(path).read_text().splitlines(), 1) if needle in text)


# the share rule

@pytest.mark.parametrize("factor, held", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_share_limit_just_past_count(tmp_path, capsys, monkeypatch, factor, held):
    monkeypatch.setattr(holding, "measure_holds", fake_holds(INVERTER))
    out = tmp_path / "flops.spef"
    code, lines, err = reduce(capsys, tmp_path, FLOPS, "--out", out, share=COUNT_SHARE * factor)
    assert (code, err) == (0, "")
    detailed = [net.name for net in read_spef(out, reduced=True)]
    reduced = [net.name for net in read_rnet(out)]
    assert "out" in detailed and "out" not in reduced
    assert (COUNT in reduced, COUNT in detailed) == (held, not held)
    if held:
        assert lines[-2].startswith("summary: 5 nets reduced (4 uncoupled, 1 held), 1 passed through "
                                    "(1 with coupling share above 0.0714286")
        assert lines[-2].endswith("1 aggressors held by a measured resistance, 0 couplings grounded, "
                                    "0 zero couplings dropped as read (0 nets had no other)")
    else:
        assert "2 passed through (2 with coupling share above 0.0714285" in lines[-2]


@pytest.mark.parametrize("factor, held", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_share_limit_just_past_out(tmp_path, capsys, monkeypatch, factor, held):
    monkeypatch.setattr(holding, "measure_holds", fake_holds(INVERTER))
    out = tmp_path / "flops.spef"
    assert reduce(capsys, tmp_path, FLOPS, "--out", out, share=OUT_SHARE * factor)[0] == 0
    reduced = [net.name for net in read_rnet(out)]
    assert COUNT in reduced
    assert ("out" in reduced) == held


@pytest.mark.parametrize("low, high", [(900.0, 1700.0), (1700.0, 900.0)])
def test_lower_resistance_holds(tmp_path, capsys, monkeypatch, low, high):
    ohms = {("sg13g2_inv_1", "held_low"): low, ("sg13g2_inv_1", "held_high"): high}
    monkeypatch.setattr(holding, "measure_holds", fake_holds(ohms))
    out = tmp_path / "flops.spef"
    code, lines, _ = reduce(capsys, tmp_path, FLOPS, "--out", out, share=0.1)
    assert code == 0
    assert next(line for line in lines if line.startswith(COUNT)).endswith(r"held blk\/u2:Y 900.0 ohm")


def test_held_pi_takes_the_hold(tmp_path, capsys, monkeypatch):
    # Behind a weak hold the 1 fF coupling sits behind the holding resistance, and the pi's R1
    # takes it up; behind a strong one it is almost a ground capacitance along count[3], whose
    # wire has 285 ohm in all.
    found = {}
    for ohms in (100.0, 10000.0):
        monkeypatch.setattr(holding, "measure_holds", fake_holds({("sg13g2_inv_1", "held_low"): ohms}))
        out = tmp_path / f"flops_{ohms:g}.spef"
        assert reduce(capsys, tmp_path, FLOPS, "--out", out, share=0.1)[0] == 0
        found[ohms] = next(net for net in read_rnet(out) if net.name == COUNT)
    assert found[100.0].r < 285.0 < 5000.0 < found[10000.0].r
    assert found[100.0].total_capacitance == pytest.approx(found[10000.0].total_capacitance, rel=1e-6, abs=0)


def test_port_driven_aggressor_passes_its_victim_through(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(holding, "measure_holds", fake_holds(INVERTER))
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.0145"),
                   ("4 *8:2 *5:1 0.001", "4 *8:2 *5:1 0.001\n5 *8:1 *4:1 0.0005"),
                   ("*D_NET *4 0.0015", "*D_NET *4 0.002"), ("1 *4:1 0.0015", "1 *4:1 0.0015\n2 *4:1 *8:1 0.0005"))
    out = tmp_path / "flops.spef"
    code, lines, _ = reduce(capsys, tmp_path, spef, "--out", out, share=1.0)
    assert code == 0
    assert f"{COUNT}: passed through as its *D_NET, an aggressor is driven by a top-level port" in lines
    reduced = {net.name: net for net in read_rnet(out)}
    assert sorted(reduced) == ["clk", "d[1]", "n3", "out", "y"]
    assert lines[-2].startswith("summary: 5 nets reduced (3 uncoupled, 2 held), 1 passed through "
                                "(0 with coupling share above 1, 1 with a port-driven aggressor), "
                                "1 aggressors held by a measured resistance")


def test_grounded_couplings_are_counted(tmp_path, capsys, monkeypatch):
    # out also couples to n3, a third net, and count[3] to a net that the file does not hold
    monkeypatch.setattr(holding, "measure_holds", fake_holds(INVERTER))
    spef = garbled(tmp_path, ("*D_NET *8 0.014", "*D_NET *8 0.0141"),
                   ("4 *8:2 *5:1 0.001", "4 *8:2 *5:1 0.001\n5 *8:1 absent:1 0.0001"),
                   ("*D_NET *5 0.006", "*D_NET *5 0.0061"), ("2 *8:2 *5:1 0.001", "2 *8:2 *5:1 0.001\n3 *5:1 *11:1 0.0001"))
    out = tmp_path / "flops.spef"
    code, lines, _ = reduce(capsys, tmp_path, spef, "--out", out, share=0.1)
    assert code == 0
    assert lines[-2].endswith("1 aggressors held by a measured resistance, 2 couplings grounded, "
                            "0 zero couplings dropped as read (0 nets had no other)")


# bad input: one line naming the file and line, no file written

def refused(capsys, tmp_path, spef, *options, share=None):
    out = tmp_path / "new" / "x.spef"
    code, lines, err = reduce(capsys, tmp_path, spef, "--out", out, *options, share=share)
    assert code == 1
    assert len(err.splitlines()) == 1, err
    assert not out.parent.exists()
    return err.strip()


@pytest.mark.parametrize("method", ["pi", "prima"])
def test_coupling_listed_with_two_values(tmp_path, capsys, method):
    spef = garbled(tmp_path, ("*D_NET *5 0.006", "*D_NET *5 0.0065"), ("2 *8:2 *5:1 0.001", "2 *8:2 *5:1 0.0015"))
    message = refused(capsys, tmp_path, spef, "--method", method)
    assert message.startswith(f"avtrunc reduce: {spef}:{line_of(spef, '2 *8:2 *5:1 0.0015')}: net out: coupling "
                              rf"out:1 to count\[3\]:2 is 1.5 fF here and 1 fF in net {COUNT} "
                              f"(line {line_of(spef, '4 *8:2 *5:1 0.001')})")


def test_negative_coupling(tmp_path, capsys):
    spef = garbled(tmp_path, ("2 *8:2 *5:1 0.001", "2 *8:2 *5:1 -0.001"))
    message = refused(capsys, tmp_path, spef)
    assert message == f"avtrunc reduce: {spef}:{line_of(spef, '*5:1 -0.001')}: negative capacitance -0.001"


def test_aggressor_cell_not_in_the_kit(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(holding, "measure_holds", fake_holds(INVERTER))
    spef = garbled(tmp_path, ("*I *9:Y O *D sg13g2_inv_1", "*I *9:Y O *D nokit_inv_1"))
    message = refused(capsys, tmp_path, spef, share=1.0)
    assert message.startswith(f"avtrunc reduce: {spef}:{line_of(spef, 'nokit_inv_1')}: net out: "
                              "driver cell nokit_inv_1 is not in ")


# the held pi's moments against a two-port series calculation

def line(name, driver, sink, count, ohms, farads):
    nodes = [driver] + [f"{name}:{k}" for k in range(1, count)] + [sink]
    resistors = [(a, b, ohms) for a, b in zip(nodes, nodes[1:])]
    capacitors = [(node, farads) for node in nodes[1:]]
    return nodes, resistors, capacitors


def three_lines():
    """A victim with an aggressor on each side, coupled node to node, each line unequal."""
    victim, v_r, v_c = line("v", "dv:Z", "lv:A", 6, 100.0, 2e-15)
    first, a_r, a_c = line("a", "da:Z", "la:A", 6, 150.0, 1.5e-15)
    second, b_r, b_c = line("b", "db:Z", "lb:A", 6, 80.0, 3e-15)
    couplings = [(v, a, 4e-15 + 1e-16 * k) for k, (v, a) in enumerate(zip(victim[1:], first[1:]))]
    couplings += [(v, b, 2.5e-15 - 1e-16 * k) for k, (v, b) in enumerate(zip(victim[1:], second[1:]))]
    nets = [Net("v", "dv:Z", ["lv:A"], v_r, v_c, couplings),
            Net("a", "da:Z", ["la:A"], a_r, a_c, [(a, v, value) for v, a, value in couplings[:5]]),
            Net("b", "db:Z", ["lb:A"], b_r, b_c, [(b, v, value) for v, b, value in couplings[5:]])]
    return nets


def series_moments(ohms, loads):
    """y1, y2, y3 of Y_vv - Y_va (G + Y_aa)⁻¹ Y_av from the three-port moments of the joined lines."""
    nets = three_lines()
    joined = join(nets[0], nets)
    system = stamp(joined, loads, ports=["dv:Z", "da:Z", "db:Z"])
    Y = port_moments(system, 4)
    for moment in Y[:1]:
        assert numpy.abs(moment).max() < 1e-15
    G = numpy.diag([1.0 / ohms["da:Z"], 1.0 / ohms["db:Z"]])

    # (G + Y_aa(s))⁻¹ to first order; Y_va(0) = 0, so y3 needs no more
    inverse = [numpy.linalg.inv(G)]
    inverse.append(-inverse[0] @ Y[1][1:, 1:] @ inverse[0])
    found = []
    for order in (1, 2, 3):
        value = Y[order][0, 0]
        for left in range(1, order):
            for middle in range(0, order - left):
                right = order - left - middle
                if right >= 1 and middle < len(inverse):
                    value -= Y[left][0, 1:] @ inverse[middle] @ Y[right][1:, 0]
        found.append(value)
    return found


def test_two_held_aggressors_against_the_series():
    ohms = {"da:Z": 967.0, "db:Z": 6662.3}
    loads = {"lv:A": 3e-15, "la:A": 2.8e-15, "lb:A": 3.2e-15}
    nets = three_lines()
    joined = join(nets[0], nets)
    assert list(joined.quiet) == ["da:Z", "db:Z"]
    held = Net(**{**joined.__dict__, "held": Held("lower_resistance", "", ohms)})
    y1, y2, y3 = driver_moments(held, loads).admittance
    expected = series_moments(ohms, loads)
    assert [y1, y2, y3] == pytest.approx(expected, rel=1e-9, abs=0)

    # each hold matters: a swapped pair of resistances moves y2
    swapped = Net(**{**joined.__dict__, "held": Held("lower_resistance", "", {"da:Z": 6662.3, "db:Z": 967.0})})
    assert driver_moments(swapped, loads).admittance[1] != pytest.approx(y2, rel=1e-3, abs=0)


# the measured holds and their cache

def test_flop_and_inverter_aggressors_measured(tmp_path, capsys, fake_engine):
    from avtrunc.liberty import kit_liberty, read_library

    # the flop holds through more than the inverter, so a hold printed on the wrong net shows
    fake_engine.holds["sg13g2_dfrbp_1", "held_low"] = 1500.0
    out = tmp_path / "flops.spef"
    code, lines, err = reduce(capsys, tmp_path, FLOPS, "--out", out, share=1.0)
    assert (code, err) == (0, "")
    assert lines[-3] == "holding resistance of 2 cell pins at tt_1p20V_25C: 6 ngspice runs, 0 from the cache"
    assert lines[-2].startswith("summary: 6 nets reduced (4 uncoupled, 2 held), 0 passed through")

    # the printed holds are the lower of each pin's measured states, read again from the cache
    cfg = config.load()
    corner = cfg.corner("tt_1p20V_25C")
    found = holding.measure_holds([("sg13g2_inv_1", "Y"), ("sg13g2_dfrbp_1", "Q")], corner,
                                  read_library(kit_liberty(corner)), root=tmp_path / "build")
    assert (found.simulated, found.cached) == (0, 6)
    inverter = holding.lower_hold(found["sg13g2_inv_1", "Y"])
    flop = holding.lower_hold(found["sg13g2_dfrbp_1", "Q"])
    assert inverter.state == "held_low" and inverter.ohms < found["sg13g2_inv_1", "Y"][1].ohms
    assert next(line for line in lines if line.startswith(COUNT)).endswith(rf"held blk\/u2:Y {inverter.ohms:.1f} ohm")
    assert next(line for line in lines if line.startswith("out:")).endswith(
        rf"held u\.count\[3\]\$_DFFE_PP_:Q {flop.ohms:.1f} ohm")

    # a second run is answered from the cache
    code, lines, _ = reduce(capsys, tmp_path, FLOPS, "--out", out, share=1.0)
    assert lines[-3].endswith("0 ngspice runs, 6 from the cache")


def test_a_reduced_file_is_not_reduced_again(tmp_path, capsys):
    # the pi nets of a file of ours would be lost without a word
    first = tmp_path / "first.spef"
    assert reduce(capsys, tmp_path, FLOPS, "--out", first)[0] == 0
    message = refused(capsys, tmp_path, first)
    assert message == (f"avtrunc reduce: {first}:{line_of(first, '*R_NET clk')}: reduced net clk (*R_NET) "
                       "where only detailed nets are read")
