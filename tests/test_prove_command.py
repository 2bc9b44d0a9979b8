import subprocess
import sys

import pytest

from avtrunc import cli


def run(capsys, *words):
    code = cli.main(list(words))
    captured = capsys.readouterr()
    return code, captured.out, captured.err


@pytest.mark.parametrize("words, needle", [
    (["--corner", "nokit_1p20V_25C"], "no corner named 'nokit_1p20V_25C' (the corners are tt_1p20V_25C, "
                                      "ss_1p08V_125C, tt_0p75V_25C, ss_0p675V_125C)"),
    (["--corner", "tt_1p20V_25C", "--case", "nokit_wire"], "no case named 'nokit_wire' (the cases are ladder_metal1_5mm,"),
    (["--corner", "tt_1p20V_25C", "--driver", "nokit_inv_1"], "nokit_inv_1 is not a proof driver (the proof drivers are"),
    (["--corner", "tt_1p20V_25C", "--case", "ladder_metal2_2mm", "--spef", "nokit.spef"], "nokit.spef: cannot read SPEF"),
    (["--corner", "tt_1p20V_25C", "--header", "nokit_header.sp"], "nokit_header.sp: missing file"),
    (["--corner", "tt_1p20V_25C", "--slew-intervals", "40", "--load-intervals", "0"], "interval 40 is outside a grid of"),
    (["--corner", "tt_1p20V_25C", "--slew-intervals", "0"], "give --slew-intervals and --load-intervals together"),
    (["--corner", "tt_1p20V_25C", "--points", "all"], "argument --points: invalid choice"),
    (["--corner", "tt_1p20V_25C", "--case", "ladder_metal2_2mm", "--spef", "a.spef", "--spef", "b.spef"],
     "give one --spef for each --case"),
    ([], "no corner: give --corner"),
    (["--corner", "tt_1p20V_25C", "--slew-intervals", "last"], "argument --slew-intervals: invalid int value"),
])
def test_bad_input_is_one_line_and_leaves_no_folder(tmp_path, capsys, monkeypatch, words, needle):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    if "--driver" not in words:
        words = ["--driver", "sg13g2_inv_1", *words]
    folder = tmp_path / "run"
    code, out, err = run(capsys, "prove", *words, "--dir", str(folder), "--records", str(tmp_path / "records"))
    assert code != 0
    assert needle in err
    assert len(err.strip().splitlines()) == 1 and out == ""
    assert not folder.exists() and not (tmp_path / "records").exists()


def test_help_lists_the_verbs(capsys):
    code, out, _ = run(capsys, "--help")
    assert code == 0
    for verb in ("cases", "reduce", "prove", "characterize", "liberty-report", "settled-probe", "paths", "bt-check",
                 "report", "paths-report", "pending"):
        assert f"  {verb} " in out


def test_unknown_verb(capsys):
    code, _, err = run(capsys, "nokit")
    assert code == 2 and err.strip() == "avtrunc: unknown verb 'nokit'; the verbs are cases, reduce, prove, " \
                                       "characterize, liberty-report, settled-probe, axes, paths, bt-check, report, " \
                                       "paths-report, pending (see avtrunc --help)"


def test_bad_corner_from_a_shell_prints_no_traceback(tmp_path):
    done = subprocess.run([sys.executable, "-m", "avtrunc", "prove", "--driver", "sg13g2_inv_1", "--corner", "nokit",
                           "--dir", str(tmp_path / "run")], capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("avtrunc prove: ") and "Traceback" not in done.stderr
    assert len(done.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "run").exists()


def test_a_wrong_arc_stops_the_proof_before_any_run(tmp_path, capsys, monkeypatch):
    from avtrunc import config
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    text = open(config.DEFAULT).read()
    declared = 'output = "Y"\nsense = "negative_unate"\nside = {B = 0}'
    assert text.count(declared) == 1
    bad = tmp_path / "swapped.toml"
    bad.write_text(text.replace(declared, declared.replace("negative_unate", "positive_unate")))
    folder = tmp_path / "run"
    code, out, err = run(capsys, "prove", "--driver", "sg13g2_xnor2_1", "--corner", "ss_0p675V_125C",
                         "--config", str(bad), "--dir", str(folder), "--records", str(tmp_path / "records"))
    assert code == 1 and out == ""
    assert f"{bad}:" in err and "driver sg13g2_xnor2_1: pin A to Y is declared positive_unate" in err
    assert "is negative_unate" in err
    assert not folder.exists() and not (tmp_path / "records").exists()
