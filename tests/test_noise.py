import math
import os
import pathlib
import shutil
import subprocess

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


# ---- both phases: switches scaled to 4kTR, the sampling floor ----

BOLTZMANN = 1.380649e-23
FLOOR = math.sqrt(2 * BOLTZMANN * 300.15 * (1.9e-12 + 1e-12 + 0.6e-12)) / 1.9e-12


def phases(capsys, amplify="noise_phase_amplify.txt", sampling="noise_phase_sampling.txt",
           network="noise_phase_network.txt", resistance="noise_copies_resistance.txt",
           density="noise_copies_density.txt"):
    return run(capsys, CASES / amplify, "--gain", 1.9, "--sampling", CASES / sampling, "--network", CASES / network,
               "--copies", CASES / resistance, CASES / density)


def test_floor_of_the_specified_array():
    # kT(Cs + Cf + Cp)/Cs^2 a side at 27 C: 89.6 uV for both sides with 0.6 pF of parasitic
    assert noise.sampling_floor(27, 50e-15, 0.6e-12) == pytest.approx(89.6e-6, abs=0.05e-6)
    assert noise.sampling_floor(27, 50e-15, 0.6e-12) == pytest.approx(FLOOR, rel=1e-9)
    assert noise.sampling_floor(125, 50e-15, 0.6e-12) > noise.sampling_floor(27, 50e-15, 0.6e-12)


def test_a_figure_below_its_floor_is_refused():
    assert noise.check_floor(FLOOR, FLOOR) == FLOOR
    with pytest.raises(noise.NoiseError, match="below its floor"):
        noise.check_floor(0.99 * FLOOR, FLOOR)
    with pytest.raises(noise.NoiseError):
        noise.check_floor(float("nan"), FLOOR)


def test_switch_keys():
    assert noise.switch_key("xdut.xscm.xtg.xmn") == "xscm_xmn"
    assert noise.switch_key("xmux.xnormalp.xmp") == "xnormalp_xmp"
    assert noise.switch_key("xdut.xota.xcmfb.xm5n") == "xcmfb_xm5n"
    assert noise.switch_key("xdut.xota.xcore.xm1") is None
    assert noise.switch_key("xdut.xbias.xmn1") is None
    assert noise.is_passive("rvip") and noise.is_passive("xdut.xsin1p.xtg.xmn")
    assert not noise.is_passive("xdut.xota.xcore.xrfp1") and not noise.is_passive("xdut.xota.xcore.xm1")


def test_copy_ratio_from_its_density_and_resistance():
    ratios = noise.copy_ratios(CASES / "noise_copies_resistance.txt", CASES / "noise_copies_density.txt", 27)
    assert ratios == {"xscm_xmn": pytest.approx(0.8, rel=1e-6)}
    # the same density read as at 125 C is a smaller part of a larger 4kTR
    hot = noise.copy_ratios(CASES / "noise_copies_resistance.txt", CASES / "noise_copies_density.txt", 125)
    assert hot["xscm_xmn"] == pytest.approx(0.8 * 300.15 / 398.15, rel=1e-6)


def test_both_phases(capsys):
    status, out, err = phases(capsys)
    assert status == 0, err
    values = figures(out)
    amplify = math.sqrt(50**2 + 20**2 / 0.8 + 0.1**2 + 10**2) * 1e-6 / 1.9
    sampling = math.hypot(FLOOR, 10e-6 / 1.9)
    assert values["amplify_input_uv"] == pytest.approx(amplify * 1e6, abs=0.01)
    assert values["amplify_model_input_uv"] == pytest.approx(math.sqrt(50**2 + 20**2 + 0.1**2 + 10**2) / 1.9, abs=0.01)
    assert values["sampling_floor_input_uv"] == pytest.approx(FLOOR * 1e6, abs=0.01)
    assert values["sampling_passive_model_input_uv"] == pytest.approx(math.hypot(60, 10) / 1.9, abs=0.01)
    assert values["sampling_active_input_uv"] == pytest.approx(10 / 1.9, abs=0.01)
    assert values["sampling_input_uv"] == pytest.approx(sampling * 1e6, abs=0.01)
    assert values["input_uv_rms"] == pytest.approx(math.hypot(amplify, sampling) * 1e6, abs=0.01)
    # the switch's scaled share raises the thermal part only
    assert values["amplify_flicker_input_uv"] == pytest.approx(40 / 1.9, abs=0.01)


def test_the_larger_of_floor_and_model_in_either_order(capsys):
    # a passive network read above its floor (200 uV of switch) keeps the model's figure
    _, out, _ = phases(capsys, sampling="noise_phase_sampling_loud.txt")
    values = figures(out)
    assert values["sampling_input_uv"] == pytest.approx(math.hypot(math.hypot(200, 10), 10) / 1.9, abs=0.01)
    _, out, _ = phases(capsys)
    assert figures(out)["sampling_input_uv"] == pytest.approx(math.hypot(FLOOR * 1e6, 10 / 1.9), abs=0.01)


@pytest.mark.parametrize("options, message", [
    ({"amplify": "noise_phase_amplify_unscaled.txt"}, "without a copy"),
    ({"resistance": "noise_copies_resistance_extra.txt"}, "no noise for the copy xrhn_xmn"),
    ({"network": "noise_phase_network_garbled.txt"}, "temperature"),
    ({"network": "no_such_network.txt"}, "No such file"),
    ({"density": "settle_garbled.txt"}, ""),
    ({"sampling": "noise_summary_short.txt"}, "add up"),
])
def test_bad_phase_inputs_fail(capsys, options, message):
    status, out, err = phases(capsys, **options)
    assert status == 1
    assert message in err
    assert "input_uv_rms" not in out


def test_a_copy_without_its_switch_fails(capsys, tmp_path):
    amplify = tmp_path / "amplify.txt"
    amplify.write_text((CASES / "noise_phase_amplify.txt").read_text().replace("xscm.xtg.xmn", "xota.xcore.xm9"))
    status, _, err = run(capsys, amplify, "--gain", 1.9, "--sampling", CASES / "noise_phase_sampling.txt",
                         "--network", CASES / "noise_phase_network.txt", "--copies",
                         CASES / "noise_copies_resistance.txt", CASES / "noise_copies_density.txt")
    assert status == 1 and "no switch of the stage for the copies xscm_xmn" in err


# ---- the method on the kit's models: one switch onto 10 pF ----

KIT_HEADER = """.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {combined}/continuous/parameters_fet_tt.spice
.include {combined}/continuous/parameters_res_nom.spice
.include {combined}/continuous/parameters_cap_nom.spice
.include {combined}/continuous/models_global.spice
.include {combined}/continuous/models_fet.spice
.include {combined}/continuous/models_resistors.spice
.include {combined}/continuous/models_capacitors.spice
.include {combined}/corners/tt.spice
.include {combined}/rescap/res_typical__cap_typical.spice
.temp 27
"""


@pytest.fixture(scope="module")
def one_switch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("one_switch")
    combined = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    (folder / "header.spice").write_text(KIT_HEADER.format(combined=combined))
    shutil.copy(CASES.parent.parent / "cells" / "tgate.spice", folder)
    shutil.copy(CASES / "noise_one_switch.sp", folder)
    result = subprocess.run(["ngspice", "-b", "noise_one_switch.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return folder


@pytest.mark.parametrize("run_file, switch", [("switch_n.txt", "xsin.xmn"), ("switch_p.txt", "xstop.xmp")])
def test_one_switch_onto_10pf_scales_to_kt_over_c(one_switch, run_file, switch):
    kt_over_c = BOLTZMANN * 300.15 / 10e-12
    devices, model_total = noise.contributions(noise.read_totals(one_switch / run_file))
    named = {label: (total, flicker, 1) for label, (total, flicker) in devices.items()}
    assert switch in named
    ratios = noise.copy_ratios(one_switch / "copies_resistance.txt", one_switch / "copies_density.txt", 27)
    scaled, used, _ = noise.scaled(named, ratios)
    assert noise.switch_key(switch) in used
    corrected = sum(total**2 for total, _, _ in scaled.values())
    # the kit's model alone reads well short of kT/C, the scaled figure within 2 % of it
    assert model_total**2 / kt_over_c < 0.95
    assert corrected / kt_over_c == pytest.approx(1, abs=0.02)


def test_resistor_onto_10pf_is_kt_over_c_unscaled(one_switch):
    _, total = noise.contributions(noise.read_totals(one_switch / "resistor.txt"))
    assert total**2 / (BOLTZMANN * 300.15 / 10e-12) == pytest.approx(1, abs=0.01)
