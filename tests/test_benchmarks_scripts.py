import importlib.util
import tomllib
from pathlib import Path

import pytest

from avtrunc.cases.design import read_netlist

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benchmarks" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


least_blocks = load("least_blocks")
doubled_length = load("doubled_length")
proof_cost = load("proof_cost")
reduce_design = load("reduce_design")

BENCH_OUTPUT = """\
model  net or stress point                 worst delay   worst slew  listed
prima  ladder_metal1_5mm                        1.0330       1.4690  no
prima  tree_metal2_4sinks@heavy_sinks           0.0003 (at least)       0.0002  no
prima_delay_ratio = 1.0330
"""


def test_configuration_copy_sets_prima_alone_and_the_block_count():
    text = (ROOT / "config" / "avtrunc.toml").read_text()
    text = text.replace("[prima.blocks_by_net]\n", "[prima.blocks_by_net]\nladder_metal1_5mm = 4\n")
    for blocks in (1, 3):
        data = tomllib.loads(least_blocks.configuration(text, blocks))
        assert data["proof"]["models"] == ["prima"]
        assert data["prima"]["blocks"] == blocks
        assert data["prima"]["blocks_by_net"] == {}
        assert [case["name"] for case in data["case"]] == [case["name"] for case in tomllib.loads(text)["case"]]


def test_configuration_without_a_block_count_is_refused():
    text = (ROOT / "config" / "avtrunc.toml").read_text().replace("blocks = 2\n", "")
    with pytest.raises(SystemExit, match="could not set the block count"):
        least_blocks.configuration(text, 2)


def test_worst_ratios_read_from_the_bench_table():
    found = least_blocks.worst(BENCH_OUTPUT)
    assert found == {"ladder_metal1_5mm": (1.033, 1.469), "tree_metal2_4sinks@heavy_sinks": (0.0003, 0.0002)}
    with pytest.raises(SystemExit, match="no PRIMA line"):
        least_blocks.worst("pi  ladder_metal1_5mm  0.1  0.2  no\n")


def test_run_count_line():
    found = proof_cost.RUNS.search("proof behind x\nngspice runs: 36 simulated, 1 from the cache\n")
    assert found.groups() == ("36", "1")
    assert proof_cost.RUNS.search("ngspice runs: 36 simulated\n") is None


def test_generated_design_reads_back_with_coupled_nets(tmp_path):
    netlist, spef = reduce_design.write_design(tmp_path, 12, 1)
    assert reduce_design.netlist_text(12, 1) == netlist.read_text()
    parsed = read_netlist(netlist)
    cells = [cell for cell, _ in parsed.cells.values()]
    assert len(cells) == 12
    assert reduce_design.FLOP in cells
    assert set(cells) <= set(reduce_design.GATES) | {reduce_design.FLOP}
    nets, coupled = reduce_design.count_nets(spef)
    assert nets == len(parsed.nets) == 12 + 4
    assert coupled == nets - 2


def test_configuration_copy_sets_the_share_limit():
    text = (ROOT / "config" / "avtrunc.toml").read_text()
    assert tomllib.loads(reduce_design.configuration(text, 1.0))["reduce"]["coupled_pi_max_share"] == 1.0
    with pytest.raises(reduce_design.BenchmarkError, match="could not set"):
        reduce_design.configuration(text.replace("coupled_pi_max_share", "share"), 1.0)


def test_doubled_length_changes_xn0_alone():
    text = "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1\nXP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1\n"
    changed = doubled_length.doubled(text).splitlines()
    assert changed[0] == "XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=260.00n ng=1"
    assert changed[1] == text.splitlines()[1]
    with pytest.raises(SystemExit, match="not found once"):
        doubled_length.doubled(text.replace("XN0", "XN1"))
