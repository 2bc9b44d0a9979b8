import tomllib

import pytest

from avtrunc import config
from avtrunc.errors import InputError


def test_corners_equal_the_locked_ones():
    cfg = config.load()
    ours = [(c.name, c.process, c.vdd, c.temp) for c in cfg.corners]
    for locked in ("signoff/nets.limits.toml", "signoff/drivers.limits.toml"):
        data = tomllib.loads(open(locked).read())
        assert ours == [(c["name"], c["process"], c["vdd"], c["temp"]) for c in data["corner"]]


def test_drivers_equal_the_locked_cells():
    cfg = config.load()
    data = tomllib.loads(open("signoff/drivers.limits.toml").read())
    assert list(cfg.drivers) == data["library"]["cells"]


def test_supplies_and_slow_corners():
    cfg = config.load()
    assert (cfg.nominal, cfg.low) == (1.20, 0.75)
    for corner in cfg.corners:
        if corner.process == "ss":
            nominal = cfg.nominal if corner.vdd > 1 else cfg.low
            assert corner.vdd == pytest.approx(0.9 * nominal)
            assert corner.temp == 125


def test_garbled_configuration_names_the_line(tmp_path):
    text = open(config.DEFAULT).read().replace('process = "ss"', 'process = ss', 1)
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(InputError) as caught:
        config.load(path)
    line = next(n for n, t in enumerate(text.splitlines(), 1) if t == "process = ss")
    assert f"{path}:{line}:" in str(caught.value)


def test_missing_key_and_bad_supply(tmp_path):
    text = open(config.DEFAULT).read()
    path = tmp_path / "bad.toml"
    path.write_text(text.replace("low = 0.75\n", ""))
    with pytest.raises(InputError, match="low"):
        config.load(path)
    path.write_text(text.replace("vdd = 0.675", "vdd = 0.25"))
    with pytest.raises(InputError, match="outside"):
        config.load(path)
    path.write_text(text.replace("vdd = 0.675", "vdd = 0.3"))
    assert config.load(path).corner("ss_0p675V_125C").vdd == 0.3


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        config.load(tmp_path / "none.toml")


def test_branch_from_an_unknown_parent(tmp_path):
    text = open(config.DEFAULT).read().replace('from = "trunk_b", length_um = 200.0', 'from = "trunk_c", length_um = 200.0')
    path = tmp_path / "bad.toml"
    path.write_text(text)
    with pytest.raises(InputError, match="trunk_c"):
        config.load(path)
