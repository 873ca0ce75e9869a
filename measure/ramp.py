"""Figures of the 32-point ramp from the ramp bench's wrdata file.

Each point is one conversion.  The input is read at its sampling instant, the decision (DOUT over
VDD) during the amplify phase that follows, and the residue after the next stage's sampling switch
has opened.  A point is bad when its decision is wrong while the input is more than 12 mV from zero,
or when its residue lies outside +/-Vref.  The held residue carries the bench switch's own error, so
the stage's output (vout) is also read at the instant that switch opens.
"""

import argparse
import sys

from measure import wrdata

GAIN = 1.9
SHIFT = 0.475


def ideal_residue(vin, decision):
    return GAIN * vin - SHIFT if decision else GAIN * vin + SHIFT


def read_points(path, first, period, count, decision_delay, residue_delay):
    """(vin, decision, residue) of each conversion; first is the first sampling instant."""
    names, columns = wrdata.read(path)
    table = {name.lower(): column for name, column in zip(names, columns)}
    for name in ("vin", "dec", "vres"):
        if name not in table:
            raise wrdata.WaveformError(f"{path}: no vector {name}")
    scale = columns[0]
    points = []
    for index in range(count):
        sample = first + index * period
        vin = wrdata.at(scale, table["vin"], sample)
        level = wrdata.at(scale, table["dec"], sample + decision_delay)
        if 0.2 < level < 0.8:
            raise wrdata.WaveformError(f"decision at {sample + decision_delay:g} s is not a logic level ({level:.2f} VDD)")
        residue = wrdata.at(scale, table["vres"], sample + residue_delay)
        points.append((vin, level > 0.5, residue))
    return points


def read_outputs(path, first, period, count, output_delay):
    """The stage's own output (vector vout) at each sampling instant of the next stage."""
    names, columns = wrdata.read(path)
    table = {name.lower(): column for name, column in zip(names, columns)}
    if "vout" not in table:
        raise wrdata.WaveformError(f"{path}: no vector vout")
    return [wrdata.at(columns[0], table["vout"], first + index * period + output_delay)
            for index in range(count)]


def output_error_peak(points, outputs):
    """Peak of the stage's output against the ideal residue of each point's decision."""
    if len(outputs) != len(points):
        raise ValueError(f"{len(outputs)} outputs for {len(points)} points")
    return max(abs(output - ideal_residue(vin, decision))
               for (vin, decision, _), output in zip(points, outputs))


def evaluate(points, vref=0.5, band=12e-3):
    bad = mismatched = 0
    residue_peak = error_peak = 0.0
    for vin, decision, residue in points:
        wrong_decision = abs(vin) > band and decision != (vin > 0)
        if wrong_decision or abs(residue) > vref:
            bad += 1
        # a residue closer to the other decision's line means DOUT and the DAC disagreed
        error = residue - ideal_residue(vin, decision)
        if abs(residue - ideal_residue(vin, not decision)) < abs(error):
            mismatched += 1
        residue_peak = max(residue_peak, abs(residue))
        error_peak = max(error_peak, abs(error))
    return {
        "bad_points": bad,
        "residue_peak_mv": residue_peak * 1e3,
        "residue_error_peak_mv": error_peak * 1e3,
        "dout_mismatches": mismatched,
        "nearest_input_mv": min(abs(vin) for vin, _, _ in points) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant, s")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--count", type=int, default=32)
    parser.add_argument("--decision-delay", type=float, required=True)
    parser.add_argument("--residue-delay", type=float, required=True)
    parser.add_argument("--output-delay", type=float,
                        help="read the stage's output (vout) this long after each sampling instant")
    parser.add_argument("--points", help="write a table of the points to this file")
    args = parser.parse_args(argv)
    try:
        points = read_points(args.file, args.first, args.period, args.count,
                             args.decision_delay, args.residue_delay)
        outputs = None
        if args.output_delay is not None:
            outputs = read_outputs(args.file, args.first, args.period, args.count, args.output_delay)
    except wrdata.WaveformError as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    if args.points:
        with open(args.points, "w") as handle:
            handle.write("vin_mv decision residue_mv ideal_mv" + (" output_mv" if outputs else "") + "\n")
            for index, (vin, decision, residue) in enumerate(points):
                line = f"{vin * 1e3:.3f} {int(decision)} {residue * 1e3:.3f} {ideal_residue(vin, decision) * 1e3:.3f}"
                if outputs:
                    line += f" {outputs[index] * 1e3:.3f}"
                handle.write(line + "\n")
    figures = evaluate(points)
    if outputs:
        figures["output_error_peak_mv"] = output_error_peak(points, outputs) * 1e3
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
