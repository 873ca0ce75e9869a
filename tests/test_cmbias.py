import pathlib

import pytest

from measure import cmbias, wrdata

CASES = pathlib.Path(__file__).parent / "cases"
TIMING = dict(first=97e-9, period=100e-9, count=6, read_delay=47.5e-9)


def run(name, **changes):
    return cmbias.read_conversions(CASES / name, **dict(TIMING, **changes))


def arguments(*names, bound="0.5e-3"):
    return [str(CASES / name) for name in names] + ["--first", "97e-9", "--read-delay", "47.5e-9",
                                                    "--bound", bound, "--count", "6"]


def test_known_moves_and_counts():
    figures = cmbias.evaluate(run("cmbias_open.txt"), {"up": run("cmbias_up.txt"),
                                                       "down": run("cmbias_down.txt")}, 0.5e-3)
    assert figures["cmbias_move_up_mv"] == pytest.approx(49.2, abs=1e-6)
    assert figures["outcm_move_up_mv"] == pytest.approx(48.2, abs=1e-6)
    assert figures["cmbias_move_down_mv"] == pytest.approx(-49.4, abs=1e-6)
    assert figures["outcm_move_down_mv"] == pytest.approx(-47.9, abs=1e-6)
    assert figures["cm_follow_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["cm_follow_change_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["bad_conversions"] == 2
    assert figures["residue_shift_mv"] == pytest.approx(2 * 475, abs=1e-6)
    assert figures["residue_error_mv"] == pytest.approx(-0.65, abs=1e-6)
    assert figures["open_bad_conversions"] == 0
    assert figures["open_residue_error_mv"] == pytest.approx(0.05, abs=1e-6)
    assert figures["open_cm_offset_mv"] == pytest.approx(0, abs=1e-6)


def test_follow_is_judged_in_the_last_conversion():
    up = run("cmbias_up.txt")
    figures = cmbias.evaluate(run("cmbias_open.txt"), {"up": up}, 0.5e-3)
    assert figures["cm_follow_error_mv"] == pytest.approx(-1.0, abs=1e-6)
    assert figures["cm_follow_change_mv"] == pytest.approx(2.0, abs=1e-6)
    figures = cmbias.evaluate(run("cmbias_open.txt")[:3], {"up": up[:3]}, 0.5e-3, span=2)
    assert figures["cm_follow_error_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["cm_follow_change_mv"] == pytest.approx(1.5, abs=1e-6)


def test_open_offset_sign():
    figures = cmbias.evaluate(run("cmbias_down.txt"), {"up": run("cmbias_up.txt")}, 0.5e-3)
    assert figures["open_cm_offset_mv"] == pytest.approx(1.5, abs=1e-6)


def test_too_few_conversions_fail():
    with pytest.raises(wrdata.WaveformError, match="conversions"):
        cmbias.evaluate(run("cmbias_open.txt"), {"up": run("cmbias_up.txt")}, 0.5e-3, span=6)
    with pytest.raises(wrdata.WaveformError, match="against"):
        cmbias.evaluate(run("cmbias_open.txt"), {"up": run("cmbias_up.txt")[:5]}, 0.5e-3)


def test_inputs_and_decisions_are_read_at_their_own_times():
    conversions = run("cmbias_open.txt")
    assert [round(c["vin"], 4) for c in conversions] == [0.45, -0.45, 0.1, -0.1, 0.016, -0.016]
    assert [c["decision"] for c in conversions] == [True, False, True, False, True, False]
    assert conversions[4]["residue"] == pytest.approx(1.9 * 0.016 - 0.475 + 0.05e-3, abs=1e-9)


def test_reading_in_the_sampling_phase_fails_the_residues():
    late = cmbias.evaluate(run("cmbias_open.txt"), {"up": run("cmbias_up.txt", read_delay=50.5e-9)},
                           0.5e-3)
    assert late["bad_conversions"] == 6


def test_bound_doubled_passes_the_low_residue():
    figures = cmbias.evaluate(run("cmbias_open.txt"), {"down": run("cmbias_down.txt")}, 1e-3)
    assert figures["bad_conversions"] == 1


@pytest.mark.parametrize("order", [("up", "down"), ("down", "up")])
def test_worst_follow_error_either_order(order):
    runs = {"up": run("cmbias_up.txt"), "down": run("cmbias_down.txt")}
    figures = cmbias.evaluate(run("cmbias_open.txt"), {label: runs[label] for label in order}, 0.5e-3)
    assert figures["cm_follow_error_mv"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("values, expected", [([-2.0, 1.0], -2.0), ([1.0, -2.0], -2.0), ([2.0, -1.0], 2.0)])
def test_worst_keeps_sign(values, expected):
    assert cmbias.worst(values) == expected


def test_command_with_files_swapped(capsys):
    assert cmbias.main(arguments("cmbias_open.txt", "cmbias_down.txt", "cmbias_up.txt")) == 0
    output = capsys.readouterr().out
    assert "cm_follow_error_mv = 1.5000" in output
    assert "bad_conversions = 2" in output
    assert "cmbias_move_up_mv = -49.4000" in output


def test_midlevel_decision_fails():
    with pytest.raises(wrdata.WaveformError, match="not a logic level"):
        run("cmbias_open.txt", read_delay=0.1e-9 + 3e-9)


@pytest.mark.parametrize("name", ["cmbias_no_pin.txt", "cmbias_short.txt", "settle_garbled.txt",
                                  "settle_empty.txt", "no_such_file.txt"])
def test_bad_files_fail(name, capsys):
    assert cmbias.main(arguments("cmbias_open.txt", "cmbias_up.txt", name)) == 1
    assert "bad_conversions" not in capsys.readouterr().out
