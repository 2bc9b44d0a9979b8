from pathlib import Path

import pytest

from avtrunc.errors import InputError, SimulationError
from avtrunc.paths.command import path_ratio, slew_ratio
from avtrunc.paths.records import PathOutcome, summarise, write_csv
from avtrunc.paths.report import read_records, render


def outcome(label, delay_ratio, slew_ratio, rising=True):
    return PathOutcome(label, label.split("@")[0], 1e-10, 1e-13, "ld1:A", rising, 1e-9, 2e-10, 1e-9, 2e-10,
                       delay_ratio, slew_ratio, 5e-10, 5e-10, 1e-9, 1e-9, 1e-10)


def test_path_ratio_is_the_error_over_a_tenth_of_the_ngspice_delay():
    assert path_ratio(1.0e-9, 1.1e-9) == pytest.approx(1.0, rel=1e-12)
    assert path_ratio(1.0e-9, 0.9e-9) == pytest.approx(1.0, rel=1e-12)
    assert path_ratio(1.0e-9, 1.1001e-9) > 1.0
    assert path_ratio(1.0e-9, 0.8999e-9) > 1.0


def test_slew_ratio_takes_five_percent_or_two_ps():
    # 5 % of 100 ps is 5 ps; 5 % of 10 ps is 0.5 ps, below the 2 ps floor
    assert slew_ratio(100e-12, 105e-12, 5.0, 2e-12) == pytest.approx(1.0, rel=1e-9)
    assert slew_ratio(100e-12, 105.01e-12, 5.0, 2e-12) > 1.0
    assert slew_ratio(10e-12, 12e-12, 5.0, 2e-12) == pytest.approx(1.0, rel=1e-9)
    assert slew_ratio(10e-12, 12.01e-12, 5.0, 2e-12) > 1.0


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_path_and_slew_come_from_any_label_in_either_order(order):
    items = [outcome("a", 0.3, 0.9), outcome("b", 0.7, 0.2), outcome("a", 0.1, 0.95, rising=False)][::order]
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_inv_1", set())
    assert summary.delay_ratio == 0.7
    assert summary.slew_ratio == 0.95
    assert summary.worst["a"].slew.rising is False
    assert summary.stale == []


def test_a_listed_slew_miss_keeps_the_delay_counted():
    items = [outcome("short", 0.8, 3.1), outcome("ladder", 0.2, 0.4)]
    excluded = {("path_slew", "short", "tt_1p20V_25C", "sg13g2_inv_1")}
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_inv_1", excluded)
    assert summary.delay_ratio == 0.8
    assert summary.slew_ratio == 0.4
    assert not summary.passes("short") and summary.passes("ladder")


def test_listings_at_another_corner_or_driver_change_nothing():
    items = [outcome("short", 0.8, 3.1)]
    excluded = {("path_slew", "short", "ss_1p08V_125C", "sg13g2_inv_1"),
                ("path_slew", "short", "tt_1p20V_25C", "sg13g2_buf_8")}
    assert summarise(items, "tt_1p20V_25C", "sg13g2_inv_1", excluded).slew_ratio == 3.1


def test_a_listed_path_that_passes_or_is_not_timed_is_stale():
    items = [outcome("ladder", 0.5, 0.5)]
    excluded = {("path", "ladder", "tt_1p20V_25C", "sg13g2_inv_1"),
                ("path_slew", "tree", "tt_1p20V_25C", "sg13g2_inv_1")}
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_inv_1", excluded)
    assert summary.stale == ["path ladder", "path_slew tree (not timed here)"]


def test_a_net_whose_pi_the_proof_lists_still_counts_and_is_not_written():
    items = [outcome("coupled@held_high", 0.4, 0.5), outcome("ladder", 0.2, 0.3)]
    excluded = {("pi", "coupled@held_high", "tt_1p20V_25C", "sg13g2_inv_1")}
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_inv_1", excluded)
    assert (summary.delay_ratio, summary.slew_ratio) == (0.4, 0.5)
    assert not summary.passes("coupled@held_high") and summary.passes("ladder")
    assert "pi listed by the proof" in summary.text()


def test_nothing_measured_fails():
    with pytest.raises(SimulationError, match="measured nothing"):
        summarise([], "tt_1p20V_25C", "sg13g2_inv_1", set())


def test_the_report_reads_records_and_refuses_a_garbled_one(tmp_path):
    write_csv(tmp_path / "tt_1p20V_25C" / "sg13g2_inv_1.csv", [outcome("short_metal2_4sinks", 0.4, 2.0)])
    text = render(read_records(tmp_path), "a test", set())
    assert "| sg13g2_inv_1 | tt_1p20V_25C | 0.400 (short_metal2_4sinks) |" in text
    assert "| sg13g2_inv_1 | tt_1p20V_25C | 0.400 | 2.000 |" in text

    path = tmp_path / "tt_1p20V_25C" / "sg13g2_inv_1.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1].replace(",0.4000,", ",x,")]) + "\n")
    with pytest.raises(InputError, match=r"sg13g2_inv_1.csv:2: a ratio is not a number"):
        read_records(tmp_path)
    path.write_text("label,net\nshort,short\n")
    with pytest.raises(InputError, match="not a paths record"):
        read_records(tmp_path)
    with pytest.raises(InputError, match="no paths records"):
        read_records(Path(tmp_path) / "empty")


def test_a_path_just_past_max_capacitance_or_max_transition_is_not_timed():
    from types import SimpleNamespace

    from avtrunc import config
    from avtrunc.liberty import read_library
    from avtrunc.paths.command import past_limits
    from avtrunc.paths.design import Copy
    from avtrunc.proof.points import Point

    library = read_library(Path(__file__).resolve().parent.parent / "liberty" / "avtrunc_sg13g2_tt_1p20V_25C.lib")
    arc = config.load().drivers["sg13g2_buf_8"]
    pins = library.cells["sg13g2_buf_8"].pins
    most_load, most_slew = pins["X"].max_capacitance, pins["A"].max_transition

    def copy(load, slew):
        return Copy(1, None, Point(slew, 0.0), SimpleNamespace(total_capacitance=load))

    assert past_limits(library, arc, copy(most_load, most_slew)) == ""
    assert "past max_capacitance 2.4 pF" in past_limits(library, arc, copy(most_load * 1.0001, most_slew))
    assert "past max_transition 20 ns" in past_limits(library, arc, copy(most_load, most_slew * 1.0001))


def test_a_listed_path_leaves_out_both_figures():
    items = [outcome("tree@heavy_sinks", 1000.0, 1000.0), outcome("ladder", 0.2, 0.4)]
    excluded = {("path", "tree@heavy_sinks", "tt_1p20V_25C", "sg13g2_buf_8")}
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_buf_8", excluded)
    assert (summary.delay_ratio, summary.slew_ratio) == (0.2, 0.4)
    assert summary.stale == []


def test_missing_rows_list_a_delay_miss_under_path_and_a_slew_miss_alone_under_path_slew(tmp_path):
    from avtrunc.paths.report import missing_rows

    items = [outcome("short", 1.8, 3.1), outcome("ladder", 0.2, 1.4), outcome("tree", 0.3, 0.9)]
    write_csv(tmp_path / "tt_1p20V_25C" / "sg13g2_inv_1.csv", items)
    rows = missing_rows(read_records(tmp_path), set(), "a test run")
    assert [row.split()[0] for row in rows] == ["excluded:path:short:tt_1p20V_25C:sg13g2_inv_1",
                                                "excluded:path_slew:ladder:tt_1p20V_25C:sg13g2_inv_1"]
    assert "path delay ratio 1.80" in rows[0] and "receiver-pin slew ratio 1.40" in rows[1]
    listed = {("path", "short", "tt_1p20V_25C", "sg13g2_inv_1"), ("path_slew", "ladder", "tt_1p20V_25C", "sg13g2_inv_1")}
    assert missing_rows(read_records(tmp_path), listed, "a test run") == []


def test_a_net_is_written_only_where_its_stress_points_pass_too():
    items = [outcome("tree", 0.2, 0.3), outcome("tree@heavy_sinks", 1000.0, 1000.0), outcome("ladder", 0.2, 0.3),
             outcome("coupled@held_low", 0.2, 0.3), outcome("coupled_spaced@held_low", 2.0, 0.3)]
    summary = summarise(items, "tt_1p20V_25C", "sg13g2_buf_8", set())
    assert not summary.passes("tree") and summary.passes("ladder")
    assert summary.passes("coupled@held_low") and not summary.passes("coupled_spaced@held_low")
    assert not summary.passes("magic")


@pytest.mark.parametrize("words, needle", [
    (["--corner", "nokit_1p20V_25C"], "no corner named 'nokit_1p20V_25C'"),
    (["--corner", "tt_1p20V_25C", "--liberty-dir", "nokit_liberty"],
     "nokit_liberty/avtrunc_sg13g2_tt_1p20V_25C.lib: missing Liberty of corner tt_1p20V_25C"),
    (["--corner", "tt_1p20V_25C", "--driver", "sg13g2_a221oi_1"],
     "sg13g2_a221oi_1 left out of our Liberty at tt_1p20V_25C, so its paths are left out there with it"),
    ([], "no corner: give --corner"),
])
def test_bad_input_is_one_line_and_leaves_no_folder(tmp_path, capsys, monkeypatch, words, needle):
    from avtrunc import cli

    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    if "--driver" not in words:
        words = ["--driver", "sg13g2_inv_1", *words]
    folder = tmp_path / "run"
    code = cli.main(["paths", *words, "--dir", str(folder), "--records", str(tmp_path / "records")])
    err = capsys.readouterr().err
    assert code != 0 and needle in err
    assert len(err.strip().splitlines()) == 1
    assert not folder.exists() and not (tmp_path / "records").exists()
