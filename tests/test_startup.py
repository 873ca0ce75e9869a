import pathlib

import pytest

from measure import startup, wrdata

CASES = pathlib.Path(__file__).parent / "cases"
TIMING = dict(first=1044.5e-9, reference_first=144.5e-9, period=100e-9, count=25, reference_count=5,
              tolerance=0.5e-3, spread=0.05e-3)


def figures(name, reference="startup_reference.txt", **changes):
    settings = dict(TIMING, **changes)
    result, _ = startup.evaluate(startup.table(CASES / name), startup.table(CASES / reference), **settings)
    return result


def arguments(name, reference="startup_reference.txt"):
    return [str(CASES / name), str(CASES / reference), "--first", "1044.5e-9",
            "--reference-first", "144.5e-9"]


def test_halving_error_settles_at_seventh_conversion():
    result = figures("startup_settles.txt")
    assert result["conversions"] == 7
    assert result["settled_mv"] == pytest.approx(285, abs=1e-6)
    assert result["first_error_mv"] == pytest.approx(40, abs=1e-6)
    assert result["last_error_mv"] == pytest.approx(40 * 0.5 ** 24, abs=1e-6)


def test_tolerance_doubled_gives_one_conversion_less():
    assert figures("startup_settles.txt", tolerance=1e-3)["conversions"] == 6


def test_levels_are_read_at_the_first_good_conversion_and_the_end():
    result = figures("startup_settles.txt")
    assert result["ctl_first_good_v"] == pytest.approx(0.70 + 0.1e6 * (1044.5e-9 + 7 * 100e-9), abs=1e-9)
    assert result["ctl_end_v"] == pytest.approx(0.70 + 0.1e6 * 3444.5e-9, abs=1e-9)
    assert result["ctl_reference_v"] == pytest.approx(0.70 + 0.1e6 * 544.5e-9, abs=1e-9)
    assert result["vcmi_first_good_v"] == pytest.approx(1.28)
    assert result["booster_n_cm_end_v"] == pytest.approx(0.80)
    assert result["booster_p_cm_end_v"] == pytest.approx(0.92)
    assert result["outcm_end_v"] == pytest.approx(0.64)


def test_residue_that_leaves_the_band_is_not_settled():
    assert figures("startup_leaves.txt")["conversions"] == 8


@pytest.mark.parametrize("name", ["startup_never.txt", "startup_wrong_sign.txt"])
def test_never_settled_counts_above_the_record(name, capsys):
    result = figures(name)
    assert result["conversions"] == 26
    assert "ctl_first_good_v" not in result
    assert startup.main(arguments(name)) == 0
    output = capsys.readouterr().out
    assert "conversions = 26" in output
    assert "not within" in output


def test_reading_in_the_sampling_phase_never_settles():
    assert figures("startup_settles.txt", first=1094.5e-9, reference_first=144.5e-9)["conversions"] == 26


def test_last_bad_conversion_counts_in_either_order():
    settled = 0.285
    late = [settled + 1e-3] + [settled] * 5 + [settled + 1e-3] + [settled] * 3
    early = [settled + 1e-3] * 2 + [settled] * 8
    assert startup.conversions_to_settle(late, settled, 0.5e-3) == 7
    assert startup.conversions_to_settle(early, settled, 0.5e-3) == 2
    assert startup.conversions_to_settle([settled] * 4, settled, 0.5e-3) == 0
    assert startup.conversions_to_settle([settled] * 3 + [settled - 1e-3], settled, 0.5e-3) == 5


def test_drifting_reference_fails(capsys):
    with pytest.raises(wrdata.WaveformError, match="not settled"):
        figures("startup_settles.txt", reference="startup_reference_drifting.txt")
    assert startup.main(arguments("startup_settles.txt", "startup_reference_drifting.txt")) == 1
    assert "conversions" not in capsys.readouterr().out


@pytest.mark.parametrize("name", ["startup_short.txt", "startup_no_ctl.txt", "settle_garbled.txt",
                                  "settle_empty.txt", "no_such_file.txt"])
def test_bad_files_fail(name, capsys):
    assert startup.main(arguments(name)) == 1
    assert "conversions" not in capsys.readouterr().out


def test_bad_reference_fails(capsys):
    assert startup.main(arguments("startup_settles.txt", "startup_no_ctl.txt")) == 1
    assert "conversions" not in capsys.readouterr().out


def test_command(tmp_path, capsys):
    residues = tmp_path / "residues.txt"
    assert startup.main(arguments("startup_settles.txt") + ["--residues", str(residues)]) == 0
    assert "conversions = 7" in capsys.readouterr().out
    lines = residues.read_text().splitlines()
    assert len(lines) == 26
    assert lines[1].split() == ["0", "325.0000", "40.0000"]
