import re

import pytest

from avtrunc.errors import InputError
from avtrunc.liberty.cut import keep_cells

THREE = "tests/cases/cut/three.lib"


def names(text, kind):
    return re.findall(rf"^\s*{kind} \((\S+)\)", text, re.M)


def test_named_cells_stay_with_their_templates():
    text = keep_cells(THREE, ["cell_ab"])
    assert names(text, "cell") == ["cell_ab"]
    # cell_a's template goes although its name starts like cell_ab's, and a template of no cell stays
    assert names(text, "lu_table_template") == ["delay_cell_ab_0", "shared"]
    assert 'comment : "braces { inside a string } stay";' in text
    assert text.count("{") == text.count("}")


def test_order_of_the_named_cells_does_not_matter():
    assert keep_cells(THREE, ["cell_b", "cell_a"]) == keep_cells(THREE, ["cell_a", "cell_b"])
    assert names(keep_cells(THREE, ["cell_b", "cell_a"]), "cell") == ["cell_a", "cell_b"]


def test_every_cell_kept_gives_the_file_back():
    assert keep_cells(THREE, ["cell_a", "cell_ab", "cell_b"]) == open(THREE).read()


def test_a_missing_cell_is_an_error():
    with pytest.raises(InputError, match=r"three.lib: no cell nokit_inv_1 in the file"):
        keep_cells(THREE, ["cell_a", "nokit_inv_1"])


@pytest.mark.parametrize("text, line, message", [
    ("library (x) {\n  cell (a) {\n  }\n}\n}\n", 5, "closes no group"),
    ("library (x) {\n  cell (a) {\n  }\n", None, "never closed"),
    ("library (x) {\n  /* open\n  cell (a) {\n  }\n}\n", 2, "comment that is never closed"),
    ('library (x) {\n  comment : "open;\n  cell (a) {\n  }\n}\n', 2, "string that is never closed"),
])
def test_garbled_files_name_their_line(tmp_path, text, line, message):
    path = tmp_path / "garbled.lib"
    path.write_text(text)
    with pytest.raises(InputError, match=message) as error:
        keep_cells(path, ["a"])
    assert error.value.path == str(path) and error.value.line == line


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(InputError, match="cannot read"):
        keep_cells(tmp_path / "nokit.lib", ["a"])
