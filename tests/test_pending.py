import pytest

from avtrunc.errors import InputError
from avtrunc.proof.bench import Outcome, summarise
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


def test_exclusion_rows(tmp_path):
    path = write(tmp_path, "excluded:pi:ladder_metal1_5mm:tt_1p20V_25C:sg13g2_buf_8  delay ratio 1.2\n")
    assert exclusions(path) == {("ladder_metal1_5mm", "tt_1p20V_25C", "sg13g2_buf_8")}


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


def outcome(net, delay, slew):
    return Outcome(net, 1e-9, 1e-13, "ld1:A", True, 1e-9, 1e-9, delay_ratio=delay, slew_ratio=slew)


def test_worst_over_nets_in_both_orders():
    first = [outcome("a", 0.4, 0.9), outcome("b", 0.7, 0.2)]
    for outcomes in (first, first[::-1]):
        delay, slew, _, stale = summarise(outcomes, "tt", "inv", set())
        assert (delay, slew, stale) == (0.7, 0.9, [])


def test_listed_net_is_left_out_and_judged_per_driver():
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.7, 0.2)]
    listed = {("b", "tt", "buf")}
    # listed behind another driver only: b still counts here and fails
    delay, _, _, stale = summarise(outcomes, "tt", "inv", listed)
    assert delay == 1.7 and stale == []
    delay, _, _, stale = summarise(outcomes, "tt", "buf", listed)
    assert delay == 0.4 and stale == []


def test_listed_net_that_passes_is_stale():
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.0, 0.2)]
    _, _, _, stale = summarise(outcomes, "tt", "inv", {("b", "tt", "inv")})
    assert stale == ["b"]
    outcomes = [outcome("a", 0.4, 0.3), outcome("b", 1.001, 0.2)]
    _, _, _, stale = summarise(outcomes, "tt", "inv", {("b", "tt", "inv")})
    assert stale == []


def test_listed_net_not_proven_is_reported():
    _, _, _, stale = summarise([outcome("a", 0.4, 0.3)], "tt", "inv", {("gone", "tt", "inv")})
    assert stale == ["gone (not proven here)"]


def test_nothing_measured_fails():
    with pytest.raises(Exception):
        summarise([], "tt", "inv", set())
