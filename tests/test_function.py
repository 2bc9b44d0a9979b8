import itertools
from pathlib import Path

import pytest

from avtrunc import kit, liberty
from avtrunc.errors import InputError
from avtrunc.liberty.function import parse_function

PINS = Path(__file__).parent / "cases" / "liberty" / "pins.lib"
WHERE = ("cells.lib", 12, "cell two_in pin Y function")


def parse(text, names=("A", "B", "C", "D")):
    return parse_function(text, names, *WHERE)


def table(text, names=("A", "B", "C")):
    """The function's output for every vector in binary counting order, the first name most significant."""
    function = parse(text, names)
    return [function.evaluate(dict(zip(names, levels))) for levels in itertools.product((0, 1), repeat=len(names))]


def line_number(path, needle):
    return next(n for n, text in enumerate(Path(path).read_text().splitlines(), 1) if needle in text)


# operators

@pytest.mark.parametrize("text, expected", [
    ("A", [0, 0, 1, 1]),
    ("!A", [1, 1, 0, 0]),
    ("A'", [1, 1, 0, 0]),
    ("A&B", [0, 0, 0, 1]),
    ("A*B", [0, 0, 0, 1]),
    ("A B", [0, 0, 0, 1]),
    ("A|B", [0, 1, 1, 1]),
    ("A+B", [0, 1, 1, 1]),
    ("A^B", [0, 1, 1, 0]),
    ("(A)(B)", [0, 0, 0, 1]),
    ("!(A*B)", [1, 1, 1, 0]),
    ("(A+B)'", [1, 0, 0, 0]),
    ("!A'", [0, 0, 1, 1]),
    ("!!A", [0, 0, 1, 1]),
])
def test_each_operator(text, expected):
    assert table(text, ("A", "B")) == expected


@pytest.mark.parametrize("text, same", [
    ("!A*B+C", "((!A)*B)+C"),
    ("A+B*C", "A+(B*C)"),
    ("A^B*C", "(A^B)*C"),
    ("A*B^C", "A*(B^C)"),
    ("A+B^C", "A+(B^C)"),
    ("A B+C", "(A*B)+C"),
    ("A'B", "(!A)*B"),
    ("!A^B", "(!A)^B"),
    ("A^B^C", "(A^B)^C"),
])
def test_precedence(text, same):
    assert table(text) == table(same)


def test_precedence_against_python():
    for a, b, c in itertools.product((0, 1), repeat=3):
        levels = {"A": a, "B": b, "C": c}
        assert parse("!A*B+C").evaluate(levels) == (((1 - a) & b) | c)
        assert parse("A^B").evaluate(levels) == a ^ b
        assert parse("A'").evaluate(levels) == 1 - a


@pytest.mark.parametrize("text, level", [("0", 0), ("1", 1), ("!0", 1), ("1'", 0), ("A*0", 0), ("A+1", 1)])
def test_constants(text, level):
    assert parse(text).evaluate({"A": 1}) == level
    assert parse(text).evaluate({"A": 0}) == level


def test_names_in_order_and_bus_bits():
    assert parse("(S0*A1)+(!S0*A0)", ["A0", "A1", "S0"]).names == ("S0", "A1", "A0")
    assert parse("Q[0]^Q[1]", ["Q[0]", "Q[1]"]).evaluate({"Q[0]": 1, "Q[1]": 0}) == 1
    assert parse("1").names == ()


def test_evaluation_needs_every_level():
    with pytest.raises(ValueError, match="needs a level for B"):
        parse("A*B").evaluate({"A": 1})
    with pytest.raises(ValueError, match="not 0 or 1"):
        parse("A").evaluate({"A": 2})


# bad input

@pytest.mark.parametrize("text, words", [
    ("", "is empty"),
    ("   ", "is empty"),
    ("(A*B", "never closed"),
    ("A*B)", "closes no"),
    ("((A)", "never closed"),
    ("A*", "ends where a pin"),
    ("A+*B", "'\\*' where a pin"),
    ("!", "ends where a pin"),
    ("A^^B", "'\\^' where a pin"),
    ("A*Z", "names Z, which the cell does not have"),
    ("A#B", "has '#'"),
    ("2", "has '2'"),
    ("A'B'C)", "closes no"),
])
def test_bad_function_names_file_line_and_cell(text, words):
    with pytest.raises(InputError, match=words) as error:
        parse(text)
    assert (error.value.path, error.value.line) == ("cells.lib", 12)
    assert str(error.value).startswith("cells.lib:12: cell two_in pin Y function ")


def test_any_name_when_no_names_are_given():
    assert parse_function("X1*nokit_pin", None, *WHERE).names == ("X1", "nokit_pin")


# functions from a Liberty file

def test_every_kit_function_parses():
    library = liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    parsed = 0
    for cell in library.cells.values():
        for pin in cell.pins.values():
            if pin.direction == "output":
                assert pin.function or pin.state_function, f"{cell.name} {pin.name}"
            for attribute in ("function", "three_state", "state_function"):
                if getattr(pin, attribute) is not None:
                    assert library.function(cell.name, pin.name, attribute).text == getattr(pin, attribute)
                    parsed += 1
    # 81 output functions, 6 three_state and 2 state_function attributes
    assert parsed == 89


def test_kit_pins_keep_their_functions():
    library = liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    assert library.pin("sg13g2_nand2_1", "Y").function == "!(A*B)"
    assert library.pin("sg13g2_nand2_1", "A").function is None
    assert library.pin("sg13g2_tiehi", "L_HI").function == "1"
    assert library.pin("sg13g2_ebufn_2", "Z").three_state == "TE_B"
    assert library.pin("sg13g2_lgcp_1", "GCLK").state_function == "CLK * int_GATE"
    assert library.pin("sg13g2_dfrbp_1", "Q_N").function == "IQN"
    nand = library.function("sg13g2_a21oi_1", "Y")
    assert [nand.evaluate({"A1": a1, "A2": a2, "B1": b1})
            for a1, a2, b1 in itertools.product((0, 1), repeat=3)] == [1, 0, 1, 0, 1, 0, 0, 0]


def test_kit_sequential_cells():
    library = liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    sequential = {name for name, cell in library.cells.items() if cell.sequential}
    assert {"sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "sg13g2_sdfbbp_1", "sg13g2_lgcp_1"} <= sequential
    assert not sequential & {"sg13g2_nand2_1", "sg13g2_tiehi", "sg13g2_mux2_1", "sg13g2_ebufn_2"}
    assert len(sequential) == 16
    assert library.cells["sg13g2_dfrbp_1"].states == ("IQ", "IQN")
    assert library.cells["sg13g2_lgcp_1"].states == ("int_GATE",)
    assert library.function("sg13g2_dfrbp_1", "Q").names == ("IQ",)


BANKS = """  cell (plain) {
    pin (Y) { direction : output; function : "A B"; }
    pin (A) { direction : input; }
    pin (B) { direction : input; }
  }
  cell (flop) {
    ff (IQ, IQN) { next_state : "D"; clocked_on : "CLK"; }
    pin (Q) { direction : output; function : "IQ"; }
  }
  cell (flops) {
    ff_bank (IQ, IQN, 4) { next_state : "D"; clocked_on : "CLK"; }
  }
  cell (latch) {
    latch (IQ, IQN) { data_in : "D"; enable : "G"; }
  }
  cell (latches) {
    latch_bank (IQ, IQN, 4) { data_in : "D"; enable : "G"; }
  }
  cell (table) {
    statetable ("CLK EN", "int_EN") { table : "L L : - : L"; }
  }
}
"""


def test_every_storage_group_makes_a_cell_sequential(tmp_path):
    path = tmp_path / "banks.lib"
    path.write_text(PINS.read_text().split("  cell (two_in)")[0] + BANKS)
    library = liberty.read_library(path)
    assert {name: cell.sequential for name, cell in library.cells.items()} == {
        "plain": False, "flop": True, "flops": True, "latch": True, "latches": True, "table": True}
    assert library.cells["flops"].states == ("IQ", "IQN")
    assert library.cells["table"].states == ("int_EN",)
    assert library.pin("plain", "Y").function == "A B"
    assert library.function("plain", "Y").evaluate({"A": 1, "B": 1}) == 1


def test_small_library_function():
    library = liberty.read_library(PINS)
    nand = library.function("two_in", "Y")
    assert [nand.evaluate({"A": a, "B": b}) for a, b in itertools.product((0, 1), repeat=2)] == [1, 1, 1, 0]
    assert library.function("two_in", "A") is None
    assert not library.cells["two_in"].sequential


@pytest.mark.parametrize("new, words", [
    ('"!(A&Z)"', "names Z, which the cell does not have"),
    ('"!(A&B"', "never closed"),
    ('""', "is empty"),
])
def test_bad_function_in_a_liberty_names_its_line(tmp_path, new, words):
    path = tmp_path / "pins.lib"
    path.write_text(PINS.read_text().replace('"!(A&B)"', new, 1))
    library = liberty.read_library(path)
    with pytest.raises(InputError, match=words) as error:
        library.function("two_in", "Y")
    assert (error.value.path, error.value.line) == (str(path), line_number(path, "function :"))
    assert "cell two_in pin Y function" in str(error.value)


def test_unknown_function_attribute():
    with pytest.raises(ValueError, match="not a function attribute"):
        liberty.read_library(PINS).function("two_in", "Y", "timing")
