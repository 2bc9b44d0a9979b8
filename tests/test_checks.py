from pathlib import Path

import numpy
import pytest

from avtrunc import config, kit
from avtrunc.errors import SimulationError
from avtrunc.parasitics.network import Net
from avtrunc import checks
from avtrunc.proof.bench import Bench
from avtrunc.checks import ModelCheck, figures, leak_ratio, measure_leaks, unstable_count
from avtrunc.proof.measurement import Comparison
from avtrunc.proof.models import PiKind, PrimaKind
from avtrunc.proof.points import Point
from avtrunc.proof.records import summarise
from avtrunc.reduce import prima
from avtrunc.reduce.pi import PiModel, Transfer, fit_pi, pi_poles
from avtrunc.spice import engine
from avtrunc.spice.measure import Edge

SOURCE = "tests/cases/checks.spef:3"


def ladder():
    nodes = ["d:Z", "n:1", "n:2", "s:A"]
    return Net("n", "d:Z", ["s:A"], resistors=[(nodes[k], nodes[k + 1], 100.0) for k in range(3)],
               capacitors=[(node, 10e-15) for node in nodes[1:]], source=SOURCE)


def simulate(tmp_path):
    def run(tasks):
        return engine.run_tasks(tasks, jobs=2, root=tmp_path, spiceinit=kit.kit_root() / kit.SPICEINIT,
                                env=kit.environment())
    return run


# unstable_poles

def test_pole_just_past_the_limit_is_unstable():
    magnitude = 1e10
    on_limit = complex(-1e-9 * magnitude, numpy.sqrt(magnitude**2 - (1e-9 * magnitude) ** 2))
    inside = complex(-1.001e-9 * magnitude, numpy.sqrt(magnitude**2 - (1.001e-9 * magnitude) ** 2))
    assert unstable_count([inside]) == 0
    assert unstable_count([on_limit]) == 1
    assert unstable_count([0.0, -1e9, 5.0]) == 2
    assert unstable_count([complex("nan")]) == 1
    assert unstable_count([]) == 0


def test_pi_poles_by_hand():
    # driving point -1/(R·C_far); a sink with b1 = 3 ps, b2 = 2 ps² has poles -1/ps and -0.5/ps
    model = PiModel("n", "d:Z", ["a:A", "b:A"], 1e-15, 500.0, 4e-15, {},
                    {"a:A": Transfer(3e-12, 2e-24), "b:A": Transfer(7e-12, 0.0)}, {})
    assert sorted(pi_poles(model).real) == pytest.approx(sorted([-1 / (500.0 * 4e-15), -1e12, -0.5e12,
                                                                 -1 / 7e-12]), rel=1e-12, abs=0)
    assert unstable_count(pi_poles(model)) == 0
    model.r = -500.0
    assert unstable_count(pi_poles(model)) == 1


# dc_leak_ratio

def test_leak_ratio_just_past_the_limit_in_both_orders():
    vdd = 1.2
    limit = vdd / 1e9
    assert leak_ratio([limit, 0.0], vdd) == pytest.approx(1.0, rel=1e-12, abs=0)
    for currents in ([1e-15, -limit * 1.0001], [-limit * 1.0001, 1e-15]):
        assert leak_ratio(currents, vdd) == pytest.approx(1.0001, rel=1e-12, abs=0)
        assert not ModelCheck("pi", "n", "", leak_ratio(currents, vdd), 0).passes


@pytest.mark.parametrize("currents, vdd", [([], 1.2), ([float("nan")], 1.2), ([1e-12], 0.0)])
def test_leak_ratio_refuses_missing_or_garbled_input(currents, vdd):
    with pytest.raises(SimulationError):
        leak_ratio(currents, vdd)


def test_figures_take_the_worst_in_either_order():
    low = ModelCheck("pi", "a", "", 0.2, 0)
    high = ModelCheck("prima", "b", "", 3.0, 2)
    assert figures([low, high]) == (3.0, 2)
    assert figures([high, low]) == (3.0, 2)
    with pytest.raises(SimulationError, match="no model was checked"):
        figures([])


class LeakyPi(PiKind):
    """A pi whose subcircuit carries one more resistor, from the driver to ground."""

    def __init__(self, ohms):
        super().__init__()
        self.ohms = ohms

    def subckt(self, model, name):
        text = super().subckt(model, name)
        return text.replace(f".ends {name}", f"Rleak d_Z 0 {self.ohms:g}\n.ends {name}")


def test_leak_in_ngspice_against_a_hand_calculation(tmp_path):
    # a 10 GΩ leak draws a tenth of a 1 GΩ one; 0.8 GΩ draws 1.25 times as much
    model = fit_pi(ladder(), {"s:A": 5e-15})
    run = simulate(tmp_path)
    ratios = [measure_leaks(LeakyPi(ohms), [model], 0.75, run)[0] for ohms in (1e10, 0.8e9)]
    assert ratios == pytest.approx([0.1, 1.25], rel=1e-6, abs=0)
    assert measure_leaks(PiKind(), [model], 0.75, run)[0] <= 1e-6


def test_prima_leak_in_ngspice_is_round_off_and_a_planted_leak_is_seen(tmp_path):
    cfg = config.load()
    kind = PrimaKind(cfg)
    model = kind.fit(ladder(), {}, "sg13g2_inv_1")
    run = simulate(tmp_path)
    assert measure_leaks(kind, [model], 1.2, run)[0] <= 1e-3
    # 1/(2 GΩ) from the sink pin to ground: half a 1 GΩ leak
    model.G[1, 1] += 0.5e-9
    assert measure_leaks(kind, [model], 1.2, run)[0] == pytest.approx(0.5, rel=1e-4, abs=0)


def test_a_failed_leak_run_is_an_error(tmp_path, fake_engine):
    class Broken(PiKind):
        def subckt(self, model, name):
            return f".subckt {name} d_Z s_A\nRbad d_Z\n.ends {name}\n"

    with pytest.raises(SimulationError, match="DC leak run of the pi model of n failed"):
        measure_leaks(Broken(), [fit_pi(ladder(), {})], 1.2, simulate(tmp_path))


# a refused model is not simulated and fails by value

def test_refused_model_is_not_simulated_and_fails_by_value(monkeypatch):
    cfg = config.load()

    class Unstable(PrimaKind):
        def poles(self, model):
            return numpy.array([-1e9, 2e3])

    net = ladder()
    points = {net.name: [Point(1e-10, 1e-14), Point(2e-10, 1e-14)]}
    reference = {(net.name, point): {("s:A", True): Edge(1e-10, 5e-11, True, 2e-10), ("s:A", False): Edge(1e-10, 5e-11, False, 2e-10)}
                 for point in points[net.name]}
    bench = Bench(cfg, cfg.corners[0], "sg13g2_inv_1", None, Path("unused"), None, {})
    seen = []
    monkeypatch.setattr(Bench, "vdd", property(lambda self: 1.2))
    monkeypatch.setattr(checks, "measure_leaks", lambda kind, models, vdd, run: [0.0] * len(models))
    monkeypatch.setattr(Bench, "simulate", lambda self, tasks: seen.append(tasks) or [])
    outcomes, found = bench.model(Unstable(cfg), [net], points, {net.name: {pin: 3e-15 for pin in net.sinks + net.quiet_sinks}},
                                  {key: 1e-9 for key in reference}, reference)
    assert seen == []
    assert [check.unstable for check in found] == [1]
    assert len(outcomes) == 4
    assert all(o.comparison == Comparison(checks.REFUSED_RATIO, checks.REFUSED_RATIO, refused="1 unstable poles")
               for o in outcomes)
    summary = summarise(outcomes, "prima", cfg.corners[0].name, "sg13g2_inv_1", set())
    assert summary.delay_ratio > 1 and summary.slew_ratio > 1
