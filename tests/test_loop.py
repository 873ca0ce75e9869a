import cmath
import math
import pathlib
import shutil
import subprocess

import pytest

from measure import loop

CASES = pathlib.Path(__file__).parent / "cases"


def two_pole(gain, f1, f2, frequency):
    return gain / ((1 + 1j * frequency / f1) * (1 + 1j * frequency / f2))


def exact_margin(gain, f1, f2):
    low, high = f1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, f1, f2, middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(two_pole(gain, f1, f2, low)))


@pytest.fixture(scope="module")
def twopole_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("twopole")
    shutil.copy(CASES / "twopole_fd.sp", folder)
    result = subprocess.run(["ngspice", "-b", "twopole_fd.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return folder


@pytest.mark.parametrize("mode, gain", [("dm", 1000.0), ("cm", 100.0)])
def test_two_pole_circuit_margins(twopole_runs, mode, gain):
    frequencies, gains = loop.loop_gain(twopole_runs / f"loop_{mode}_v.txt",
                                        twopole_runs / f"loop_{mode}_i.txt", mode)
    crossover, margin = loop.worst_margin(loop.margins(frequencies, gains))
    exact_crossover, exact = exact_margin(gain, 10e3, 10e6)
    assert margin == pytest.approx(exact, abs=0.3)
    assert crossover == pytest.approx(exact_crossover, rel=0.01)
    assert abs(gains[0]) == pytest.approx(abs(two_pole(gain, 10e3, 10e6, frequencies[0])), rel=0.01)


def test_modes_are_not_interchangeable(twopole_runs):
    # the antiphase files read as common mode give no sensible loop
    with pytest.raises(loop.LoopError):
        frequencies, gains = loop.loop_gain(twopole_runs / "loop_dm_v.txt", twopole_runs / "loop_dm_i.txt", "cm")
        loop.margins(frequencies, gains)


def test_command_prints_margin(twopole_runs, capsys):
    assert loop.main([str(twopole_runs / "loop_dm_v.txt"), str(twopole_runs / "loop_dm_i.txt"), "--mode", "dm"]) == 0
    output = capsys.readouterr().out
    margin = float(output.split("phase_margin_deg =")[1].split()[0])
    assert margin == pytest.approx(exact_margin(1000.0, 10e3, 10e6)[1], abs=0.3)


@pytest.mark.parametrize("order", [(40.0, 70.0), (70.0, 40.0)])
def test_worst_of_two_crossings_either_order(order):
    first, second = order
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9, 1e10]
    magnitudes = [10, 2, 0.5, 0.5, 2, 2, 0.5, 0.1]
    # phase held at each crossing: the first gives margin `first`, the other two `second`
    phases = [first - 180] * 3 + [second - 180] * 5
    gains = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    crossings = loop.margins(frequencies, gains)
    assert len(crossings) == 3
    assert loop.worst_margin(crossings)[1] == pytest.approx(min(first, second), abs=1e-6)


def test_gain_below_one_at_low_frequency_fails():
    with pytest.raises(loop.LoopError):
        loop.margins([1e3, 1e6], [0.5 + 0j, 0.1 + 0j])


def test_no_crossing_fails():
    with pytest.raises(loop.LoopError):
        loop.margins([1e3, 1e6], [50 + 0j, 10 + 0j])


@pytest.mark.parametrize("name", ["settle_garbled.txt", "settle_two_steps.txt", "no_such_file.txt"])
def test_bad_inputs_fail(name, twopole_runs):
    assert loop.main([str(CASES / name), str(twopole_runs / "loop_dm_i.txt"), "--mode", "dm"]) == 1


def _figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


@pytest.mark.parametrize("order", [("dm", "cm"), ("cm", "dm")])
def test_worst_of_probe_pairs_either_order(twopole_runs, capsys, order):
    arguments = []
    for mode in order:
        arguments += ["--probe", f"loop_{mode}", mode,
                      str(twopole_runs / f"loop_{mode}_v.txt"), str(twopole_runs / f"loop_{mode}_i.txt")]
    assert loop.main(arguments + ["--name", "worst_deg"]) == 0
    figures = _figures(capsys.readouterr().out)
    dm_margin = exact_margin(1000.0, 10e3, 10e6)[1]
    cm_margin = exact_margin(100.0, 10e3, 10e6)[1]
    assert cm_margin - dm_margin > 20
    assert figures["loop_dm_pm_deg"] == pytest.approx(dm_margin, abs=0.3)
    assert figures["loop_cm_pm_deg"] == pytest.approx(cm_margin, abs=0.3)
    assert figures["worst_deg"] == pytest.approx(dm_margin, abs=0.3)


def test_missing_probe_file_fails(twopole_runs, capsys):
    arguments = ["--probe", "present", "dm", str(twopole_runs / "loop_dm_v.txt"), str(twopole_runs / "loop_dm_i.txt"),
                 "--probe", "absent", "cm", str(twopole_runs / "no_such_v.txt"), str(twopole_runs / "loop_cm_i.txt")]
    assert loop.main(arguments) == 1
    assert "phase_margin_deg" not in capsys.readouterr().out


def test_probe_pairs_and_single_pair_do_not_mix(twopole_runs):
    with pytest.raises(SystemExit):
        loop.main([str(twopole_runs / "loop_dm_v.txt"), str(twopole_runs / "loop_dm_i.txt"), "--mode", "dm",
                   "--probe", "other", "cm", str(twopole_runs / "loop_cm_v.txt"), str(twopole_runs / "loop_cm_i.txt")])
