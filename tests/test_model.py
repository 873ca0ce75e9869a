import math
import subprocess

import pytest

from benches import model as bench
from measure import model

ROOT = bench.ROOT


def test_dac_step_known_answer():
    below, above = -0.0013, 0.0007
    out_below = 1.9 * below + 0.47
    out_above = 1.9 * above - 0.47
    assert model.dac_step(below, out_below, above, out_above) == pytest.approx(0.94, abs=1e-12)


def test_dac_step_swapped_inputs_or_decisions_fail():
    with pytest.raises(ValueError):
        model.dac_step(0.001, 0.4771, -0.001, -0.4729)
    with pytest.raises(ValueError):
        model.dac_step(-0.001, -0.4769, 0.001, 0.4769)


def test_ramp_inputs_keep_away_from_threshold():
    for threshold in (0.0, 0.0072, -0.0113):
        inputs = model.ramp_inputs(threshold)
        assert len(inputs) == 32
        assert inputs == sorted(inputs)
        assert min(abs(value - threshold) for value in inputs) == pytest.approx(0.016)
        assert max(inputs) == pytest.approx(threshold + 0.49)
        assert min(inputs) == pytest.approx(threshold - 0.49)


def test_largest_difference_in_both_orders():
    stage = [(False, 0.3000), (True, -0.2000), (True, 0.1000)]
    model_out = [(False, 0.3004), (True, -0.2011), (False, 0.1002)]
    assert model.largest_difference(stage, model_out) == (pytest.approx(0.0011), 1)
    assert model.largest_difference(stage[::-1], model_out[::-1]) == (pytest.approx(0.0011), 1)
    assert model.largest_difference(model_out, stage) == (pytest.approx(0.0011), 1)


def test_largest_difference_needs_equal_lists():
    with pytest.raises(ValueError):
        model.largest_difference([(True, 0.1)], [])
    with pytest.raises(ValueError):
        model.largest_difference([], [])


def test_input_sources_hold_each_level_from_twenty_ns():
    text = bench.input_sources([0.2, -0.1])
    assert "vinp vinp_src 0 pwl(0 0.5000000" in text
    assert "120.0n 0.5000000 120.2n 0.3500000" in text
    assert "vinn vinn_src 0 pwl(0 0.3000000" in text
    assert "120.0n 0.3000000 120.2n 0.4500000" in text


# the model in Icarus, against its own equations

def closed_gain(gain_db):
    beta = 1.0 / (0.95 + 0.95 + 1.0 + 0.18)
    return 1.9 / (1.0 + 1.0 / (10 ** (gain_db / 20) * beta))


@pytest.mark.parametrize("gain_db, tau_ns, threshold_mv, step_mv", [
    (86.0, 3.0, 0.0, 950.0),
    (60.0, 12.0, 10.0, 900.0),
])
def test_model_follows_its_equations(tmp_path, gain_db, tau_ns, threshold_mv, step_mv):
    inputs = [0.2, 0.005, 0.015, -0.3, 0.45]
    parameters = {"OTA_GAIN_DB": gain_db, "TAU_NS": tau_ns, "THRESHOLD_MV": threshold_mv,
                  "DAC_STEP_MV": step_mv}
    outputs = bench.run_model(tmp_path, inputs, parameters)
    settled = 1 - math.exp(-44.4 / tau_ns)
    for vin, (decision, output) in zip(inputs, outputs):
        assert decision == (vin * 1e3 > threshold_mv)
        half = 0.5e-3 * step_mv
        expected = (closed_gain(gain_db) * vin + (-half if decision else half)) * settled
        assert output == pytest.approx(expected, abs=2e-6)


def test_model_bench_fails_on_a_garbled_input(tmp_path):
    (tmp_path / "points.txt").write_text("0.1\nnot a number\n")
    subprocess.run(["iverilog", "-g2012", "-s", "model_ramp_tb", "-o", str(tmp_path / "m.vvp"),
                    str(ROOT / "rtl" / "mdac_model.sv"), str(ROOT / "benches" / "model_ramp_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(tmp_path / "m.vvp"), f"+points={tmp_path}/points.txt",
                             f"+out={tmp_path}/out.txt"], capture_output=True, text=True)
    assert result.returncode != 0


def test_printed_reads_one_value_and_fails_otherwise():
    from benches.decks import printed
    log = "dc_gain_db = 8.6226e+01\ngain_phase_deg = -0.03\n"
    assert printed(log, "dc_gain_db") == pytest.approx(86.226)
    with pytest.raises(SystemExit):
        printed(log, "threshold_mv")
    with pytest.raises(SystemExit):
        printed(log + "dc_gain_db = 80\n", "dc_gain_db")
