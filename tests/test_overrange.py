import pathlib

import pytest

from measure import overrange, ramp, wrdata

CASES = pathlib.Path(__file__).parent / "cases"
TIMING = dict(first=197e-9, period=100e-9, count=10)
ARGUMENTS = ["--first", "197e-9", "--count", "10", "--forced", "4", "--decision-delay", "50e-9",
             "--residue-delay", "60e-9", "--output-delay", "47.4e-9"]


def figures_of(name, output_delay=47.4e-9, forced=4):
    points = ramp.read_points(CASES / name, decision_delay=50e-9, residue_delay=60e-9, **TIMING)
    outputs = ramp.read_outputs(CASES / name, output_delay=output_delay, **TIMING)
    return points, overrange.evaluate(points, outputs, forced=forced)


# known answers

def test_offset_alone_stays_inside():
    points, figures = figures_of("overrange_offset.txt")
    assert [round(vin * 1e3, 3) for vin, _, _ in points] == [2, -2, 6, -6, 11, -11, 11, -11, 12, -12]
    assert [decision for _, decision, _ in points] == [True, False] * 3 + [False, True] * 2
    assert figures["residues_outside_vref"] == 0
    assert figures["residue_peak_mv"] == pytest.approx(475 - 1.9 * 2 + 1.5, abs=1e-6)
    assert figures["forced_residue_peak_mv"] == pytest.approx(475 + 1.9 * 12 + 1.5, abs=1e-6)
    assert figures["output_offset_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["wrong_decisions"] == 0


def test_negative_offset_takes_the_forced_negative_side_out():
    _, figures = figures_of("overrange_negative_offset.txt")
    assert figures["residues_outside_vref"] == 1
    assert figures["forced_residue_peak_mv"] == pytest.approx(475 + 1.9 * 12 + 3.0, abs=1e-6)
    assert figures["residue_peak_mv"] == pytest.approx(475 - 1.9 * 2 + 3.0, abs=1e-6)
    assert figures["output_offset_mv"] == pytest.approx(-3.0, abs=1e-6)
    assert figures["wrong_decisions"] == 0


def test_wrong_decision_at_11_mv_leaves_vref():
    points, figures = figures_of("overrange_wrong.txt")
    assert [decision for _, decision, _ in points[:6]] == [True, False, True, True, False, False]
    # the comparator's +11 mV and the forced +11 and +12 mV
    assert figures["residues_outside_vref"] == 3
    assert figures["residue_peak_mv"] == pytest.approx(1.9 * 11 + 475 + 6.2, abs=1e-6)
    assert figures["forced_residue_peak_mv"] == pytest.approx(1.9 * 12 + 475 + 6.2, abs=1e-6)
    assert figures["output_offset_mv"] == pytest.approx(6.2, abs=1e-6)
    assert figures["wrong_decisions"] == 2


def test_forced_conversions_are_not_wrong_decisions():
    # read as the comparator's, the four forced conversions would all be wrong
    _, figures = figures_of("overrange_offset.txt", forced=0)
    assert figures["wrong_decisions"] == 4
    assert "forced_residue_peak_mv" not in figures
    assert figures["residue_peak_mv"] == pytest.approx(475 + 1.9 * 12 + 1.5, abs=1e-6)


def test_negative_residue_counts_too():
    # -11 mV decided high
    vin = 11e-3
    output = -(ramp.ideal_residue(vin, False) + 6.2e-3)
    figures = overrange.evaluate([(-vin, True, 0.0)], [output])
    assert figures["residues_outside_vref"] == 1
    assert figures["output_offset_mv"] == pytest.approx(-6.2, abs=1e-6)
    assert figures["wrong_decisions"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_peak_and_count_either_order(order):
    points = [(2e-3, False, 0.0), (-2e-3, False, 0.0)]
    outputs = [ramp.ideal_residue(2e-3, False) + 0.030, ramp.ideal_residue(-2e-3, False) + 0.010]
    figures = overrange.evaluate([points[index] for index in order], [outputs[index] for index in order])
    assert figures["residue_peak_mv"] == pytest.approx(1.9 * 2 + 475 + 30, abs=1e-6)
    assert figures["residues_outside_vref"] == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_forced_peak_either_order(order):
    comparator = [(2e-3, True, 0.0)]
    forced = [(12e-3, False, 0.0), (-11e-3, True, 0.0)]
    outputs = [ramp.ideal_residue(12e-3, False) - 0.004, ramp.ideal_residue(-11e-3, True) - 0.001]
    figures = overrange.evaluate(comparator + [forced[index] for index in order],
                                 [ramp.ideal_residue(2e-3, True)] + [outputs[index] for index in order],
                                 forced=2)
    assert figures["forced_residue_peak_mv"] == pytest.approx(475 + 1.9 * 11 + 1, abs=1e-6)
    assert figures["residue_peak_mv"] == pytest.approx(475 - 1.9 * 2, abs=1e-6)
    assert figures["wrong_decisions"] == 0


def test_bound_is_vref():
    point = [(11e-3, False, 0.0)]
    assert overrange.evaluate(point, [0.4999])["residues_outside_vref"] == 0
    assert overrange.evaluate(point, [0.5001])["residues_outside_vref"] == 1


# reads that are not conversions

def test_forcing_that_did_not_act_fails():
    with pytest.raises(wrdata.WaveformError, match="forced against its sign"):
        figures_of("overrange_not_forced.txt")


def test_output_read_after_the_reset_fails():
    with pytest.raises(wrdata.WaveformError, match="neither decision"):
        figures_of("overrange_offset.txt", output_delay=60e-9)


def test_counts_must_agree():
    with pytest.raises(ValueError):
        overrange.evaluate([(2e-3, True, 0.0)], [])
    with pytest.raises(ValueError):
        overrange.evaluate([], [])
    with pytest.raises(ValueError):
        overrange.evaluate([(2e-3, True, 0.0)], [ramp.ideal_residue(2e-3, True)], forced=1)


# the command

def test_command_prints_figures_and_decisions(capsys):
    assert overrange.main([str(CASES / "overrange_wrong.txt"), *ARGUMENTS]) == 0
    out = capsys.readouterr().out
    assert "residues_outside_vref = 3" in out
    assert "residue_peak_mv = 502.1000" in out
    assert "forced_residue_peak_mv = 504.0000" in out
    assert "  11.000 0 0   502.100" in out
    assert "  12.000 0 1   504.000" in out


def test_command_fails_when_forcing_did_not_act(capsys):
    assert overrange.main([str(CASES / "overrange_not_forced.txt"), *ARGUMENTS]) == 1
    assert "residues_outside_vref" not in capsys.readouterr().out


def test_command_fails_on_more_forced_than_read(capsys):
    arguments = list(ARGUMENTS)
    arguments[arguments.index("--forced") + 1] = "10"
    assert overrange.main([str(CASES / "overrange_offset.txt"), *arguments]) == 1
    assert "residues_outside_vref" not in capsys.readouterr().out


def test_missing_output_vector_fails(tmp_path, capsys):
    lines = (CASES / "overrange_offset.txt").read_text().splitlines()
    (tmp_path / "no_vout.txt").write_text("\n".join(" ".join(line.split()[:4]) for line in lines[1:]) + "\n")
    assert overrange.main([str(tmp_path / "no_vout.txt"), *ARGUMENTS]) == 1
    assert "no vector vout" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["settle_garbled.txt", "settle_empty.txt", "ramp_midlevel.txt",
                                  "no_such_file.txt"])
def test_bad_files_fail(name, capsys):
    arguments = list(ARGUMENTS)
    if name == "ramp_midlevel.txt":
        # its decision sits at half VDD from 1.0 to 1.2 us
        arguments[1] = "997e-9"
    assert overrange.main([str(CASES / name), *arguments]) == 1
    assert "residues_outside_vref" not in capsys.readouterr().out
