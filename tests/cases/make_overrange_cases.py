"""Writes the synthetic over-range waveforms in this folder (generated files, committed with this script).

The timing is that of make_ramp_cases.py: a warm-up conversion at -0.2 V sampled at 97 ns, then +2, -2,
+6, -6, +11 and -11 mV decided by the comparator and +11, -11, +12 and -12 mV forced against their sign,
sampled from 197 ns on.  overrange_offset.txt has every comparator decision right and a stage output
1.5 mV above the ideal line, so the forced +12 mV lands at 499.3 mV, inside Vref.
overrange_negative_offset.txt has the output 3.0 mV below it, so the forced -12 mV lands at -500.8 mV,
outside.  overrange_wrong.txt has an output offset of 6.2 mV and two wrong comparator decisions, +11 mV
decided low (residue 502.1 mV, outside Vref) and -6 mV decided high (residue -480.2 mV, inside), and its
forced +11 and +12 mV land at 502.1 and 504.0 mV, outside too.  overrange_not_forced.txt has the last
four conversions decided with their sign, as if FORCE had not acted.
"""

from make_ramp_cases import ideal, waveform, write

INPUTS = [2e-3, -2e-3, 6e-3, -6e-3, 11e-3, -11e-3]
FORCED = [11e-3, -11e-3, 12e-3, -12e-3]


def conversions(offset, wrong=(), forcing=True):
    points = [(-0.2, False, ideal(-0.2, False))]
    for vin in INPUTS:
        decision = (vin > 0) != (vin in wrong)
        points.append((vin, decision, ideal(vin, decision) + offset))
    for vin in FORCED:
        decision = (vin > 0) != forcing
        points.append((vin, decision, ideal(vin, decision) + offset))
    return points


def write_case(name, points):
    periods = 1 + len(INPUTS) + len(FORCED) + 1
    write(name, waveform(points, periods=periods), generator="make_overrange_cases.py")


def main():
    write_case("overrange_offset.txt", conversions(1.5e-3))
    write_case("overrange_negative_offset.txt", conversions(-3.0e-3))
    write_case("overrange_wrong.txt", conversions(6.2e-3, wrong=(11e-3, -6e-3)))
    write_case("overrange_not_forced.txt", conversions(1.5e-3, forcing=False))


if __name__ == "__main__":
    main()
