import csv
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from avtrunc import cli, config, kit, liberty
from avtrunc.cases.generate import netlist_capacitance
from avtrunc.parasitics.network import Net
from avtrunc.parasitics.spef import read_spef
from avtrunc.proof.points import Point, extend, middles, outside_grid

CASES = Path(__file__).parent / "cases"


def prove(tmp_path, capsys, *options):
    """avtrunc prove in its own folder; (exit code, stdout, records of the run)."""
    folder = tmp_path / "run"
    code = cli.main(["prove", *options, "--dir", str(folder), "--records", str(tmp_path / "records")])
    out = capsys.readouterr().out
    records = []
    if (folder / "proof.csv").is_file():
        with open(folder / "proof.csv", newline="") as handle:
            records = list(csv.DictReader(handle))
    return code, out, records


def figure(out, name):
    found = re.search(rf"^{name} = (\S+)$", out, re.M)
    assert found, f"{name} missing from the bench output"
    return float(found.group(1))


# R6: every capacitance read 1000 times too large

def test_r6_scaled_capacitance_fails_by_value(tmp_path, capsys):
    # The SPEF says pF where the case has fF, so the pi carries 424 pF against the full net's
    # 0.424 pF. inv_1 at 0.675 V cannot swing that inside a window sized from the full net.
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

def grids(driver):
    cfg = config.load()
    slews_index, loads_index = liberty.index_grid(driver)
    return (extend(slews_index, [x * 1e-9 for x in cfg.slew_extra_ns]),
            extend(loads_index, [x * 1e-12 for x in cfg.load_extra_pf[driver]]))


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


@pytest.mark.parametrize("driver", ["sg13g2_inv_1", "sg13g2_buf_8"])
def test_r13_whole_load_of_every_case_inside_the_grid(driver):
    # wire from the case's own netlist, the heaviest point's receiver load, and inv_1 pins of
    # at most 5 fF (3.3 fF to 3.7 fF measured by the bench at the four corners)
    slews, loads = grids(driver)
    heaviest = Point(middles(slews, [-1])[0], middles(loads, [-1])[0])
    for case in config.load().cases:
        # sinks of the victim from its SPEF; the wire from the full netlist, a coupled pair's
        # aggressor and coupling included, which can only overstate the load
        net = [net for net in read_spef(CASES / f"{case.name}.spef") if net.name == case.name][0]
        assert net.sinks
        wire = netlist_capacitance(CASES / f"{case.name}.sp")
        assert outside_grid(net, wire, heaviest, 5e-15, [], slews, loads) == []


@pytest.mark.parametrize("driver", ["sg13g2_inv_1", "sg13g2_buf_8"])
def test_r13_output_slews_inside_the_grid(tmp_path, capsys, driver):
    # The heaviest point at the slow low-supply corner gives the longest output slews. The bench
    # itself refuses a point whose slews leave the grid, so it must end normally here.
    slews, _ = grids(driver)
    code, out, records = prove(tmp_path, capsys, "--driver", driver, "--corner", "ss_0p675V_125C", "--no-stress",
                               "--slew-intervals", "-1", "--load-intervals", "-1")
    assert code == 0
    assert {row["net"] for row in records} == {case.name for case in config.load().cases}
    worst = max(float(row["full_slew_ns"]) for row in records) * 1e-9
    assert 0 < worst <= slews[-1]


# a second simulation of one proof point: batch ngspice with .meas, built here from scratch

def second_simulation(tmp_path, driver, corner_name, case, slew, load, netlist=None):
    """Delays and slews of both edges at the far sink; netlist holds the net's subcircuit
    (default: the case's full netlist)."""
    netlist = Path(netlist or CASES / f"{case}.sp")
    cfg = config.load()
    corner = cfg.corner(corner_name)
    header = liberty.read_header()
    vdd = corner.vdd
    folder = tmp_path / f"batch_{netlist.stem}"
    folder.mkdir()
    shutil.copyfile(kit.kit_root() / kit.SPICEINIT, folder / ".spiceinit")
    (folder / "models.sp").write_text(kit.model_header(corner, 1))
    (folder / "cells.sp").write_text(kit.cell_subckt(driver) + kit.cell_subckt("sg13g2_inv_1"))

    def instance(name, cell, pins):
        return f"X{name} " + " ".join(pins.get(port, "vdd" if port == "VDD" else "0") for port in kit.cell_ports(cell)) + f" {cell}"

    arc = cfg.drivers[driver]
    sides = {port: ("vdd" if level else "0") for port, level in arc.side.items()}
    full = re.search(r"\.subckt (\S+) (.*)", netlist.read_text())
    pins = full.group(2).split()
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    hold = 40e-9
    stop = 2 * hold
    level = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    sink = pins[1]
    out_first = "RISE" if not arc.inverting else "FALL"
    out_second = "FALL" if not arc.inverting else "RISE"
    lines = [
        f"* second simulation: {case} behind {driver} at {corner_name}",
        ".include models.sp",
        ".include cells.sp",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 1n 0 {1e-9 + ramp:.6e} {vdd} {1e-9 + hold:.6e} {vdd} {1e-9 + hold + ramp:.6e} 0)",
        instance("drv", driver, {arc.input: "in", arc.output: pins[0], **sides, "VSS": "0"}),
        f"Xnet {' '.join(pins)} {full.group(1)}",
    ]
    for number, node in enumerate(pins[1:], 1):
        lines.append(instance(f"rx{number}", "sg13g2_inv_1", {"A": node, "Y": f"rx{number}_y", "VSS": "0"}))
        lines.append(f"cload{number} {node} 0 {load / (len(pins) - 1):.6e}")
    lines += [
        f".tran 1p {stop:.6e} 0 2p",
        f".meas tran delay_first TRIG v(in) VAL={level} RISE=1 TARG v({sink}) VAL={level} {out_first}=1",
        f".meas tran delay_second TRIG v(in) VAL={level} FALL=1 TARG v({sink}) VAL={level} {out_second}=1",
        f".meas tran slew_rise TRIG v({sink}) VAL={low} RISE=1 TARG v({sink}) VAL={high} RISE=1",
        f".meas tran slew_fall TRIG v({sink}) VAL={high} FALL=1 TARG v({sink}) VAL={low} FALL=1",
        ".end",
    ]
    (folder / "second.sp").write_text("\n".join(lines) + "\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "the ngspice command is not installed"
    env = dict(os.environ, **kit.environment())
    done = subprocess.run([ngspice, "-b", "second.sp"], cwd=folder, env=env, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    found = dict(re.findall(r"^(delay_first|delay_second|slew_rise|slew_fall)\s*=\s*(\S+)", done.stdout, re.M))
    assert len(found) == 4, done.stdout
    rising_first = not arc.inverting
    return {
        ("delay", rising_first): float(found["delay_first"]),
        ("delay", not rising_first): float(found["delay_second"]),
        ("slew", True): float(found["slew_rise"]),
        ("slew", False): float(found["slew_fall"]),
    }


def test_second_simulation_agrees_with_the_engine(tmp_path, capsys):
    # inv_1 into ladder_metal2_2mm at tt_1p20V_25C, slew and load at the middles of interval 3
    code, _, records = prove(tmp_path, capsys, "--driver", "sg13g2_inv_1", "--corner", "tt_1p20V_25C",
                             "--case", "ladder_metal2_2mm", "--no-stress",
                             "--slew-intervals", "3", "--load-intervals", "3")
    records = [row for row in records if row["model"] == "pi"]
    assert code == 0 and len(records) == 2
    slew = float(records[0]["slew_ns"]) * 1e-9
    load = float(records[0]["load_pf"]) * 1e-12
    batch = second_simulation(tmp_path, "sg13g2_inv_1", "tt_1p20V_25C", "ladder_metal2_2mm", slew, load)
    for row in records:
        rising = row["edge"] == "rise"
        assert float(row["full_delay_ns"]) * 1e-9 == pytest.approx(batch["delay", rising], rel=0.005, abs=0)
        assert float(row["full_slew_ns"]) * 1e-9 == pytest.approx(batch["slew", rising], rel=0.005, abs=0)


def test_second_simulation_of_the_written_prima_model(tmp_path, capsys):
    # the PRIMA model that the bench wrote, played back by batch ngspice at the same point
    code, out, records = prove(tmp_path, capsys, "--driver", "sg13g2_inv_1", "--corner", "tt_0p75V_25C",
                               "--case", "tree_metal2_4sinks", "--no-stress",
                               "--slew-intervals", "3", "--load-intervals", "3", "--cache", str(tmp_path))
    assert code == 0
    # the PRIMA model is written as played back, so no deck of this cold run is met twice
    assert re.search(r"^ngspice runs: [1-9]\d* simulated, 0 from the cache$", out, re.M)
    written = tmp_path / "run" / "models" / "prima.sp"
    assert re.search(r"^\.subckt tree_metal2_4sinks_prima drv_Z ld1_A ", written.read_text(), re.M)
    rows = [row for row in records if row["model"] == "prima" and row["sink"] == "ld1:A"]
    assert len(rows) == 2
    slew = float(rows[0]["slew_ns"]) * 1e-9
    load = float(rows[0]["load_pf"]) * 1e-12
    batch = second_simulation(tmp_path, "sg13g2_inv_1", "tt_0p75V_25C", "tree_metal2_4sinks", slew, load, written)
    for row in rows:
        rising = row["edge"] == "rise"
        assert float(row["model_delay_ns"]) * 1e-9 == pytest.approx(batch["delay", rising], rel=0.005, abs=0)
        assert float(row["model_slew_ns"]) * 1e-9 == pytest.approx(batch["slew", rising], rel=0.005, abs=0)
    assert figure(out, "unstable_poles") == 0 and figure(out, "dc_leak_ratio") <= 1


def test_bench_refuses_a_grid_that_does_not_span_a_case(tmp_path, capsys):
    # Without the 1.5 pF point, inv_1's last load middle is 0.424 pF, and ladder_metal1_5mm's
    # 0.424 pF of wire on top of it passes the grid's 0.6 pF.
    text = open(config.DEFAULT).read()
    assert "sg13g2_inv_1 = [0.6, 1.5]" in text
    short = tmp_path / "short.toml"
    short.write_text(text.replace("sg13g2_inv_1 = [0.6, 1.5]", "sg13g2_inv_1 = [0.6]"))
    code = cli.main(["prove", "--driver", "sg13g2_inv_1", "--corner", "tt_1p20V_25C", "--config", str(short),
                     "--case", "ladder_metal1_5mm", "--no-stress", "--slew-intervals", "0", "--load-intervals", "-1",
                     "--dir", str(tmp_path / "run"), "--records", str(tmp_path / "records")])
    err = capsys.readouterr().err
    assert code == 1
    assert "does not span the cases (R13): ladder_metal1_5mm: whole load 0.85" in err
    assert "past the last grid load 0.6 pF" in err
    assert not (tmp_path / "run" / "proof.csv").exists()
