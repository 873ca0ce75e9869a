"""Writes the synthetic ramp waveforms in this folder (generated files, committed with this script).

32 conversions of 100 ns, sampling instants at 97 ns + k 100 ns.  The input steps 20 ns after each
period starts, the decision (over VDD) is valid from 4 ns after its sampling instant for 99 ns, the
stage's output (vout) from 3 ns to 50.5 ns after it and zero otherwise (outputs shorted), and the held
residue from 47.5 ns after it for 100 ns.  ramp_good.txt is an ideal stage.  ramp_faults.txt has
a wrong decision at +16 mV (point 16), a residue clipped to 0.52 V (point 31) and a residue of the other
decision (point 2, which also lands outside +/-Vref), so its bad_points is 3 and its
dout_mismatches is 1.  ramp_switch_loss.txt has an ideal stage output behind a next-stage switch that
keeps 0.9975 of every residue.
"""

import pathlib

HERE = pathlib.Path(__file__).parent
STEP = 2.5e-9
PERIOD = 100e-9
FIRST = 97e-9


def inputs():
    side = [16e-3 + index * (490e-3 - 16e-3) / 15 for index in range(16)]
    return [-value for value in reversed(side)] + side


def ideal(vin, decision):
    return 1.9 * vin - 0.475 if decision else 1.9 * vin + 0.475


def waveform(points, outputs=None, periods=33):
    outputs = outputs or [point[2] for point in points]
    rows = []
    for step in range(int((FIRST + periods * PERIOD) / STEP)):
        time = step * STEP
        index = min(max(int((time - 20e-9) // PERIOD), 0), len(points) - 1)
        vin = points[index][0]
        held = int((time - FIRST - 4e-9) // PERIOD)
        decision = points[held][1] if 0 <= held < len(points) else False
        held = int((time - FIRST - 47.5e-9) // PERIOD)
        residue = points[held][2] if 0 <= held < len(points) else 0.0
        amplifying = int((time - FIRST - 3e-9) // PERIOD)
        phase = time - FIRST - 3e-9 - amplifying * PERIOD
        output = outputs[amplifying] if 0 <= amplifying < len(points) and phase < 47.5e-9 else 0.0
        rows.append((time, vin, 1.0 if decision else 0.0, residue, output))
    return rows


def write(name, rows):
    with open(HERE / name, "w") as handle:
        handle.write(" time vin dec vres vout\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    good = [(vin, vin > 0, ideal(vin, vin > 0)) for vin in inputs()]
    write("ramp_good.txt", waveform(good))

    faults = list(good)
    vin = faults[16][0]
    faults[16] = (vin, False, ideal(vin, False))
    vin = faults[31][0]
    faults[31] = (vin, True, 0.52)
    vin = faults[2][0]
    faults[2] = (vin, False, ideal(vin, True))
    write("ramp_faults.txt", waveform(faults))

    lossy = [(vin, decision, 0.9975 * residue) for vin, decision, residue in good]
    write("ramp_switch_loss.txt", waveform(lossy, [residue for _, _, residue in good]))

    halfway = [list(row) for row in waveform(good)]
    for row in halfway:
        if 1000e-9 < row[0] < 1200e-9:
            row[2] = 0.5
    write("ramp_midlevel.txt", halfway)


if __name__ == "__main__":
    main()
