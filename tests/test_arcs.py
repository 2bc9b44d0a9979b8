from pathlib import Path

import pytest

from avtrunc import config, kit, liberty
from avtrunc.errors import InputError, line_of
from avtrunc.liberty.library import Timing
from avtrunc.proof.arcs import check_arc, check_arcs

FAULTS = Path(__file__).parent / "cases" / "arcs" / "faults.lib"
DRIVERS = {
    "sg13g2_inv_1": "negative_unate",
    "sg13g2_buf_8": "positive_unate",
    "sg13g2_nand3_1": "negative_unate",
    "sg13g2_a221oi_1": "negative_unate",
    "sg13g2_mux2_2": "positive_unate",
    "sg13g2_xnor2_1": "negative_unate",
}


@pytest.fixture(scope="module")
def library():
    return liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))


def edited(tmp_path, cell, old, new):
    """The committed configuration with one edit inside the [driver.CELL] table."""
    text = config.DEFAULT.read_text()
    start = text.index(f"[driver.{cell}]")
    end = text.index("\n[", start)
    block = text[start:end]
    assert old in block
    path = tmp_path / "avtrunc.toml"
    path.write_text(text[:start] + block.replace(old, new, 1) + text[end:])
    return config.load(path)


def extended(tmp_path, cell, side, sense):
    """The committed configuration with one more driver arc, A to Y."""
    path = tmp_path / "avtrunc.toml"
    path.write_text(config.DEFAULT.read_text()
                    + f'\n[driver.{cell}]\ninput = "A"\noutput = "Y"\nsense = "{sense}"\nside = {side}\n')
    return config.load(path)


def kit_timing_line(cell, when):
    """Line of the timing group of cell whose when is given, found by a plain text scan of the kit file."""
    lines = kit.kit_file(kit.TYPICAL_LIBERTY).read_text().splitlines()
    start = next(n for n, text in enumerate(lines) if text.strip() == f"cell ({cell}) {{")
    at = next(n for n in range(start, len(lines)) if lines[n].strip() == f'when : "{when}";')
    return next(n for n in range(at, start, -1) if lines[n].strip() == "timing () {") + 1


def fails(cfg, cell, library):
    with pytest.raises(InputError) as error:
        check_arc(cfg, cell, library)
    assert (error.value.path, error.value.line) == (str(cfg.path), line_of(cfg.path, f"[driver.{cell}]"))
    assert cell in error.value.message
    return error.value.message


# kit timing groups

def test_timing_groups_of_a_kit_pin(library):
    timing = library.pin("sg13g2_xnor2_1", "Y").timing
    assert [(group.related, group.sense, group.kind, group.when) for group in timing if "A" in group.related] == [
        (("A",), "positive_unate", "combinational", "B"),
        (("A",), "non_unate", "combinational", None),
        (("A",), "negative_unate", "combinational", "!B"),
    ]
    assert timing[2].line == kit_timing_line("sg13g2_xnor2_1", "!B")
    assert library.pin("sg13g2_xnor2_1", "A").timing == ()


def test_related_pin_lists_several_pins():
    timing = liberty.read_library(FAULTS).pin("and_shared", "Y").timing
    line = line_of(FAULTS, 'related_pin : "A B"') - 1
    assert timing[0] == Timing(("A", "B"), "positive_unate", "combinational", None, line)


# declared arcs

def test_declared_arcs_match_the_kit(library):
    cfg = config.load(config.DEFAULT)
    assert {cell: arc.sense for cell, arc in cfg.drivers.items()} == DRIVERS
    assert check_arcs(cfg, [*cfg.drivers, "sg13g2_inv_1"], library) == DRIVERS


def test_default_library_is_the_typical_liberty():
    cfg = config.load(config.DEFAULT)
    assert check_arc(cfg, "sg13g2_xnor2_1") == "negative_unate"


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="not installed"):
        check_arcs(config.load(config.DEFAULT), ["sg13g2_inv_1"])


# senses

def test_swapped_sense_names_both(tmp_path, library):
    cfg = edited(tmp_path, "sg13g2_xnor2_1", 'sense = "negative_unate"', 'sense = "positive_unate"')
    message = fails(cfg, "sg13g2_xnor2_1", library)
    assert "pin A" in message
    assert "declared positive_unate" in message
    assert f"{library.path}:{kit_timing_line('sg13g2_xnor2_1', '!B')} is negative_unate" in message


def test_conditional_group_with_side_high(tmp_path, library):
    cfg = edited(tmp_path, "sg13g2_xnor2_1", 'sense = "negative_unate"\nside = {B = 0}',
                 'sense = "positive_unate"\nside = {B = 1}')
    assert check_arc(cfg, "sg13g2_xnor2_1", library) == "positive_unate"

    cfg = edited(tmp_path, "sg13g2_xnor2_1", "side = {B = 0}", "side = {B = 1}")
    message = fails(cfg, "sg13g2_xnor2_1", library)
    assert "declared negative_unate" in message
    assert f"{library.path}:{kit_timing_line('sg13g2_xnor2_1', 'B')} is positive_unate" in message


def test_sense_that_is_not_unate(tmp_path, library):
    cfg = edited(tmp_path, "sg13g2_inv_1", 'sense = "negative_unate"', 'sense = "non_unate"')
    assert "non_unate" in fails(cfg, "sg13g2_inv_1", library)


def test_only_group_non_unate(tmp_path):
    cfg = extended(tmp_path, "xnor_plain", "{B = 0}", "negative_unate")
    message = fails(cfg, "xnor_plain", liberty.read_library(FAULTS))
    assert "declared negative_unate" in message
    assert f"{FAULTS}:{line_of(FAULTS, 'timing_sense : non_unate') - 2} is non_unate" in message


def test_condition_on_the_arc_input_never_holds(tmp_path):
    cfg = extended(tmp_path, "and_shared", "{B = 1}", "positive_unate")
    assert check_arc(cfg, "and_shared", liberty.read_library(FAULTS)) == "positive_unate"


# faults of the Liberty

@pytest.mark.parametrize("cell, at, words", [
    ("inv_unsensed", "cell (inv_unsensed)", "no timing_sense"),
    ("inv_untimed", "cell (inv_untimed)", "no timing group related to pin A"),
])
def test_liberty_fault_names_file_and_line(tmp_path, cell, at, words):
    cfg = extended(tmp_path, cell, "{}", "negative_unate")
    with pytest.raises(InputError, match=words) as error:
        check_arc(cfg, cell, liberty.read_library(FAULTS))
    lines = FAULTS.read_text().splitlines()
    start = line_of(FAULTS, at)
    group = "timing () {" if cell == "inv_unsensed" else "pin (Y) {"
    expected = next(n for n in range(start, len(lines) + 1) if lines[n - 1].strip() == group)
    assert (error.value.path, error.value.line) == (str(FAULTS), expected)


# pins and side levels

def test_side_input_left_out(tmp_path, library):
    cfg = edited(tmp_path, "sg13g2_a221oi_1", "side = {A2 = 1, B1 = 0, B2 = 0, C1 = 0}",
                 "side = {A2 = 1, B1 = 0, B2 = 0}")
    assert "C1" in fails(cfg, "sg13g2_a221oi_1", library)


@pytest.mark.parametrize("cell, old, new", [
    ("sg13g2_inv_1", 'input = "A"', 'input = "NOPE"'),
    ("sg13g2_nand3_1", "side = {B = 1, C = 1}", "side = {B = 1, C = 1, NOPE = 0}"),
    ("sg13g2_buf_8", 'output = "X"', 'output = "NOPE"'),
])
def test_made_up_pin(tmp_path, library, cell, old, new):
    assert "NOPE" in fails(edited(tmp_path, cell, old, new), cell, library)


@pytest.mark.parametrize("cell, old, new, pin", [
    ("sg13g2_inv_1", 'output = "Y"', 'output = "A"', "A"),
    ("sg13g2_nand3_1", "side = {B = 1, C = 1}", "side = {B = 1, C = 1, Y = 1}", "Y"),
    ("sg13g2_nand3_1", "side = {B = 1, C = 1}", "side = {B = 1, C = 1, A = 0}", "A"),
])
def test_wrong_direction_or_own_pin(tmp_path, library, cell, old, new, pin):
    assert f"pin {pin} " in fails(edited(tmp_path, cell, old, new), cell, library)


def test_side_state_leaves_output_stuck(tmp_path, library):
    cfg = edited(tmp_path, "sg13g2_nand3_1", "side = {B = 1, C = 1}", "side = {B = 0, C = 1}")
    assert "stays at 1" in fails(cfg, "sg13g2_nand3_1", library)


@pytest.mark.parametrize("level", ["2", "-1", "true", "0.5"])
def test_level_not_0_or_1(tmp_path, library, level):
    cfg = edited(tmp_path, "sg13g2_nand3_1", "side = {B = 1, C = 1}", f"side = {{B = 1, C = {level}}}")
    assert "side input C is held at" in fails(cfg, "sg13g2_nand3_1", library)


def test_cell_missing_from_the_liberty(tmp_path):
    cfg = extended(tmp_path, "nokit_inv_1", "{}", "negative_unate")
    assert "has no cell nokit_inv_1" in fails(cfg, "nokit_inv_1", liberty.read_library(FAULTS))


def test_a_receiver_arc_of_a_case_is_held_against_the_kit_too():
    from dataclasses import replace
    from avtrunc import config as configuration
    from avtrunc.proof.arcs import check_arc

    cfg = configuration.load()
    good = cfg.receiver_arc("short_metal2_4sinks", "ld3:C")
    assert (good.cell, good.input, good.side) == ("sg13g2_nand3_1", "C", {"A": 1, "B": 1})
    assert check_arc(cfg, good.cell, arc=good) == "negative_unate"
    blocked = replace(good, side={"A": 1, "B": 0})
    with pytest.raises(InputError, match=r"receiver sg13g2_nand3_1 on pin C: "):
        check_arc(cfg, blocked.cell, arc=blocked)
