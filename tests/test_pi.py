import pytest

from avtrunc.errors import InputError
from avtrunc.parasitics.network import Net, ReducedNet
from avtrunc.reduce import pi as pi_module
from avtrunc.reduce.moments import DriverMoments, driver_moments
from avtrunc.reduce.pi import Transfer, choose_transfer, fit_pi

SOURCE = "tests/cases/ladder.spef:7"


def ladder(sections, r_total, c_total, name="ladder", split_ends=False):
    """Uniform ladder from drv:Z to ld1:A.

    Each section's capacitance sits at its far end, or half at each end with split_ends.
    """
    nodes = ["drv:Z"] + [f"{name}:{k}" for k in range(1, sections)] + ["ld1:A"]
    r = r_total / sections
    c = c_total / sections
    if split_ends:
        capacitors = [(nodes[k], c / 2) for k in range(sections)] + \
                     [(nodes[k + 1], c / 2) for k in range(sections)]
    else:
        capacitors = [(node, c) for node in nodes[1:]]
    return Net(name, "drv:Z", ["ld1:A"],
               resistors=[(nodes[k], nodes[k + 1], r) for k in range(sections)],
               capacitors=capacitors, source=SOURCE)


def two_sections():
    return Net("two", "a:Z", ["b:A"],
               resistors=[("a:Z", "two:1", 100.0), ("two:1", "b:A", 200.0)],
               capacitors=[("two:1", 10e-15), ("b:A", 20e-15)],
               source=SOURCE)


# moments by hand

def test_elmore_of_ten_section_ladder():
    # R = 100 ohm, C = 2 fF per section, CL = 5 fF at the sink.
    # Section k carries the capacitance of nodes k..10 and the load:
    # sum over k of 100 * (2 fF * (11 - k) + 5 fF)
    # = 100 * (2 fF * 55 + 10 * 5 fF) = 100 * 160 fF = 16 ps
    net = ladder(10, 1000.0, 20e-15)
    assert driver_moments(net, {"ld1:A": 5e-15}).elmore()["ld1:A"] == pytest.approx(16e-12, rel=1e-12, abs=0)


def test_two_section_moments_by_hand():
    # R1 = 100, C1 = 10 fF, R2 = 200, C2 = 20 fF.
    # Elmore delays: T1 = 100 * 30 fF = 3 ps, T2 = 3 ps + 200 * 20 fF = 7 ps
    # H(s) = 1 / (1 + 7 ps s + R1 R2 C1 C2 s^2), so m1 = -7e-12, m2 = 49e-24 - 4e-24 = 45e-24
    # and m3 = -(b1^3 - 2 b1 b2) = -(343 - 56) e-36
    m1, m2, m3 = driver_moments(two_sections(), {}).transfers["b:A"]
    assert m1 == pytest.approx(-7e-12, rel=1e-12, abs=0)
    assert m2 == pytest.approx(45e-24, rel=1e-12, abs=0)
    assert m3 == pytest.approx(-287e-36, rel=1e-12, abs=0)

    # y1 = 30 fF, y2 = -(C1 T1 + C2 T2) = -(30 + 140) e-27, y3 = C1 T1^2 + C2 T2^2 = (9 + 98) e-38
    y1, y2, y3 = driver_moments(two_sections(), {}).admittance
    assert y1 == pytest.approx(30e-15, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-1.7e-25, rel=1e-12, abs=0)
    assert y3 == pytest.approx(1.07e-36, rel=1e-12, abs=0)


def test_two_section_pi_by_hand():
    # c_far = 1.7e-25^2 / 1.07e-36 = 27.0093 fF, c_near = 30 fF - c_far = 2.9907 fF
    # r = 1.07e-36^2 / 1.7e-25^3 = 1.1449e-72 / 4.913e-75 = 233.035 ohm
    model = fit_pi(two_sections(), {})
    assert model.c_far == pytest.approx(2.89e-50 / 1.07e-36, rel=1e-12, abs=0)
    assert model.c_near == pytest.approx(30e-15 - 2.89e-50 / 1.07e-36, rel=1e-9, abs=0)
    assert model.r == pytest.approx(1.1449e-72 / 4.913e-75, rel=1e-12, abs=0)
    transfer = model.transfers["b:A"]
    assert transfer.b1 == pytest.approx(7e-12, rel=1e-12, abs=0)
    assert transfer.b2 == pytest.approx(4e-24, rel=1e-9, abs=0)
    assert model.elmore == {"b:A": pytest.approx(7e-12, rel=1e-12, abs=0)}


def test_y1_is_total_capacitance():
    net = ladder(40, 400.0, 40e-15)
    net.capacitors.append(("drv:Z", 1.5e-15))
    net.couplings.append(("ladder:17", "aggressor:4", 6e-15))
    # 40 fF wire + 1.5 fF at the driver + 6 fF coupling + 3 fF load
    y1, _, _ = driver_moments(net, {"ld1:A": 3e-15}).admittance
    assert y1 == pytest.approx(50.5e-15, rel=1e-12, abs=0)


def test_uniform_line_pi():
    # Distributed line without load: C/6, 12R/25, 5C/6
    r_total, c_total = 1000.0, 200e-15
    model = fit_pi(ladder(200, r_total, c_total, split_ends=True), {})
    assert model.c_near == pytest.approx(c_total / 6, rel=1e-2, abs=0)
    assert model.r == pytest.approx(12 * r_total / 25, rel=1e-2, abs=0)
    assert model.c_far == pytest.approx(5 * c_total / 6, rel=1e-2, abs=0)


def test_moments_on_500_nodes():
    net = ladder(500, 5000.0, 500e-15)
    delay = driver_moments(net, {"ld1:A": 0.0}).elmore()["ld1:A"]
    # sum over k of 10 ohm * 1 fF * (501 - k) = 1e-14 * 500 * 501 / 2
    assert delay == pytest.approx(1e-14 * 500 * 501 / 2, rel=1e-12, abs=0)


# R2: the pi follows the sink load

def test_pi_refits_for_sink_load():
    net = ladder(100, 880.0, 146.5e-15, "m2")
    light = fit_pi(net, {"ld1:A": 3e-15})
    heavy = fit_pi(net, {"ld1:A": 30e-15})

    for model, load in ((light, 3e-15), (heavy, 30e-15)):
        y1, y2, y3 = driver_moments(net, {"ld1:A": load}).admittance
        assert model.c_near == pytest.approx(y1 - y2 * y2 / y3, rel=1e-12, abs=0)
        assert model.r == pytest.approx(-y3 * y3 / y2 ** 3, rel=1e-12, abs=0)
        assert model.c_far == pytest.approx(y2 * y2 / y3, rel=1e-12, abs=0)
        assert model.sink_loads == {"ld1:A": load}

    assert heavy.c_near > 1.1 * light.c_near
    assert heavy.r > 1.1 * light.r
    assert heavy.c_far > 1.1 * light.c_far
    difference = heavy.total_capacitance - light.total_capacitance
    assert difference == pytest.approx(27e-15, abs=1e-12 * heavy.total_capacitance)
    assert heavy.elmore["ld1:A"] > light.elmore["ld1:A"]


def test_sinks_in_either_order():
    # two sinks at unequal depth, Elmore by hand
    # d:Z -100- t:1 (5 fF); t:1 -200- near:A (4 fF + 1 fF load); t:1 -300- t:2 (6 fF) -400- far:A (2 fF)
    # t:1 sees 100 * 18 fF = 1.8 ps
    # near:A = 1.8 ps + 200 * 5 fF = 2.8 ps, far:A = 1.8 ps + 300 * 8 fF + 400 * 2 fF = 5.0 ps
    resistors = [("d:Z", "t:1", 100.0), ("t:1", "near:A", 200.0),
                 ("t:1", "t:2", 300.0), ("t:2", "far:A", 400.0)]
    capacitors = [("t:1", 5e-15), ("near:A", 4e-15), ("t:2", 6e-15), ("far:A", 2e-15)]
    expected = {"near:A": 2.8e-12, "far:A": 5.0e-12}
    for sinks in (["near:A", "far:A"], ["far:A", "near:A"]):
        net = Net("t", "d:Z", sinks, resistors=resistors, capacitors=capacitors, source=SOURCE)
        model = fit_pi(net, {"near:A": 1e-15})
        assert model.sinks == sinks
        assert model.elmore == {sink: pytest.approx(value, rel=1e-12, abs=0) for sink, value in expected.items()}
        assert model.sink_loads == {"near:A": 1e-15, "far:A": 0.0}
        assert model.total_capacitance == pytest.approx(18e-15, rel=1e-12, abs=0)
        assert model.transfers["near:A"].b2 > 0 and model.transfers["near:A"].a1 > 0
        assert model.transfers["far:A"].b2 == pytest.approx(4.62e-24, rel=1e-9, abs=0)
        assert model.transfers["far:A"].a1 == 0.0


def test_side_branch_sink_gets_a_zero():
    # m2 at node k is the sum over j of R_kj C_j T_j, R_kj the shared path resistance.
    # near:A: 100*5f*1.8p + 300*5f*2.8p + 100*6f*4.2p + 100*2f*5.0p = 8.62e-24
    #         b2 = 2.8p^2 - 8.62e-24 = -0.78e-24, so no pair of poles on two moments
    # far:A:  100*5f*1.8p + 100*5f*2.8p + 400*6f*4.2p + 800*2f*5.0p = 20.38e-24
    #         b2 = 5.0p^2 - 20.38e-24 = 4.62e-24, so two moments
    net = Net("t", "d:Z", ["near:A", "far:A"],
              resistors=[("d:Z", "t:1", 100.0), ("t:1", "near:A", 200.0),
                         ("t:1", "t:2", 300.0), ("t:2", "far:A", 400.0)],
              capacitors=[("t:1", 5e-15), ("near:A", 4e-15), ("t:2", 6e-15), ("far:A", 2e-15)],
              source=SOURCE)
    moments = driver_moments(net, {"near:A": 1e-15}).transfers
    assert moments["near:A"][1] == pytest.approx(8.62e-24, rel=1e-12, abs=0)
    assert moments["far:A"][1] == pytest.approx(20.38e-24, rel=1e-12, abs=0)


# transfer choice

@pytest.mark.parametrize("m2, b2", [
    (0.5e-24, 0.5e-24),         # b2 > 0
    (0.999999e-24, 1e-30),      # just inside
])
def test_two_moment_transfer(m2, b2):
    transfer = choose_transfer(-1e-12, m2)
    assert transfer.b1 == pytest.approx(1e-12, rel=1e-15, abs=0)
    assert transfer.b2 == pytest.approx(b2, rel=1e-6, abs=0)


@pytest.mark.parametrize("m2", [1e-24, 1.000001e-24, 3e-24])
def test_one_pole_transfer(m2):
    # b2 = 1e-24 - m2 is zero or negative
    transfer = choose_transfer(-1e-12, m2)
    assert transfer.b1 == pytest.approx(1e-12, rel=1e-15, abs=0)
    assert transfer.b2 == 0.0


def test_transfer_choice_in_both_orders():
    assert [choose_transfer(-1e-12, m2).b2 > 0 for m2 in (0.5e-24, 2e-24)] == [True, False]
    assert [choose_transfer(-1e-12, m2).b2 > 0 for m2 in (2e-24, 0.5e-24)] == [False, True]


# H = (1 + 1 ps s) / (1 + 3 ps s + 1 ps^2 s^2) has m1 = -2 ps, m2 = 5 ps^2 and m3 = -13 ps^3

def test_pole_zero_transfer_by_hand():
    transfer = choose_transfer(-2e-12, 5e-24, -13e-36)
    assert transfer.b1 == pytest.approx(3e-12, rel=1e-12, abs=0)
    assert transfer.b2 == pytest.approx(1e-24, rel=1e-12, abs=0)
    assert transfer.a1 == pytest.approx(1e-12, rel=1e-12, abs=0)
    # without m3 it stays one pole
    assert choose_transfer(-2e-12, 5e-24) == Transfer(2e-12, 0.0)


def test_pole_zero_just_past_its_limit():
    # With m1 = -2 ps and m2 = 5 ps^2, b1 = -10 ps - m3/ps^2 and b2 = 2 b1 - 5 ps^2, so b2 > 0
    # needs m3 below -12.5 ps^3; b1 > 0 and a1 = b1 - 2 ps > 0 follow from it.
    assert choose_transfer(-2e-12, 5e-24, -12.499e-36) == Transfer(2e-12, 0.0)
    transfer = choose_transfer(-2e-12, 5e-24, -12.501e-36)
    assert transfer.b2 == pytest.approx(0.002e-24, rel=1e-6, abs=0)
    assert transfer.b1 == pytest.approx(2.501e-12, rel=1e-9, abs=0)
    assert transfer.a1 == pytest.approx(0.501e-12, rel=1e-9, abs=0)


def test_two_poles_win_over_a_zero():
    assert choose_transfer(-3e-12, 5e-24, -13e-36).a1 == 0.0


def test_transfer_with_negative_b1_is_one_pole():
    assert choose_transfer(1e-12, -5e-24).b2 == 0.0


def test_fit_falls_back_to_one_pole(monkeypatch):
    real = driver_moments

    def moments(net, loads):
        return DriverMoments(real(net, loads).admittance, {"ld1:A": [-2e-12, 5e-24, 20e-36]})

    monkeypatch.setattr(pi_module, "driver_moments", moments)
    model = fit_pi(ladder(5, 50.0, 5e-15), {})
    assert model.transfers["ld1:A"] == Transfer(2e-12, 0.0)


def test_fit_refuses_negative_elmore(monkeypatch):
    real = driver_moments
    monkeypatch.setattr(pi_module, "driver_moments",
                        lambda net, loads: DriverMoments(real(net, loads).admittance, {"ld1:A": [1e-12, 1e-24, -1e-36]}))
    with pytest.raises(InputError, match="ladder.spef:7: .*negative Elmore delay"):
        fit_pi(ladder(5, 50.0, 5e-15), {})


# errors

def test_no_valid_pi_without_capacitance():
    net = ladder(5, 50.0, 0.0)
    with pytest.raises(InputError, match="ladder.spef:7: net ladder: no valid pi model"):
        fit_pi(net, {})


@pytest.mark.parametrize("y2, y3", [(0.0, 1e-36), (1e-25, 1e-36), (-1e-25, 0.0), (-1e-25, -1e-36)])
def test_no_valid_pi_from_moments(monkeypatch, y2, y3):
    monkeypatch.setattr(pi_module, "driver_moments", lambda net, loads: DriverMoments((1e-14, y2, y3), {}))
    with pytest.raises(InputError, match="no valid pi model"):
        fit_pi(ladder(5, 50.0, 5e-15), {})


def test_load_on_unknown_pin():
    with pytest.raises(InputError, match="ladder.spef:7: .*ld2:A, which is not a sink"):
        fit_pi(ladder(5, 50.0, 5e-15), {"ld2:A": 1e-15})


def test_garbled_net_fails_with_location():
    net = ladder(5, 50.0, 5e-15)
    net.resistors[2] = ("ladder:2", "ladder:9", 10.0)
    with pytest.raises(InputError) as caught:
        fit_pi(net, {})
    assert caught.value.path == "tests/cases/ladder.spef" and caught.value.line == 7
    assert "island" in caught.value.message


# reduced net

def test_to_reduced():
    model = fit_pi(two_sections(), {"b:A": 2e-15}, cell="sg13g2_inv_1")
    reduced = model.to_reduced()
    assert isinstance(reduced, ReducedNet)
    assert (reduced.name, reduced.driver, reduced.cell) == ("two", "a:Z", "sg13g2_inv_1")
    assert (reduced.c_near, reduced.r, reduced.c_far) == (model.c_near, model.r, model.c_far)
    assert reduced.elmore == model.elmore
    assert model.to_reduced("sg13g2_buf_8").cell == "sg13g2_buf_8"


def test_one_factorisation_for_admittance_and_transfers(monkeypatch):
    from avtrunc.reduce import moments as moments_module
    calls = []
    real = moments_module.scipy.sparse.linalg.splu

    def counted(matrix):
        calls.append(matrix.shape)
        return real(matrix)

    monkeypatch.setattr(moments_module.scipy.sparse.linalg, "splu", counted)
    fit_pi(ladder(20, 200.0, 20e-15), {"ld1:A": 3e-15})
    assert len(calls) == 1


def test_capacitance_behind_one_resistor_gives_no_near_capacitance():
    # y1 = C, y2 = -R C², y3 = R² C³: C_far = C and C_near = 0, which round-off puts just below zero
    net = Net("one", "a:Z", ["b:A"], resistors=[("a:Z", "b:A", 137.0)], capacitors=[("b:A", 3.3e-15)], source=SOURCE)
    for load in (0.0, 1e-21, 4.38e-15):
        model = fit_pi(net, {"b:A": load})
        assert model.c_near >= 0.0
        assert model.c_near == pytest.approx(0.0, abs=1e-12 * (3.3e-15 + load))
        assert model.c_far == pytest.approx(3.3e-15 + load, rel=1e-12, abs=0)
        assert model.r == pytest.approx(137.0, rel=1e-12, abs=0)


def test_near_capacitance_past_round_off_is_refused(monkeypatch):
    # y1 = 1e-14 and C_far = y2²/y3 = 1.00000001e-14 leave C_near at -1e-22, past 1e-12·y1
    monkeypatch.setattr(pi_module, "driver_moments",
                        lambda net, loads: DriverMoments((1e-14, -1.00000001e-26, 1e-38), {}))
    with pytest.raises(InputError, match="no valid pi model"):
        fit_pi(ladder(5, 50.0, 5e-15), {})


def test_sink_with_nothing_behind_it_has_no_delay():
    # bare:A hangs off the driver by 50 ohm with no capacitance at or behind it, so no current
    # flows in its resistor and every moment of its transfer is exactly 0
    net = Net("split", "a:Z", ["bare:A", "far:A"],
              resistors=[("a:Z", "bare:A", 50.0), ("a:Z", "far:A", 100.0)],
              capacitors=[("far:A", 10e-15)], source=SOURCE)
    assert driver_moments(net, {}).transfers["bare:A"][0] == 0.0
    model = fit_pi(net, {})
    assert model.elmore["bare:A"] == 0.0
    assert model.elmore["far:A"] == pytest.approx(1e-12, rel=1e-12, abs=0)
