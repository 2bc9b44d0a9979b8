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


def test_receiver_stress_and_reduce_settings():
    cfg = config.load()
    assert cfg.receiver.cell == "sg13g2_inv_1"
    assert cfg.receiver.pin_slew == pytest.approx(0.1e-9, rel=1e-6, abs=0)
    assert [(s.name, s.driver, s.case) for s in cfg.stress] == [("heavy_sinks", "sg13g2_buf_8", "tree_metal2_4sinks")]
    assert cfg.stress[0].sink_load == pytest.approx(1.85903e-12, rel=1e-6, abs=0)
    assert cfg.reduce["port_load_ff"] == 10.0
    assert cfg.reduce["coupled_pi_max_share"] == 0.0
    assert [c.liberty is not None for c in cfg.corners] == [c.kit_tables for c in cfg.corners]


def garbled(tmp_path, old, new, needle):
    """The default configuration with old replaced once by new must fail naming needle and the file."""
    text = open(config.DEFAULT).read()
    assert text.count(old) == 1
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(InputError) as caught:
        config.load(path)
    assert needle in str(caught.value) and str(caught.value).startswith(f"{path}:")
    return path, caught.value


@pytest.mark.parametrize("old, new, needle", [
    ('driver = "sg13g2_buf_8"\ncase', 'driver = "nokit_inv_1"\ncase', "stress point heavy_sinks: unknown driver nokit_inv_1"),
    ('case = "tree_metal2_4sinks"', 'case = "nokit_tree"', "stress point heavy_sinks: unknown case nokit_tree"),
    ("sink_load_pf = 1.85903", "sink_load_pf = -0.001", "needs a positive slew"),
    ("slew_ns = 0.0423882", "slew_ns = 0", "needs a positive slew"),
    ("port_load_ff = 10.0", "port_load_ff = 0", "port_load_ff, a load above zero"),
    ("port_load_ff = 10.0", "port_load_ff = \"ten\"", "port_load_ff, a load above zero"),
    ("coupled_pi_max_share = 0.0", "coupled_pi_max_share = -0.01", "coupled_pi_max_share, a coupling share"),
    ("coupled_pi_max_share = 0.0", "coupled_pi_max_share = 1.01", "coupled_pi_max_share, a coupling share"),
    ("coupled_pi_max_share = 0.0", "coupled_pi_max_share = true", "coupled_pi_max_share, a coupling share"),
    ("coupled_pi_max_share = 0.0\n", "\n", "coupled_pi_max_share, a coupling share"),
    ('cell = "sg13g2_inv_1"', 'cell = "nokit_inv_1"', "receiver nokit_inv_1 has no [driver.nokit_inv_1] arc"),
    ("pin_time_points = 2000", "pin_time_points = 9", "10 or more time points"),
    ("pin_window_ns = 2.0", "pin_window_ns = 0.0", "positive slew and window"),
    ('liberty = "sg13g2_stdcell_typ_1p20V_25C.lib"', "liberty = 1", "liberty must be a file name"),
    ("side = {B = 0}", "side = 3", "[driver.sg13g2_xnor2_1] side must be a table"),
    ("sg13g2_mux2_2 = [0.6, 1.5]", "sg13g2_mux2_2 = [0.6, -1.5]", "[grid.load_extra_pf] sg13g2_mux2_2 must be a list"),
    ("sg13g2_mux2_2 = [0.6, 1.5]", 'sg13g2_mux2_2 = "0.6"', "[grid.load_extra_pf] sg13g2_mux2_2 must be a list"),
    ('intervals = [0, "middle", -1]', 'intervals = [0, "centre", -1]', "[proof] intervals must be a list of intervals"),
    ('intervals = [0, "middle", -1]', "intervals = []", "[proof] intervals must be a list of intervals"),
    ('sample = [[0, 0], ["middle", 0], [-1, 0], [0, -1]]', 'sample = [[0, 0], [0]]', "[proof] sample must be"),
    ('sample = [[0, 0], ["middle", 0], [-1, 0], [0, -1]]', 'sample = [[0, 0.5]]', "[proof] sample must be"),
    ('sample = [[0, 0], ["middle", 0], [-1, 0], [0, -1]]\n', "\n", "[proof]: missing key 'sample'"),
    ("settle_pct = 0.5", "settle_pct = 0", "[proof] settle_pct must lie between 0 and 50"),
    ("settle_pct = 0.5", "settle_pct = 50", "[proof] settle_pct must lie between 0 and 50"),
    ("settle_pct = 0.5", 'settle_pct = "half"', "[proof].settle_pct has the wrong type"),
])
def test_garbled_settings_fail(tmp_path, old, new, needle):
    garbled(tmp_path, old, new, needle)


def test_stress_point_named_twice(tmp_path):
    text = open(config.DEFAULT).read()
    start = text.index("[[stress]]")
    block = text[start:text.index("\n\n", start) + 2]
    path = tmp_path / "bad.toml"
    path.write_text(text.replace(block, block + block))
    with pytest.raises(InputError, match="heavy_sinks is named twice"):
        config.load(path)


def test_the_pin_run_just_inside_its_limits(tmp_path):
    text = open(config.DEFAULT).read().replace("pin_time_points = 2000", "pin_time_points = 10")
    path = tmp_path / "edge.toml"
    path.write_text(text)
    assert config.load(path).receiver.pin_time_points == 10


def line_replaced(text, table, key, new):
    """text with the line of key inside [table] replaced by new (a line, or "" to drop it)."""
    lines, inside, done = text.splitlines(), False, False
    for number, line in enumerate(lines):
        if line.startswith("["):
            inside = line.strip() == f"[{table}]"
        elif inside and line.split("=")[0].strip() == key and not done:
            lines[number] = new
            done = True
    assert done, f"no {key} in [{table}]"
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("table, key, new, needle", [
    ("grid", "slew_extra_ns", "slew_extra_ns = [5.0, -10.0]", "[grid] slew_extra_ns must be a list of positive numbers"),
    ("grid", "slew_extra_ns", "", "[grid]: missing key 'slew_extra_ns'"),
    ("grid", "heaviest_net_pf", "heaviest_net_pf = 0", "[grid] heaviest_net_pf must be a positive number"),
    ("grid", "heaviest_net_pf", "heaviest_net_pf = true", "[grid] heaviest_net_pf must be a positive number"),
    ("grid.sink_slew_ns", "ss_1p08V_125C", "", "[grid.sink_slew_ns] gives nothing for corner ss_1p08V_125C"),
    ("grid.sink_slew_ns", "ss_1p08V_125C", "ss_1p08V_125C = 20.0\nnokit_corner = 5.0",
     "[grid.sink_slew_ns] names nokit_corner, which is no corner"),
    ("grid.sink_slew_ns", "tt_0p75V_25C", "tt_0p75V_25C = -1.0", "[grid.sink_slew_ns] tt_0p75V_25C must be a positive"),
    ("grid.load_extra_pf", "sg13g2_nand3_1", "", "[grid.load_extra_pf] gives nothing for proof driver sg13g2_nand3_1"),
    ("library", "probe", "", "[library]: missing key 'probe'"),
    ("library", "refine_passes", "refine_passes = 21", "[library] refine_passes must be 0 to 20"),
    ("library", "refine_passes", "refine_passes = -1", "[library] refine_passes must be 0 to 20"),
    ("library", "refine_most_points", "refine_most_points = 1", "[library] refine_most_points must be 2 to 200"),
    ("library", "refine_most_points", "refine_most_points = 201", "[library] refine_most_points must be 2 to 200"),
    ("library.sample", "tt_0p75V_25C", "", "[library.sample] gives no cells for corner tt_0p75V_25C"),
    ("library.sample", "tt_0p75V_25C", 'tt_0p75V_25C = ["sg13g2_nor2_1"]',
     "[library.sample] tt_0p75V_25C names sg13g2_nor2_1, which is not among [library] cells"),
    ("library.sample", "tt_0p75V_25C", 'tt_0p75V_25C = ["sg13g2_inv_1", "sg13g2_inv_1"]',
     "[library.sample] tt_0p75V_25C must be a list of cell names, each once"),
])
def test_garbled_axis_and_library_settings_fail(tmp_path, table, key, new, needle):
    path = tmp_path / "bad.toml"
    path.write_text(line_replaced(open(config.DEFAULT).read(), table, key, new))
    with pytest.raises(InputError) as caught:
        config.load(path)
    assert needle in str(caught.value) and str(caught.value).startswith(f"{path}:")


def test_a_bad_sample_line_is_named_in_its_own_table(tmp_path):
    """The corner's line under [library.sample], not its namesake under [grid.sink_slew_ns]."""
    path = tmp_path / "bad.toml"
    path.write_text(line_replaced(open(config.DEFAULT).read(), "library.sample", "tt_0p75V_25C",
                                  'tt_0p75V_25C = ["sg13g2_nor2_1"]'))
    with pytest.raises(InputError) as caught:
        config.load(path)
    number = int(str(caught.value).split(":")[1])
    assert path.read_text().splitlines()[number - 1].startswith('tt_0p75V_25C = ["sg13g2_nor2_1"]')


# [[library.left_out]]: a cell left out at a corner for a miss that the final probe does not see

def with_left_out(tmp_path, block):
    path = tmp_path / "left_out.toml"
    path.write_text(open(config.DEFAULT).read() + "\n[[library.left_out]]\n" + block + "\n")
    return path


def test_a_left_out_cell_is_read_with_its_reason(tmp_path):
    path = with_left_out(tmp_path, 'cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = "made-up miss, 3.1 ps"')
    left = config.load(path).library["left_out"]
    assert left[("sg13g2_buf_8", "tt_0p75V_25C")] == "made-up miss, 3.1 ps"


@pytest.mark.parametrize("block, needle", [
    ('cell = "sg13g2_nor2_1"\ncorner = "tt_0p75V_25C"\nreason = "x"', "cell 'sg13g2_nor2_1' is not among [library] cells"),
    ('cell = "sg13g2_inv_1"\ncorner = "tt_0p75V_25C"\nreason = "x"', "may not leave out sg13g2_inv_1"),
    ('cell = "sg13g2_buf_8"\ncorner = "nokit_corner"\nreason = "x"', "corner 'nokit_corner' of sg13g2_buf_8 is not a corner"),
    ('cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = " "', "needs a reason with its measured error"),
    ('cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"', "needs a reason with its measured error"),
    ('cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = "x"\nwhy = "y"', "has the unknown key why"),
    ('cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = "x"\n\n[[library.left_out]]\n'
     'cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = "z"', "lists sg13g2_buf_8 at tt_0p75V_25C twice"),
])
def test_a_garbled_left_out_entry_fails(tmp_path, block, needle):
    path = with_left_out(tmp_path, block)
    with pytest.raises(InputError) as caught:
        config.load(path)
    assert needle in str(caught.value) and str(caught.value).startswith(f"{path}:")


def test_a_bad_left_out_entry_names_its_own_header_line(tmp_path):
    good = 'cell = "sg13g2_buf_8"\ncorner = "tt_0p75V_25C"\nreason = "x"'
    path = with_left_out(tmp_path, good + '\n\n[[library.left_out]]\ncell = "sg13g2_buf_8"\ncorner = "nokit_corner"\nreason = "y"')
    with pytest.raises(InputError) as caught:
        config.load(path)
    number = int(str(caught.value).split(":")[1])
    lines = path.read_text().splitlines()
    assert lines[number - 1] == "[[library.left_out]]" and lines[number] == 'cell = "sg13g2_buf_8"'
    assert lines[number + 1] == 'corner = "nokit_corner"'


# receivers of their own at the sinks of short_metal2_4sinks

def test_each_short_sink_has_its_own_receiver():
    cfg = config.load()
    arcs = [cfg.receiver_arc("short_metal2_4sinks", sink) for sink in ("ld1:A", "ld2:A", "ld3:C", "ld4:A")]
    assert [(arc.cell, arc.input, arc.side, arc.output, arc.sense) for arc in arcs] == [
        ("sg13g2_inv_1", "A", {}, "Y", "negative_unate"),
        ("sg13g2_nand3_1", "A", {"B": 1, "C": 1}, "Y", "negative_unate"),
        ("sg13g2_nand3_1", "C", {"A": 1, "B": 1}, "Y", "negative_unate"),
        ("sg13g2_buf_8", "A", {}, "X", "positive_unate"),
    ]


@pytest.mark.parametrize("case, sink", [
    ("tree_metal2_4sinks", "ld3:A"), ("tree_metal2_4sinks", "ld3:B"), ("magic_metal3_wire", "ld1:A"),
    ("short_metal2_4sinks", "ld5:A"), ("short_metal2_4sinks", "drv:Z"),
])
def test_other_sinks_take_the_receiver_cell(case, sink):
    cfg = config.load()
    assert cfg.receiver_arc(case, sink) == cfg.drivers["sg13g2_inv_1"]


def test_a_sink_off_its_receiver_pin_fails():
    cfg = config.load()
    with pytest.raises(InputError, match="sink ld3:A is not the pin of branch nand_c") as caught:
        cfg.receiver_arc("short_metal2_4sinks", "ld3:A")
    number = int(str(caught.value).split(":")[1])
    assert 'name = "nand_c"' in open(config.DEFAULT).read().splitlines()[number - 1]


@pytest.mark.parametrize("old, new, needle, at", [
    ('receiver = "sg13g2_buf_8"}', 'receiver = "sg13g2_nor2_1"}',
     "receiver sg13g2_nor2_1 of branch buf_a has no [driver.sg13g2_nor2_1] arc", 'name = "buf_a"'),
    ('sink = true, receiver = "sg13g2_nand3_1"}', 'sink = false, receiver = "sg13g2_nand3_1"}',
     "branch nand_a is no sink and may not name a receiver", 'name = "nand_a"'),
    ('from = "trunk_a", length_um = 300.0, sink = false}', 'from = "trunk_a", length_um = 300.0, sink = false, pin = "B"}',
     "branch trunk_b is no sink and may not name a pin", 'name = "trunk_b"'),
    ("side = {A = 1, B = 1}", "side = {A = 1, B = 2}", "branch nand_c sets side input B to 2", 'name = "nand_c"'),
    ("side = {A = 1, B = 1}", "side = {A = 1, C = 1}", "side of branch nand_c holds C", 'name = "nand_c"'),
    (', side = {A = 1, B = 1}', "", "side of branch nand_c holds C", 'name = "nand_c"'),
    ('receiver = "sg13g2_buf_8"}', 'receiver = "sg13g2_buf_8", load_pf = 0.1}',
     "branch buf_a has the unknown key load_pf", 'name = "buf_a"'),
    ('held = ["held_low", "held_high"]\nbranches = [{name = "line", from = "driver", length_um = 1000.0, sink = true}]\n\n# The',
     'held = ["held_low", "held_high"]\nbranches = [{name = "line", from = "driver", length_um = 1000.0, sink = true, '
     'pin = "B"}]\n\n# The', "a coupled case takes the [receiver] cell at its sink", 'name = "coupled_metal2_1mm"'),
])
def test_a_garbled_sink_receiver_fails_at_its_line(tmp_path, old, new, needle, at):
    path, error = garbled(tmp_path, old, new, needle)
    number = int(str(error).split(":")[1])
    assert at in path.read_text().splitlines()[number - 1]
