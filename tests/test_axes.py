"""Table axes: the slew axis per corner from the proof's largest sink slew, the load axis from
the heaviest net, and the measures behind them."""

import csv
import math
from pathlib import Path

import pytest

from avtrunc import config
from avtrunc.liberty import index_grid
from avtrunc.errors import InputError
from avtrunc.liberty.axes import driver_grid, heaviest_point, load_axis, slew_axis
from avtrunc.proof.axes import heaviest_net
from avtrunc.proof.records import COLUMNS
from avtrunc.proof.report import largest_sink_slew, read_records

CASES = Path(__file__).parent / "cases"
NS, PF = 1e-9, 1e-12

INDEX = [0.1 * NS, 0.5 * NS, 1.0 * NS]
EXTRA = [5 * NS, 10 * NS, 20 * NS, 40 * NS]


@pytest.mark.parametrize("largest, end", [
    (9.99, 10), (10.0, 10), (10.01, 20), (39.99, 40), (40.0, 40), (2.0, 5),
])
def test_the_slew_axis_ends_at_the_first_index_at_or_above_the_largest_sink_slew(largest, end):
    axis = slew_axis(INDEX, EXTRA, largest * NS)
    assert axis[-1] == pytest.approx(end * NS)
    assert axis[:3] == INDEX
    assert all(x in INDEX + EXTRA for x in axis)


def test_the_kit_index_values_stay_when_the_largest_slew_lies_inside_them():
    assert slew_axis(INDEX, EXTRA, 0.3 * NS) == INDEX


def test_a_sink_slew_past_every_point_fails():
    with pytest.raises(ValueError, match="40.01 ns"):
        slew_axis(INDEX, EXTRA, 40.01 * NS)


LOADS = [0.001 * PF, 0.1 * PF, 0.3 * PF]
LOAD_EXTRA = [0.6 * PF, 1.0 * PF, 1.5 * PF]


def test_the_load_axis_ends_where_the_heaviest_point_fits():
    # at the kit end 0.2 + sqrt(0.1 * 0.3) = 0.373 pF and at 0.6 pF 0.2 + sqrt(0.3 * 0.6) = 0.624 pF do not
    # fit; at 1.0 pF 0.2 + sqrt(0.6) = 0.975 does
    axis = load_axis(LOADS, LOAD_EXTRA, 0.2 * PF)
    assert axis == LOADS + [0.6 * PF, 1.0 * PF]
    assert 0.2 * PF + heaviest_point(axis) <= axis[-1]


def test_the_load_axis_just_inside_and_just_past_an_end():
    # the end of 1.0 pF holds a net of exactly 1.0 - sqrt(0.6) pF and no more
    room = (1.0 - math.sqrt(0.6)) * PF
    assert load_axis(LOADS, LOAD_EXTRA, room * (1 - 1e-9))[-1] == pytest.approx(1.0 * PF)
    assert load_axis(LOADS, LOAD_EXTRA, room * (1 + 1e-9))[-1] == pytest.approx(1.5 * PF)


def test_a_net_that_no_load_end_holds_fails():
    with pytest.raises(ValueError, match="heaviest whole load"):
        load_axis(LOADS, LOAD_EXTRA, 0.6 * PF)


# the largest sink slew from proof records

def write_records(folder, corner, driver, rows):
    path = folder / corner / f"{driver}.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for full_slew, point in rows:
            values = dict.fromkeys(COLUMNS, "0")
            values.update(model="pi", label="line", net="line", slew_ns="1", load_pf="0.1", sink="x:A", edge="rise",
                          full_slew_ns=str(full_slew), lower_bound="0", refused="", point=point, sinks="1")
            writer.writerow([values[column] for column in COLUMNS])


@pytest.mark.parametrize("order", [(12.5, 20.5), (20.5, 12.5)])
def test_the_largest_sink_slew_of_a_made_up_corner(tmp_path, order):
    write_records(tmp_path, "made_up_corner", "cell_a", [(order[0], "grid"), (99.0, "stress")])
    write_records(tmp_path, "made_up_corner", "cell_b", [(order[1], "sample")])
    write_records(tmp_path, "other_corner", "cell_a", [(300.0, "grid")])
    row = largest_sink_slew(read_records(tmp_path), "made_up_corner", tmp_path)
    assert float(row["full_slew_ns"]) == 20.5
    assert row["driver"] == ("cell_b" if order == (12.5, 20.5) else "cell_a")
    # the axis that follows ends at the first index at or above it
    assert slew_axis(INDEX, EXTRA, float(row["full_slew_ns"]) * NS)[-1] == pytest.approx(40 * NS)


def test_the_rule_fails_without_records_of_the_corner(tmp_path):
    write_records(tmp_path, "other_corner", "cell_a", [(3.0, "grid")])
    with pytest.raises(InputError, match="no proof records of grid points at made_up_corner"):
        largest_sink_slew(read_records(tmp_path), "made_up_corner", tmp_path)
    # stress points alone do not count
    write_records(tmp_path, "made_up_corner", "cell_a", [(3.0, "stress")])
    with pytest.raises(InputError, match="made_up_corner"):
        largest_sink_slew(read_records(tmp_path), "made_up_corner", tmp_path)


def test_a_garbled_sink_slew_fails(tmp_path):
    write_records(tmp_path, "made_up_corner", "cell_a", [("fast", "grid")])
    with pytest.raises(InputError):
        largest_sink_slew(read_records(tmp_path), "made_up_corner", tmp_path)


def test_a_missing_records_folder_fails(tmp_path):
    with pytest.raises(InputError, match="no proof records"):
        read_records(tmp_path / "none")


# the heaviest net

@pytest.mark.parametrize("pins", [{"a": 3e-15, "b": 5e-15}, {"b": 5e-15, "a": 3e-15}])
def test_the_heaviest_net_takes_the_largest_pin_in_either_order(pins):
    whole, case, corner = heaviest_net(["ladder_metal2_2mm", "ladder_metal1_5mm"], pins, CASES)
    assert (case, corner) == ("ladder_metal1_5mm", "b")
    one = heaviest_net(["ladder_metal1_5mm"], {"b": 0.0}, CASES)[0]
    assert whole == pytest.approx(one + 5e-15)


def test_the_heaviest_net_counts_every_sink():
    bare = heaviest_net(["tree_metal2_4sinks"], {"a": 0.0}, CASES)[0]
    assert heaviest_net(["tree_metal2_4sinks"], {"a": 1e-15}, CASES)[0] == pytest.approx(bare + 4e-15)


# the configured axes

def test_a_corner_without_a_largest_sink_slew_fails(tmp_path):
    cfg = config.load()
    del cfg.sink_slew_ns["tt_0p75V_25C"]
    with pytest.raises(InputError, match=r"\[grid.sink_slew_ns\] gives no largest sink slew for corner tt_0p75V_25C"):
        driver_grid(cfg, "sg13g2_inv_1", "tt_0p75V_25C")


@pytest.mark.parametrize("driver", config.load().proof["drivers"])
def test_every_corner_s_slew_axis_ends_at_its_largest_sink_slew(driver):
    cfg = config.load()
    loads = None
    for corner in cfg.corners:
        slews, these = driver_grid(cfg, driver, corner)
        largest = cfg.sink_slew_ns[corner.name] * NS
        assert slews[-1] >= largest
        assert slews[-2] < largest or slews[-1] == index_grid(driver)[0][-1]
        # the load axis is the same at every corner
        assert loads is None or these == loads
        loads = these


def test_the_configured_largest_sink_slews_are_those_of_the_committed_proof_report():
    """[grid.sink_slew_ns] holds what reports/proof.md, written by make proof, measured."""
    text = (Path(__file__).resolve().parent.parent / "reports" / "proof.md").read_text()
    section = text.split("## Largest sink slew", 1)[1].split("\n## ", 1)[0]
    found = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 7 and cells[0] not in ("corner", "---"):
            found[cells[0]] = float(cells[1])
    cfg = config.load()
    assert found == pytest.approx(cfg.sink_slew_ns, rel=1e-3)
