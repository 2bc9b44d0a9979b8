import re
from pathlib import Path

import numpy
import pytest

from avtrunc import config
from avtrunc.errors import InputError
from avtrunc.parasitics.mna import admittance, stamp
from avtrunc.parasitics.mna import poles as full_poles
from avtrunc.parasitics.network import Net, port_nodes
from avtrunc.parasitics.spef import read_spef
from avtrunc.checks import unstable_count
from avtrunc.realize.subckt import prima_subckt
from avtrunc.reduce import prima
from avtrunc.reduce.moments import driver_moments, port_moments, system_moments

CASES = Path(__file__).parent / "cases"
SOURCE = "tests/cases/prima.spef:7"


def case_net(name):
    return [net for net in read_spef(CASES / f"{name}.spef") if net.name == name][0]


def relative(a, b):
    return numpy.linalg.norm(numpy.asarray(a) - numpy.asarray(b)) / numpy.linalg.norm(numpy.asarray(b))


def written_matrices(text, nodes):
    """G and C rebuilt from the R and C lines of a written subcircuit."""
    index = {node: k for k, node in enumerate(nodes)}
    G = numpy.zeros((len(nodes), len(nodes)))
    C = numpy.zeros_like(G)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "RC" or line.startswith("*"):
            continue
        target, value = (G, 1 / float(words[3])) if words[0][0] == "R" else (C, float(words[3]))
        a, b = index[words[1]], index.get(words[2])
        target[a, a] += value
        if b is not None:
            target[b, b] += value
            target[a, b] -= value
            target[b, a] -= value
    return G, C


# R1: strictly stable, no current at DC

@pytest.mark.parametrize("blocks", [2, 3, 4])
def test_r1_metal2_ladder_stable_and_no_dc_current(blocks):
    model = prima.reduce_prima(case_net("ladder_metal2_2mm"), blocks)
    poles = prima.poles(model)
    assert len(poles) == model.states == 2 * blocks
    assert numpy.all(poles.real < 0)
    assert unstable_count(poles) == 0
    current = prima.admittance(model, 0.0) @ numpy.ones(len(model.ports))
    assert numpy.max(numpy.abs(current)) <= 1e-15 * numpy.max(numpy.abs(model.G))


# R5: the pins stay nodes, and G and C are symmetric

def test_r5_subckt_ports_are_the_pins_and_matrices_symmetric():
    net = case_net("tree_metal2_4sinks")
    model = prima.reduce_prima(net, 2)
    assert numpy.array_equal(model.G, model.G.T) and numpy.array_equal(model.C, model.C.T)
    text = prima_subckt(model, "tree_prima")
    header = re.search(r"^\.subckt tree_prima (.*)$", text, re.M).group(1).split()
    assert header == port_nodes(net.ports)
    G, C = written_matrices(text, header + [f"q{k + 1}" for k in range(model.states)])
    assert relative(G, model.G) < 1e-12 and relative(C, model.C) < 1e-12
    # every pin at the rail leaves every reduced node there too, so nothing goes to ground
    assert not re.search(r"^R\S* \S+ 0 ", text, re.M)
    assert "m=" not in text


# moments against the moment code

def test_one_block_matches_y0_and_y1_and_elmore_under_load():
    net = case_net("tree_metal2_4sinks")
    model = prima.reduce_prima(net, 1)
    full = port_moments(stamp(net), 2)
    reduced = port_moments(prima.model_system(model), 2)
    scale = numpy.max(numpy.abs(full[0]))
    assert numpy.max(numpy.abs(reduced[0] - full[0])) <= 1e-9 * scale
    assert relative(reduced[1], full[1]) <= 1e-9

    loads = {sink: (3 + k) * 1e-15 for k, sink in enumerate(net.sinks)}
    expected = driver_moments(net, loads)
    got = system_moments(prima.model_system(model, loads, driver_only=True), net.sinks)
    for sink in net.sinks:
        assert got.elmore()[sink] == pytest.approx(expected.elmore()[sink], rel=1e-9, abs=0)
    assert got.admittance[0] == pytest.approx(expected.admittance[0], rel=1e-9, abs=0)


def test_two_blocks_match_y2_and_y3_of_the_driving_point():
    net = case_net("tree_metal2_4sinks")
    loads = {sink: 4e-15 for sink in net.sinks}
    expected = driver_moments(net, loads).admittance
    one = system_moments(prima.model_system(prima.reduce_prima(net, 1), loads, driver_only=True), net.sinks)
    two = system_moments(prima.model_system(prima.reduce_prima(net, 2), loads, driver_only=True), net.sinks)
    for k in (0, 1, 2):
        assert two.admittance[k] == pytest.approx(expected[k], rel=1e-9, abs=0)
    # one block matches no further than y1 on this tree
    assert one.admittance[2] != pytest.approx(expected[2], rel=1e-6, abs=0)
    assert relative(port_moments(prima.model_system(prima.reduce_prima(net, 2)), 4)[3],
                    port_moments(stamp(net), 4)[3]) <= 1e-9


# by hand

def test_one_section_is_exact_with_one_block():
    r, c = 250.0, 40e-15
    net = Net("one", "a:Z", [], resistors=[("a:Z", "one:1", r)], capacitors=[("one:1", c)], source=SOURCE)
    model = prima.reduce_prima(net, 1)
    assert model.states == 1
    assert model.G == pytest.approx(numpy.array([[1 / r, -1 / r], [-1 / r, 1 / r]]), rel=1e-12, abs=0)
    assert model.C == pytest.approx(numpy.array([[0.0, 0.0], [0.0, c]]), rel=1e-12, abs=1e-30)
    for s in (1e8j, 1e11j, 3e12j):
        assert prima.admittance(model, s)[0, 0] == pytest.approx(s * c / (1 + s * r * c), rel=1e-12, abs=0)


# pins facing inner nodes

def facing_lines(sections=30):
    """A victim and a quiet aggressor side by side, each driver pin and the victim's far sink
    over an inner node of the other line, and a stub sink tv:A that faces only a rail."""
    victim = [f"v:{k}" for k in range(1, sections + 1)]
    aggressor = [f"a:{k}" for k in range(1, sections + 1)]
    resistors = [("v:7", "tv:A", 12.0)]
    for driver, sink, inner, ohms in (("dv:Z", "sv:A", victim, 31.0), ("da:Z", "sa:A", aggressor, 47.0)):
        chain = [driver, *inner, sink]
        resistors += [(chain[k], chain[k + 1], ohms * (1 + 0.13 * k)) for k in range(len(chain) - 1)]
    capacitors = [(node, (2 + 0.3 * k) * 1e-15) for k, node in enumerate(victim + aggressor)]
    couplings = [(victim[k], aggressor[k], 1.5e-15) for k in range(2, sections - 2)]
    couplings += [("dv:Z", "a:4", 0.8e-15), ("da:Z", "v:3", 0.6e-15), ("sv:A", f"a:{sections - 3}", 1.1e-15),
                  ("tv:A", "rail:1", 0.4e-15)]
    return Net("v", "dv:Z", ["sv:A", "tv:A"], resistors, capacitors, couplings, source=SOURCE,
               quiet={"da:Z": ["sa:A"]})


def hairpin(sections=24):
    """One wire folded back on itself, both pins over inner nodes of the other leg."""
    chain = ["d:Z", *[f"w:{k}" for k in range(1, sections + 1)], "s:A"]
    resistors = [(chain[k], chain[k + 1], 20.0 + 3.0 * (k % 5)) for k in range(len(chain) - 1)]
    capacitors = [(node, (1.5 + 0.2 * (k % 7)) * 1e-15) for k, node in enumerate(chain[1:-1])]
    couplings = [(f"w:{k}", f"w:{sections + 1 - k}", 0.9e-15) for k in range(3, sections // 2 - 1)]
    couplings += [("s:A", "w:3", 0.7e-15), ("d:Z", f"w:{sections - 2}", 0.5e-15)]
    return Net("w", "d:Z", ["s:A"], resistors, capacitors, couplings, source=SOURCE)


def moment_errors(net, model, count):
    full = port_moments(stamp(net), count)
    reduced = port_moments(prima.model_system(model), count)
    return [numpy.abs(got - want).max() / numpy.abs(want).max() for got, want in zip(reduced, full)]


@pytest.mark.parametrize("make", [facing_lines, hairpin])
@pytest.mark.parametrize("blocks", [1, 2, 3])
def test_pins_facing_inner_nodes_match_moments_0_to_2q_minus_1(make, blocks):
    net = make()
    _, _, _, _, _, _, C_ip, _ = stamp(net).split()
    assert C_ip.nnz
    model = prima.reduce_prima(net, blocks)
    errors = moment_errors(net, model, 2 * blocks + 1)
    assert max(errors[:-1]) <= 1e-9
    # moment 2q lies beyond what q blocks can match
    assert errors[-1] > 1e-7

    for matrix in (model.G, model.C):
        assert numpy.array_equal(matrix, matrix.T)
        values = numpy.linalg.eigvalsh(matrix)
        assert values.min() >= -1e-12 * values.max()
    ones = numpy.ones(len(model.ports))
    current = prima.admittance(model, 0.0) @ ones
    assert numpy.abs(current).max() <= 1e-14 * numpy.abs(model.G).max()


def test_each_pin_facing_an_inner_node_adds_one_column():
    # dv:Z, sv:A and da:Z face inner nodes; tv:A faces a rail and sa:A nothing, so they add no
    # column and none is deflated
    net = facing_lines()
    one = prima.reduce_prima(net, 1)
    assert one.deflated == 0
    assert one.states == len(net.pins) + 3
    two = prima.reduce_prima(net, 2)
    assert two.deflated == 0
    assert two.states == 2 * (len(net.pins) + 3)


@pytest.mark.parametrize("make", [facing_lines, hairpin])
def test_reduced_nodes_still_follow_the_rail(make):
    model = prima.reduce_prima(make(), 3)
    assert numpy.abs(model.G @ numpy.ones(model.G.shape[0])).max() <= 1e-14 * numpy.abs(model.G).max()
    text = prima_subckt(model, "facing_prima")
    assert not re.search(r"^R\S* \S+ 0 ", text, re.M)


# deflation

def two_sinks_at_one_point():
    nodes = ["d:Z", "w:1", "w:2", "w:3"]
    resistors = [(nodes[k], nodes[k + 1], 40.0) for k in range(3)]
    resistors += [("w:3", "a:A", 5.0), ("w:3", "b:A", 5.0)]
    return Net("w", "d:Z", ["a:A", "b:A"], resistors=resistors,
               capacitors=[(node, 8e-15) for node in nodes[1:]], source=SOURCE)


def sink_behind_a_sink():
    nodes = ["d:Z", "v:1", "v:2", "a:A"]
    resistors = [(nodes[k], nodes[k + 1], 40.0) for k in range(3)] + [("a:A", "b:A", 1.0)]
    return Net("v", "d:Z", ["a:A", "b:A"], resistors=resistors,
               capacitors=[(node, 8e-15) for node in nodes[1:3]] + [("a:A", 1e-15)], source=SOURCE)


@pytest.mark.parametrize("make", [two_sinks_at_one_point, sink_behind_a_sink])
def test_dependent_starting_columns_deflate(make):
    # two sinks off one inner node give parallel starting columns; a sink reached only through
    # another sink gives a zero column
    net = make()
    model = prima.reduce_prima(net, 3)
    assert model.deflated >= 1
    assert numpy.all(numpy.isfinite(model.G)) and numpy.all(numpy.isfinite(model.C))
    for s in (1e9j, 1e11j):
        assert relative(prima.admittance(model, s), admittance(stamp(net), s)) <= 1e-9


def test_arnoldi_stops_at_the_inner_node_count():
    net = case_net("ladder_metal2_2mm")
    inner = len(net.nodes()) - len(net.ports)
    model = prima.reduce_prima(net, inner)
    assert model.states == inner
    # every inner node kept: the poles are the full net's, from a second, dense computation
    assert prima.poles(model) == pytest.approx(full_poles(stamp(net)), rel=1e-6, abs=0)


# bad input

@pytest.mark.parametrize("blocks", [0, -1, 1.5, "2"])
def test_block_count_must_be_whole_and_positive(blocks):
    with pytest.raises(InputError, match="prima.spef:7: .*whole number of blocks"):
        prima.reduce_prima(two_sinks_at_one_point(), blocks)


def test_blocks_by_net_from_the_configuration(tmp_path):
    text = open(config.DEFAULT).read()
    assert "[prima.blocks_by_net]\n" in text
    good = tmp_path / "good.toml"
    good.write_text(text.replace("[prima.blocks_by_net]\n", "[prima.blocks_by_net]\nladder_metal1_5mm = 3\n"))
    settings = config.load(good).prima
    assert settings.blocks_for("ladder_metal1_5mm") == 3
    assert settings.blocks_for("ladder_metal2_2mm") == settings.blocks

    bad = tmp_path / "bad.toml"
    bad.write_text(text.replace("[prima.blocks_by_net]\n", "[prima.blocks_by_net]\nladder_metal1_5mm = 0\n"))
    with pytest.raises(InputError, match=r"bad.toml:\d+: .*blocks of ladder_metal1_5mm must be a whole number"):
        config.load(bad)
    bad.write_text(text.replace("deflation = 1e-10", "deflation = 2.0"))
    with pytest.raises(InputError, match=r"bad.toml:\d+: .*deflation must lie between 0 and 1"):
        config.load(bad)


def test_reduced_nodes_keep_clear_of_a_pin_named_like_them():
    net = Net("p", "d:Z", ["q1"], resistors=[("d:Z", "p:1", 50.0), ("p:1", "q1", 50.0)],
              capacitors=[("p:1", 5e-15), ("q1", 2e-15)], source=SOURCE)
    model = prima.reduce_prima(net, 1)
    text = prima_subckt(model, "p_prima")
    assert ".subckt p_prima d_Z q1\n" in text
    nodes = {word for line in text.splitlines() if line[0] in "RC" for word in line.split()[1:3]}
    assert "q1_" in nodes


def tilted_basis(size, tilt):
    """Two orthonormal columns whose span misses the all-ones vector by |ones|·tilt."""
    ones = numpy.ones(size) / numpy.sqrt(size)
    other = numpy.zeros(size)
    other[0], other[1] = 1.0, -1.0
    other /= numpy.linalg.norm(other)
    away = numpy.zeros(size)
    away[2], away[3] = 1.0, -1.0
    away /= numpy.linalg.norm(away)
    first = ones * numpy.sqrt(1.0 - tilt ** 2) + away * tilt
    return numpy.column_stack((first, other))


@pytest.mark.parametrize("tilt, kept", [(1e-10, False), (1e-8, True)])
def test_rail_basis_tolerance_grows_with_the_node_count(tilt, kept):
    # 100 nodes: |ones| = 10, so the tolerance is 1e-9 * 10 = 1e-8 on the residual. A tilt of
    # 1e-10 leaves a residual of about 1e-9, inside it, and the columns are made to sum to ones;
    # a tilt of 1e-8 leaves about 1e-7, past it, and the basis comes back as it was.
    basis = tilted_basis(100, tilt)
    residual = numpy.linalg.norm(basis @ (basis.T @ numpy.ones(100)) - numpy.ones(100))
    assert 1e-10 < residual < 1e-8 if not kept else residual > 1e-8
    found = prima.rail_basis(basis)
    if kept:
        assert found is basis
    else:
        assert found is not basis
        assert numpy.allclose(found.sum(axis=1), numpy.ones(100), atol=1e-8)
