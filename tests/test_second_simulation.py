import re
from pathlib import Path

import pytest

from avtrunc import cli, config, kit, liberty
from proving import batch_meas, figure, prove, records_of

CASES = Path(__file__).parent / "cases"

# agreement of the engine with batch ngspice, relative
TOLERANCE = 0.005

# The hold after each input ramp is HOLD_FACTOR times the slowest full-net delay of the point.
# By the end of its hold the sink must sit within REST times the supply of its rail. An edge that
# starts off the rail comes early, and the two simulations would then differ without any error.
HOLD_FACTOR = 5.0
REST = 1e-3


def point_of(rows):
    """Slew and load of the rows' one point, in seconds and farads."""
    assert {(row["slew_ns"], row["load_pf"]) for row in rows} == {(rows[0]["slew_ns"], rows[0]["load_pf"])}
    return float(rows[0]["slew_ns"]) * 1e-9, float(rows[0]["load_pf"]) * 1e-12


def slowest(rows):
    delay = max(float(row["full_delay_ns"]) for row in rows) * 1e-9
    assert delay > 0
    return delay


def agrees(engine, batch):
    return engine == pytest.approx(batch, rel=TOLERANCE, abs=0)


# a second simulation of one proof point: batch ngspice with .meas, built here from scratch

def second_simulation(tmp_path, driver, corner_name, case, slew, load, hold, netlist=None):
    """Delays and slews of both edges at the far sink; netlist holds the net's subcircuit
    (default: the case's full netlist), and each input level is held for hold seconds after its ramp."""
    netlist = Path(netlist or CASES / f"{case}.sp")
    cfg = config.load()
    corner = cfg.corner(corner_name)
    header = liberty.read_header()
    assert header.input_rise == header.output_rise == header.input_fall == header.output_fall
    assert (header.slew_lower_rise, header.slew_upper_rise) == (header.slew_lower_fall, header.slew_upper_fall)
    vdd = corner.vdd
    folder = tmp_path / f"batch_{netlist.stem}"
    folder.mkdir(parents=True)
    (folder / "models.sp").write_text(kit.model_header(corner, cfg.seeds["ngspice"]))
    (folder / "cells.sp").write_text(kit.cell_subckt(driver) + kit.cell_subckt("sg13g2_inv_1"))

    def instance(name, cell, pins):
        nodes = []
        for port in kit.cell_ports(cell):
            assert port in pins or port == "VDD", f"{cell}: port {port} has no node in the second simulation"
            nodes.append(pins.get(port, "vdd"))
        return f"X{name} {' '.join(nodes)} {cell}"

    arc = cfg.drivers[driver]
    sides = {port: ("vdd" if level else "0") for port, level in arc.side.items()}
    full = re.search(r"\.subckt (\S+) (.*)", netlist.read_text())
    pins = full.group(2).split()
    sink = pins[1]

    # input pulse, each ramp followed by its hold
    ramp = slew / (header.slew_upper_rise - header.slew_lower_rise)
    lead = 1e-9
    falling = lead + ramp + hold
    end = falling + ramp + hold
    level = header.input_rise * vdd
    low, high = header.slew_lower_rise * vdd, header.slew_upper_rise * vdd
    out_first = "RISE" if not arc.inverting else "FALL"
    out_second = "FALL" if not arc.inverting else "RISE"
    lines = [
        f"* second simulation: {case} behind {driver} at {corner_name}",
        ".include models.sp",
        ".include cells.sp",
        f".include {netlist}",
        f"vsupply vdd 0 {vdd}",
        f"vin in 0 pwl(0 0 {lead:.6e} 0 {lead + ramp:.6e} {vdd} {falling:.6e} {vdd} {falling + ramp:.6e} 0)",
        instance("drv", driver, {arc.input: "in", arc.output: pins[0], **sides, "VSS": "0"}),
        f"Xnet {' '.join(pins)} {full.group(1)}",
    ]
    for number, node in enumerate(pins[1:], 1):
        lines.append(instance(f"rx{number}", "sg13g2_inv_1", {"A": node, "Y": f"rx{number}_y", "VSS": "0"}))
        lines.append(f"cload{number} {node} 0 {load / (len(pins) - 1):.6e}")

    # edges, and where the sink rests when the input turns
    names = ["delay_first", "delay_second", "slew_rise", "slew_fall", "rest_first", "rest_second"]
    lines += [
        f".tran 1p {end + lead:.6e} 0 2p",
        f".meas tran delay_first TRIG v(in) VAL={level} RISE=1 TARG v({sink}) VAL={level} {out_first}=1",
        f".meas tran delay_second TRIG v(in) VAL={level} FALL=1 TARG v({sink}) VAL={level} {out_second}=1",
        f".meas tran slew_rise TRIG v({sink}) VAL={low} RISE=1 TARG v({sink}) VAL={high} RISE=1",
        f".meas tran slew_fall TRIG v({sink}) VAL={high} FALL=1 TARG v({sink}) VAL={low} FALL=1",
        f".meas tran rest_first FIND v({sink}) AT={falling:.6e}",
        f".meas tran rest_second FIND v({sink}) AT={end:.6e}",
        ".end",
    ]
    found = batch_meas(folder, "second.sp", lines, names)

    rising_first = not arc.inverting
    for name, rising in (("rest_first", rising_first), ("rest_second", not rising_first)):
        off = abs(found[name] - (vdd if rising else 0.0))
        assert off <= REST * vdd, (f"the sink is {off * 1e3:.3g} mV off its rail at the end of a {hold * 1e9:.4g} ns "
                                   f"hold ({name}); the hold is too short")
    return {
        ("delay", rising_first): found["delay_first"],
        ("delay", not rising_first): found["delay_second"],
        ("slew", True): found["slew_rise"],
        ("slew", False): found["slew_fall"],
    }


def test_second_simulation_agrees_with_the_engine(tmp_path, capsys):
    # inv_1 into ladder_metal2_2mm at tt_1p20V_25C, slew and load at the middles of interval 3
    code, _, records = prove(tmp_path, capsys, "--driver", "sg13g2_inv_1", "--corner", "tt_1p20V_25C",
                             "--case", "ladder_metal2_2mm", "--no-stress",
                             "--slew-intervals", "3", "--load-intervals", "3")
    records = [row for row in records if row["model"] == "pi"]
    assert code == 0 and len(records) == 2
    slew, load = point_of(records)
    hold = HOLD_FACTOR * slowest(records)
    batch = second_simulation(tmp_path, "sg13g2_inv_1", "tt_1p20V_25C", "ladder_metal2_2mm", slew, load, hold)
    for row in records:
        rising = row["edge"] == "rise"
        assert agrees(float(row["full_delay_ns"]) * 1e-9, batch["delay", rising])
        assert agrees(float(row["full_slew_ns"]) * 1e-9, batch["slew", rising])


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
    slew, load = point_of(rows)
    # the slowest sink of the net sets the hold
    hold = HOLD_FACTOR * slowest([row for row in records if row["model"] == "prima"])
    batch = second_simulation(tmp_path, "sg13g2_inv_1", "tt_0p75V_25C", "tree_metal2_4sinks", slew, load, hold,
                              written)
    for row in rows:
        rising = row["edge"] == "rise"
        assert agrees(float(row["model_delay_ns"]) * 1e-9, batch["delay", rising])
        assert agrees(float(row["model_slew_ns"]) * 1e-9, batch["slew", rising])
    assert figure(out, "unstable_poles") == 0 and figure(out, "dc_leak_ratio") <= 1


# nand3_1 pulls down through three stacked NMOS at 0.675 V and 125 C, so its fall is the slow
# edge. The point is the fastest slew at the lightest load, as in CI's sample.
NAND3 = "sg13g2_nand3_1", "ss_0p675V_125C", "ladder_metal2_2mm"


@pytest.fixture(scope="module")
def nand3_rows(tmp_path_factory):
    """The full net's pi rows of the point, by output edge."""
    folder = tmp_path_factory.mktemp("nand3")
    driver, corner, case = NAND3
    code = cli.main(["prove", "--driver", driver, "--corner", corner, "--case", case, "--no-stress",
                     "--slew-intervals", "0", "--load-intervals", "0",
                     "--dir", str(folder / "run"), "--records", str(folder / "records")])
    rows = {row["edge"]: row for row in records_of(folder / "run") if row["model"] == "pi"}
    assert code == 0 and sorted(rows) == ["fall", "rise"]
    assert {row["sink"] for row in rows.values()} == {"ld1:A"}
    return rows


def test_second_simulation_behind_nand3_at_the_slow_corner(tmp_path, nand3_rows):
    slew, load = point_of(list(nand3_rows.values()))
    hold = HOLD_FACTOR * slowest(nand3_rows.values())
    batch = second_simulation(tmp_path, *NAND3, slew, load, hold)
    engine = {(quantity, edge == "rise"): float(row[f"full_{quantity}_ns"]) * 1e-9
              for edge, row in nand3_rows.items() for quantity in ("delay", "slew")}
    for key, value in engine.items():
        assert agrees(value, batch[key]), f"{key}: engine {value:.6g} s, batch {batch[key]:.6g} s"

    # a swapped edge or a factor 2 would be caught
    for (quantity, rising), value in engine.items():
        assert not agrees(value, batch[quantity, not rising])
        assert not agrees(value, 2 * batch[quantity, rising])
        assert not agrees(value, batch[quantity, rising] / 2)
    for quantity in ("delay", "slew"):
        apart = abs(batch[quantity, True] - batch[quantity, False])
        assert apart > TOLERANCE * max(batch[quantity, True], batch[quantity, False])


def test_second_simulation_refuses_a_short_hold(tmp_path, nand3_rows):
    # At 1.4 times the fall delay the fall has not reached its 20 % point when the input turns
    # back, so a slew .meas cannot resolve. At twice the fall delay every .meas resolves, but the
    # sink is still tens of millivolts above ground and the rise comes early.
    slew, load = point_of(list(nand3_rows.values()))
    fall = slowest(nand3_rows.values())
    with pytest.raises(AssertionError, match="unresolved .meas"):
        second_simulation(tmp_path / "cut", *NAND3, slew, load, 1.4 * fall)
    with pytest.raises(AssertionError, match="the hold is too short"):
        second_simulation(tmp_path / "short", *NAND3, slew, load, 2 * fall)
