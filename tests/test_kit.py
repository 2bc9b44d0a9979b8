import shutil
from pathlib import Path

import pytest

from avtrunc import kit
from avtrunc.config import Corner
from avtrunc.errors import InputError

FIXTURES = Path(__file__).parent / "fixtures"
TT = Corner("tt_1p20V_25C", "tt", 1.20, 25.0, True)
SS_LOW = Corner("ss_0p675V_125C", "ss", 0.675, 125.0, False)


def fake_kit(tmp_path, monkeypatch, *relatives):
    """A PDK_ROOT under tmp_path holding copies of the named kit files."""
    real = kit.kit_root()
    for relative in relatives:
        target = tmp_path / kit.KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(real / relative, target)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tmp_path / kit.KIT


def line_number(path, needle):
    return next(n for n, text in enumerate(path.read_text().splitlines(), 1) if needle in text)


# kit root

def test_kit_root_default():
    assert kit.kit_root() == Path(kit.pdk_root()) / "ihp-sg13g2"
    assert (kit.kit_root() / "libs.ref").is_dir()


def test_missing_kit_names_path_and_kit():
    with pytest.raises(InputError) as error:
        kit.kit_root("nokit")
    assert error.value.path == str(kit.pdk_root() / "nokit")
    assert "nokit" in error.value.message


def test_installed_but_unsupported_kit(tmp_path, monkeypatch):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="not supported"):
        kit.kit_root("nokit")


def test_empty_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="ihp-sg13g2 is not installed"):
        kit.kit_root()


# model header

def test_header_equals_signoff_copy():
    lines = (FIXTURES / "signoff_header_tt_1p20V_25C.sp").read_text().splitlines()
    assert lines[0].startswith("* ")
    expected = [text.rstrip().replace("/opt/pdk/ihp-sg13g2", str(kit.kit_root())) for text in lines[1:]]
    assert kit.model_header(TT, 1).splitlines() == expected


def test_header_seed_from_configuration():
    assert ".option seed=1" in kit.model_header(TT).splitlines()
    assert ".option seed=7" in kit.model_header(TT, 7).splitlines()


def test_header_slow_low_corner():
    lines = kit.model_header(SS_LOW, 1).splitlines()
    models = kit.kit_root() / kit.MODELS
    assert lines[0] == "* ss_0p675V_125C"
    assert f".lib {models}/cornerMOSlv.lib mos_ss" in lines
    assert f".lib {models}/cornerMOShv.lib mos_ss" in lines
    assert f".lib {models}/cornerDIO.lib dio_ss" in lines
    assert lines[-2:] == [".temp 125", ".param vdd=0.675"]


@pytest.mark.parametrize("process, diode", [("ff", "dio_ff"), ("sf", "dio_tt"), ("fs", "dio_tt")])
def test_header_diode_section(process, diode):
    corner = Corner(process, process, 1.2, -40.0, False)
    lines = kit.model_header(corner, 1).splitlines()
    assert lines[1].endswith(f"cornerMOSlv.lib mos_{process}")
    assert lines[6].endswith(f"cornerDIO.lib {diode}")
    assert lines[-2] == ".temp -40"


def test_environment():
    env = kit.environment()
    assert env == {"PDK_ROOT": str(kit.pdk_root()), "PDK": "ihp-sg13g2"}
    assert (kit.kit_root() / kit.SPICEINIT).is_file()
    assert Path(env["PDK_ROOT"], env["PDK"]) == kit.kit_root()


# cell netlists

def test_inverter_netlist():
    text = kit.cell_subckt("sg13g2_inv_1")
    lines = text.splitlines()
    assert lines[0].split() == [".subckt", "sg13g2_inv_1", "Y", "A", "VDD", "VSS"]
    assert lines[-1] == ".ends"
    assert [line.split()[0] for line in lines[1:-1]] == ["XN0", "XP0"]
    assert kit.cell_ports("sg13g2_inv_1") == ["Y", "A", "VDD", "VSS"]
    assert kit.cell_ports("sg13g2_a221oi_1") == ["Y", "A1", "A2", "B1", "B2", "C1", "VDD", "VSS"]


def test_continuation_lines(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    spice = root / kit.STDCELL_SPICE
    spice.parent.mkdir(parents=True)
    spice.write_text("* cells\n.subckt sg13g2_a sg13g2_b\n.ends\n"
                     ".subckt wide Y A\n+ B VDD\n+ VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u\n+ l=130n\n.ENDS wide\n")
    assert kit.cell_ports("wide") == ["Y", "A", "B", "VDD", "VSS"]
    assert kit.cell_subckt("wide").splitlines()[-3:] == ["XN0 Y A VSS VSS sg13_lv_nmos w=1u", "+ l=130n", ".ENDS wide"]
    assert kit.cell_ports("sg13g2_a") == ["sg13g2_b"]


def test_unterminated_subckt(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, monkeypatch)
    spice = root / kit.STDCELL_SPICE
    spice.parent.mkdir(parents=True)
    spice.write_text("* cells\n.subckt open Y A\nR1 Y A 1\n")
    with pytest.raises(InputError) as error:
        kit.cell_subckt("open")
    assert (error.value.path, error.value.line) == (str(spice), 2)


def test_unknown_cell_names_file():
    with pytest.raises(InputError) as error:
        kit.cell_ports("sg13g2_inv_0")
    assert error.value.path.endswith("sg13g2_stdcell.spice")
    assert "sg13g2_inv_0" in error.value.message


def test_copy_cells(tmp_path):
    paths = kit.copy_cells(["sg13g2_inv_1", "sg13g2_buf_8"], tmp_path / "cells")
    assert [path.name for path in paths] == ["sg13g2_inv_1.sp", "sg13g2_buf_8.sp"]
    text = paths[1].read_text()
    assert text.startswith("* ")
    assert kit.cell_subckt("sg13g2_buf_8") in text


# metal data

def test_metal1_data():
    metal = kit.metal("Metal1")
    assert metal.sheet_resistance == pytest.approx(0.110)
    assert metal.area_cap == pytest.approx(35.015e-18 / 1e-12, rel=1e-6, abs=0)
    assert metal.fringe_cap == pytest.approx(39.585e-18 / 1e-6, rel=1e-6, abs=0)
    assert metal.sidewall == pytest.approx(28.735e-18, rel=1e-6, abs=0)
    assert metal.sidewall_offset == pytest.approx(-0.057e-6, rel=1e-6, abs=0)


def test_top_metal_maps_to_magic_metal7():
    metal = kit.metal("TopMetal2")
    assert metal.sheet_resistance == pytest.approx(0.011)
    assert metal.area_cap == pytest.approx(3.233e-6, rel=1e-6, abs=0)


def test_metal1_wire():
    # 0.110 * 5000 / 0.16 and 5000 * (35.015 * 0.16 + 2 * 39.585) aF
    ohm, farad = kit.wire_rc("Metal1", 0.16, 5000)
    assert ohm == pytest.approx(3437.5)
    assert farad == pytest.approx(423.862e-15, rel=1e-6, abs=0)


def test_metal2_wire():
    # 0.088 * 2000 / 0.2 and 2000 * (18.180 * 0.2 + 2 * 34.798) aF
    ohm, farad = kit.wire_rc("Metal2", 0.2, 2000)
    assert ohm == pytest.approx(880.0)
    assert farad == pytest.approx(146.464e-15, rel=1e-6, abs=0)


def test_metal2_sidewall():
    # 1000 * 40.981 / (0.21 - 0.033) aF
    assert kit.sidewall_cap("Metal2", 0.21, 1000) == pytest.approx(231.5311e-15, rel=1e-6, abs=0)


def test_unknown_layer():
    with pytest.raises(InputError, match="Metal9"):
        kit.metal("Metal9")


def metal_kit(tmp_path, monkeypatch):
    return fake_kit(tmp_path, monkeypatch, kit.ITF, kit.MAGIC_EXTRACT)


def test_layer_missing_from_itf(tmp_path, monkeypatch):
    itf = metal_kit(tmp_path, monkeypatch) / kit.ITF
    itf.write_text("\n".join(line for line in itf.read_text().splitlines() if "CONDUCTOR Metal2" not in line))
    assert kit.metal("Metal1").sheet_resistance == pytest.approx(0.110)
    with pytest.raises(InputError, match="Metal2") as error:
        kit.metal("Metal2")
    assert error.value.path == str(itf)


def test_garbled_rpsq(tmp_path, monkeypatch):
    itf = metal_kit(tmp_path, monkeypatch) / kit.ITF
    itf.write_text(itf.read_text().replace("RPSQ=0.088 }\nDIELECTRIC ox1", "RPSQ=x }\nDIELECTRIC ox1"))
    with pytest.raises(InputError) as error:
        kit.metal("Metal2")
    assert (error.value.path, error.value.line) == (str(itf), line_number(itf, "RPSQ=x"))


def test_layer_missing_from_magic(tmp_path, monkeypatch):
    tech = metal_kit(tmp_path, monkeypatch) / kit.MAGIC_EXTRACT
    tech.write_text(tech.read_text().replace("defaultperimeter   allm2 metal2 34.798", ""))
    with pytest.raises(InputError, match="defaultperimeter for metal2") as error:
        kit.metal("Metal2")
    assert error.value.path == str(tech)


def test_garbled_magic_value(tmp_path, monkeypatch):
    tech = metal_kit(tmp_path, monkeypatch) / kit.MAGIC_EXTRACT
    tech.write_text(tech.read_text().replace("defaultareacap     allm1 metal1 35.015", "defaultareacap     allm1 metal1 3x"))
    with pytest.raises(InputError) as error:
        kit.metal("Metal1")
    assert error.value.line == line_number(tech, "allm1 metal1 3x")


def test_magic_units_must_be_microns(tmp_path, monkeypatch):
    tech = metal_kit(tmp_path, monkeypatch) / kit.MAGIC_EXTRACT
    tech.write_text(tech.read_text().replace(" units\tmicrons", " units\tlambda"))
    with pytest.raises(InputError, match="microns"):
        kit.metal("Metal1")


def test_nominal_variant_in_either_order(tmp_path, monkeypatch):
    # the nominal block holds 35.015 for metal1, the high-cap block 36.926; move the latter first
    tech = metal_kit(tmp_path, monkeypatch) / kit.MAGIC_EXTRACT
    lines = tech.read_text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("variants (hrhc),(lrhc)"))
    end = next(n for n, line in enumerate(lines) if line.startswith("variants (hrlc),(lrlc)"))
    nominal = next(n for n, line in enumerate(lines) if line.startswith("variants ()") and n > 150)
    moved = lines[:nominal] + lines[start:end] + lines[nominal:start] + lines[end:]
    tech.write_text("\n".join(moved) + "\n")
    assert kit.metal("Metal1").area_cap == pytest.approx(35.015e-6, rel=1e-6, abs=0)
    assert kit.metal("Metal1").sidewall == pytest.approx(28.735e-18, rel=1e-6, abs=0)


@pytest.mark.parametrize("old, new", [
    ("defaultareacap     allm1 metal1 35.015", "defaultareacap     metal1"),
    ("defaultareacap     allm1 metal1 35.015", "defaultareacap     allm1 metal1"),
    ("defaultperimeter   allm1 metal1 39.585", "defaultperimeter   allm1 metal1"),
    ("defaultsidewall    allm1 metal1 28.735 -0.057", "defaultsidewall    allm1 metal1 28.735"),
])
def test_short_magic_rule(tmp_path, monkeypatch, old, new):
    tech = metal_kit(tmp_path, monkeypatch) / kit.MAGIC_EXTRACT
    text = tech.read_text()
    assert text.count(old) >= 1
    tech.write_text(text.replace(old, new, 1))
    with pytest.raises(InputError, match="fewer than") as error:
        kit.metal("Metal1")
    short = next(n for n, line in enumerate(tech.read_text().splitlines(), 1) if line.strip() == new.strip())
    assert (error.value.path, error.value.line) == (str(tech), short)
    assert kit.metal("Metal2").area_cap == pytest.approx(18.180e-6, rel=1e-6, abs=0)
