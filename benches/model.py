"""model bench: the real-number model's parameters from block runs, then the model against the stage.

Benches share no results, so each corner makes its own block runs: the OTA's gain by AC, the settling
time constant from one full-scale step, the comparator's threshold without mismatch, and the DAC step
from the first two conversions of the ramp run, 1 mV either side of that threshold.
"""

import os
import pathlib
import subprocess
import sys

from benches.decks import ROOT, printed, simulate
from measure import model, ramp, settle, wrdata

PERIOD = 100e-9
FIRST_SAMPLE = 97e-9
OUTPUT_DELAY = 47.4e-9
INPUT_CM = 0.4
WARM_UP = 0.2


def input_sources(inputs):
    """PWL sources that hold each conversion's input from 20 ns into the previous amplify phase."""
    lines = []
    for name, sign in (("vinp", 1), ("vinn", -1)):
        levels = [INPUT_CM + sign * 0.5 * value for value in inputs]
        points = [f"0 {levels[0]:.7f}"]
        for index in range(1, len(levels)):
            change = index * PERIOD + 20e-9
            points.append(f"{change * 1e9:.1f}n {levels[index - 1]:.7f} "
                          f"{change * 1e9 + 0.2:.1f}n {levels[index]:.7f}")
        lines.append(f"{name} {name}_src 0 pwl(" + "\n+ ".join(points) + ")")
    return "\n".join(lines)


def run_model(folder, inputs, parameters):
    """(decision, output in V) of each conversion of mdac_model in Icarus."""
    (folder / "model_inputs.txt").write_text("".join(f"{value:.9f}\n" for value in inputs))
    overrides = [f"-Pmodel_ramp_tb.{name}={value:.9g}" for name, value in parameters.items()]
    build = ["iverilog", "-g2012", "-s", "model_ramp_tb", *overrides, "-o", "model.vvp",
             str(ROOT / "rtl" / "mdac_model.sv"), str(ROOT / "benches" / "model_ramp_tb.sv")]
    run = ["vvp", "-n", "model.vvp", "+points=model_inputs.txt", "+out=model_outputs.txt"]
    for command in (build, run):
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
            raise RuntimeError(f"{command[0]} failed: {(result.stdout + result.stderr).strip()}")
    rows = (folder / "model_outputs.txt").read_text().split("\n")[1:]
    outputs = [(bool(int(fields[1])), float(fields[2]) * 1e-3)
               for fields in (row.split() for row in rows) if fields]
    if len(outputs) != len(inputs):
        raise RuntimeError(f"the model wrote {len(outputs)} conversions for {len(inputs)} inputs")
    return outputs


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # block runs
    gain_db = printed(simulate(folder, "gain.sp"), "dc_gain_db")
    simulate(folder, "model_step.sp")
    scale, vout = wrdata.vector(folder / "model_step.txt", "vout")
    tau = settle.time_constant(scale, vout, 100e-9, final=250e-9)
    threshold = printed(simulate(folder, "comp.sp"), "threshold_mv") * 1e-3

    # the stage: warm-up, the two step conversions, then the ramp
    ramp_inputs = model.ramp_inputs(threshold)
    inputs = [WARM_UP, threshold - 1e-3, threshold + 1e-3] + ramp_inputs
    simulate(folder, "model_ramp.sp", input_sources(inputs))
    table = folder / "model_ramp.txt"
    points = ramp.read_points(table, FIRST_SAMPLE, PERIOD, len(inputs), 50e-9, 60e-9)
    outputs = ramp.read_outputs(table, FIRST_SAMPLE, PERIOD, len(inputs), OUTPUT_DELAY)
    stage = [(decision, output) for (_, decision, _), output in zip(points, outputs)]
    (vin_low, _, _), (vin_high, _, _) = points[1], points[2]
    if stage[1][0] or not stage[2][0]:
        raise RuntimeError(f"the step conversions at {vin_low * 1e3:.3f} and {vin_high * 1e3:.3f} mV "
                           f"decided {int(stage[1][0])} and {int(stage[2][0])}, not 0 then 1")
    step = model.dac_step(vin_low, stage[1][1], vin_high, stage[2][1])

    parameters = {"OTA_GAIN_DB": gain_db, "TAU_NS": tau * 1e9, "THRESHOLD_MV": threshold * 1e3,
                  "DAC_STEP_MV": step * 1e3}
    modelled = run_model(folder, inputs, parameters)
    difference, decisions = model.largest_difference(stage[3:], modelled[3:])

    with open(folder / "model_points.txt", "w") as handle:
        handle.write("vin_mv stage_decision stage_mv model_decision model_mv\n")
        for vin, (d_stage, out_stage), (d_model, out_model) in zip(inputs, stage, modelled):
            handle.write(f"{vin * 1e3:.3f} {int(d_stage)} {out_stage * 1e3:.4f} "
                         f"{int(d_model)} {out_model * 1e3:.4f}\n")

    print(f"gain_db = {gain_db:.3f}")
    print(f"tau_ns = {tau * 1e9:.4f}")
    print(f"threshold_mv = {threshold * 1e3:.4f}")
    print(f"dac_step_mv = {step * 1e3:.4f}")
    print(f"nearest_point_mv = {min(abs(vin - threshold) for vin in ramp_inputs) * 1e3:.3f}")
    print(f"decision_differences = {decisions}")
    print(f"residue_error_mv = {difference * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, RuntimeError, wrdata.WaveformError) as error:
        sys.stderr.write(f"model: {error}\n")
        sys.exit(1)
