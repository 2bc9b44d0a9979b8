import pytest

from avtrunc.errors import InputError, SimulationError
from avtrunc.proof.bench import Outcome
from avtrunc.proof.measurement import Comparison
from avtrunc.proof.records import summarise
from avtrunc.proof.pending import check, exclusions, rows


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_is_sound():
    assert check("signoff/pending") == []


def test_accuracy_row_on_the_list_fails(tmp_path):
    path = write(tmp_path, "unbuilt:x:y  a reason\nnets:spec:pi_delay_inv_1  not yet\n")
    assert check(path) == []     # a spec row name is not a figure name
    path = write(tmp_path, "unbuilt:x:y  a reason\nnets:spec:pi_delay_ratio  slow\n")
    problems = check(path)
    assert len(problems) == 1 and ":2:" in problems[0]
    assert check(write(tmp_path, "unbuilt:opensta:path_ratio  later\n"))


@pytest.mark.parametrize("key", ["drivers:arcs", "drivers:arcs:sg13g2_inv_1/tt_1p20V_25C/delay/A-Y/rise/between",
                                 "drivers:reference:tt_1p20V_25C/plain", "drivers:goals:kit_median_error_tt_pct"])
def test_liberty_accuracy_row_fails(tmp_path, key):
    assert check(write(tmp_path, f"{key}  later\n"))


def test_missing_cell_row_is_no_accuracy_row(tmp_path):
    assert check(write(tmp_path, "drivers:liberty:sg13g2_mux2_2/tt_1p20V_25C/present  issue 18\n")) == []


def test_exclusion_rows(tmp_path):
    path = write(tmp_path, "excluded:pi:ladder_metal1_5mm:tt_1p20V_25C:sg13g2_buf_8  delay ratio 1.2\n")
    assert exclusions(path) == {("pi", "ladder_metal1_5mm", "tt_1p20V_25C", "sg13g2_buf_8")}


def test_stress_exclusion_and_unknown_model(tmp_path):
    path = write(tmp_path, "excluded:pi:tree@heavy:tt:sg13g2_buf_8  delay ratio 3.5\n")
    assert exclusions(path) == {("pi", "tree@heavy", "tt", "sg13g2_buf_8")}
    path = write(tmp_path, "unbuilt:a:b  fine\nexcluded:nokit:tree:tt:sg13g2_buf_8  delay ratio 3.5\n")
    with pytest.raises(InputError, match=r":2: .*unknown model nokit"):
        exclusions(path)


@pytest.mark.parametrize("text, line", [
    ("unbuilt:a:b  fine\nexcluded:pi:net:corner  delay ratio 1.2\n", 2),
    ("excluded:pi:net:corner:sg13g2_inv_1  too slow\n", 1),
    ("unbuilt:a:b  fine\n\nlonely_key\n", 3),
])
def test_garbled_rows_name_their_line(tmp_path, text, line):
    path = write(tmp_path, text)
    with pytest.raises(InputError) as caught:
        exclusions(path)
    assert f"{path}:{line}:" in str(caught.value)


def test_missing_list_fails(tmp_path):
    with pytest.raises(InputError):
        exclusions(tmp_path / "nothing")
    with pytest.raises(InputError):
        rows(tmp_path / "nothing")


def outcome(label, delay, slew, model="pi"):
    return Outcome(model, label, label.split("@")[0], 1e-9, 1e-13, "ld1:A", True, 1e-9, 1e-9,
                   Comparison(delay, slew))


def test_worst_over_nets_in_both_orders():
    first = [outcome("a", 0.4, 0.9), outcome("b", 0.7, 0.2)]
    for outcomes in (first, first[::-1]):
        summary = summarise(outcomes, "pi", "tt", "inv", set())
        assert (summary.delay_ratio, summary.slew_ratio, summary.stale) == (0.7, 0.9, [])


def test_worst_of_one_label_in_both_orders():
    first = [outcome("a", 0.4, 0.9), outcome("a", 0.7, 0.2)]
    for outcomes in (first, first[::-1]):
        worst = summarise(outcomes, "pi", "tt", "inv", set()).worst["a"]
        assert (worst.delay.delay_ratio, worst.slew.slew_ratio) == (0.7, 0.9)


def test_listed_net_is_left_out_and_judged_per_driver():
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.7, 0.2)]
    listed = {("pi", "b", "tt", "buf")}
    # listed behind another driver only: b still counts here and fails
    summary = summarise(outcomes, "pi", "tt", "inv", listed)
    assert summary.delay_ratio == 1.7 and summary.stale == []
    summary = summarise(outcomes, "pi", "tt", "buf", listed)
    assert summary.delay_ratio == 0.4 and summary.stale == []


def test_stress_miss_keeps_the_grid_points_counted():
    outcomes = [outcome("tree", 0.8, 0.3), outcome("tree@heavy", 3.5, 3.5), outcome("other", 0.2, 0.9)]
    summary = summarise(outcomes, "pi", "tt", "buf", {("pi", "tree@heavy", "tt", "buf")})
    assert (summary.delay_ratio, summary.slew_ratio, summary.stale) == (0.8, 0.9, [])
    # unlisted, the stress point's miss shows on the row
    assert summarise(outcomes, "pi", "tt", "buf", set()).delay_ratio == 3.5


def test_exclusion_of_another_model_does_not_apply():
    outcomes = [outcome("a", 1.4, 0.3), outcome("a", 0.2, 0.1, model="prima")]
    summary = summarise(outcomes, "pi", "tt", "inv", {("prima", "a", "tt", "inv")})
    assert summary.delay_ratio == 1.4 and summary.stale == []
    summary = summarise(outcomes, "prima", "tt", "inv", {("prima", "a", "tt", "inv")})
    assert summary.stale == ["a"]


def test_listed_net_that_passes_is_stale():
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.0, 0.2)]
    assert summarise(outcomes, "pi", "tt", "inv", {("pi", "b", "tt", "inv")}).stale == ["b"]
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.001, 0.2)]
    assert summarise(outcomes, "pi", "tt", "inv", {("pi", "b", "tt", "inv")}).stale == []
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 0.2, 1.001)]
    assert summarise(outcomes, "pi", "tt", "inv", {("pi", "b", "tt", "inv")}).stale == []


def test_listed_net_not_proven_is_reported():
    summary = summarise([outcome("a", 0.4, 0.3)], "pi", "tt", "inv", {("pi", "gone", "tt", "inv")})
    assert summary.stale == ["gone (not proven here)"]


def test_listed_net_outside_the_bench_is_not_judged():
    # a bench run on some cases says nothing of another case's rows, but a held state or stress
    # point of one of its own cases that it never proved is stale
    listed = {("pi", "c@held_low", "tt", "inv"), ("pi", "a@held_high", "tt", "inv")}
    summary = summarise([outcome("a", 0.4, 0.3)], "pi", "tt", "inv", listed, {"a"})
    assert summary.stale == ["a@held_high (not proven here)"]
    summary = summarise([outcome("a", 0.4, 0.3)], "pi", "tt", "inv", listed, {"a", "c"})
    assert summary.stale == ["a@held_high (not proven here)", "c@held_low (not proven here)"]


def test_nothing_measured_fails():
    with pytest.raises(SimulationError):
        summarise([], "pi", "tt", "inv", set())
    with pytest.raises(SimulationError):
        summarise([outcome("a", 0.4, 0.3, model="prima")], "pi", "tt", "inv", set())
