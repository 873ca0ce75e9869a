"""Parameters of the real-number model from block runs, and its agreement with the transistors."""

from measure.ramp import GAIN

NEAREST_MV = 16.0
STRIDE_MV = 31.6
SIDE_POINTS = 16


def dac_step(vin_low, out_low, vin_high, out_high, gain=GAIN):
    """Output step between the two decisions from conversions either side of the threshold.

    The conversion below the threshold adds half the step and the one above takes it off, and their
    input difference is taken out at the nominal gain.
    """
    if not vin_low < vin_high:
        raise ValueError(f"the lower input {vin_low:g} V is not below the upper {vin_high:g} V")
    step = out_low - out_high + gain * (vin_high - vin_low)
    if step <= 0:
        raise ValueError(f"a step of {step:g} V: the conversions' decisions are not low then high")
    return step


def ramp_inputs(threshold):
    """32 inputs, 16 a side of the threshold from 16 to 490 mV away from it, lowest first."""
    offsets = [(NEAREST_MV + STRIDE_MV * index) * 1e-3 for index in range(SIDE_POINTS)]
    below = [threshold - offset for offset in reversed(offsets)]
    above = [threshold + offset for offset in offsets]
    return below + above


def largest_difference(stage, model):
    """Largest |stage - model| over paired outputs, and the number of differing decisions.

    Each list holds (decision, output) a conversion.
    """
    if len(stage) != len(model) or not stage:
        raise ValueError(f"{len(stage)} stage conversions against {len(model)} of the model")
    difference = max(abs(out_stage - out_model)
                     for (_, out_stage), (_, out_model) in zip(stage, model))
    decisions = sum(1 for (d_stage, _), (d_model, _) in zip(stage, model) if d_stage != d_model)
    return difference, decisions

