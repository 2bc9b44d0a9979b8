import pytest

from avtrunc.errors import InputError
from avtrunc.parasitics.network import Net
from avtrunc.realize.subckt import pi_subckt
from avtrunc.reduce.pi import PiModel, Transfer, fit_pi

SOURCE = "tests/cases/tree.spef:21"


def tree():
    # d:Z -100- t:1 (5 fF); t:1 -200- u1:A (4 fF); t:1 -300- t:2 (6 fF) -400- u2:A (2 fF)
    return Net("tree", "drv/u0:Z", ["u1:A", "u2:A"],
               resistors=[("drv/u0:Z", "t:1", 100.0), ("t:1", "u1:A", 200.0),
                          ("t:1", "t:2", 300.0), ("t:2", "u2:A", 400.0)],
               capacitors=[("t:1", 5e-15), ("u1:A", 4e-15), ("t:2", 6e-15), ("u2:A", 2e-15)],
               source=SOURCE)


def hand_model(transfers, sinks=("u1:A", "u2:A"), driver="drv/u0:Z"):
    return PiModel("tree", driver, list(sinks), 2.5e-15, 433.17995993, 1.25188718e-13,
                   dict.fromkeys(sinks, 0.0), transfers, {sink: transfer.b1 for sink, transfer in transfers.items()},
                   source=SOURCE)


def elements(text):
    """Element name -> (nodes, value) from subcircuit text."""
    found = {}
    for line in text.splitlines():
        if not line or line.startswith(("*", ".")):
            continue
        fields = line.split()
        found[fields[0]] = (fields[1:-1], float(fields[-1]))
    return found


def test_header_ports_and_no_multiplier():
    model = fit_pi(tree(), {"u2:A": 3e-15})
    text = pi_subckt(model, "tree_pi")
    lines = text.splitlines()
    assert lines[0].startswith("*") and "tree" in lines[0] and "pi" in lines[0]
    assert lines[1] == ".subckt tree_pi drv_u0_Z u1_A u2_A"
    assert lines[-1] == ".ends tree_pi"
    assert "m=" not in text.replace(" ", "").lower()


def test_pi_element_values():
    model = fit_pi(tree(), {"u2:A": 3e-15})
    found = elements(pi_subckt(model, "tree_pi"))
    assert found["Cnear"] == (["drv_u0_Z", "0"], pytest.approx(model.c_near, rel=1e-5, abs=0))
    assert found["Rpi"] == (["drv_u0_Z", "pi_far"], pytest.approx(model.r, rel=1e-5, abs=0))
    assert found["Cfar"] == (["pi_far", "0"], pytest.approx(model.c_far, rel=1e-5, abs=0))


def test_values_have_six_digits():
    text = pi_subckt(hand_model({"u1:A": Transfer(1e-12, 0.0), "u2:A": Transfer(2e-12, 0.0)}), "x")
    assert "Rpi drv_u0_Z pi_far 4.33180e+02" in text
    assert "Cfar pi_far 0 1.25189e-13" in text


def test_two_moment_sink():
    # b1 = 7 ps and b2 = 4e-24 s^2 over 1 pF give R = 7 ohm and L = 4 pH
    found = elements(pi_subckt(hand_model({"u1:A": Transfer(7e-12, 4e-24), "u2:A": Transfer(2e-12, 0.0)}), "x"))
    assert found["Ein1"] == (["t1_in", "0", "drv_u0_Z", "0"], 1.0)
    assert found["Rt1"] == (["t1_in", "t1_mid"], pytest.approx(7.0, rel=1e-12, abs=0))
    assert found["Lt1"] == (["t1_mid", "t1_cap"], pytest.approx(4e-12, rel=1e-12, abs=0))
    assert found["Ct1"] == (["t1_cap", "0"], 1e-12)
    assert found["Eout1"] == (["u1_A", "0", "t1_cap", "0"], 1.0)


def test_one_pole_sink_has_no_inductor():
    # b1 = 2 ps over 1 pF gives R = 2 ohm
    found = elements(pi_subckt(hand_model({"u1:A": Transfer(7e-12, 4e-24), "u2:A": Transfer(2e-12, 0.0)}), "x"))
    assert "Lt2" not in found
    assert found["Rt2"] == (["t2_in", "t2_cap"], pytest.approx(2.0, rel=1e-12, abs=0))
    assert found["Eout2"] == (["u2_A", "0", "t2_cap", "0"], 1.0)


def test_transfers_follow_sink_order():
    transfers = {"u1:A": Transfer(7e-12, 4e-24), "u2:A": Transfer(2e-12, 0.0)}
    found = elements(pi_subckt(hand_model(transfers, sinks=("u2:A", "u1:A")), "x"))
    assert found["Eout1"][0][0] == "u2_A" and "Lt1" not in found
    assert found["Eout2"][0][0] == "u1_A" and found["Lt2"][1] == pytest.approx(4e-12, rel=1e-12, abs=0)


def test_fitted_transfers():
    model = fit_pi(tree(), {"u2:A": 3e-15})
    found = elements(pi_subckt(model, "tree_pi"))
    for k, sink in enumerate(model.sinks, 1):
        transfer = model.transfers[sink]
        assert found[f"Rt{k}"][1] * 1e-12 == pytest.approx(transfer.b1, rel=1e-5, abs=0)
        if transfer.b2 > 0:
            assert found[f"Lt{k}"][1] * 1e-12 == pytest.approx(transfer.b2, rel=1e-5, abs=0)


def test_zero_delay_sink_copies_the_driver():
    found = elements(pi_subckt(hand_model({"u1:A": Transfer(0.0, 0.0), "u2:A": Transfer(2e-12, 0.0)}), "x"))
    assert found["Eout1"] == (["u1_A", "0", "drv_u0_Z", "0"], 1.0)
    assert "Rt1" not in found and "Ein1" not in found


def test_internal_nodes_avoid_pin_names():
    transfers = {"pi_far": Transfer(1e-12, 0.0), "t2_in": Transfer(2e-12, 0.0)}
    text = pi_subckt(hand_model(transfers, sinks=("pi_far", "t2_in")), "x")
    found = elements(text)
    assert found["Rpi"][0] == ["drv_u0_Z", "pi_far_"]
    assert found["Ein2"][0][0] == "t2_in_"
    assert found["Eout2"][0][0] == "t2_in"


def test_pins_that_collide_in_spice():
    transfers = {"u1:A": Transfer(1e-12, 0.0), "u1_A": Transfer(2e-12, 0.0)}
    with pytest.raises(InputError) as caught:
        pi_subckt(hand_model(transfers, sinks=("u1:A", "u1_A")), "x")
    assert str(caught.value).startswith("tests/cases/tree.spef:21: net tree: pins u1:A and u1_A map onto the same ngspice node")


def test_pole_zero_sink_elements():
    # b1 = 3 ps, b2 = 1 ps^2 and a1 = 1 ps over 1 pF: R = 3 ohm, L = 1 pH, and a third of the
    # resistor's voltage added to the capacitor's
    found = elements(pi_subckt(hand_model({"u1:A": Transfer(3e-12, 1e-24, 1e-12), "u2:A": Transfer(2e-12, 0.0)}), "x"))
    assert found["Rt1"] == (["t1_in", "t1_mid"], pytest.approx(3.0, rel=1e-12, abs=0))
    assert found["Lt1"] == (["t1_mid", "t1_cap"], pytest.approx(1e-12, rel=1e-12, abs=0))
    assert found["Eout1"] == (["u1_A", "t1_zero", "t1_cap", "0"], 1.0)
    assert found["Ez1"] == (["t1_zero", "0", "t1_in", "t1_mid"], pytest.approx(1 / 3, rel=1e-5))
    assert "Ez2" not in found


def test_sink_transfers_in_ngspice(tmp_path):
    # a second path: the subcircuit's sink voltages in an ngspice AC run against
    # H(s) = (1 + a1 s)/(1 + b1 s + b2 s²) for a pole-zero, a two-pole and a one-pole sink
    import cmath

    from avtrunc.spice.engine import Run, Task, run_tasks
    transfers = {"u1:A": Transfer(3e-11, 1e-22, 1e-11), "u2:A": Transfer(7e-11, 4e-22), "u3:A": Transfer(2e-11, 0.0)}
    model = hand_model(transfers, sinks=("u1:A", "u2:A", "u3:A"))
    deck = "\n".join(["sink transfers", pi_subckt(model, "x"), "vdrv d 0 dc 0 ac 1",
                      "xnet d s1 s2 s3 x", ".end"])
    for frequency in (1e9, 5e9, 2e10):
        run = Run([], f"ac lin 1 {frequency:.6g} {frequency:.6g}", ["frequency", "v(s1)", "v(s2)", "v(s3)"])
        result = run_tasks([Task(deck, [run])], jobs=1, root=tmp_path)[0][0]
        assert result.ok, result.error
        s = 2j * cmath.pi * frequency
        for node, transfer in zip(("s1", "s2", "s3"), transfers.values()):
            expected = (1 + transfer.a1 * s) / (1 + transfer.b1 * s + transfer.b2 * s * s)
            assert result.vectors[f"v({node})"][0] == pytest.approx(expected.real, rel=1e-4, abs=1e-6)
