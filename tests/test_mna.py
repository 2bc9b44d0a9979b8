import numpy
import pytest

from avtrunc.errors import InputError
from avtrunc.parasitics.mna import admittance, poles, remove_capless, stamp
from avtrunc.parasitics.network import Net

SOURCE = "tests/cases/ladder.spef:12"


def ladder(sections, r_total, c_total, name="ladder"):
    """Uniform ladder from drv:Z to ld1:A, each section's capacitance at its far end."""
    nodes = ["drv:Z"] + [f"{name}:{k}" for k in range(1, sections)] + ["ld1:A"]
    r = r_total / sections
    c = c_total / sections
    return Net(name, "drv:Z", ["ld1:A"],
               resistors=[(nodes[k], nodes[k + 1], r) for k in range(sections)],
               capacitors=[(node, c) for node in nodes[1:]],
               source=SOURCE)


def metal2_ladder():
    return ladder(100, 880.0, 146.5e-15, "m2")


# stamping

def test_stamp_two_sections_by_hand():
    net = Net("n", "a:Z", ["b:A"],
              resistors=[("a:Z", "n:1", 100.0), ("n:1", "b:A", 200.0)],
              capacitors=[("n:1", 10e-15), ("b:A", 20e-15), ("a:Z", 1e-15)],
              couplings=[("n:1", "other:3", 4e-15)],
              source=SOURCE)
    system = stamp(net, {"b:A": 5e-15})
    assert system.names == ["a:Z", "b:A", "n:1"]
    assert system.ports == 2
    expected_g = [[0.01, 0.0, -0.01],
                  [0.0, 0.005, -0.005],
                  [-0.01, -0.005, 0.015]]
    assert numpy.allclose(system.G.toarray(), expected_g, rtol=1e-15, atol=0)
    # coupling goes to ground, sink load adds at its port
    assert numpy.allclose(system.C.toarray(), numpy.diag([1e-15, 25e-15, 14e-15]), rtol=1e-15, atol=0)

    Gpp, Gpi, Gip, Gii, Cpp, Cpi, Cip, Cii = system.split()
    assert Gpp.shape == (2, 2) and Gpi.shape == (2, 1) and Gip.shape == (1, 2) and Gii.shape == (1, 1)
    assert Cii[0, 0] == pytest.approx(14e-15, rel=1e-15, abs=0)


def test_one_section_admittance_by_hand():
    # driver only: Y(s) = sC/(1 + sRC)
    net = Net("n", "a:Z", ["b:A"], resistors=[("a:Z", "b:A", 1000.0)], source=SOURCE)
    system = stamp(net, {"b:A": 1e-12}, ports=["a:Z"])
    s = 1e9j
    expected = s * 1e-12 / (1 + s * 1000.0 * 1e-12)
    assert admittance(system, s)[0, 0] == pytest.approx(expected, rel=1e-12, abs=0)
    assert poles(system) == pytest.approx([-1e9], rel=1e-12, abs=0)


# R1: voltage-driven ports give strictly stable poles and no DC leakage

def test_metal2_ladder_poles_are_strictly_stable():
    system = stamp(metal2_ladder(), {"ld1:A": 3e-15})
    values = poles(system)
    assert len(values) == 99
    assert numpy.all(values.real < 0)
    assert numpy.all(numpy.abs(values.imag) <= 1e-9 * numpy.abs(values))


def test_metal2_ladder_has_no_dc_leak():
    net = metal2_ladder()
    two_port = admittance(stamp(net, {"ld1:A": 3e-15}), 0.0)
    assert numpy.all(numpy.abs(two_port @ numpy.ones(2)) <= 1e-15)
    # the two-port still holds the wire's 880 ohm between its pins
    assert two_port[0, 1].real == pytest.approx(-1 / 880.0, rel=1e-9, abs=0)

    driver_only = admittance(stamp(net, {"ld1:A": 3e-15}, ports=["drv:Z"]), 0.0)
    assert abs(driver_only[0, 0]) <= 1e-15


def test_poles_are_where_admittance_blows_up():
    system = stamp(metal2_ladder(), {"ld1:A": 3e-15}, ports=["drv:Z"])
    values = poles(system)
    for pole in values[-3:]:
        near = abs(admittance(system, pole * (1 + 1e-7))[0, 0])
        farther = abs(admittance(system, pole * (1 + 1e-5))[0, 0])
        # a simple pole: |Y| grows as 1/distance
        assert near / farther == pytest.approx(100.0, rel=1e-2)


# capless nodes

def test_remove_capless_keeps_admittance():
    net = Net("t", "d:Z", ["a:A", "b:A"],
              resistors=[("d:Z", "t:1", 50.0), ("t:1", "t:2", 120.0), ("t:2", "a:A", 80.0),
                         ("t:2", "t:3", 300.0), ("t:3", "b:A", 40.0), ("t:1", "t:4", 70.0),
                         ("t:4", "t:5", 90.0)],
              capacitors=[("t:2", 7e-15), ("a:A", 2e-15), ("b:A", 3e-15), ("t:5", 11e-15)],
              source=SOURCE)
    system = stamp(net, {"a:A": 4e-15})
    reduced = remove_capless(system)
    assert reduced.names == ["d:Z", "a:A", "b:A", "t:2", "t:5"]
    s = 1e9j
    full = admittance(system, s)
    small = admittance(reduced, s)
    assert numpy.linalg.norm(small - full) <= 1e-9 * numpy.linalg.norm(full)
    assert numpy.allclose(reduced.G.toarray(), reduced.G.T.toarray(), rtol=0, atol=1e-15)


def test_remove_capless_without_capless_nodes_is_identity():
    system = stamp(ladder(3, 30.0, 3e-15), None)
    assert remove_capless(system) is system


# errors naming file and line

def test_island_names_its_nodes():
    net = ladder(3, 30.0, 3e-15)
    net.resistors.append(("ladder:x", "ladder:y", 5.0))
    net.capacitors.append(("ladder:x", 1e-15))
    with pytest.raises(InputError) as caught:
        stamp(net)
    text = str(caught.value)
    assert text.startswith("tests/cases/ladder.spef:12: ")
    assert "internal island with no resistive path to a port: ladder:x ladder:y" in text


def test_capacitor_only_node_is_an_island():
    net = ladder(3, 30.0, 3e-15)
    net.capacitors.append(("ladder:z", 1e-15))
    with pytest.raises(InputError, match="island.*ladder:z"):
        stamp(net)


def test_port_without_resistor():
    net = ladder(3, 30.0, 3e-15)
    net.sinks.append("ld2:A")
    net.capacitors.append(("ld2:A", 1e-15))
    with pytest.raises(InputError) as caught:
        stamp(net)
    assert caught.value.line == 12
    assert "port with no resistor: ld2:A" in str(caught.value)


def test_sink_off_the_driver_is_an_island_for_the_driver_port():
    net = ladder(3, 30.0, 3e-15)
    net.sinks.append("ld2:A")
    net.resistors.append(("ld2:A", "ladder:far", 10.0))
    stamp(net)
    with pytest.raises(InputError, match="island.*ladder:far ld2:A"):
        stamp(net, ports=["drv:Z"])


def test_inductors_are_refused():
    net = ladder(3, 30.0, 3e-15)
    net.inductors.append(("drv:Z", "ladder:1", 1e-9))
    with pytest.raises(InputError, match="ladder.spef:12: .*inductors are not supported by the RC reductions yet"):
        stamp(net)


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan")])
def test_bad_resistor(value):
    net = ladder(3, 30.0, 3e-15)
    net.resistors[1] = ("ladder:1", "ladder:2", value)
    with pytest.raises(InputError, match="ladder.spef:12: .*resistor ladder:1 to ladder:2"):
        stamp(net)


def test_bad_sink_loads():
    net = ladder(3, 30.0, 3e-15)
    with pytest.raises(InputError, match="ladder.spef:12: .*ld9:A, which is not a sink"):
        stamp(net, {"ld9:A": 1e-15})
    with pytest.raises(InputError, match="ladder.spef:12: .*not a capacitance"):
        stamp(net, {"ld1:A": -1e-15})


def test_source_without_line():
    net = ladder(3, 30.0, 3e-15)
    net.source = ""
    net.capacitors.append(("ladder:z", 1e-15))
    with pytest.raises(InputError) as caught:
        stamp(net)
    assert caught.value.path == "net ladder" and caught.value.line is None
