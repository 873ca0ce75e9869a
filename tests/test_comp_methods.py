import pathlib
import shutil

import pytest

from scripts import comp_methods

CASES = pathlib.Path(__file__).parent / "cases" / "comp_methods"


def copy_runs(tmp_path):
    shutil.copytree(CASES, tmp_path / "runs")
    return tmp_path / "runs" / "new", tmp_path / "runs" / "old"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def compare(new, old, *options):
    return comp_methods.main([str(new), str(old), *options])


# known runs

def test_known_runs_give_known_table(capsys):
    assert compare(CASES / "new", CASES / "old") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[2:5] == [
        "| tt | 1 | 1 | -1.0000 | -1.0500 | +0.0500 |",
        "| tt | 2 | 2 | 0.0000 | 0.0000 | +0.0000 |",
        "| tt | 3 | 3 | 1.0000 | 1.1500 | -0.1500 |",
    ]
    assert "Largest difference: -0.1500 mV (tt sample 3); 2 of 3 samples differ." in lines
    # sigma over n - 1: 1.0 for -1, 0, 1 (0.8165 over n)
    assert "| successive approximation | 0.0000 | 1.0000 | -3.0000 | 3.0000 |" in lines
    assert "| bisection | 0.0333 | 1.1004 | -3.2678 | 3.3345 |" in lines


def test_runs_in_the_other_order_flip_the_sign(capsys):
    assert compare(CASES / "old", CASES / "new", "--names", "bisection", "successive approximation") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| tt | 1 | 1 | -1.0500 | -1.0000 | -0.0500 |" in lines
    assert "Largest difference: +0.1500 mV (tt sample 3); 2 of 3 samples differ." in lines


def test_largest_difference_first_is_found(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(old / "tt_sample_1" / "run.log", "threshold_mv = -1.050000000e+00", "threshold_mv = -0.750000000e+00")
    assert compare(new, old) == 1
    assert "Largest difference: -0.2500 mV (tt sample 1); 2 of 3 samples differ." in capsys.readouterr().out.splitlines()


def test_samples_sort_by_number_not_name(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    for run in (new, old):
        (run / "tt_sample_3").rename(run / "tt_sample_10")
    assert compare(new, old) == 0
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| tt |")]
    assert [row.split("|")[2].strip() for row in rows] == ["1", "2", "10"]


def test_equal_runs_show_no_negative_zero(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(new / "tt_sample_2" / "run.log", "threshold_mv = 0.000000000e+00", "threshold_mv = -1.0e-08")
    assert compare(new, old) == 0
    assert "| tt | 2 | 2 | -0.0000 | 0.0000 | +0.0000 |" in capsys.readouterr().out.splitlines()


def test_tolerance_is_a_bound(capsys):
    assert compare(CASES / "new", CASES / "old", "--tolerance", "0.15") == 0
    assert compare(CASES / "new", CASES / "old", "--tolerance", "0.14996") == 1
    assert compare(CASES / "new", CASES / "old", "--tolerance", "0.149") == 1
    assert "0.1500 mV apart, more than 0.149 mV" in capsys.readouterr().err


def test_other_figures_give_known_table(capsys):
    assert compare(CASES / "new", CASES / "old", "--figures") == 0
    lines = capsys.readouterr().out.splitlines()
    assert "| comp_ua | -0.2 (tt sample 3) | +0.5 (tt sample 1) | 49 to 51 | 49.2 to 51 |" in lines
    assert "| kick_cm_mv | -0.5 (tt sample 1) | +1 (tt sample 2) | 35 to 37 | 35 to 36.5 |" in lines
    assert "| decision_ns | +0 (tt sample 1) | +0.05 (tt sample 2) | 1 to 1.1 | 1 to 1.08 |" in lines
    assert "| tail_vds_mv | +0 (tt sample 1) | +0 (tt sample 1) | 573.074 to 578.346 | 573.074 to 578.346 |" in lines
    start = lines.index("| figure | smallest difference | largest difference | successive approximation | bisection |")
    rows = [line.split("|")[1].strip() for line in lines[start + 2:]]
    assert rows == [*comp_methods.DRAW_FIGURES, *comp_methods.OTHER_FIGURES]


def test_other_figures_are_read_only_when_asked(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(old / "tt_sample_2" / "run.log", "decision_ns = 1.0500000000e+00\n", "")
    assert compare(new, old) == 0
    assert compare(new, old, "--figures") == 2
    assert "0 lines of decision_ns, not one" in capsys.readouterr().err


def test_garbled_other_figure_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(new / "tt_sample_3" / "run.log", "comp_ua = 4.9000000000e+01", "comp_ua = 4.9000000000e+0l")
    assert compare(new, old, "--figures") == 2
    assert "comp_ua '4.9000000000e+0l' is not a number" in capsys.readouterr().err


# runs that cannot be compared

def test_different_seeds_fail(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(old / "tt_sample_2" / "run.sp", ".option seed=2 ", ".option seed=7 ")
    assert compare(new, old) == 2
    assert "tt sample 2: seeds 2 and 7" in capsys.readouterr().err


def test_different_draws_fail(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(old / "tt_sample_3" / "run.log", "preamp_zero_mv = 3.1000000000e+00", "preamp_zero_mv = 5.1000000000e+00")
    assert compare(new, old) == 2
    assert "tt sample 3: preamp_zero_mv 3.1 and 5.1, so the draws differ" in capsys.readouterr().err


def test_sample_without_threshold_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(new / "tt_sample_2" / "run.log", "threshold_mv = 0.000000000e+00\n",
         "ERROR: the threshold lies outside the search range of +/-25 mV; no threshold\n")
    assert compare(new, old) == 2
    assert "0 lines of threshold_mv, not one" in capsys.readouterr().err


def test_garbled_threshold_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    edit(old / "tt_sample_1" / "run.log", "threshold_mv = -1.050000000e+00", "threshold_mv = -1.05e+0x")
    assert compare(new, old) == 2
    assert "threshold_mv '-1.05e+0x' is not a number" in capsys.readouterr().err


def test_two_thresholds_fail(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    log = new / "tt_sample_1" / "run.log"
    log.write_text(log.read_text() + "threshold_mv = -1.000000000e+00\n")
    assert compare(new, old) == 2
    assert "2 lines of threshold_mv, not one" in capsys.readouterr().err


def test_missing_sample_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    shutil.rmtree(old / "tt_sample_3")
    assert compare(new, old) == 2
    assert "different samples, for example tt sample 3" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    (new / "tt_sample_1" / "run.log").unlink()
    assert compare(new, old) == 2
    assert "No such file or directory" in capsys.readouterr().err


def test_stray_folder_fails(tmp_path, capsys):
    new, old = copy_runs(tmp_path)
    (new / "notes").mkdir()
    assert compare(new, old) == 2
    assert "not a sample's run folder" in capsys.readouterr().err


def test_empty_or_absent_run_fails(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    assert compare(tmp_path / "empty", CASES / "old") == 2
    assert compare(tmp_path / "absent", CASES / "old") == 2
    errors = capsys.readouterr().err
    assert "no samples" in errors and "not a folder" in errors


def test_one_sample_has_no_sigma():
    with pytest.raises(comp_methods.CompareError, match="too few"):
        comp_methods.spread([1.0])
