import math
import pathlib

import pytest

from measure import noise

CASES = pathlib.Path(__file__).parent / "cases"


def run(capsys, *args):
    status = noise.main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def ranked(out):
    return [line.split(":")[0].split(". ", 1)[1] for line in out.splitlines() if line.startswith("  ")]


def test_thermal_and_flicker_referred_to_the_input(capsys):
    status, out, _ = run(capsys, CASES / "noise_summary.txt", "--gain", 2)
    assert status == 0
    values = figures(out)
    # flicker 40 and 80 uV, thermal 30, 60, 20 and 10 uV at the output, halved by the gain of 2
    assert values["amplify_flicker_input_uv"] == pytest.approx(math.hypot(40, 80) / 2, rel=1e-3)
    assert values["amplify_thermal_input_uv"] == pytest.approx(math.sqrt(30**2 + 60**2 + 20**2 + 10**2) / 2, rel=1e-3)


def test_largest_first_in_either_order(capsys):
    _, out, _ = run(capsys, CASES / "noise_summary.txt", "--gain", 2, "--top", 3)
    assert ranked(out) == ["xdut.xota.xcore.xm2", "xdut.xota.xcore.xm1", "xdut.xbias.xrp"]
    _, out, _ = run(capsys, CASES / "noise_summary_swapped.txt", "--gain", 2, "--top", 3)
    assert ranked(out) == ["xdut.xota.xcore.xm1", "xdut.xota.xcore.xm2", "xdut.xbias.xrp"]


def test_device_line_gives_value_share_and_flicker(capsys):
    _, out, _ = run(capsys, CASES / "noise_summary.txt", "--gain", 2, "--top", 1)
    line = next(line for line in out.splitlines() if line.startswith("  1."))
    # 100 uV of 114.0 uV at the output: 50 uV at the input, 76.9 % of the power, flicker 40 uV
    assert "50.00 uV" in line and "76.9 %" in line and "flicker 40.00 uV" in line


def test_bench_resistor_is_a_device():
    devices, total = noise.contributions(noise.read_totals(CASES / "noise_summary.txt"))
    assert devices["rrefp"] == pytest.approx((10e-6, 0.0))
    assert total == pytest.approx(math.sqrt(50**2 + 100**2 + 20**2 + 10**2) * 1e-6)


def test_extracted_fingers_take_their_schematic_name(capsys):
    status, out, _ = run(capsys, CASES / "noise_summary_extracted.txt", "--gain", 1,
                         "--netlist", CASES / "noise_deck.sp", "--schematic", CASES / "noise_ota_schematic.spice")
    assert status == 0
    lines = {line.split(":")[0].split(". ", 1)[1]: line for line in out.splitlines() if line.startswith("  ")}
    assert "xdut.xota.xcore.xm1" in lines and "2 netlist device(s)" in lines["xdut.xota.xcore.xm1"]
    assert f"{math.hypot(50, 50):.2f} uV" in lines["xdut.xota.xcore.xm1"]
    assert "xdut.xota.xcore.xm2" in lines
    assert "xdut.xota.xcore.xr1" in lines and "15.00 uV" in lines["xdut.xota.xcore.xr1"]
    assert any("unmatched nfet_01v8 gate vss" in label for label in lines)
    assert any("unmatched res_high_po between vss" in label for label in lines)


def test_extracted_device_missing_from_the_netlist_fails(capsys, tmp_path):
    cells = tmp_path / "noise_cells.spice"
    cells.write_text((CASES / "noise_cells.spice").read_text().replace("X3 fp", "X9 fp"))
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "noise_deck.sp").read_text())
    status, _, err = run(capsys, CASES / "noise_summary_extracted.txt", "--gain", 1,
                         "--netlist", deck, "--schematic", CASES / "noise_ota_schematic.spice")
    assert status == 1 and "x3" in err


@pytest.mark.parametrize("case, message", [
    ("noise_summary_short.txt", "add up"),
    ("noise_summary_unknown.txt", "onoise_total_d1"),
    ("settle_garbled.txt", ""),
    ("no_such_summary.txt", "No such file"),
])
def test_bad_summaries_fail(capsys, case, message):
    status, out, err = run(capsys, CASES / case, "--gain", 1.9)
    assert status == 1
    assert message in err
    assert "amplify_thermal_input_uv" not in out


def test_gain_is_required(capsys):
    with pytest.raises(SystemExit):
        noise.main([str(CASES / "noise_summary.txt")])
