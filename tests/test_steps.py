# The transient step setting of the proof and of characterisation

import pytest

from avtrunc import config
from avtrunc.errors import InputError
from avtrunc.spice import steps


def test_points_a_window_cap_the_step():
    assert steps.parse(100) == 100
    assert steps.transient(2e-9, 5e-9, 1000) == "tran 2e-12 5e-09 0 2e-12"
    # a window of 4 ns at 500 points: a 8 ps step, whatever the run's length
    assert steps.transient(4e-9, 9e-9, 500) == "tran 8e-12 9e-09 0 8e-12"


def test_ngspice_control_takes_the_whole_run_as_its_largest_step():
    assert steps.parse("ngspice") == "ngspice"
    assert steps.transient(2e-9, 5e-9, "ngspice") == f"tran {2e-9 / steps.PRINT_POINTS:.6g} 5e-09 0 5e-09"


@pytest.mark.parametrize("value", [99, 0, -1000, 1000.0, True, "fast", "", None, [1000]])
def test_a_garbled_setting_is_refused(value):
    with pytest.raises(ValueError, match="time_points must be a whole number"):
        steps.parse(value)


@pytest.mark.parametrize("section", ["[proof]", "[library]"])
@pytest.mark.parametrize("value", ["99", '"fast"', "1e3", "true"])
def test_a_garbled_setting_in_the_configuration_names_its_line(tmp_path, section, value):
    text = open(config.DEFAULT).read()
    start = text.index(f"\n{section}\n")
    line = text.index("\ntime_points = ", start) + 1
    old = text[line:text.index("\n", line)]
    path = tmp_path / "steps.toml"
    path.write_text(text[:line] + f"time_points = {value}" + text[line + len(old):])
    number = path.read_text()[:line].count("\n") + 1
    with pytest.raises(InputError) as caught:
        config.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{number}: {section} time_points must be a whole number")
    assert "\n" not in message


@pytest.mark.parametrize("section", ["[proof]", "[library]"])
def test_a_missing_setting_is_an_error_at_its_section(tmp_path, section):
    text = open(config.DEFAULT).read()
    start = text.index(f"\n{section}\n")
    line = text.index("\ntime_points = ", start) + 1
    path = tmp_path / "steps.toml"
    path.write_text(text[:line] + text[text.index("\n", line) + 1:])
    number = path.read_text()[:start + 1].count("\n") + 1
    with pytest.raises(InputError) as caught:
        config.load(path)
    assert str(caught.value) == f"{path}:{number}: {section}: missing key 'time_points'"


def test_ngspice_control_and_the_least_count_load(tmp_path):
    text = open(config.DEFAULT).read()
    start = text.index("\n[library]\n")
    line = text.index("\ntime_points = ", start) + 1
    end = text.index("\n", line)
    path = tmp_path / "steps.toml"
    path.write_text(text[:line] + 'time_points = "ngspice"' + text[end:])
    assert config.load(path).library["time_points"] == "ngspice"
    path.write_text(text[:line] + "time_points = 100" + text[end:])
    assert config.load(path).library["time_points"] == 100
