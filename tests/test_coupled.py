import dataclasses
import math
import re
from pathlib import Path

import numpy
import pytest
from pytest import approx

from avtrunc import cli, config
from avtrunc.cases import coupled
from avtrunc.errors import InputError
from avtrunc.parasitics import mna
from avtrunc.parasitics.network import Held, join
from avtrunc.parasitics.spef import read_spef
from avtrunc.proof.decks import Decks
from avtrunc.reduce import prima
from avtrunc.reduce.moments import port_moments
from avtrunc.reduce.pi import fit_pi
from avtrunc.spice.measure import Thresholds

CASES = Path(__file__).parent / "cases"
SPEF = CASES / "coupled_metal2_1mm.spef"
NETLIST = CASES / "coupled_metal2_1mm.sp"
FEMTO = 1e-15
LOADS = {"ld1:A": 3.7e-15, "lda1:A": 3.7e-15}


def pair():
    nets = read_spef(SPEF)
    return join(nets[0], nets)


def held(net, ohms, state="held_low"):
    return dataclasses.replace(net, name=f"{net.name}@{state}", held=Held(state, "sg13g2_inv_1", {"agg:Z": ohms}))


# the committed case against a hand calculation from the kit's Metal2 rules

def hand_calculation(spacing_um):
    """Coupling, ground capacitance of each line and resistance of each line, 1000 um of Metal2.

    Magic extraction rules of metal2: sidewall 40.981 aF/um at offset -0.033 um, area 18.180
    aF/um2, perimeter 34.798 aF/um; ITF sheet resistance 0.088 ohm. The outer edge keeps its whole
    fringe, and the facing edge the part past the neighbour by Magic's fringe halo,
    (2/pi) atan(0.02 * 18.180 * spacing).
    """
    coupling = 40.981 * 1000 / (spacing_um - 0.033) * 1e-18
    facing = 2 / math.pi * math.atan(0.02 * 18.180 * spacing_um)
    ground = (18.180 * 0.2 + 34.798 * (1 + facing)) * 1000 * 1e-18
    return coupling, ground, 0.088 * 1000 / 0.2


def netlist_totals(path):
    grounded, between = 0.0, 0.0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("C"):
            if words[2] == "0":
                grounded += float(words[3])
            else:
                between += float(words[3])
    return grounded, between


@pytest.mark.parametrize("name, spacing_um, share", [("coupled_metal2_1mm", 0.21, 0.852),
                                                      ("coupled_metal2_1mm_spaced", 1.1, 0.450)])
def test_case_against_hand_calculation(name, spacing_um, share):
    coupling, ground, resistance = hand_calculation(spacing_um)
    nets = read_spef(CASES / f"{name}.spef")
    net = join(nets[0], nets)
    assert net.coupling_capacitance() == approx(coupling, rel=0.01, abs=0)
    assert net.ground_capacitance() == approx(2 * ground, rel=0.01, abs=0)
    assert sum(value for _, _, value in net.resistors) == approx(2 * resistance, rel=0.01, abs=0)
    assert nets[0].coupling_share() == approx(share, abs=0.0005)

    grounded, between = netlist_totals(CASES / f"{name}.sp")
    assert between == approx(coupling, rel=0.01, abs=0)
    assert grounded == approx(2 * ground, rel=0.01, abs=0)


def test_hand_calculation_figures():
    # the first pair at minimum spacing keeps 4.9 % of its facing fringe, the spaced pair 24 %
    assert hand_calculation(0.21)[:2] == approx((231.53e-15, 40.12e-15), rel=1e-4, abs=0)
    assert hand_calculation(1.1)[:2] == approx((38.41e-15, 46.86e-15), rel=1e-4, abs=0)


@pytest.mark.parametrize("spacing_um", [0.21, 1.1])
def test_generator_rule_against_hand_calculation(spacing_um):
    from avtrunc import kit
    resistance, ground, coupling = kit.coupled_rc("Metal2", 0.2, spacing_um, 1000.0)
    assert (coupling, ground, resistance) == approx(hand_calculation(spacing_um), rel=1e-4, abs=0)


@pytest.mark.parametrize("name", ["coupled_metal2_1mm", "coupled_metal2_1mm_spaced"])
def test_committed_case_is_the_generators(tmp_path, name):
    spec = config.load().case(name)
    spef, spice = coupled.write_case(spec, tmp_path)
    assert spef.read_text() == (CASES / f"{name}.spef").read_text()
    assert spice.read_text() == (CASES / f"{name}.sp").read_text()


def test_pins_face_pins():
    net = pair()
    assert net.pins == ["drv:Z", "ld1:A", "agg:Z", "lda1:A"]
    assert net.quiet == {"agg:Z": ["lda1:A"]}
    assert ("drv:Z", "agg:Z") in {(a, b) for a, b, _ in net.couplings}
    assert len(net.couplings) == 51


# joining the two nets

def test_a_coupling_listed_twice_must_agree(tmp_path):
    text = SPEF.read_text()
    lines = text.splitlines()
    # the aggressor lists its first coupling with its own node first
    number = next(k for k, line in enumerate(lines) if line.endswith("agg:Z drv:Z 2.315310734"))
    lines[number] = lines[number].replace("2.315310734", "2.5")
    bad = tmp_path / "coupled.spef"
    bad.write_text("\n".join(lines))
    nets = read_spef(bad)
    with pytest.raises(InputError, match=r"coupling agg:Z to drv:Z is 2\.5 fF here and 2\.31531 fF in net "
                                         r"coupled_metal2_1mm \(line \d+\)") as caught:
        join(nets[0], nets)
    assert (caught.value.path, caught.value.line) == (str(bad), number + 1)


def test_a_net_without_coupling_is_its_own():
    nets = read_spef(CASES / "ladder_metal2_2mm.spef")
    assert join(nets[0], nets) is nets[0]


# the stamp of the pair

def test_coupling_between_nodes_and_to_a_rail():
    net = pair()
    system = mna.stamp(net)
    index = {name: k for k, name in enumerate(system.names)}
    C = system.C.toarray()
    first = dict(((a, b), value) for a, b, value in net.couplings)[("drv:Z", "agg:Z")]
    assert C[index["drv:Z"], index["agg:Z"]] == approx(-first)
    assert C[index["agg:Z"], index["drv:Z"]] == approx(-first)
    assert C.sum() == approx(net.ground_capacitance(), rel=1e-12)

    # the victim alone sees the aggressor as a rail, so its coupling counts to ground
    victim = read_spef(SPEF)[0]
    alone = mna.stamp(victim).C.toarray()
    assert alone.sum() == approx(victim.ground_capacitance() + victim.coupling_capacitance(), rel=1e-12)


def test_holds_on_the_diagonal_and_zero_ohm_is_ground():
    net = pair()
    system = mna.stamp(net, ports=["drv:Z"], holds={"agg:Z": 1000.0})
    k = system.names.index("agg:Z")
    assert system.G.toarray().sum(axis=1)[k] == approx(1e-3)
    shorted = mna.stamp(net, ports=["drv:Z"], holds={"agg:Z": 0.0})
    assert "agg:Z" not in shorted.names
    assert len(shorted.names) == len(system.names) - 1


@pytest.mark.parametrize("holds, words", [
    ({"agg:Z": -1.0}, "is not a resistance"),
    ({"lda1:A": 1000.0}, "not a quiet aggressor's driver"),
    ({"drv:Z": 1000.0}, "not a quiet aggressor's driver"),
])
def test_bad_holds(holds, words):
    with pytest.raises(InputError, match=words):
        mna.stamp(pair(), ports=["drv:Z"], holds=holds)


def test_an_aggressor_neither_held_nor_a_port_is_an_island():
    with pytest.raises(InputError, match="internal island"):
        mna.stamp(pair(), ports=["drv:Z"])


# the victim's pi with the aggressor held

def two_port_moments(net):
    """Y_0 .. Y_3 of the pair with the victim's and the aggressor's drivers as ports."""
    system = mna.stamp(net, LOADS, ports=["drv:Z", "agg:Z"])
    return port_moments(system, 4)


def pi_of(y1, y2, y3):
    c_far = y2 * y2 / y3
    return y1 - c_far, -y3 * y3 / y2 ** 3, c_far


def test_pi_needs_the_held_state():
    with pytest.raises(InputError, match="needs their held state"):
        fit_pi(pair(), LOADS)


def test_zero_ohm_hold_equals_the_grounded_aggressor():
    # grounded: the aggressor's driver port at 0 V, so the victim sees Y_vv alone
    Y = two_port_moments(pair())
    expected = pi_of(Y[1][0, 0], Y[2][0, 0], Y[3][0, 0])
    model = fit_pi(held(pair(), 0.0), LOADS)
    assert (model.c_near, model.r, model.c_far) == approx(expected, rel=1e-9)


@pytest.mark.parametrize("ohms", [967.0, 6662.0])
def test_held_moments_against_the_two_port(ohms):
    # Y_v = Y_vv - Y_va² / (G + Y_aa), with Y_va(0) = Y_aa(0) = 0, as a series in s
    Y = two_port_moments(pair())
    vv = [Y[k][0, 0] for k in range(4)]
    b = [Y[k][0, 1] for k in range(4)]
    a = [Y[k][1, 1] for k in range(4)]
    assert abs(b[0]) < 1e-15 and abs(a[0]) < 1e-15
    g = 1.0 / ohms
    y1 = vv[1]
    y2 = vv[2] - b[1] ** 2 / g
    y3 = vv[3] - 2 * b[1] * b[2] / g + b[1] ** 2 * a[1] / g ** 2
    model = fit_pi(held(pair(), ohms), LOADS)
    assert (model.c_near, model.r, model.c_far) == approx(pi_of(y1, y2, y3), rel=1e-9)


def test_huge_hold_approaches_the_floating_aggressor():
    # Floating, Y_v = Y_vv - Y_va²/Y_aa, whose first moment is vv1 - b1²/a1. As the hold grows the
    # pi's near capacitance tends to it, and the far capacitance hangs behind a resistance that
    # tends to the hold, so its pole goes to zero.
    Y = two_port_moments(pair())
    floating = Y[1][0, 0] - Y[1][0, 1] ** 2 / Y[1][1, 1]
    model = fit_pi(held(pair(), 1e15), LOADS)
    assert model.c_near == approx(floating, rel=1e-9)
    assert model.r > 1e14
    # y1 itself is the grounded total at every finite hold, since the aggressor sits at its rail at DC
    assert model.c_near + model.c_far == approx(Y[1][0, 0], rel=1e-9)


def test_holding_order_of_the_victim_pi():
    # a stronger hold leaves more of the coupling near the driver
    weak = fit_pi(held(pair(), 6662.0), LOADS)
    strong = fit_pi(held(pair(), 967.0), LOADS)
    assert strong.r < weak.r
    assert strong.c_near < weak.c_near


# PRIMA keeps the aggressor's pins as ports

def test_prima_of_the_pair():
    net = pair()
    model = prima.reduce_prima(net, 2)
    assert model.ports == net.pins
    full = mna.stamp(net)
    # four matched moments hold to 1e-6 up to 1e9 rad/s, and to 1e-4 a decade above
    for s, tolerance in ((1e8j, 1e-6), (1e9j, 1e-6), (1e10j, 1e-4)):
        exact = mna.admittance(full, s)
        assert numpy.abs(prima.admittance(model, s) - exact).max() <= tolerance * numpy.abs(exact).max()
    assert numpy.abs(prima.admittance(model, 0.0) @ numpy.ones(4)).max() < 1e-12


# decks

def decks():
    cfg = config.load()
    return Decks(cfg, "sg13g2_buf_8", 1.2, Path("header.sp"), Path("cells.sp"), Thresholds(0.5, 0.2, 0.8))


class _Point:
    slew = 1e-10
    load = 1e-14

    def sink_load(self, net):
        return self.load


@pytest.mark.parametrize("state, level", [("held_low", "vdd"), ("held_high", "vss")])
def test_full_deck_holds_the_aggressor(state, level):
    net = held(pair(), 967.0, state)
    text = decks().proof(net, "full", "coupled_metal2_1mm", "", _Point(), 1e-9, net.pins)
    assert re.search(r"^Xnet drv_Z ld1_A agg_Z lda1_A coupled_metal2_1mm$", text, re.M)
    # inv_1's ports are A VDD VSS Y in the kit's netlist order
    holder = [line for line in text.splitlines() if line.startswith("Xhold1 ")]
    assert holder and holder[0].split()[-1] == "sg13g2_inv_1"
    assert level in holder[0].split()[1:-1] and "agg_Z" in holder[0].split()
    assert re.search(r"^Xq1_1 .*lda1_A.* sg13g2_inv_1$", text, re.M)
    assert "Cl1 ld1_A 0 'cload'" in text
    assert not re.search(r"^Cl\d+ lda1_A", text, re.M)


def test_pi_deck_has_no_aggressor():
    net = held(pair(), 967.0)
    text = decks().proof(net, "pi", "coupled_pi", "", _Point(), 1e-9)
    assert re.search(r"^Xnet drv_Z ld1_A coupled_pi$", text, re.M)
    assert "Xhold" not in text and "agg_Z" not in text


def test_aggressor_pins_need_a_held_state():
    net = pair()
    with pytest.raises(InputError, match="no held state"):
        decks().proof(net, "full", "coupled_metal2_1mm", "", _Point(), 1e-9, net.pins)


# avtrunc reduce

def test_reduce_passes_the_pair_through(tmp_path, capsys):
    # the pair's pi misses in both held states, so the share limit of 0 keeps both nets detailed
    out = tmp_path / "pi.spef"
    assert cli.main(["reduce", str(SPEF), "--out", str(out)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "coupled_metal2_1mm: passed through as its *D_NET, coupling share 0.852 above 0"
    assert "2 passed through (2 with coupling share above 0" in printed[-2]
    assert [net.name for net in read_spef(out)] == ["coupled_metal2_1mm", "coupled_metal2_1mm_aggressor"]
    assert "*R_NET" not in out.read_text()


def test_reduce_prima_keeps_the_aggressor_pins(tmp_path, capsys):
    out = tmp_path / "prima.sp"
    assert cli.main(["reduce", str(SPEF), "--out", str(out), "--method", "prima"]) == 0
    text = out.read_text()
    assert ".subckt coupled_metal2_1mm drv_Z ld1_A agg_Z lda1_A" in text
    assert text.count(".subckt") == 1


# Magic's extraction of both pairs, as a second reading of the kit's rules

@pytest.mark.parametrize("name, spacing, coupling_below", [("coupled_metal2_1mm", "0.21", 0.02),
                                                            ("coupled_metal2_1mm_spaced", "1.1", 0.005)])
def test_magic_extraction_of_the_pair(tmp_path, monkeypatch, name, spacing, coupling_below):
    from avtrunc.cases.magic import read_extracted, run_magic

    monkeypatch.setenv("AVTRUNC_PAIR_SPACING_UM", spacing)
    run = run_magic(CASES / "coupled_pair_magic.tcl", tmp_path)
    extracted = read_extracted(run.netlists[0])
    ground = {element.a: element.value for element in extracted.capacitors if element.b in ("0", "SUB")}
    coupling = [element.value for element in extracted.capacitors if element.b not in ("0", "SUB")]
    nets = read_spef(CASES / f"{name}.spef")
    net = join(nets[0], nets)
    ours_ground = net.ground_capacitance() / 2

    # The ground capacitance follows Magic's own fringe halo. Magic's coupling comes out below
    # the side-wall rule, by 1.7 % at minimum spacing and by less further out.
    assert sorted(ground) == ["aggressor", "victim"]
    assert ground["victim"] == approx(ours_ground, rel=0.002, abs=0)
    assert ground["aggressor"] == approx(ours_ground, rel=0.002, abs=0)
    assert len(coupling) == 1
    assert sum(coupling) == approx(net.coupling_capacitance(), rel=coupling_below, abs=0)
    assert sum(coupling) < net.coupling_capacitance()


def test_magic_pair_needs_its_spacing(tmp_path, monkeypatch):
    from avtrunc.cases.magic import MagicError, run_magic

    monkeypatch.delenv("AVTRUNC_PAIR_SPACING_UM", raising=False)
    with pytest.raises(MagicError, match="exit status 2"):
        run_magic(CASES / "coupled_pair_magic.tcl", tmp_path)
