import pathlib
import re
import subprocess

import pytest

from benches import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "mdac_seq.sv"
REFERENCE = CASES / "logic_seq_reference.sv"
FAULT = ROOT / "tests" / "faults" / "seq_window_first_conversion.patch"


def bench(folder, rtl=RTL, seq_tb=None, reset_tb=None):
    arguments = ["--rtl", str(rtl), "--model", str(ROOT / "rtl" / "mdac_model.sv"),
                 "--seq-tb", str(seq_tb or ROOT / "benches" / "logic" / "seq_tb.sv"),
                 "--reset-tb", str(reset_tb or ROOT / "benches" / "logic" / "reset_tb.sv"),
                 "--out", str(folder)]
    return logic.main(arguments)


def figures(folder, capsys, **files):
    assert bench(folder, **files) == 0
    found = re.findall(r"^(\w+) = (\d+)$", capsys.readouterr().out, re.MULTILINE)
    return {name: int(value) for name, value in found}


def edited(folder, source, old, new):
    text = source.read_text()
    assert text.count(old) == 1
    copy = folder / "mdac_seq.sv"
    copy.write_text(text.replace(old, new))
    return copy


def test_reference_sequencer_passes(tmp_path, capsys):
    result = figures(tmp_path, capsys, rtl=REFERENCE)
    assert result["bench_failures"] == 0
    assert result["reset_unknown_outputs"] == 0
    assert all(value == 0 for name, value in result.items() if name.startswith("failures_"))


def test_planted_fault_counts_first_conversions(tmp_path, capsys):
    clean = figures(tmp_path / "clean", capsys)
    assert clean["failures_first_discarded"] == 0

    (tmp_path / "copy" / "rtl").mkdir(parents=True)
    (tmp_path / "copy" / "rtl" / "mdac_seq.sv").write_text(RTL.read_text())
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path / "copy", check=True,
                   capture_output=True)
    planted = figures(tmp_path / "run", capsys, rtl=tmp_path / "copy" / "rtl" / "mdac_seq.sv")
    # one flagged first conversion in each of the bench's seven runs
    assert planted["failures_first_discarded"] == 7
    assert planted["bench_failures"] == clean["bench_failures"] + 7


def test_swapped_window_codes_fail_step_and_code(tmp_path, capsys):
    copy = edited(tmp_path, REFERENCE, "flag <= level ? 2'b10 : 2'b01;", "flag <= level ? 2'b01 : 2'b10;")
    result = figures(tmp_path, capsys, rtl=copy)
    assert result["failures_step"] == 7
    assert result["failures_window_code"] > 0
    assert result["failures_test_low"] == 0


def test_high_first_fails_order(tmp_path, capsys):
    copy = edited(tmp_path, REFERENCE, "running <= 1'b1;\n                level <= 1'b0;",
                  "running <= 1'b1;\n                level <= 1'b1;")
    result = figures(tmp_path, capsys, rtl=copy)
    assert result["failures_order"] > 0
    assert result["failures_first_discarded"] == 0


def test_late_stop_fails_test_low(tmp_path, capsys):
    copy = edited(tmp_path, REFERENCE, "assign forced = running & test_sync;", "assign forced = running;")
    result = figures(tmp_path, capsys, rtl=copy)
    assert result["failures_test_low"] > 0
    assert result["failures_step"] == 0


def test_unreset_registers_give_unknown_outputs(tmp_path, capsys):
    # test_sync masks every output, so fval shows X only when both its register and test_sync miss reset
    text = RTL.read_text()
    reset_lines = re.compile(r"^\s*(fval_q|test_sync)\s*<=\s*1'b0;\n", re.MULTILINE)
    assert len(reset_lines.findall(text)) == 2
    copy = tmp_path / "mdac_seq.sv"
    copy.write_text(reset_lines.sub("", text))
    result = figures(tmp_path, capsys, rtl=copy)
    # fval is unknown at both checks under reset with P1 stopped, from rst_n unknown and from high
    assert result["reset_unknown_outputs"] == 4


@pytest.mark.parametrize("name", ["logic_tb_no_finish.sv", "logic_tb_garbled.sv", "logic_tb_no_figure.sv",
                                  "logic_tb_wrong_sum.sv", "logic_tb_crash.sv", "logic_tb_syntax.sv",
                                  "no_such_testbench.sv"])
def test_bad_sequence_testbench_fails(name, tmp_path, capsys):
    assert bench(tmp_path, seq_tb=CASES / name) == 1
    assert "bench_failures" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["logic_reset_tb_no_figure.sv", "logic_reset_tb_late_line.sv"])
def test_bad_reset_testbench_fails(name, tmp_path, capsys):
    assert bench(tmp_path, reset_tb=CASES / name) == 1
    assert "reset_unknown_outputs" not in capsys.readouterr().out


def test_no_working_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main(["--rtl", str(RTL)]) == 1
