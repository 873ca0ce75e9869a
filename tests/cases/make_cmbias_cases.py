"""Writes the synthetic CMBIAS override waveforms in this folder (generated files, committed with this script).

Six conversions as the cmbias bench runs them: the input changes 20 ns into each period and is sampled
at 97 ns, the decision and residue hold from the amplify phase at 100 ns, and the residue drops to
zero when the outputs are shorted at 145 ns. The pin open, then driven up and down. A list of output
CM levels gives one a conversion, held from its amplify phase to the next.
"""

import pathlib

HERE = pathlib.Path(__file__).parent
INPUTS = [0.45, -0.45, 0.1, -0.1, 0.016, -0.016]
HEADER = "time vin dec vout outcm cmbias vcmo vcmi"
EDGE = 0.2e-9


def ideal(vin, decision):
    return 1.9 * vin - 0.475 if decision else 1.9 * vin + 0.475


def signals(time, pin, outcm, errors, decisions):
    """Values at one time; an edge at t takes effect at t + EDGE."""
    period = int((time - EDGE) // 100e-9) if time > EDGE else 0
    phase = time - period * 100e-9
    changed = phase > 20e-9 + EDGE / 2
    vin = INPUTS[min(period - 1 + changed, 5)] if period else INPUTS[0]
    conversion = period - 1
    amplifying = 0 <= conversion < 6 and phase < 45.1e-9
    if 0 <= conversion < 6:
        decision = decisions[conversion]
        residue = ideal(INPUTS[conversion], decision) + errors[conversion] if amplifying else 0.0
    else:
        decision, residue = True, 0.0
    if isinstance(outcm, list):
        outcm = outcm[min(max(conversion, 0), 5)]
    return (time, vin, float(decision), residue, outcm, pin, pin, pin + 0.63)


def write(name, pin, outcm, errors, decisions=None, header=HEADER, columns=8, end=650e-9):
    decisions = decisions or [vin > 0 for vin in INPUTS]
    edges = sorted({0.0, end} | {k * 100e-9 + offset for k in range(7) for offset in (20e-9, 45e-9)}
                   | {k * 100e-9 for k in range(1, 7)})
    times = sorted({time for edge in edges for time in (edge, edge + EDGE) if time <= end})
    with open(HERE / name, "w") as handle:
        handle.write(f" {header}\n")
        for time in times:
            row = signals(time, pin, outcm, errors, decisions)[:columns]
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    base = [0.05e-3] * 6
    write("cmbias_open.txt", 0.6511, 0.6511, base)

    # pin +49.2 mV, output CM moving up to +48.2 mV (follow error -3 mV to -1 mV); conversion 2 shifted
    # by 0.2 mV
    outcm = [0.6511 + 0.0492 + error for error in (-3e-3, -2e-3, -1.5e-3, -1.2e-3, -1.1e-3, -1e-3)]
    write("cmbias_up.txt", 0.7003, outcm, [0.05e-3, 0.05e-3, 0.25e-3, 0.05e-3, 0.05e-3, 0.05e-3])

    # pin -49.4 mV, output CM -47.9 mV; conversion 3 0.7 mV low, conversion 4 decided wrongly
    decisions = [vin > 0 for vin in INPUTS]
    decisions[4] = False
    write("cmbias_down.txt", 0.6017, 0.6032, [0.05e-3, 0.05e-3, 0.05e-3, -0.65e-3, 0.05e-3, 0.05e-3],
          decisions)

    decisions = [vin > 0 for vin in INPUTS]
    write("cmbias_no_pin.txt", 0.7003, 0.6993, base, header=HEADER.replace(" cmbias vcmo vcmi", ""),
          columns=5)
    write("cmbias_short.txt", 0.7003, 0.6993, base, end=450e-9)


if __name__ == "__main__":
    main()
