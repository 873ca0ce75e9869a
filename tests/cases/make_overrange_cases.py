"""Writes the synthetic over-range waveforms in this folder (generated files, committed with this script).

The timing is that of make_ramp_cases.py: a warm-up conversion at -0.2 V sampled at 97 ns, then +2, -2,
+6, -6, +11 and -11 mV sampled from 197 ns on.  overrange_offset.txt has every decision right and a
stage output 3.0 mV above the ideal line.  overrange_wrong.txt has an output offset of 6.2 mV and two
wrong decisions, +11 mV decided low (residue 502.1 mV, outside Vref) and -6 mV decided high
(residue -480.2 mV, inside).
"""

from make_ramp_cases import ideal, waveform, write

INPUTS = [2e-3, -2e-3, 6e-3, -6e-3, 11e-3, -11e-3]


def conversions(offset, wrong=()):
    points = [(-0.2, False, ideal(-0.2, False))]
    for vin in INPUTS:
        decision = (vin > 0) != (vin in wrong)
        points.append((vin, decision, ideal(vin, decision) + offset))
    return points


def main():
    write("overrange_offset.txt", waveform(conversions(3.0e-3), periods=8))
    write("overrange_wrong.txt", waveform(conversions(6.2e-3, wrong=(11e-3, -6e-3)), periods=8))


if __name__ == "__main__":
    main()
