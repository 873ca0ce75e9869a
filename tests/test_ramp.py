import pathlib

import pytest

from measure import ramp, wrdata

CASES = pathlib.Path(__file__).parent / "cases"
TIMING = dict(first=97e-9, period=100e-9, count=32, decision_delay=50e-9, residue_delay=60e-9)


def test_ideal_stage_has_no_bad_point():
    points = ramp.read_points(CASES / "ramp_good.txt", **TIMING)
    assert [round(vin * 1e3, 3) for vin, _, _ in points[15:17]] == [-16.0, 16.0]
    figures = ramp.evaluate(points)
    assert figures["bad_points"] == 0
    assert figures["dout_mismatches"] == 0
    assert figures["residue_error_peak_mv"] < 1e-6
    assert figures["residue_peak_mv"] == pytest.approx(1.9 * 490 - 475, abs=1e-3)
    assert figures["nearest_input_mv"] == pytest.approx(16, abs=1e-6)


def test_faults_are_counted():
    figures = ramp.evaluate(ramp.read_points(CASES / "ramp_faults.txt", **TIMING))
    assert figures["bad_points"] == 3
    assert figures["dout_mismatches"] == 1
    assert figures["residue_peak_mv"] == pytest.approx(1.9 * 426.8 + 475, abs=1e-3)


def test_residue_of_the_wrong_sign_is_caught():
    vin = 0.3
    assert ramp.evaluate([(vin, True, -ramp.ideal_residue(vin, True))])["residue_error_peak_mv"] > 100


def test_decision_band_edges():
    assert ramp.evaluate([(-13e-3, True, 0.0)])["bad_points"] == 1
    assert ramp.evaluate([(11e-3, False, 0.0)])["bad_points"] == 0
    assert ramp.evaluate([(0.2, True, -0.501)])["bad_points"] == 1


@pytest.mark.parametrize("residues", [(0.1, -0.4), (-0.4, 0.1)])
def test_peak_either_order(residues):
    points = [(0.0, True, residue) for residue in residues]
    assert ramp.evaluate(points)["residue_peak_mv"] == pytest.approx(400)


def test_swapped_read_times_give_other_points():
    early = ramp.read_points(CASES / "ramp_good.txt", **dict(TIMING, residue_delay=30e-9))
    assert ramp.evaluate(early)["dout_mismatches"] > 0


@pytest.mark.parametrize("name", ["ramp_midlevel.txt", "settle_garbled.txt", "settle_two_steps.txt",
                                  "settle_empty.txt", "no_such_file.txt"])
def test_bad_files_fail(name, capsys):
    arguments = [str(CASES / name), "--first", "97e-9", "--decision-delay", "50e-9", "--residue-delay", "60e-9"]
    assert ramp.main(arguments) == 1
    assert "bad_points" not in capsys.readouterr().out


def test_command(capsys):
    arguments = [str(CASES / "ramp_faults.txt"), "--first", "97e-9", "--decision-delay", "50e-9",
                 "--residue-delay", "60e-9"]
    assert ramp.main(arguments) == 0
    assert "bad_points = 3" in capsys.readouterr().out


OUTPUT_DELAY = 47.4e-9


def test_switch_loss_shows_in_the_held_value_only():
    timing = dict(first=97e-9, period=100e-9, count=32)
    points = ramp.read_points(CASES / "ramp_switch_loss.txt", decision_delay=50e-9, residue_delay=60e-9, **timing)
    outputs = ramp.read_outputs(CASES / "ramp_switch_loss.txt", output_delay=OUTPUT_DELAY, **timing)
    assert ramp.evaluate(points)["residue_error_peak_mv"] == pytest.approx(0.0025 * 456, abs=1e-3)
    assert ramp.output_error_peak(points, outputs) < 1e-9


def test_output_read_after_the_reset_is_caught():
    timing = dict(first=97e-9, period=100e-9, count=32)
    points = ramp.read_points(CASES / "ramp_good.txt", decision_delay=50e-9, residue_delay=60e-9, **timing)
    outputs = ramp.read_outputs(CASES / "ramp_good.txt", output_delay=60e-9, **timing)
    assert ramp.output_error_peak(points, outputs) == pytest.approx(0.456, rel=1e-6)


@pytest.mark.parametrize("outputs", [(0.095 + 2e-3, 0.095 - 5e-4), (0.095 - 5e-4, 0.095 + 2e-3)])
def test_output_peak_either_order(outputs):
    points = [(0.3, True, 0.0), (0.3, True, 0.0)]
    assert ramp.output_error_peak(points, list(outputs)) == pytest.approx(2e-3)


def test_missing_output_vector_fails(tmp_path, capsys):
    lines = (CASES / "ramp_good.txt").read_text().splitlines()
    (tmp_path / "no_vout.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in lines) + "\n")
    arguments = [str(tmp_path / "no_vout.txt"), "--first", "97e-9", "--decision-delay", "50e-9",
                 "--residue-delay", "60e-9", "--output-delay", str(OUTPUT_DELAY)]
    assert ramp.main(arguments) == 1
    assert "no vector vout" in capsys.readouterr().err


def test_command_prints_both_errors(capsys):
    arguments = [str(CASES / "ramp_switch_loss.txt"), "--first", "97e-9", "--decision-delay", "50e-9",
                 "--residue-delay", "60e-9", "--output-delay", str(OUTPUT_DELAY)]
    assert ramp.main(arguments) == 0
    out = capsys.readouterr().out
    assert "residue_error_peak_mv = 1.1400" in out
    assert "output_error_peak_mv = 0.0000" in out
