# The time-step study's configuration copies, comparisons and pick

import csv
import tomllib
from pathlib import Path

import pytest

from tests.test_benchmarks_scripts import load

ROOT = Path(__file__).resolve().parent.parent
study = load("time_step")


def test_the_copy_changes_one_section_alone():
    text = (ROOT / "config" / "avtrunc.toml").read_text()
    original = tomllib.loads(text)
    for section, setting in (("proof", 500), ("library", "ngspice"), ("library", 8000)):
        data = tomllib.loads(study.configuration(text, section, setting))
        assert data[section]["time_points"] == setting
        other = "library" if section == "proof" else "proof"
        assert data[other]["time_points"] == original[other]["time_points"]
        data[section]["time_points"] = original[section]["time_points"]
        assert data == original


def test_a_configuration_without_the_line_stops_the_study():
    text = (ROOT / "config" / "avtrunc.toml").read_text()
    start = text.index("\n[proof]\n")
    line = text.index("\ntime_points = ", start) + 1
    with pytest.raises(SystemExit, match=r"\[proof\] holds 0 time_points lines"):
        study.configuration(text[:line] + text[text.index("\n", line) + 1:], "proof", 500)


@pytest.mark.parametrize("changes, chosen", [
    ({250: 0.030, 500: 0.019, 1000: 0.004}, 500),
    ({250: 0.019, 500: 0.030, 1000: 0.004}, 250),
    ({250: 0.0201, 500: 0.0200, 1000: 0.001}, 500),
    ({250: 0.0200, 500: 0.0201, 1000: 0.001}, 250),
    ({250: 0.05, 500: 0.03, 1000: 0.021}, None),
])
def test_the_pick_is_the_cheapest_within_the_bound(changes, chosen):
    costs = {250: 1.0, 500: 2.0, 1000: 4.0}
    assert study.pick(changes, costs, study.PROOF_BOUND) == chosen


def test_the_pick_follows_the_cost_not_the_order():
    changes = {1000: 0.01, 500: 0.01}
    assert study.pick(changes, {1000: 3.0, 500: 5.0}, 0.02) == 1000
    assert study.pick(changes, {1000: 5.0, 500: 3.0}, 0.02) == 500


COLUMNS = ["model", "label", "net", "slew_ns", "load_pf", "sink", "edge", "delay_ratio", "slew_ratio"]


def records(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return study.proof_records(path)


def test_the_largest_ratio_change_is_found_in_either_run(tmp_path):
    first = ["pi", "line", "line", "0.1", "0.01", "ld1:A", "rise"]
    second = ["prima", "line", "line", "0.1", "0.01", "ld1:A", "fall"]
    reference = records(tmp_path / "a.csv", [first + ["0.30", "0.50"], second + ["0.10", "0.20"]])
    other = records(tmp_path / "b.csv", [first + ["0.31", "0.50"], second + ["0.10", "0.17"]])
    change, where = study.proof_change(reference, other, "test")
    assert change == pytest.approx(0.03) and where[-3:] == ("slew", 0.20, 0.17)
    change, where = study.proof_change(other, reference, "test")
    assert change == pytest.approx(0.03) and where[-3:] == ("slew", 0.17, 0.20)


def test_records_that_differ_or_are_garbled_stop_the_study(tmp_path):
    row = ["pi", "line", "line", "0.1", "0.01", "ld1:A", "rise"]
    reference = records(tmp_path / "a.csv", [row + ["0.3", "0.5"]])
    other = records(tmp_path / "b.csv", [row[:-1] + ["fall", "0.3", "0.5"]])
    with pytest.raises(SystemExit, match="not the reference's"):
        study.proof_change(reference, other, "test")
    with pytest.raises(SystemExit, match="garbled record"):
        records(tmp_path / "c.csv", [row + ["n/a", "0.5"]])
    with pytest.raises(SystemExit, match="missing proof records"):
        study.proof_records(tmp_path / "none.csv")
    with pytest.raises(SystemExit, match="holds no records"):
        records(tmp_path / "d.csv", [])


LIBERTY = """\
library (test) {
  cell (sg13g2_inv_1) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay_sg13g2_inv_1_0) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "{a}, 0.0200", \\
            "0.0300, 0.0400" \\
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_sg13g2_inv_1_0) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02");
          values ( \\
            "{e}, 0.0020", \\
            "0.0030, 0.0040" \\
          );
        }
      }
    }
  }
}
"""


def tables(tmp_path, name, a="0.0100", e="0.0010"):
    path = tmp_path / name
    path.write_text(LIBERTY.replace("{a}", a).replace("{e}", e))
    return study.liberty_tables(path)


def test_every_table_entry_is_read(tmp_path):
    found = tables(tmp_path, "a.lib")
    assert len(found) == 8
    assert found["sg13g2_inv_1", "Y", "A", None, "cell_rise", 1, 0] == 0.03
    assert found["sg13g2_inv_1", "Y", "A", None, "rise_power", 0, 1] == 0.002


def test_a_time_entry_is_held_to_a_tenth_of_a_percent_or_fifty_femtoseconds(tmp_path):
    reference = tables(tmp_path, "a.lib")
    # 0.0100 ns has a floor of 0.05 ps, so 0.04 ps is inside and 0.06 ps past it
    inside = study.library_change(reference, tables(tmp_path, "b.lib", a="0.01004"), "test")
    past = study.library_change(reference, tables(tmp_path, "c.lib", a="0.01006"), "test")
    assert inside[0] == pytest.approx(0.8) and past[0] == pytest.approx(1.2)
    assert past[1][4] == "cell_rise"
    # the same change in the other direction, and from the other side
    assert study.library_change(tables(tmp_path, "c.lib", a="0.01006"), reference, "test")[0] \
        == pytest.approx(0.06 / 0.05, rel=1e-3)


def test_an_energy_entry_is_held_to_a_tenth_of_a_percent_of_its_table(tmp_path):
    reference = tables(tmp_path, "a.lib")
    # the table's largest value is 0.004, so its entries may move by 4e-6
    assert study.library_change(reference, tables(tmp_path, "b.lib", e="0.001003"), "test")[0] == pytest.approx(0.75)
    assert study.library_change(reference, tables(tmp_path, "c.lib", e="0.001005"), "test")[0] == pytest.approx(1.25)


def test_a_garbled_or_different_library_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="garbled table row"):
        tables(tmp_path, "a.lib", a="0.01x")
    with pytest.raises(SystemExit, match="missing Liberty file"):
        study.liberty_tables(tmp_path / "none.lib")
    reference = tables(tmp_path, "b.lib")
    other = dict(reference)
    other.pop(next(iter(other)))
    with pytest.raises(SystemExit, match="entries differ"):
        study.library_change(reference, other, "test")


def test_a_setting_whose_command_failed_is_counted_and_left_out():
    done = [{"setting": 8000, "cpu_s": 9.0}, {"setting": 500, "item": ["sg13g2_inv_1", "tt_1p20V_25C"], "failed": "exit 1: a"},
            {"setting": 500, "item": ["sg13g2_buf_8", "tt_1p20V_25C"], "failed": "exit 1: b"},
            {"setting": 1000, "cpu_s": 3.0}]
    assert study.failures(done) == {500: (2, "exit 1: a")}
    assert study.failures(done[:1] + done[3:]) == {}


# the committed files against 8000 points

def entry(table, row, value):
    return ("sg13g2_inv_1", "Y", "A", None, table, row, 0), value


@pytest.mark.parametrize("rise, fall", [(1.5, 1.2), (1.2, 1.5)])
def test_the_largest_change_over_the_allowance_in_either_order(rise, fall):
    # values in ns: 0.1 ns has a 5 ps allowance, 0.01 ns the 2 ps floor
    reference = dict([entry("cell_rise", 0, 0.1), entry("cell_fall", 1, 0.01)])
    other = dict([entry("cell_rise", 0, 0.1 + rise * 0.005), entry("cell_fall", 1, 0.01 - fall * 0.002)])
    ratio, where, over = study.allowance_change(reference, other, "test")
    assert ratio == pytest.approx(1.5) and over == 2
    assert where[4] == ("cell_rise" if rise > fall else "cell_fall")


def test_a_change_just_past_the_allowance_counts():
    reference = dict([entry("rise_transition", 0, 0.01)])
    assert study.allowance_change(reference, dict([entry("rise_transition", 0, 0.01 + 0.002001)]), "t")[2] == 1
    assert study.allowance_change(reference, dict([entry("rise_transition", 0, 0.01 + 0.001999)]), "t")[2] == 0


def test_energy_tables_do_not_count_against_the_time_allowance():
    reference = dict([entry("rise_power", 0, 0.01)])
    assert study.allowance_change(reference, dict([entry("rise_power", 0, 5.0)]), "t")[2] == 0


def test_a_reference_entry_missing_from_the_other_file_stops():
    reference = dict([entry("cell_rise", 0, 0.1), entry("cell_rise", 1, 0.2)])
    with pytest.raises(SystemExit, match="1 reference entries are not in the other file"):
        study.allowance_change(reference, dict([entry("cell_rise", 0, 0.1)]), "test")
