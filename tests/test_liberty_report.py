import json
import shutil
from pathlib import Path

import pytest

from avtrunc import cli, config
from avtrunc.characterize.report import (Arc, allowance, driver_cells, main, median_error, read_arcs, read_reference,
                                         read_report, worst)
from avtrunc.errors import InputError

CASES = Path(__file__).parent / "cases" / "liberty_report"
REFERENCE = CASES / "models" / "reference.tt_1p20V_25C.csv"


@pytest.fixture
def drivers(tmp_path):
    folder = tmp_path / "drivers"
    shutil.copytree(CASES, folder)
    return folder


def run(folder, out):
    return main(["--signoff-report", str(folder / "report.json"), "--out", str(out), "--run", "a test run",
                 "--drivers", str(folder / "drivers.toml"), "--liberty", str(folder / "liberty"),
                 "--kit-liberty", str(folder / "kit")])


def edit_report(folder, change):
    path = folder / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=2))


def arc_item(report, name):
    return next(item for item in report["checks"]["arcs"]["items"] if item["name"] == name)


def rows_of(path):
    return {(row.cell, row.corner): row for row in read_arcs(path, read_report(path))}


# worst arc

@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_the_largest_error(order):
    arcs = [Arc("sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise", 105.0, 100.0),
            Arc("sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/fall", 88.0, 80.0)][::order]
    assert worst(arcs).name.endswith("slew/A-Y/fall")
    assert worst(arcs).error_pct == pytest.approx(10.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_arc_is_ranked_by_its_allowance(order):
    # 1.5 ps off a delay of 3 ps is 50 %, but inside the 2 ps floor; 12 ps off 200 ps is 1.2 times 5 %
    arcs = [Arc("sg13g2_nand3_1/tt_1p20V_25C/delay/A-Y/rise", 4.5, 3.0),
            Arc("sg13g2_nand3_1/tt_1p20V_25C/delay/A-Y/fall", 212.0, 200.0)][::order]
    assert worst(arcs).name.endswith("delay/A-Y/fall")
    assert worst(arcs).ratio == pytest.approx(1.2)


def test_a_negative_delay_is_measured_by_its_size():
    arc = Arc("sg13g2_nand3_1/tt_1p20V_25C/delay/A-Y/rise/between", -95.0, -100.0)
    assert arc.error_pct == pytest.approx(5.0) and arc.ratio == pytest.approx(1.0)


def test_worst_arc_of_each_cell_and_corner():
    rows = rows_of(CASES / "report.json")
    assert worst(rows["sg13g2_inv_1", "tt_1p20V_25C"].arcs).error_pct == pytest.approx(22.0)
    assert worst(rows["sg13g2_nand3_1", "tt_1p20V_25C"].arcs).error_pct == pytest.approx(12.5)


def test_ngspice_runs_that_differ_give_the_furthest():
    # 378 ps against runs of 396 and 400 ps
    top = worst(rows_of(CASES / "report.json")["sg13g2_nand3_1", "tt_0p75V_25C"].arcs)
    assert top.ngspice_ps == 400.0
    assert (top.error_pct, top.ratio) == (pytest.approx(5.5), pytest.approx(1.1))


def slowest_report(first, second, table):
    """An arcs check with xnor2_1 A's fall slew in the state B = 0 and in the arc without when,
    whose ngspice_ps signoff gives as the least and the greatest over the two states."""
    items = [
        {"name": "sg13g2_xnor2_1/tt_1p20V_25C/slew/A-Y@!B/fall", "status": "pass", "gate": True,
         "table_ps": 722.0, "ngspice_ps": [725.4, 725.4]},
        {"name": "sg13g2_xnor2_1/tt_1p20V_25C/slew/A-Y/fall", "status": "pass", "gate": True,
         "table_ps": table, "ngspice_ps": [first, second]},
        {"name": "sg13g2_inv_1/tt_1p20V_25C/slew/A-Y/fall", "status": "pass", "gate": True,
         "table_ps": 100.0, "ngspice_ps": [first / 7, second / 7]},
    ]
    return {"checks": {"arcs": {"items": items}}}


@pytest.mark.parametrize("order", [1, -1])
def test_the_arc_without_when_is_judged_against_its_slowest_state(order):
    first, second = (166.5, 725.4)[::order]
    rows = {(row.cell, row.corner): row for row in read_arcs(Path("report.json"),
                                                             slowest_report(first, second, 722.9))}
    arc = next(arc for arc in rows["sg13g2_xnor2_1", "tt_1p20V_25C"].arcs if arc.name.endswith("A-Y/fall"))
    assert arc.ngspice_ps == 725.4
    assert arc.ratio == pytest.approx(2.5 / 36.27, rel=1e-9)
    # a table under the fastest state, or over the slowest one by more than the allowance, is a miss
    for table in (166.5, 762.0):
        rows = {(row.cell, row.corner): row for row in read_arcs(Path("report.json"),
                                                                 slowest_report(first, second, table))}
        arc = next(arc for arc in rows["sg13g2_xnor2_1", "tt_1p20V_25C"].arcs if arc.name.endswith("A-Y/fall"))
        assert arc.ratio > 1
    # a pin with one state keeps the run furthest from the table: 100 ps against 23.8 and 103.6 ps
    inv = rows["sg13g2_inv_1", "tt_1p20V_25C"].arcs[0]
    assert inv.ngspice_ps == pytest.approx(166.5 / 7, rel=1e-12)


# allowance

@pytest.mark.parametrize("ngspice_ps, expected", [(39.9, 2.0), (40.1, 2.005)])
def test_allowance_either_side_of_40_ps(ngspice_ps, expected):
    assert allowance(ngspice_ps) == pytest.approx(expected)
    assert Arc("x", ngspice_ps + 1.0, ngspice_ps).ratio == pytest.approx(1.0 / expected)


# kit medians

def test_cell_median_by_hand():
    # inv_1 is off by 2, 7 and 8 %, nand3_1 by 1, 3, 6 and 10 %
    entries = read_reference(REFERENCE)
    assert median_error(entries["sg13g2_inv_1"]) == pytest.approx(7.0)
    assert median_error(entries["sg13g2_nand3_1"]) == pytest.approx((3.0 + 6.0) / 2)


def test_corner_median_is_signoffs_figure():
    figure = read_report(CASES / "report.json")["figures"]["kit_median_error_tt_1p20V_25C_plain_pct"]
    every = [entry for entries in read_reference(REFERENCE).values() for entry in entries]
    assert abs(median_error(every) - figure) < 1e-6


# written report

def test_report_rows(drivers, tmp_path):
    out = tmp_path / "liberty.md"
    assert run(drivers, out) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("<!-- generated by `avtrunc liberty-report` for a test run")
    assert "Signoff 1.6c gave the verdict FAIL" in lines[3]
    assert "| sg13g2_inv_1 | tt_1p20V_25C | 7.00 % | 6.6 ps (22.00 %) | 3.30 | slew/A-Y/fall/between | 1 |" in lines
    assert "| sg13g2_inv_1 | tt_0p75V_25C | no kit table | 11 ps (10.00 %) | 2.00 | delay/A-Y/fall | 1 |" in lines
    assert "| sg13g2_nand3_1 | tt_1p20V_25C | 4.50 % | 2 ps (12.50 %) | 1.00 | slew/A-Y/rise/between | 1 |" in lines
    assert "| sg13g2_nand3_1 | tt_0p75V_25C | no kit table | 22 ps (5.50 %) | 1.10 | delay/B-Y/rise/between | 1 |" in lines
    assert "- tt_1p20V_25C: 6.0000 % (kit_median_error_tt_1p20V_25C_plain_pct)" in lines
    assert "- tt_0p75V_25C: signoff gives no figure." in lines


# input pins

def test_pin_rows(drivers, tmp_path):
    # inv_1 A is 4 fF against 5 and 3.2 fF, or 0.8 and 1.25. The kit gives nand3_1 A the same edges swapped.
    out = tmp_path / "liberty.md"
    run(drivers, out)
    lines = out.read_text().splitlines()
    table = lines.index("## Input pin capacitance")
    assert lines.index("| sg13g2_inv_1 | tt_1p20V_25C | A | 4.00 | 5.00 | 3.20 | 0.800 | 1.25 |") > table
    assert "| sg13g2_nand3_1 | tt_1p20V_25C | A | 4.00 | 3.20 | 5.00 | 1.25 | 0.800 |" in lines
    assert "| sg13g2_inv_1 | ss_1p08V_125C | A | 3.60 | 3.00 | 2.40 | 1.20 | 1.50 |" in lines
    assert "| sg13g2_nand3_1 | ss_1p08V_125C | | not in our Liberty at this corner | | | | |" in lines
    assert sum(line.startswith("| sg13g2_nand3_1 | ss_1p08V_125C") for line in lines) == 1


def test_driver_cells_through_the_include():
    assert driver_cells(config.ROOT / "signoff" / "drivers.toml") == [
        "sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1", "sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1"]


# bad inputs

def remove(name):
    return lambda folder: (folder / name).unlink()


def replace(name, old, new):
    def change(folder):
        path = folder / name
        assert old in path.read_text()
        path.write_text(path.read_text().replace(old, new, 1))
    return change


def report_change(change):
    return lambda folder: edit_report(folder, change)


CSV = "models/reference.tt_1p20V_25C.csv"
KIT = "kit/sg13g2_stdcell_typ_1p20V_25C.lib"
OURS = "liberty/avtrunc_sg13g2_tt_1p20V_25C.lib"
ARC = "sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise"

BAD = {
    "missing report": (remove("report.json"), "report.json"),
    "unreadable JSON": (replace("report.json", '"verdict": "FAIL",', '"verdict": FAIL,'), "report.json:5"),
    "no arcs check": (report_change(lambda report: report["checks"].pop("arcs")), "report.json"),
    "no reference check": (report_change(lambda report: report["checks"].pop("reference")), "report.json"),
    "table_ps as text": (report_change(lambda report: arc_item(report, ARC).update(table_ps="52")), "report.json:"),
    "no ngspice_ps": (report_change(lambda report: arc_item(report, ARC).pop("ngspice_ps")), "report.json:"),
    "wrong CSV header": (replace(CSV, "own_ps,kit_ps", "own,kit"), "reference.tt_1p20V_25C.csv:1"),
    "unparsable number": (replace(CSV, "42.8,40", "42.8,4O"), "reference.tt_1p20V_25C.csv:3"),
    "missing CSV": (remove(CSV), "reference.tt_1p20V_25C.csv"),
    "no cells": (report_change(lambda report: report["checks"]["arcs"].update(items=[])), "report.json"),
    "kit cell without the pin": (replace(KIT, "pin (B)", "pin (D)"), "sg13g2_stdcell_typ_1p20V_25C.lib:"),
    "kit pin without fall": (replace(KIT, "fall_capacitance : 0.0032;", ""), "sg13g2_stdcell_typ_1p20V_25C.lib:16"),
    "garbled kit capacitance": (replace(KIT, "0.005;", "0.0O5;"), "sg13g2_stdcell_typ_1p20V_25C.lib:19"),
    "garbled capacitance": (replace(OURS, "4.0;", "4.O;"), "avtrunc_sg13g2_tt_1p20V_25C.lib:18"),
}


@pytest.mark.parametrize("case", BAD)
def test_bad_input_names_the_file_and_writes_nothing(drivers, tmp_path, case):
    spoil, where = BAD[case]
    spoil(drivers)
    out = tmp_path / "liberty.md"
    with pytest.raises(InputError) as raised:
        run(drivers, out)
    assert where in str(raised.value)
    assert not out.exists()


def test_cli_gives_one_line(drivers, tmp_path, capsys):
    (drivers / "report.json").unlink()
    out = tmp_path / "liberty.md"
    argv = ["liberty-report", "--signoff-report", str(drivers / "report.json"), "--out", str(out), "--run", "a test run"]
    assert cli.main(argv) == 1
    message = capsys.readouterr().err
    assert message.startswith("avtrunc liberty-report: ") and "report.json" in message
    assert message.count("\n") == 1 and not out.exists()
