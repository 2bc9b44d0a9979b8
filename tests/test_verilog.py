import itertools
import textwrap

import pytest

from avtrunc import kit, liberty
from avtrunc.errors import InputError, line_of
from avtrunc.liberty.function import parse_function
from avtrunc.liberty.verilog import first_difference, truth_table

# cell, output, inputs, output for every vector with the first input most significant
KIT_CELLS = [
    ("sg13g2_inv_1", "Y", ("A",), "10"),
    ("sg13g2_buf_8", "X", ("A",), "01"),
    ("sg13g2_nand3_1", "Y", ("A", "B", "C"), "11111110"),
    ("sg13g2_a221oi_1", "Y", ("A1", "A2", "B1", "B2", "C1"), "10101000 10101000 10101000 00000000"),
    ("sg13g2_mux2_2", "X", ("A0", "A1", "S"), "00011011"),
    ("sg13g2_xnor2_1", "Y", ("A", "B"), "1001"),
]


def outputs(table):
    return "".join(str(table.evaluate(dict(zip(table.inputs, levels))))
                   for levels in itertools.product((0, 1), repeat=len(table.inputs)))


def write(tmp_path, text, name="cells.v"):
    path = tmp_path / name
    path.write_text(textwrap.dedent(text))
    return path


def assert_names(error, path, needle):
    assert error.value.path == str(path)
    assert error.value.line == line_of(path, needle)


# kit cells

@pytest.mark.parametrize("cell, output, inputs, expected", KIT_CELLS)
def test_kit_truth_table(cell, output, inputs, expected):
    table = truth_table(cell, output)
    assert table.inputs == inputs
    assert outputs(table) == expected.replace(" ", "")


@pytest.mark.parametrize("cell, output", [(cell, output) for cell, output, _, _ in KIT_CELLS])
def test_kit_liberty_function_agrees(cell, output):
    library = liberty.read_library(kit.kit_file(kit.TYPICAL_LIBERTY))
    assert first_difference(library.function(cell, output), truth_table(cell, output)) is None


@pytest.mark.parametrize("cell, text, vector", [
    ("sg13g2_nand3_1", "!(A&B)", {"A": 1, "B": 1, "C": 0}),
    ("sg13g2_xnor2_1", "A^B", {"A": 0, "B": 0}),
])
def test_wrong_function_found(cell, text, vector):
    function = parse_function(text, ["A", "B", "C"], "wrong.lib", 1, f"cell {cell} pin Y function")
    assert first_difference(function, truth_table(cell, "Y")) == vector


def test_sequential_cell_refused():
    with pytest.raises(InputError, match="ihp_dff_r is a sequential UDP") as error:
        truth_table("sg13g2_dfrbp_1", "Q")
    assert error.value.path.endswith("sg13g2_udp.v")
    assert error.value.line is not None


# netlist walk

def test_instances_out_of_order(tmp_path):
    path = write(tmp_path, """\
        `timescale 1ns/10ps
        module nand_late (Y, A, B);
          output Y;
          input A, B;
          wire inner;  /* driven below
                          its reader */
          not (Y, inner);
          and (inner, A, B);  // after its reader
          specify
            (A => Y) = (0.0, 0.0);
          endspecify
        endmodule
        """)
    assert outputs(truth_table("nand_late", "Y", verilog=path)) == "1110"


# bad inputs

def test_unknown_cell(tmp_path):
    path = write(tmp_path, "module other (Y, A);\n  output Y;\n  input A;\n  buf (Y, A);\nendmodule\n")
    with pytest.raises(InputError, match="no module named sg13g2_missing_1") as error:
        truth_table("sg13g2_missing_1", "Y", verilog=path)
    assert error.value.path == str(path)
    assert error.value.line is None


def test_loop(tmp_path):
    path = write(tmp_path, """\
        module loop (Y, A, B);
          output Y;
          input A, B;
          wire p, q;
          and (p, A, q);
          or (q, p, B);
          buf (Y, q);
        endmodule
        """)
    with pytest.raises(InputError, match=r"combinational loop \(q -> p -> q\)") as error:
        truth_table("loop", "Y", verilog=path)
    assert_names(error, path, "and (p")


def test_undriven_net(tmp_path):
    path = write(tmp_path, """\
        module open_input (Y, A);
          output Y;
          input A;
          wire floating;
          and (Y, A, floating);
        endmodule
        """)
    with pytest.raises(InputError, match="net floating of cell open_input has no driver") as error:
        truth_table("open_input", "Y", verilog=path)
    assert_names(error, path, "and (Y")


def test_udp_vector_without_row(tmp_path):
    udp = write(tmp_path, """\
        primitive short_mux (z, a, b, s);
          output z;
          input a, b, s;
          table
            1 ? 0 : 1;
            0 ? 0 : 0;
            ? 1 1 : 1;
          endtable
        endprimitive
        """, "udp.v")
    path = write(tmp_path, """\
        module mux (X, A0, A1, S);
          output X;
          input A0, A1, S;
          short_mux (X, A0, A1, S);
        endmodule
        """)
    with pytest.raises(InputError, match="no row of short_mux's table matches a=0 b=0 s=1") as error:
        truth_table("mux", "X", verilog=path, udp=udp)
    assert_names(error, udp, "table")


def test_udp_row_giving_x(tmp_path):
    path = write(tmp_path, """\
        primitive vague (z, a);
          output z;
          input a;
          table
            0 : 0;
            1 : x;
          endtable
        endprimitive
        module cell (Y, A);
          output Y;
          input A;
          vague (Y, A);
        endmodule
        """)
    with pytest.raises(InputError, match="vague gives x for a=1") as error:
        truth_table("cell", "Y", verilog=path, udp=path)
    assert_names(error, path, "1 : x")


def test_unknown_primitive(tmp_path):
    path = write(tmp_path, """\
        module majority (Y, A, B, C);
          output Y;
          input A, B, C;
          maj3 (Y, A, B, C);
        endmodule
        """)
    with pytest.raises(InputError, match="maj3 is neither a gate primitive") as error:
        truth_table("majority", "Y", verilog=path)
    assert_names(error, path, "maj3 (")


def test_garbled_line(tmp_path):
    path = write(tmp_path, """\
        module garbled (Y, A, B);
          output Y;
          input A, B;
          nand (Y A, B);
        endmodule
        """)
    with pytest.raises(InputError, match="expected ',' or '\\)' in the nand instance, found 'A'") as error:
        truth_table("garbled", "Y", verilog=path)
    assert_names(error, path, "nand (")
