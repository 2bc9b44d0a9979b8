import dataclasses
from pathlib import Path

import pytest

from avtrunc import config, kit, liberty
from avtrunc.config import Corner
from avtrunc.errors import InputError
from avtrunc.liberty.reader import _strip_comments

CASES = Path(__file__).parent / "cases" / "liberty"
TT = Corner("tt_1p20V_25C", "tt", 1.20, 25.0, True, "sg13g2_stdcell_typ_1p20V_25C.lib")
SS_LOW = Corner("ss_0p675V_125C", "ss", 0.675, 125.0, False)


def liberty_head(tmp_path, edit=None):
    """The kit Liberty's header and its first cell, with one line edited."""
    lines = kit.kit_file(kit.TYPICAL_LIBERTY).read_text().splitlines()
    first_cell = next(n for n, text in enumerate(lines) if text.strip().startswith("cell ("))
    lines = lines[:first_cell + 1] + ["  }", "}"]
    text = "\n".join(lines) + "\n"
    if edit:
        old, new = edit
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "head.lib"
    path.write_text(text)
    return path


def line_number(path, needle):
    return next(n for n, text in enumerate(path.read_text().splitlines(), 1) if needle in text)


# Liberty header

def test_kit_liberty_header():
    header = liberty.read_header()
    assert header.time == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert header.capacitance == pytest.approx(1e-12, rel=1e-6, abs=0)
    assert header.resistance == pytest.approx(1e3, rel=1e-6, abs=0)
    assert header.voltage == pytest.approx(1.0, rel=1e-6, abs=0)
    assert (header.input_rise, header.input_fall, header.output_rise, header.output_fall) == (0.5, 0.5, 0.5, 0.5)
    assert (header.slew_lower_rise, header.slew_lower_fall) == (0.2, 0.2)
    assert (header.slew_upper_rise, header.slew_upper_fall) == (0.8, 0.8)
    assert header.slew_derate == 1.0


def test_header_copy_reads_like_kit(tmp_path):
    path = liberty_head(tmp_path)
    assert liberty.read_header(path) == dataclasses.replace(liberty.read_header(), path=str(path))


@pytest.mark.parametrize("old, new, scale", [
    ('time_unit : "1ns"', 'time_unit : "1ps"', ("time", 1e-12)),
    ('time_unit : "1ns"', 'time_unit : "10ps"', ("time", 1e-11)),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,ff)", ("capacitance", 1e-15)),
    ('pulling_resistance_unit : "1kohm"', 'pulling_resistance_unit : "1ohm"', ("resistance", 1.0)),
    ('voltage_unit : "1V"', 'voltage_unit : "1mV"', ("voltage", 1e-3)),
    ("slew_lower_threshold_pct_rise : 20", "slew_lower_threshold_pct_rise : 10", ("slew_lower_rise", 0.1)),
    ("slew_upper_threshold_pct_fall : 80", "slew_upper_threshold_pct_fall : 90", ("slew_upper_fall", 0.9)),
    ("input_threshold_pct_fall : 50", "input_threshold_pct_fall : 40", ("input_fall", 0.4)),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5", ("slew_derate", 0.5)),
])
def test_header_other_units(tmp_path, old, new, scale):
    header = liberty.read_header(liberty_head(tmp_path, (old, new)))
    assert getattr(header, scale[0]) == pytest.approx(scale[1], rel=1e-6, abs=0)


def test_header_without_derate(tmp_path):
    path = liberty_head(tmp_path, ("slew_derate_from_library : 1;", ""))
    assert liberty.read_header(path).slew_derate == 1.0


@pytest.mark.parametrize("old, new, needle", [
    ('time_unit : "1ns"', 'time_unit : "1xs"', "time_unit"),
    ('time_unit : "1ns"', 'time_unit : "ns"', "time_unit"),
    ("capacitive_load_unit (1,pf)", "capacitive_load_unit (1,pv)", "capacitive_load_unit"),
    ('pulling_resistance_unit : "1kohm"', 'pulling_resistance_unit : "1kfarad"', "pulling_resistance_unit"),
    ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : fifty", "input_threshold_pct_rise"),
    ("slew_upper_threshold_pct_rise : 80", "slew_upper_threshold_pct_rise : 100", "slew_upper_threshold_pct_rise"),
    ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 0", "slew_lower_threshold_pct_fall"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 1.01", "slew_derate_from_library"),
])
def test_garbled_header_names_file_and_line(tmp_path, old, new, needle):
    path = liberty_head(tmp_path, (old, new))
    with pytest.raises(InputError) as error:
        liberty.read_header(path)
    assert error.value.path == str(path)
    assert error.value.line == line_number(path, needle)
    assert str(error.value).startswith(f"{path}:{error.value.line}: ")


@pytest.mark.parametrize("attribute", ["time_unit", "capacitive_load_unit", "output_threshold_pct_rise",
                                       "slew_lower_threshold_pct_rise"])
def test_missing_header_attribute(tmp_path, attribute):
    text = liberty_head(tmp_path).read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith(attribute))
    path = liberty_head(tmp_path, (line + "\n", ""))
    with pytest.raises(InputError, match=attribute) as error:
        liberty.read_header(path)
    assert error.value.line == line_number(path, "library (")


def test_header_stops_at_first_cell(tmp_path):
    # time_unit moved into the first cell is not part of the header
    path = liberty_head(tmp_path, ('  time_unit : "1ns";\n', ""))
    text = path.read_text().replace("  }\n}\n", '    time_unit : "1ns";\n  }\n}\n')
    path.write_text(text)
    with pytest.raises(InputError, match="no time_unit"):
        liberty.read_header(path)


def test_commented_attribute_is_ignored(tmp_path):
    path = liberty_head(tmp_path, ('  time_unit : "1ns";', '  /* time_unit : "1ns"; */'))
    with pytest.raises(InputError, match="no time_unit"):
        liberty.read_header(path)


# index grid

def test_inverter_index_grid():
    slews, loads = liberty.index_grid("sg13g2_inv_1")
    assert slews == pytest.approx([s * 1e-9 for s in (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)],
                                  rel=1e-6, abs=0)
    assert loads == pytest.approx([c * 1e-12 for c in (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)],
                                  rel=1e-6, abs=0)


def test_buffer_has_its_own_loads():
    _, loads = liberty.index_grid("sg13g2_buf_8")
    assert loads[-1] == pytest.approx(2.4e-12, rel=1e-6, abs=0)


TEMPLATE_LIB = """library (small) {
  capacitive_load_unit (1,ff);
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (grid) {
    variable_1 : VARIABLE_1;
    variable_2 : VARIABLE_2;
    index_1 ("1, 2");
    index_2 ("10, 20, 30");
  }
  cell (one) {
    pin (Y) {
      timing () {
        cell_fall (grid) {
          index_1 ("7, 8");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_rise (grid) {
OWN_INDEX          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
}
"""


def small_lib(tmp_path, swapped=False, own_index=""):
    variables = ["input_net_transition", "total_output_net_capacitance"]
    if swapped:
        variables.reverse()
    text = TEMPLATE_LIB.replace("VARIABLE_1", variables[0]).replace("VARIABLE_2", variables[1])
    path = tmp_path / "small.lib"
    path.write_text(text.replace("OWN_INDEX", own_index))
    return path


def test_grid_from_template(tmp_path):
    slews, loads = liberty.index_grid("one", small_lib(tmp_path))
    assert slews == pytest.approx([1e-12, 2e-12], rel=1e-6, abs=0)
    assert loads == pytest.approx([10e-15, 20e-15, 30e-15], rel=1e-6, abs=0)


def test_grid_template_with_swapped_axes(tmp_path):
    slews, loads = liberty.index_grid("one", small_lib(tmp_path, swapped=True))
    assert slews == pytest.approx([10e-12, 20e-12, 30e-12], rel=1e-6, abs=0)
    assert loads == pytest.approx([1e-15, 2e-15], rel=1e-6, abs=0)


def test_grid_own_index_wins(tmp_path):
    own = '          index_1 ("3, 4");\n'
    slews, loads = liberty.index_grid("one", small_lib(tmp_path, own_index=own))
    assert slews == pytest.approx([3e-12, 4e-12], rel=1e-6, abs=0)
    assert loads == pytest.approx([10e-15, 20e-15, 30e-15], rel=1e-6, abs=0)


def test_grid_garbled_index(tmp_path):
    path = small_lib(tmp_path, own_index='          index_1 ("3, four");\n')
    with pytest.raises(InputError) as error:
        liberty.index_grid("one", path)
    assert error.value.line == line_number(path, '"3, four"')


def test_grid_unknown_template(tmp_path):
    path = small_lib(tmp_path)
    path.write_text(path.read_text().replace("cell_rise (grid)", "cell_rise (nogrid)"))
    with pytest.raises(InputError, match="nogrid") as error:
        liberty.index_grid("one", path)
    assert error.value.line == line_number(path, "cell_rise (nogrid)")


def test_grid_unknown_cell(tmp_path):
    with pytest.raises(InputError, match="no cell named two"):
        liberty.index_grid("two", small_lib(tmp_path))




# comment stripping

@pytest.mark.parametrize("lines, kept", [
    (["a /* b */ c"], ["a  c"]),
    (["/* b */ c"], [" c"]),
    (["/**/x"], ["x"]),
    (["a/*1*/b/*2*/c"], ["abc"]),
    (["x /* y", "still inside", "z */ w"], ["x ", "", " w"]),
    (["/* y", "z */"], ["", ""]),
    (["no comment"], ["no comment"]),
])
def test_strip_comments(lines, kept):
    assert list(_strip_comments(lines)) == kept


def test_attribute_commented_at_line_start(tmp_path):
    # a commented 1ps at column 0 ahead of the real 1ns must not count
    path = liberty_head(tmp_path, ('  time_unit : "1ns";', '/* time_unit : "1ps"; */ time_unit : "1ns";'))
    assert liberty.read_header(path).time == pytest.approx(1e-9, rel=1e-6, abs=0)


# cells and pins

PINS = CASES / "pins.lib"


def test_kit_pin_capacitance():
    # sg13g2_inv_1 pin A reads "capacitance : 0.00286745;" in pF in the kit's typical Liberty
    library = liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    assert library.pin_capacitance("sg13g2_inv_1", "A") == pytest.approx(2.86745e-15, rel=1e-12, abs=0)
    assert library.pin("sg13g2_inv_1", "Y").direction == "output"
    assert library.pin("sg13g2_dfrbp_1", "CLK").capacitance == pytest.approx(2.79631e-15, rel=1e-12, abs=0)
    assert len(library.cells) == 84


def test_small_library_pins():
    library = liberty.read_library(PINS)
    assert list(library.cells) == ["two_in", "quoted"]
    two_in = library.cells["two_in"]
    assert list(two_in.pins) == ["Y", "A", "B", "C", "D", "int_node"]
    assert [two_in.pins[name].capacitance for name in "ABCD"] == pytest.approx([2.5e-15, 2.5e-15, 1.25e-15, 3e-15],
                                                                             rel=1e-6, abs=0)
    assert two_in.pins["D"].line == line_number(PINS, "pin (D)")
    assert two_in.pins["int_node"].direction == "internal"
    quoted = library.cells["quoted"]
    assert {name: pin.direction for name, pin in quoted.pins.items()} == {"Q[0]": "output", "Q[1]": "output",
                                                                         "E": "inout"}
    assert library.pin_capacitance("quoted", "E") == pytest.approx(0.5e-15, rel=1e-6, abs=0)


def test_unknown_cell_names_the_liberty():
    library = liberty.read_library(PINS)
    with pytest.raises(InputError, match="no cell named nokit_inv_1") as error:
        library.pin_capacitance("nokit_inv_1", "A")
    assert error.value.path == str(PINS)


def test_unknown_pin_names_the_cell_line():
    library = liberty.read_library(PINS)
    with pytest.raises(InputError, match="cell two_in has no pin Z") as error:
        library.pin_capacitance("two_in", "Z")
    assert (error.value.path, error.value.line) == (str(PINS), line_number(PINS, "cell (two_in)"))


def test_pin_without_capacitance():
    library = liberty.read_library(PINS)
    with pytest.raises(InputError, match="pin Y of cell two_in gives no capacitance") as error:
        library.pin_capacitance("two_in", "Y")
    assert error.value.line == line_number(PINS, "pin (Y)")


def copy_pins(tmp_path, old, new):
    text = PINS.read_text()
    assert old in text
    path = tmp_path / "pins.lib"
    path.write_text(text.replace(old, new, 1))
    return path


def test_cache_follows_the_file(tmp_path):
    path = copy_pins(tmp_path, "capacitance : 0.5;", "capacitance : 0.5;")
    first = liberty.read_library(path)
    assert liberty.read_library(path) is first
    path.write_text(path.read_text().replace("capacitance : 0.5;", "capacitance : 0.75;"))
    assert liberty.read_library(path).pin_capacitance("quoted", "E") == pytest.approx(0.75e-15, rel=1e-6, abs=0)


GARBLED_PINS = [
    ("capacitance : 2.5;", "capacitance : 2.5x;", "capacitance : 2.5x", "cannot be read"),
    ("capacitance : 2.5;", "capacitance : -2.5;", "capacitance : -2.5", "cannot be read"),
    ("direction : input; capacitance : 2.5;", "direction : sideways;", "direction : sideways", "unknown direction"),
    ("    pin (int_node) {", "    pin (int_node) { {", "pin (int_node)", "where an attribute or group name belongs"),
    ('  cell ("quoted") {', '  cell ("two_in") {', 'cell ("two_in") {', "defined twice"),
    ("pin (A, B)", "pin (A, A)", "pin (A, A)", "pin A twice"),
    ("area : 5.4;", "area 5.4;", "area 5.4", r"not ':' or '\('"),
    ('"!(A&B)"', '"!(A&B)', 'function : "!(A&B)', "never closed"),
]


@pytest.mark.parametrize("old, new, needle, words", GARBLED_PINS)
def test_garbled_pins_name_file_and_line(tmp_path, old, new, needle, words):
    path = copy_pins(tmp_path, old, new)
    with pytest.raises(InputError, match=words) as error:
        liberty.read_library(path)
    assert (error.value.path, error.value.line) == (str(path), line_number(path, needle))


def test_stray_brace_names_its_line(tmp_path):
    # without its '{' the pin's attributes fall into the cell, so the error is at the last '}'
    path = copy_pins(tmp_path, "pin(C){", "pin(C)")
    with pytest.raises(InputError, match="'}' closes no group") as error:
        liberty.read_library(path)
    assert error.value.line == len(path.read_text().splitlines())


def test_unclosed_group_names_its_line(tmp_path):
    path = copy_pins(tmp_path, "  }\n}\n", "  }\n")
    with pytest.raises(InputError, match="group library is never closed") as error:
        liberty.read_library(path)
    assert error.value.line == line_number(path, "library (pins)")


def test_file_ends_inside_parentheses(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text(PINS.read_text().split("cell (two_in")[0] + "cell (two_in")
    with pytest.raises(InputError, match="ends inside the parentheses of cell") as error:
        liberty.read_library(path)
    assert error.value.line == line_number(path, "cell (two_in")


def test_missing_liberty(tmp_path):
    with pytest.raises(InputError, match="cannot read the Liberty file") as error:
        liberty.read_library(tmp_path / "absent.lib")
    assert error.value.path == str(tmp_path / "absent.lib")


def test_library_without_cells(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text(PINS.read_text().split("  cell (two_in)")[0] + "}\n")
    with pytest.raises(InputError, match="no cells") as error:
        liberty.read_library(path)
    assert error.value.line == line_number(path, "library (pins)")


# Liberty of a corner

def test_kit_liberty_of_configured_corners():
    settings = config.load()
    assert liberty.kit_liberty(TT) == kit.kit_file(kit.TYPICAL_LIBERTY)
    slow = liberty.kit_liberty(settings.corner("ss_1p08V_125C"))
    assert slow.name == "sg13g2_stdcell_slow_1p08V_125C.lib"
    # slow sg13g2_inv_1 pin A reads "capacitance : 0.0027026;"
    assert liberty.read_library(slow).pin_capacitance("sg13g2_inv_1", "A") == pytest.approx(2.7026e-15, rel=1e-6, abs=0)


def test_corner_without_kit_liberty():
    with pytest.raises(InputError, match="ships no Liberty for corner ss_0p675V_125C; give --liberty"):
        liberty.kit_liberty(SS_LOW)


def test_cell_area_is_kept():
    library = liberty.read_library(PINS)
    assert library.cells["two_in"].area == 5.4
    assert library.cells["quoted"].area is None


@pytest.mark.parametrize("value", ["wide", "-1", "inf"])
def test_garbled_area_names_its_line(tmp_path, value):
    path = tmp_path / "area.lib"
    path.write_text(PINS.read_text().replace("area : 5.4;", f"area : {value};"))
    with pytest.raises(InputError, match="area of cell two_in cannot be read") as error:
        liberty.read_library(path)
    assert error.value.line == line_number(PINS, "area : 5.4;")
