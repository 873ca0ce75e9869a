"""Residues of the conversions near the decision point, from the over-range bench's wrdata file."""

import argparse
import sys

from measure import ramp, wrdata


def evaluate(points, outputs, vref=0.5, tolerance=0.05, forced=0):
    """Residues outside +/-vref, the largest residue of the comparator's conversions and of the forced
    ones, the mean output offset and the comparator's decisions against the input's sign, from the
    stage's output.

    Every conversion counts towards the residues outside +/-vref, whatever its decision. The last
    `forced` conversions were forced against their input's sign: their largest residue is a figure of
    its own, and one that followed its sign means that the forcing did not act. The offset of each
    output is taken from the nearer of the two ideal lines, so a conversion whose DOUT disagrees with
    its reference does not swamp it.
    """
    if not points or len(outputs) != len(points):
        raise ValueError(f"{len(outputs)} outputs for {len(points)} points")
    if not 0 <= forced < len(points):
        raise ValueError(f"{forced} forced conversions of {len(points)}")
    outside = wrong = 0
    peak = forced_peak = 0.0
    offsets = []
    for index, ((vin, decision, _), output) in enumerate(zip(points, outputs)):
        offset = min((output - ramp.ideal_residue(vin, line) for line in (False, True)), key=abs)

        # an output on neither line was read outside the amplify phase, not from a conversion
        if abs(offset) > tolerance:
            raise wrdata.WaveformError(
                f"output {output * 1e3:.1f} mV at {vin * 1e3:.2f} mV is on neither decision's line")
        if abs(output) > vref:
            outside += 1
        offsets.append(offset)

        if index >= len(points) - forced:
            if decision == (vin > 0):
                raise wrdata.WaveformError(
                    f"the conversion at {vin * 1e3:.2f} mV was to be forced against its sign but decided with it")
            forced_peak = max(forced_peak, abs(output))
            continue
        if decision != (vin > 0):
            wrong += 1
        peak = max(peak, abs(output))

    figures = {
        "residues_outside_vref": outside,
        "residue_peak_mv": peak * 1e3,
        "output_offset_mv": sum(offsets) / len(offsets) * 1e3,
        "wrong_decisions": wrong,
    }
    if forced:
        figures["forced_residue_peak_mv"] = forced_peak * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant, s")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--count", type=int, required=True)
    parser.add_argument("--decision-delay", type=float, required=True)
    parser.add_argument("--residue-delay", type=float, required=True, help="held value behind the next-stage switch")
    parser.add_argument("--output-delay", type=float, required=True, help="the stage's own output (vout)")
    parser.add_argument("--forced", type=int, default=0, help="the last conversions, forced against their sign")
    parser.add_argument("--vref", type=float, default=0.5)
    args = parser.parse_args(argv)

    try:
        points = ramp.read_points(args.file, args.first, args.period, args.count,
                                  args.decision_delay, args.residue_delay)
        outputs = ramp.read_outputs(args.file, args.first, args.period, args.count, args.output_delay)
        figures = evaluate(points, outputs, args.vref, forced=args.forced)
    except (wrdata.WaveformError, ValueError) as error:
        print(f"overrange: {error}", file=sys.stderr)
        return 1

    # the conversions themselves, for reading the budget
    print("vin_mv decision forced output_mv held_mv")
    for index, ((vin, decision, held), output) in enumerate(zip(points, outputs)):
        forced = int(index >= len(points) - args.forced)
        print(f"{vin * 1e3:8.3f} {int(decision)} {forced} {output * 1e3:9.3f} {held * 1e3:9.3f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
