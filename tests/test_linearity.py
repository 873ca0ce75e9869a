import pathlib

import pytest

from measure import ramp
from scripts import linearity

CASES = pathlib.Path(__file__).parent / "cases"


def test_reads_the_four_parameters():
    parameters = linearity.read_parameters(CASES / "model_command.log")
    assert parameters == {"OTA_GAIN_DB": 86.214, "TAU_NS": 3.125, "THRESHOLD_MV": -0.41,
                          "DAC_STEP_MV": 949.8}


def test_missing_parameter_or_file_fails():
    with pytest.raises(ValueError):
        linearity.read_parameters(CASES / "model_command_no_tau.log")
    with pytest.raises(OSError):
        linearity.read_parameters(CASES / "no_such.log")


def test_dense_inputs_span_both_ends():
    inputs = linearity.dense_inputs(4096)
    assert len(inputs) == 4096
    assert inputs[0] == pytest.approx(-0.5) and inputs[-1] == pytest.approx(0.5)


def test_line_fit_known_answer():
    assert linearity.line_fit([(0, 1), (1, 3), (2, 5)]) == (pytest.approx(2), pytest.approx(1))


def test_deviations_of_gain_error_and_bend():
    inputs = linearity.dense_inputs(101)
    ideal = [(vin > 0, ramp.ideal_residue(vin, vin > 0)) for vin in inputs]
    assert linearity.deviations(inputs, ideal) == (pytest.approx(0, abs=1e-12), pytest.approx(0, abs=1e-12))

    # 0.1 % low gain: off the ideal line by 0.95 mV at the ends, on a line of its own
    scaled = [(decision, output - 1e-3 * 1.9 * vin) for vin, (decision, output) in zip(inputs, ideal)]
    from_ideal, from_fit = linearity.deviations(inputs, scaled)
    assert from_ideal == pytest.approx(0.95e-3, rel=1e-6)
    assert from_fit == pytest.approx(0, abs=1e-12)

    # a bow on the upper segment only shows in the fit
    bowed = [(decision, output + (2e-3 * vin * (0.5 - vin) if decision else 0.0))
             for vin, (decision, output) in zip(inputs, ideal)]
    assert linearity.deviations(inputs, bowed)[1] > 0.05e-3


# the record names its run

def model_run(tmp_path, commit=None):
    build = tmp_path / "project" / "build" / "signoff" / "mdac"
    (build / "spec" / "model" / "tt").mkdir(parents=True)
    (build / "spec" / "model" / "tt" / "command.log").write_text((CASES / "model_command.log").read_text())
    if commit:
        (build.parent / "commit").write_text(commit + "\n")
    return build


def ideal_model(folder, inputs, parameters):
    return [(vin > 0, ramp.ideal_residue(vin, vin > 0)) for vin in inputs]


def test_record_names_commit_and_relative_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(linearity, "run_model", ideal_model)
    build = model_run(tmp_path, commit="5926df2")
    assert linearity.main([str(build), "--corners", "tt", "--points", "11"]) == 0
    out = capsys.readouterr().out
    assert "in the signoff run build/signoff/mdac (commit 5926df2)." in out
    assert str(tmp_path) not in out
    assert "| tt | 86.21 | 3.125 | -0.410 | 949.800 | 0.000 |" in out


def test_record_without_commit_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linearity, "run_model", ideal_model)
    with pytest.raises(linearity.DatasheetError, match="no commit"):
        linearity.main([str(model_run(tmp_path)), "--corners", "tt", "--points", "11"])
