import dataclasses
from pathlib import Path

import pytest

from avtrunc import liberty
from avtrunc.errors import InputError
from avtrunc.parasitics.network import ReducedNet
from avtrunc.parasitics.spef import read_rnet, read_spef, sta_name, tcl_word, write_pi_tcl, write_rnet

CASES = Path(__file__).parent / "cases" / "spef"
TWO_NETS = CASES / "two_nets.spef"

FEMTO = 1e-15


def approx(value):
    return pytest.approx(value, rel=1e-9, abs=0)


def garble(tmp_path, old, new, source=TWO_NETS):
    text = source.read_text()
    assert text.count(old) >= 1, old
    path = tmp_path / "garbled.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def expect_error(path, line, words, reader=read_spef):
    with pytest.raises(InputError) as caught:
        reader(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: "), message
    assert words in message
    return message


# hand-written case

def test_two_nets_value_by_value():
    port_net, inner = read_spef(TWO_NETS)

    assert port_net.name == "in"
    assert port_net.driver == "in"
    assert port_net.sinks == ["u1:A"]
    assert port_net.source == f"{TWO_NETS}:28"
    assert [(a, b) for a, b, _ in port_net.resistors] == [("in", "in:1"), ("in:1", "u1:A")]
    assert [r for _, _, r in port_net.resistors] == [approx(20.0), approx(30.0)]
    assert port_net.capacitors == [("in:1", approx(1.5 * FEMTO))]
    assert port_net.couplings == [("in:1", "n1:2", approx(4 * FEMTO))]
    assert port_net.total_capacitance() == approx(5.5 * FEMTO)

    assert inner.name == "n1"
    assert inner.driver == "u1:Y"
    assert inner.sinks == ["u2:A", r"buf\[0\]:A"]
    assert inner.source == f"{TWO_NETS}:40"
    assert inner.resistors == [
        ("u1:Y", "n1:1", approx(100.0)),
        ("n1:1", "n1:3", approx(250.0)),
        ("n1:2", "u2:A", approx(50.0)),
        ("n1:2", r"buf\[0\]:A", approx(75.0)),
    ]
    assert inner.inductors == [("n1:3", "n1:2", approx(1.5e-9))]
    assert inner.capacitors == [
        ("n1:1", approx(10 * FEMTO)),
        ("n1:2", approx(20 * FEMTO)),
        ("u1:Y", approx(2 * FEMTO)),
    ]
    # written as "in:1 n1:2" in the file, so this net's node is moved first
    assert inner.couplings == [("n1:2", "in:1", approx(4 * FEMTO))]
    assert inner.total_capacitance() == approx(36 * FEMTO)


def test_driver_cells_and_conn_lines():
    port_net, inner = read_spef(TWO_NETS)
    assert port_net.cells == {"u1:A": "sg13g2_inv_1"}
    assert port_net.pin_lines == {"in": 30, "u1:A": 31}
    assert inner.cells == {"u1:Y": "sg13g2_inv_1"}
    assert inner.pin_lines == {"u1:Y": 42, "u2:A": 43, r"buf\[0\]:A": 44}


def test_cell_given_twice(tmp_path):
    path = garble(tmp_path, "*I *4:A I *L 0.00325", "*I *4:A I *D sg13g2_inv_1 *L 0.00325 *D sg13g2_buf_8")
    expect_error(path, 43, "*D given twice")


# net membership: a *CONN pin of the net or NET:digits

def test_internal_node_by_full_name(tmp_path):
    path = garble(tmp_path, "3 *5:2 *4:A 0.05", "3 n1:2 *4:A 0.05")
    assert read_spef(path)[1].resistors[2] == ("n1:2", "u2:A", approx(50.0))


def test_instance_named_like_the_net(tmp_path):
    # instance u1 renamed n1, so net in has the sink n1:A; net n1 must not take it by its prefix
    path = garble(tmp_path, "*3 u1", "*3 n1")
    assert read_spef(path)[0].sinks == ["n1:A"]
    path.write_text(path.read_text().replace(r"4 *5:2 buf\[0\]:A 0.075", "4 *5:2 *3:A 0.075"))
    expect_error(path, 54, "resistor names node n1:A, which is not in net n1")


@pytest.mark.parametrize("node", ["n1:x", "n1:1a", "n1:", r"n1\:2"])
def test_not_an_internal_node(tmp_path, node):
    expect_error(garble(tmp_path, "2 *5:2 0.020", f"2 {node} 0.020"), 47, "which is not in net n1")


def test_units_scale_to_si():
    in_pico = read_spef(TWO_NETS)
    in_femto = read_spef(CASES / "two_nets_ff.spef")
    for pico, femto in zip(in_pico, in_femto, strict=True):
        assert (pico.name, pico.driver, pico.sinks) == (femto.name, femto.driver, femto.sinks)
        for mine, theirs in [(pico.resistors, femto.resistors), (pico.inductors, femto.inductors),
                             (pico.couplings, femto.couplings)]:
            assert [(a, b) for a, b, _ in mine] == [(a, b) for a, b, _ in theirs]
            assert [v for _, _, v in mine] == [approx(v) for _, _, v in theirs]
        assert [v for _, v in pico.capacitors] == [approx(v) for _, v in femto.capacitors]


def test_escaped_comment_marker_is_a_name(tmp_path):
    path = tmp_path / "escaped.spef"
    path.write_text(TWO_NETS.read_text().replace(r"buf\[0\]:A", r"a\/\/b:A"))
    assert read_spef(path)[1].sinks[1] == r"a\/\/b:A"


# total capacitance limit: 36 fF of parts, so 0.36 fF plus 0.001 fF is allowed

@pytest.mark.parametrize("total", ["0.036360", "0.035640"])
def test_total_capacitance_just_inside(tmp_path, total):
    path = garble(tmp_path, "*D_NET *5 0.036", f"*D_NET *5 {total}")
    assert read_spef(path)[1].name == "n1"


@pytest.mark.parametrize("total", ["0.036362", "0.035638"])
def test_total_capacitance_just_outside(tmp_path, total):
    path = garble(tmp_path, "*D_NET *5 0.036", f"*D_NET *5 {total}")
    expect_error(path, 40, "differs from the sum")


# errors, each naming file and line

GARBLED = [
    ("2 *5:2 0.020", "2 *5:2 0.020\n*CAPS", 48, "unknown keyword *CAPS"),
    ("2 *5:1 *5:3 0.25", "2 *5:1 *5:3 0.2x5", 52, "is not a number"),
    ("2 *5:1 *5:3 0.25", "2 *5:1 *5:3 nan", 52, "is not a number"),
    ("2 *5:1 *5:3 0.25", "2 *5:1 *5:3 -0.25", 52, "negative resistance"),
    ("1 *5:1 0.010", "1 *5:1 -0.010", 46, "negative capacitance"),
    ("3 *5:2 *4:A 0.05", "3 *5:2 u9:A 0.05", 53, "u9:A, which is not in net n1"),
    ("3 *3:Y 0.002", "3 n2:1 0.002", 48, "n2:1, which is not in net n1"),
    ("4 *1:1 *5:2 0.004", "4 *1:1 n2:7 0.004", 49, "touches no node of net n1"),
    ("1 *5:1 0.010", "1 *5:1 *5:2 0.010", 46, "joins two nodes of net n1"),
    ("1 *5:3 *5:2 1.5", "1 *5:3 *99:2 1.5", 56, "*99 is not defined"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 XF", 13, "unknown unit word XF"),
    ("*R_UNIT 1 KOHM", "*R_UNIT 1 PF", 14, "unknown unit word PF"),
    ("*C_UNIT 1 PF\n", "\n", 28, "*C_UNIT missing before the first *D_NET"),
    ("*I *3:Y O", "*I *3:Y I", 40, "exactly one driver"),
    ("*I *4:A I *L", "*I *4:A O *L", 40, "found u1:Y, u2:A"),
    ("*I *3:Y O", "*I *3:Y X", 42, "direction X"),
    ("*I *4:A I *L 0.00325", "*I *4:A I *Q 0.00325", 43, "unknown connection attribute *Q"),
    ("*D_NET *5 0.036", "*D_NET *5 0.036\n*CAPS", 41, "unknown keyword *CAPS"),
    ("*5 n1\n", "*5 n1\n*SPEF_UNIT 1\n", 23, "unknown keyword *SPEF_UNIT"),
]


@pytest.mark.parametrize("old, new, line, words", GARBLED)
def test_garbled(tmp_path, old, new, line, words):
    expect_error(garble(tmp_path, old, new), line, words)


def test_cut_off_before_end(tmp_path):
    path = tmp_path / "cut.spef"
    path.write_text(TWO_NETS.read_text().rsplit("*END", 1)[0])
    message = expect_error(path, 40, "net n1 has no *END")
    assert "ends at line 56" in message


def test_empty_file(tmp_path):
    path = tmp_path / "empty.spef"
    path.write_text("")
    expect_error(path, 1, "file is empty")
    path.write_text("// nothing but a comment\n\n")
    expect_error(path, 1, "file is empty")


def test_header_without_nets(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text(TWO_NETS.read_text().split("*D_NET")[0])
    expect_error(path, 27, "no *D_NET")


def test_missing_file(tmp_path):
    with pytest.raises(InputError, match="cannot read SPEF"):
        read_spef(tmp_path / "absent.spef")


# reduced nets

NETS = [
    ReducedNet("n1", "u1:Y", "sg13g2_inv_1", 24.8e-15, 431.0, 124.2e-15,
               {"u2:A": 0.0712e-9, r"buf\[0\]:A": 0.0934567e-9}),
    ReducedNet("in", "in", "sg13g2_buf_8", 1.234567891e-15, 12.3456789, 0.0, {"u1:A": 1.25e-14}),
]


def test_rnet_round_trip(tmp_path):
    path = tmp_path / "pi.spef"
    write_rnet(path, NETS, design="top", header_lines=["case ladder"])
    lines = path.read_text().splitlines()
    assert lines[:2] == ["// generated by avtrunc reduce", "// case ladder"]
    assert lines[2] == '*SPEF "IEEE 1481-1998"'
    assert {"*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"} <= set(lines)
    assert "*C2_R1_C1 24.8 431 124.2" in lines
    assert "*RC u2:A 0.0712" in lines

    back = read_rnet(path)
    assert len(back) == len(NETS)
    for written, read in zip(NETS, back):
        assert (read.name, read.driver, read.cell) == (written.name, written.driver, written.cell)
        for field in ("c_near", "r", "c_far"):
            assert getattr(read, field) == pytest.approx(getattr(written, field), rel=1e-6, abs=0)
        assert list(read.elmore) == list(written.elmore)
        for pin, delay in written.elmore.items():
            assert read.elmore[pin] == pytest.approx(delay, rel=1e-6, abs=0)


def test_rnet_refuses_negative():
    bad = ReducedNet("n1", "u1:Y", "sg13g2_inv_1", 1e-15, -5.0, 1e-15, {})
    with pytest.raises(ValueError, match="n1"):
        write_rnet(Path("/nonexistent/never.spef"), [bad])


RNET_GARBLED = [
    ("*C2_R1_C1 24.8 431 124.2", "*C2_R1_C1 24.8 4x31 124.2", 20, "is not a number"),
    ("*C2_R1_C1 24.8 431 124.2", "*C2_R1_C1 24.8 431 -124.2", 20, "negative C1"),
    ("*R_NET n1 149", "*R_NET n1 160", 17, "differs from C2 + C1"),
    ("*LOADS\n*RC u2:A", "*RC u2:A", 21, "unknown keyword *RC"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 MS", 12, "unknown unit word MS"),
    ("*RC u2:A 0.0712\n", "*RC u2:A 0.0712\n*RC u2:A 0.0712\n", 23, "listed twice"),
]


@pytest.mark.parametrize("old, new, line, words", RNET_GARBLED)
def test_rnet_garbled(tmp_path, old, new, line, words):
    source = tmp_path / "pi.spef"
    write_rnet(source, NETS[:1])
    assert source.read_text().splitlines()[16].startswith("*R_NET n1 149")
    expect_error(garble(tmp_path, old, new, source), line, words, reader=read_rnet)


def test_rnet_cut_off(tmp_path):
    path = tmp_path / "pi.spef"
    write_rnet(path, NETS[:1])
    path.write_text(path.read_text().rsplit("*END", 1)[0])
    expect_error(path, 17, "net n1 has no *END", reader=read_rnet)


def test_detailed_reader_refuses_reduced_net(tmp_path):
    path = tmp_path / "pi.spef"
    write_rnet(path, NETS[:1])
    expect_error(path, 17, "reduced net n1 (*R_NET) where only detailed nets are read")


def test_detailed_reader_passes_over_reduced_nets(tmp_path):
    # avtrunc reduce writes pi nets and passed-through nets in one file
    path = tmp_path / "pi.spef"
    write_rnet(path, NETS[:1])
    with pytest.raises(InputError, match=f"{path}:24: no \\*D_NET in the file"):
        read_spef(path, reduced=True)
    cut = tmp_path / "cut.spef"
    cut.write_text(path.read_text().replace("*END", ""))
    with pytest.raises(InputError, match=f"{cut}:17: net n1 has no \\*END"):
        read_spef(cut, reduced=True)


# OpenSTA Tcl

KIT_UNITS = liberty.read_header()
FF_UNITS = dataclasses.replace(KIT_UNITS, path="ff.lib", time=1e-12, capacitance=1e-15, resistance=1.0)


def test_pi_tcl_in_kit_units(tmp_path):
    path = tmp_path / "pi.tcl"
    net = ReducedNet("n1", "u1:Y", "sg13g2_inv_1", 20e-15, 500.0, 80e-15,
                     {"u2:A": 0.05e-9, "out": 0.02e-9})
    write_pi_tcl(path, [net], KIT_UNITS)
    lines = path.read_text().splitlines()
    assert lines[0] == "# generated by avtrunc reduce"
    assert lines[2:] == [
        "sta::set_pi_model u1/Y 0.02 0.5 0.08",
        "sta::set_elmore u1/Y u2/A 0.05",
        "sta::set_elmore u1/Y out 0.02",
    ]


def test_pi_tcl_in_other_units(tmp_path):
    path = tmp_path / "pi.tcl"
    net = ReducedNet("n1", "u1:Y", "sg13g2_inv_1", 20e-15, 500.0, 80e-15, {"u2:A": 0.05e-9})
    write_pi_tcl(path, [net], FF_UNITS)
    assert path.read_text().splitlines()[2:] == [
        "sta::set_pi_model u1/Y 20 500 80",
        "sta::set_elmore u1/Y u2/A 50",
    ]


def test_pi_tcl_takes_openstas_names(tmp_path):
    path = tmp_path / "pi.tcl"
    write_pi_tcl(path, NETS[:1], KIT_UNITS)
    assert r"sta::set_elmore u1/Y {buf[0]/A} 0.0934567" in path.read_text()


@pytest.mark.parametrize("spef, sta", [
    (r"u\.count\[3\]\$_DFFE_PP_:Q", "u.count[3]$_DFFE_PP_/Q"),
    (r"blk\/u2:A", r"blk\/u2/A"),
    (r"x\{1\}\\z:A", r"x{1}\\z/A"),
    (r"a\:b:Y", "a:b/Y"),
    ("top/u1:A", "top/u1/A"),
    ("d[1]", "d[1]"),
    (r"d\[1\]", "d[1]"),
    ("clk", "clk"),
])
def test_sta_names(spef, sta):
    assert sta_name(spef) == sta


@pytest.mark.parametrize("name, word", [
    ("u3/A", "u3/A"),
    ("u.count[3]$_DFFE_PP_/Q", "{u.count[3]$_DFFE_PP_/Q}"),
    (r"x{1}\\z/A", r"{x{1}\\z/A}"),
    ("p{q/Y", r"p\{q/Y"),
    ("p}q{/Y", r"p\}q\{/Y"),
])
def test_tcl_words(name, word):
    assert tcl_word(name) == word
