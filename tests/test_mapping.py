import re
from pathlib import Path

import pytest

from avtrunc import config, kit
from avtrunc.characterize import command, probe
from avtrunc.errors import InputError, SimulationError
from avtrunc.liberty import read_library
from avtrunc.liberty.mapping import MappingError, check_netlist, map_design, truth_table

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "liberty"
CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN = CASES / "parity_vote.v"
TOP = "parity_vote"
SELECT = CASES / "select_aoi.v"
SELECT_TOP = "select_aoi"
DESIGNS = ((DESIGN, TOP), (SELECT, SELECT_TOP))
# the new cells that each design is written to use
MEANT_FOR = {TOP: ("sg13g2_xnor2_1",), SELECT_TOP: ("sg13g2_mux2_2", "sg13g2_a221oi_1")}
CORNERS = ("tt_1p20V_25C", "ss_1p08V_125C", "tt_0p75V_25C", "ss_0p675V_125C")
CELLS = ("sg13g2_inv_1", "sg13g2_buf_8", "sg13g2_nand3_1")
NEW_CELLS = ("sg13g2_a221oi_1", "sg13g2_mux2_2", "sg13g2_xnor2_1")
DRIVERS = CELLS + NEW_CELLS

# inverter, buffer and three-input NAND, inputs in pin order
NEEDED = {
    "inverter": (1, 0),
    "buffer": (0, 1),
    "nand3": (1, 1, 1, 1, 1, 1, 1, 0),
}


def cut_liberty(source, target, cells):
    """A Liberty with the header of source and only the named cell groups."""
    lines = Path(source).read_text().splitlines()
    first = next(number for number, text in enumerate(lines) if text.strip().startswith("cell ("))
    kept = lines[:first]
    for cell in cells:
        start = next(number for number, text in enumerate(lines) if text.strip() == f"cell ({cell}) {{")
        depth = 0
        for end in range(start, len(lines)):
            depth += lines[end].count("{") - lines[end].count("}")
            if depth == 0:
                break
        kept += lines[start:end + 1]
    target.write_text("\n".join(kept + ["}"]) + "\n")
    return target


def instances(text, cell):
    """(whole text, name, pins) of every instance of cell in a netlist from write_verilog."""
    pattern = re.compile(rf"^  {cell} (\S+) \(\n((?:    \.\w+\([^)]*\),?\n)+)  \);\n", re.M)
    return [(match.group(0), match.group(1), dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(2))))
            for match in pattern.finditer(text)]


# our corner files

@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    runs = {}

    # a missing file fails the test itself, where a fixture would only report an error
    def run(corner, design=DESIGN, top=TOP):
        liberty = LIBERTY / f"avtrunc_sg13g2_{corner}.lib"
        if not liberty.is_file():
            pytest.fail(f"{liberty} is missing, so the mapping check cannot run")
        if (corner, top) not in runs:
            folder = tmp_path_factory.mktemp(f"{corner}_{top}")
            runs[corner, top] = liberty, map_design(liberty, design, top, folder / "map"), folder
        return runs[corner, top]

    return run


@pytest.mark.parametrize("corner", CORNERS)
def test_design_maps_onto_our_cells_only(mapped, corner):
    liberty, mapping, _ = mapped(corner)
    library = read_library(liberty)
    assert mapping.netlist.is_file()
    assert sum(mapping.cells.values()) >= 24
    assert set(mapping.cells) <= set(library.cells), mapping.cells


@pytest.mark.parametrize("corner", CORNERS)
def test_inverter_buffer_and_nand3_are_used(mapped, corner):
    liberty, mapping, _ = mapped(corner)
    library = read_library(liberty)
    used = {truth_table(library, cell) for cell in mapping.cells}
    for function, table in NEEDED.items():
        assert table in used, f"no {function} among {mapping.cells}"


@pytest.mark.parametrize("corner", CORNERS)
def test_netlist_is_equivalent_to_the_rtl(mapped, corner):
    liberty, mapping, folder = mapped(corner)
    assert check_netlist(liberty, DESIGN, mapping.netlist, TOP, folder / "check") == mapping.cells


def left_out(corner):
    """The cells that the committed final probe or [[library.left_out]] leaves out at a corner."""
    cfg = config.load()
    results = probe.read_results(ROOT / cfg.library["probe"])
    _, out, listed = command.kept_cells(cfg, cfg.library["cells"], cfg.corner(corner), results)
    return set(out) | set(listed)


# Look for the new cells in the file first, because without them the mapping still passes on the old three.
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("design, top", DESIGNS, ids=[TOP, SELECT_TOP])
def test_new_cells_are_used_and_equivalent(mapped, corner, design, top):
    liberty, mapping, folder = mapped(corner, design, top)
    library = read_library(liberty)
    out = left_out(corner)
    missing = [cell for cell in NEW_CELLS if cell not in library.cells and cell not in out]
    assert not missing, f"{liberty.name} has no {', '.join(missing)}"
    meant = MEANT_FOR[top]
    if not set(mapping.cells) & set(NEW_CELLS) and set(meant) <= out:
        # a listed miss: the rows drivers:liberty:CELL/CORNER/present of signoff/pending
        pytest.xfail(f"{', '.join(meant)} left out at {corner}, so {top} maps onto the other cells")
    assert set(mapping.cells) & set(NEW_CELLS), f"no new cell among {mapping.cells}"
    assert check_netlist(liberty, design, mapping.netlist, top, folder / "check") == mapping.cells


# the kit's own six cells

@pytest.fixture(scope="module")
def kit_drivers(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_drivers")
    liberty = cut_liberty(kit.kit_file(kit.TYPICAL_LIBERTY), folder / "six.lib", DRIVERS)
    return liberty, {top: map_design(liberty, design, top, folder / top)
                     for design, top in DESIGNS}


def test_kit_cut_has_conditional_and_non_unate_arcs(kit_drivers):
    liberty, _ = kit_drivers
    library = read_library(liberty)
    arcs = {cell: [arc for pin in library.cells[cell].pins.values() for arc in pin.timing] for cell in NEW_CELLS}
    assert all(any(arc.when for arc in found) for found in arcs.values())
    for cell, pin in (("sg13g2_xnor2_1", "A"), ("sg13g2_mux2_2", "S")):
        assert any(arc.sense == "non_unate" and arc.related == (pin,) for arc in arcs[cell]), cell


@pytest.mark.parametrize("design, top", DESIGNS, ids=[TOP, SELECT_TOP])
def test_kit_drivers_use_new_cells_and_stay_equivalent(kit_drivers, design, top, tmp_path):
    liberty, mappings = kit_drivers
    mapping = mappings[top]
    assert set(mapping.cells) <= set(DRIVERS), mapping.cells
    assert set(mapping.cells) & set(NEW_CELLS), f"no new cell among {mapping.cells}"
    assert check_netlist(liberty, design, mapping.netlist, top, tmp_path / "check") == mapping.cells


def test_kit_drivers_still_use_inverter_buffer_and_nand3(kit_drivers):
    liberty, mappings = kit_drivers
    library = read_library(liberty)
    used = {truth_table(library, cell) for cell in mappings[TOP].cells}
    for function, table in NEEDED.items():
        assert table in used, f"no {function} among {mappings[TOP].cells}"


def test_kit_drivers_are_all_exercised(kit_drivers):
    _, mappings = kit_drivers
    used = {cell for mapping in mappings.values() for cell in mapping.cells}
    assert used == set(DRIVERS), {top: mapping.cells for top, mapping in mappings.items()}


# the check itself, on the three kit cells

@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_cells")
    liberty = cut_liberty(kit.kit_file(kit.TYPICAL_LIBERTY), folder / "three.lib", CELLS)
    return liberty, map_design(liberty, DESIGN, TOP, folder / "map")


def test_swapped_connection_fails_the_proof(kit_cells, tmp_path):
    liberty, mapping = kit_cells
    text = mapping.netlist.read_text()
    buffers = instances(text, "sg13g2_buf_8")
    first = buffers[0]
    second = next(buffer for buffer in buffers if buffer[2]["A"] != first[2]["A"])
    for (whole, _, pins), other in ((first, second), (second, first)):
        text = text.replace(whole, whole.replace(f".A({pins['A']})", f".A({other[2]['A']})"))
    assert text != mapping.netlist.read_text()
    netlist = tmp_path / "swapped.v"
    netlist.write_text(text)
    with pytest.raises(MappingError, match="not equivalent"):
        check_netlist(liberty, DESIGN, netlist, TOP, tmp_path / "check")


def test_cell_missing_from_the_liberty_fails(kit_cells, tmp_path):
    _, mapping = kit_cells
    liberty = cut_liberty(kit.kit_file(kit.TYPICAL_LIBERTY), tmp_path / "two.lib", CELLS[:2])
    with pytest.raises(MappingError, match=r"cell \S+ is sg13g2_nand3_1, not a cell of"):
        check_netlist(liberty, DESIGN, mapping.netlist, TOP, tmp_path / "check")


def test_internal_yosys_gate_fails(kit_cells, tmp_path):
    liberty, mapping = kit_cells
    text = mapping.netlist.read_text()
    whole, _, pins = instances(text, "sg13g2_inv_1")[0]
    netlist = tmp_path / "internal.v"
    netlist.write_text(text.replace(whole, f"  assign {pins['Y']} = ~{pins['A']};\n"))
    with pytest.raises(MappingError, match="an internal Yosys cell"):
        check_netlist(liberty, DESIGN, netlist, TOP, tmp_path / "check")


def test_missing_liberty_is_named(tmp_path):
    missing = tmp_path / "missing.lib"
    with pytest.raises(InputError) as error:
        map_design(missing, DESIGN, TOP, tmp_path / "map")
    assert error.value.path == str(missing)


def test_garbled_verilog_gives_the_yosys_error(kit_cells, tmp_path):
    liberty, _ = kit_cells
    garbled = tmp_path / "garbled.v"
    garbled.write_text(DESIGN.read_text().replace("assign voted =", "assign voted = =", 1))
    with pytest.raises(InputError, match="Yosys: syntax error") as error:
        map_design(liberty, garbled, TOP, tmp_path / "map")
    assert error.value.path == str(garbled)
    assert "assign voted" in garbled.read_text().splitlines()[error.value.line - 1]


def test_missing_yosys_fails(kit_cells, tmp_path, monkeypatch):
    liberty, _ = kit_cells
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="not on PATH"):
        map_design(liberty, DESIGN, TOP, tmp_path / "map")
