import re
from pathlib import Path

import pytest

from avtrunc import cli, config
from avtrunc.cases.generate import netlist_capacitance
from avtrunc.parasitics.network import Net
from avtrunc.parasitics.spef import read_spef
from avtrunc.liberty.axes import driver_grid
from avtrunc.proof.points import Point, middles, outside_grid
from proving import figure, prove

CASES = Path(__file__).parent / "cases"
DRIVERS = config.load().proof["drivers"]


# R6: every capacitance read 1000 times too large

def test_r6_scaled_capacitance_fails_by_value(tmp_path, capsys, fake_engine):
    # The SPEF says pF where the case has fF, so the pi carries 424 pF against the full net's
    # 0.424 pF. inv_1 at 0.675 V cannot swing that inside a window sized from the full net. The
    # fake engine's driver is given 50 kOhm, so that it cannot either.
    fake_engine.drive_ohms = 50e3
    text = (CASES / "ladder_metal1_5mm.spef").read_text()
    assert "*C_UNIT 1 FF" in text
    scaled = tmp_path / "ladder_metal1_5mm.spef"
    scaled.write_text(text.replace("*C_UNIT 1 FF", "*C_UNIT 1 PF"))
    code, out, records = prove(tmp_path, capsys, "--driver", "sg13g2_inv_1", "--corner", "ss_0p675V_125C",
                               "--case", "ladder_metal1_5mm", "--spef", str(scaled), "--no-stress",
                               "--slew-intervals", "0", "--load-intervals", "0")
    assert code == 0
    assert figure(out, "pi_delay_ratio") > 1
    assert figure(out, "pi_stale_exclusions") == 0
    assert records and all(row["lower_bound"] == "1" for row in records)
    assert re.search(r"^pi\s+ladder_metal1_5mm\s+\S+ \(at least\)", out, re.M)


# R13: the driver's whole load and every output slew lie inside its grid

def grids(driver, corner):
    return driver_grid(config.load(), driver, corner)


def two_sinks():
    return Net("pair", "d:Z", ["a:A", "b:A"])


def test_outside_grid_just_past_each_edge():
    slews, loads = [1e-11, 1e-9, 4e-8], [1e-15, 1e-13, 1.5e-12]
    point = Point(2e-10, 1e-12)
    # wire 0.49 pF, receivers 1 pF, two pins of 5 fF: 1.5 pF exactly
    assert outside_grid(two_sinks(), 0.49e-12, point, 5e-15, [3.99e-8, 4e-8], slews, loads) == []
    past = outside_grid(two_sinks(), 0.491e-12, point, 5e-15, [4e-8, 4.01e-8], slews, loads)
    assert len(past) == 2
    assert "whole load 1.501 pF" in past[0] and "output slew 40.1 ns" in past[1]
    # the worst slew is found in either order
    assert len(outside_grid(two_sinks(), 0.0, point, 0.0, [4.01e-8, 1e-9], slews, loads)) == 1
    assert len(outside_grid(two_sinks(), 0.0, point, 0.0, [1e-9, 4.01e-8], slews, loads)) == 1


@pytest.mark.parametrize("corner", [corner.name for corner in config.load().corners])
@pytest.mark.parametrize("driver", DRIVERS)
def test_r13_whole_load_of_every_case_inside_the_grid(driver, corner):
    # wire from the case's own netlist, the heaviest point's receiver load, and inv_1 pins of
    # at most 5 fF (3.3 fF to 3.7 fF measured by the bench at the four corners)
    slews, loads = grids(driver, corner)
    heaviest = Point(middles(slews, [-1])[0], middles(loads, [-1])[0])
    for case in config.load().cases:
        # sinks of the victim from its SPEF; the wire from the full netlist, a coupled pair's
        # aggressor and coupling included, which can only overstate the load
        net = [net for net in read_spef(CASES / f"{case.name}.spef") if net.name == case.name][0]
        assert net.sinks
        wire = netlist_capacitance(CASES / f"{case.name}.sp")
        assert outside_grid(net, wire, heaviest, 5e-15, [], slews, loads) == []

        # the same case with its wire grown to just past the driver's last load, and a slew just
        # past its last slew, is caught
        room = loads[-1] - (wire + heaviest.load + len(net.sinks) * 5e-15)
        assert len(outside_grid(net, wire + room * 1.001 + 1e-18, heaviest, 5e-15, [slews[-1] * 1.001], slews,
                                loads)) == 2
        assert outside_grid(net, wire + room * 0.999, heaviest, 5e-15, [slews[-1] * 0.999], slews, loads) == []


def full_net_or_pin(task):
    title = task.deck.splitlines()[0]
    return title.endswith("through the full model") or title.startswith("* avtrunc receiver pin capacitance")


@pytest.mark.parametrize("driver", DRIVERS)
def test_r13_output_slews_inside_the_grid(tmp_path, capsys, fake_engine, driver):
    # The heaviest point at the slow low-supply corner gives the longest output slews. The bench
    # itself refuses a point whose slews leave the grid, so it must end normally here. The slews
    # come from the full nets and the receiver pin, so only those run in ngspice.
    fake_engine.real = full_net_or_pin
    slews, _ = grids(driver, "ss_0p675V_125C")
    code, out, records = prove(tmp_path, capsys, "--driver", driver, "--corner", "ss_0p675V_125C", "--no-stress",
                               "--slew-intervals", "-1", "--load-intervals", "-1")
    assert code == 0
    assert {row["net"] for row in records} == {case.name for case in config.load().cases}
    worst = max(float(row["full_slew_ns"]) for row in records) * 1e-9
    assert 0 < worst <= slews[-1]


def test_bench_refuses_a_grid_that_does_not_span_a_case(tmp_path, capsys, fake_engine):
    # Without the 1.5 pF point, inv_1's last load middle is 0.424 pF, and ladder_metal1_5mm's
    # 0.424 pF of wire on top of it passes the grid's 0.6 pF. The axis rule refuses that grid
    # with the configured heaviest net; with a heaviest net understated to 0.1 pF it takes it,
    # and the bench, which weighs the case's own netlist, refuses it.
    text = open(config.DEFAULT).read()
    assert "sg13g2_inv_1 = [0.6, 1.5]" in text
    short = tmp_path / "short.toml"
    words = ["prove", "--driver", "sg13g2_inv_1", "--corner", "tt_1p20V_25C", "--config", str(short),
             "--case", "ladder_metal1_5mm", "--no-stress", "--slew-intervals", "0", "--load-intervals", "-1",
             "--dir", str(tmp_path / "run"), "--records", str(tmp_path / "records")]
    text = text.replace("sg13g2_inv_1 = [0.6, 1.5]", "sg13g2_inv_1 = [0.6]")
    short.write_text(text)
    assert cli.main(words) == 1
    assert "sg13g2_inv_1: no load index or extra point holds the heaviest whole load" in capsys.readouterr().err

    lines = [("heaviest_net_pf = 0.1" if line.startswith("heaviest_net_pf =") else line) for line in text.splitlines()]
    short.write_text("\n".join(lines) + "\n")
    code = cli.main(words)
    err = capsys.readouterr().err
    assert code == 1
    assert "does not span the cases (R13): ladder_metal1_5mm: whole load 0.85" in err
    assert "past the last grid load 0.6 pF" in err
    assert not (tmp_path / "run" / "proof.csv").exists()
