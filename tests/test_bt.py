import math
from pathlib import Path

import numpy
import pytest
import scipy.linalg
import scipy.sparse

from avtrunc import config
from avtrunc.errors import InputError
from avtrunc.parasitics import mna
from avtrunc.parasitics.network import Net
from avtrunc.proof import frequency
from avtrunc.reduce import bt

from test_config import garbled

CASES = Path(__file__).parent / "cases"
CFG = config.load()

# nets with no more inner states than any order used here: their only nodes are their pins
KEPT_EXACTLY = {"short_metal2_4sinks", "magic_metal3_wire"}


def case(name):
    return frequency.case_net(name, CASES)


def relative(a, b):
    return numpy.linalg.norm(numpy.asarray(a) - numpy.asarray(b)) / numpy.linalg.norm(numpy.asarray(b))


def two_sections(ohms=1e3, farads=1e-12, sink=False):
    """Driver, two RC sections, and the far end a sink pin where asked."""
    far = "ld1:A" if sink else "n:2"
    return Net("two", "drv:Y", ["ld1:A"] if sink else [],
               resistors=[("drv:Y", "n:1", ohms), ("n:1", far, ohms)] + ([("ld1:A", "n:2", ohms)] if sink else []),
               capacitors=[("n:1", farads), ("n:2", farads)], source="tests/cases/two.spef:1")


def plain_truncation(space, order):
    """The balanced system cut at order without residualisation."""
    values, vectors = numpy.linalg.eigh(bt.symmetric_grammian(space, "two"))
    right = vectors[:, numpy.argsort(-values)[:order]]
    return bt.StateSpace(space.net, space.ports, right.T @ space.A @ right, right.T @ space.B, space.C @ right,
                         space.D, space.E)


# Hand calculation: one port into two sections of g = 1/R and c each, no path to ground.
#   G_ii = g·[[2, -1], [-1, 1]], C_ii = c·I, G_ip = [-g, 0]ᵀ, so A = -(g/c)·M and B = (g/√c)·e1.
#   A·P + P·A + B·Bᵀ = 0 gives M·X + X·M = e1·e1ᵀ with P = g·X, so X = [[1/3, 1/6], [1/6, 1/6]].
#   Its eigenvalues are 1/4 ± √5/12, so σ1 = g(3 + √5)/12 = 0.43634·g and σ2 = g(3 − √5)/12 = 0.06366·g.
#   The bound at order 1 is 2σ2 = g(3 − √5)/6 = 0.12732·g.
# In the balanced basis, -2·a_kk·σ_k = b_k² with b1² = (g²/c)(5 + √5)/10 and b2² = (g²/c)(5 − √5)/10,
# so a22 = -(g/c)·0.3(5 + √5), and det A = (g/c)². Residualising the second state gives
#   a_r = det A / a22 = -(g/c)(5 − √5)/6,  D_r = g + b2²/a22 = g(3 + √5)/6,
#   and b_r² = -a_r·D_r = (g²/c)(10 + 2√5)/36, since Y_r(0) = Y(0) = 0,
# so Y_r(s) = g(3 + √5)/6 − (g²/c)(10 + 2√5)/36 / (s + (g/c)(5 − √5)/6).

def hand_model(s, g, c):
    return g * (3 + math.sqrt(5)) / 6 - (g * g / c) * (10 + 2 * math.sqrt(5)) / 36 / (s + (g / c) * (5 - math.sqrt(5)) / 6)


def test_two_sections_by_hand():
    g, c = 1e-3, 1e-12
    balanced = bt.reduce_bt(two_sections(1 / g, c), 1)
    hankel = [g * (3 + math.sqrt(5)) / 12, g * (3 - math.sqrt(5)) / 12]
    assert balanced.hankel == pytest.approx(hankel, rel=1e-10)
    assert balanced.bound == pytest.approx(2 * hankel[1], rel=1e-10)
    assert balanced.bound == pytest.approx(0.12732e-3, rel=1e-4)

    for s in (0.0, 1e8j, 1e9 + 3e9j, 1e11j):
        model = balanced.model.admittance(s)[0, 0]
        hand = hand_model(s, g, c)
        assert abs(model - hand) <= 1e-10 * abs(hand_model(1e11j, g, c))

    # a factor of 2 on the values, the bound or the model fails the same comparisons
    assert 2 * balanced.hankel[1] != pytest.approx(hankel[1], rel=1e-10)
    assert 2 * balanced.bound != pytest.approx(2 * hankel[1], rel=1e-10)
    s = 1e9j
    assert abs(2 * balanced.model.admittance(s)[0, 0] - hand_model(s, g, c)) > 1e-10 * abs(hand_model(1e11j, g, c))
    assert abs(balanced.model.admittance(s)[0, 0] - hand_model(s, 2 * g, c)) > 1e-10 * abs(hand_model(1e11j, g, c))


def test_our_lyapunov_route_against_scipy():
    generator = numpy.random.default_rng(1)
    n, ports = 40, 3
    factor = generator.normal(size=(n, n))
    A = -(factor @ factor.T + 0.5 * numpy.eye(n))
    B = generator.normal(size=(n, ports))
    space = bt.StateSpace("random", [f"p{k}" for k in range(ports)], A, B, -B.T, numpy.eye(ports), numpy.zeros((ports, ports)))
    ours = bt.symmetric_grammian(space, "random")
    theirs = scipy.linalg.solve_continuous_lyapunov(A, -B @ B.T)
    assert relative(ours, theirs) < 1e-10


def test_state_space_matches_mna_with_pin_to_inner_capacitance():
    net = two_sections(sink=True)
    net.couplings = [("ld1:A", "n:1", 0.3e-12), ("drv:Y", "n:2", 0.2e-12)]
    system = mna.stamp(net)
    space = bt.proper_part(system, net)
    assert numpy.any(space.E != system.split()[4].toarray())
    for s in (0.0, 1e8j, 1e10j, 1e12j):
        assert relative(space.admittance(s), mna.admittance(system, s)) < 1e-12


@pytest.mark.parametrize("name", [case.name for case in CFG.cases])
def test_residualised_model_keeps_y0_and_plain_truncation_does_not(name):
    net = case(name)
    system = mna.stamp(net)
    full = mna.admittance(system, 0.0)
    for order in (1, 2, 4):
        balanced = bt.reduce_bt(net, order)
        assert relative(balanced.model.admittance(0.0), full) < 1e-9
        assert balanced.exact == (name in KEPT_EXACTLY)
    if name in KEPT_EXACTLY:
        return
    space = bt.proper_part(system, net)
    assert relative(plain_truncation(space, 4).admittance(0.0), full) > 1e-6


def test_hankel_values_sorted_and_the_bound_takes_those_past_the_order():
    balanced = bt.reduce_bt(case("tree_metal2_4sinks"), 2)
    assert numpy.all(numpy.diff(balanced.hankel) <= 0)
    assert balanced.bound == pytest.approx(2 * numpy.sum(balanced.hankel[2:][balanced.hankel[2:] >= balanced.threshold]))

    for values in ([5.0, 3.0, 2.0, 0.5], [0.5, 2.0, 3.0, 5.0], [2.0, 5.0, 0.5, 3.0]):
        assert bt.error_bound(values, 1, 0.0) == pytest.approx(11.0)
        assert bt.error_bound(values, 2, 0.0) == pytest.approx(5.0)
        assert bt.error_bound(values, 2, 1.0) == pytest.approx(4.0)
    assert bt.error_bound([5.0, 3.0], 2, 0.0) == 0.0


def test_the_cut_keeps_the_largest_states():
    g, c = 1e-3, 1e-12
    space = bt.proper_part(mna.stamp(two_sections(1 / g, c)), "two")
    grammian = bt.symmetric_grammian(space, "two")
    model, hankel, _ = bt.balance(space, grammian, grammian, 1)
    # the kept state's pole, by hand above
    assert model.poles()[0].real == pytest.approx(-(g / c) * (5 - math.sqrt(5)) / 6, rel=1e-10)
    assert hankel[0] > hankel[1]


def test_general_pair_route_agrees_with_the_symmetric_one():
    net = case("ladder_metal2_2mm")
    space = bt.proper_part(mna.stamp(net), net)
    grammian = bt.symmetric_grammian(space, net)
    same, hankel, threshold = bt.balance(space, grammian, grammian, 4)
    other, general, _ = bt.balance(space, grammian, grammian.copy(), 4)
    above = hankel >= 1e-6 * hankel[0]
    assert general[above] == pytest.approx(hankel[above], rel=1e-8)
    s = 2j * numpy.pi * 1e10
    assert relative(other.admittance(s), same.admittance(s)) < 1e-8


def test_order_at_or_above_the_state_count_keeps_the_net():
    for order in (2, 3):
        balanced = bt.reduce_bt(two_sections(), order)
        assert balanced.exact and balanced.bound == 0.0
        assert "kept exactly" in balanced.notes[0]
    assert not bt.reduce_bt(two_sections(), 1).exact


def test_large_net_is_first_reduced_by_prima():
    net = case("ladder_metal2_2mm")
    balanced = bt.reduce_bt(net, 2, most_states=50, pre_states=20)
    assert 0 < balanced.pre_reduced <= 20 and balanced.full_states == 99
    assert any("first reduced by PRIMA from 99" in note for note in balanced.notes)
    assert relative(balanced.model.admittance(0.0), mna.admittance(mna.stamp(net), 0.0)) < 1e-9


@pytest.mark.parametrize("order", [0, -1, 1.5, True])
def test_order_below_one_is_an_error_naming_the_net(order):
    with pytest.raises(InputError, match="net two: balanced truncation needs an order of at least 1"):
        bt.reduce_bt(two_sections(), order)


def test_asymmetric_or_singular_input_is_an_error_naming_the_net():
    net = two_sections()
    system = mna.stamp(net)
    G = system.G.toarray()
    G[1, 2] *= 1.5
    lopsided = mna.System(system.names, system.ports, scipy.sparse.csr_matrix(G), system.C, system.source)
    with pytest.raises(InputError, match=r"tests/cases/two.spef:1: net two: its G matrix is not symmetric"):
        bt.proper_part(lopsided, net)

    # two inner nodes joined by a capacitor and nothing to ground
    C = numpy.zeros((3, 3))
    C[1:, 1:] = [[1e-12, -1e-12], [-1e-12, 1e-12]]
    floating = mna.System(system.names, system.ports, system.G, scipy.sparse.csr_matrix(C), system.source)
    with pytest.raises(InputError, match="net two: its inner capacitance matrix is singular"):
        bt.proper_part(floating, net)

    space = bt.proper_part(system, net)
    held = bt.StateSpace("two", space.ports, numpy.zeros((2, 2)), space.B, space.C, space.D, space.E)
    with pytest.raises(InputError, match="net two: its state matrix has an eigenvalue at 0"):
        bt.symmetric_grammian(held, net)
    skewed = bt.StateSpace("two", space.ports, space.A + numpy.array([[0, 1e6], [0, 0]]), space.B, space.C,
                           space.D, space.E)
    with pytest.raises(InputError, match="net two: its state matrix is not symmetric"):
        bt.symmetric_grammian(skewed, net)


@pytest.mark.parametrize("old, new, needle", [
    ("order = 4\nmost_states", "most_states", "[bt]: missing key 'order'"),
    ("order = 4\nmost_states", "order = 0\nmost_states", "[bt] order must be a whole number of at least 1, not 0"),
    ("[bt.order_by_net]\n", "[bt.order_by_net]\nladder_metal2_2mm = 0\n", "order of ladder_metal2_2mm must be"),
    ("band = [1e7, 1e11]", "band = [1e11, 1e7]", "[bt] band must be [lowest, highest]"),
    ("band = [1e7, 1e11]\n", "", "[bt]: missing key 'band'"),
    ("pre_states = 300", "pre_states = 3000", "pre_states no more than most_states"),
    ("pre_states = 300", "pre_states = 300\nsteps = 2", "[bt] has the unknown key steps"),
])
def test_bad_bt_configuration_fails(tmp_path, old, new, needle):
    garbled(tmp_path, old, new, needle)


# the frequency bench

def test_grid_has_a_hundred_points_a_decade_and_a_decade_past_the_band():
    grid = frequency.frequency_grid((1e7, 1e11))
    assert len(grid) == 601 and grid[0] == pytest.approx(1e6) and grid[-1] == pytest.approx(1e12)
    assert grid[100] == pytest.approx(1e7)
    assert numpy.allclose(numpy.diff(numpy.log10(grid)), 0.01)


def test_grid_starts_below_the_slowest_pole_of_every_case_net():
    lowest = frequency.frequency_grid(CFG.bt.band)[0]
    for spec in CFG.cases:
        poles = mna.poles(mna.stamp(case(spec.name)))
        if len(poles):
            assert lowest < numpy.min(numpy.abs(poles)) / (2 * numpy.pi), spec.name


@pytest.mark.parametrize("order", [1, 2, 4])
def test_measured_error_stays_under_the_bound_on_every_case_net(order):
    grid = frequency.frequency_grid(CFG.bt.band)
    for spec in CFG.cases:
        net = case(spec.name)
        measured = frequency.measure(net, bt.reduce_bt(net, order), grid)
        assert measured.ratio <= 1, (spec.name, measured.ratio)
        assert measured.unstable == 0 and measured.leak_ratio <= 1


def test_zero_bound_is_held_to_the_roundoff_floor():
    largest = 2e-3
    floor = frequency.ROUNDOFF * largest
    assert frequency.allowance(0.0, largest) == floor
    inside = frequency.Measured("n", bt.Balanced(None, [], 4, 0, 0, 0.0), 0.99 * floor, largest, 0, 0.0)
    past = frequency.Measured("n", bt.Balanced(None, [], 4, 0, 0, 0.0), 1.01 * floor, largest, 0, 0.0)
    assert inside.ratio == pytest.approx(0.99) and past.ratio == pytest.approx(1.01)
    # a bound above the floor is taken as it is, and one below it gives way to the floor
    assert frequency.allowance(1.01 * floor, largest) == 1.01 * floor
    assert frequency.allowance(0.99 * floor, largest) == floor


def test_ratio_of_a_model_off_by_its_own_value_fails():
    net = case("ladder_metal2_2mm")
    balanced = bt.reduce_bt(net, 2)
    balanced.model.C = 2 * balanced.model.C
    measured = frequency.measure(net, balanced, frequency.frequency_grid(CFG.bt.band))
    assert measured.ratio > 1


def test_bt_check_prints_the_figures(capsys):
    assert frequency.main(["--case", "ladder_metal2_2mm", "--case", "magic_metal3_wire", "--order", "2"]) == 0
    out = capsys.readouterr().out
    assert "kept exactly: magic_metal3_wire" in out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(figures) == {"bt_bound_ratio", "unstable_poles", "dc_leak_ratio"}
    assert 0 < float(figures["bt_bound_ratio"]) <= 1


def test_bt_check_bad_input(tmp_path):
    with pytest.raises(InputError, match="nokit_net"):
        frequency.main(["--case", "nokit_net"])
    (tmp_path / "ladder_metal2_2mm.spef").write_text("*SPEF \"IEEE 1481-1998\"\n*DESIGN broken\n*D_NET\n")
    with pytest.raises(InputError, match=str(tmp_path / "ladder_metal2_2mm.spef")):
        frequency.main(["--case", "ladder_metal2_2mm", "--cases-dir", str(tmp_path)])
    with pytest.raises(InputError, match="missing SPEF of case ladder_metal2_2mm"):
        frequency.main(["--case", "ladder_metal2_2mm", "--cases-dir", str(tmp_path / "none")])
