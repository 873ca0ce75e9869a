"""Writes the synthetic start-up and reference waveforms in this folder (generated files, committed with this script).

Each conversion holds its residue through its amplify phase (0 to 45 ns of the period) and drops to
zero while the outputs are shorted. The start-up files begin their conversions at 1 us, the reference
at 100 ns. The levels are constant but ctl, which rises 0.1 V per microsecond so that a read at the
wrong conversion shows.
"""

import pathlib

HERE = pathlib.Path(__file__).parent
SETTLED = 0.285
HEADER = "time vout vcmo vcmi booster_n_cm booster_p_cm ctl outcm"


def rows(first, residues):
    """Corner points of each amplify phase; linear between them."""
    times = [0.0]
    values = [0.0]
    for index, residue in enumerate(residues):
        start = first + index * 100e-9
        for time, value in ((start, 0.0), (start + 0.5e-9, residue), (start + 45e-9, residue),
                            (start + 45.5e-9, 0.0)):
            times.append(time)
            values.append(value)
    times.append(first + len(residues) * 100e-9)
    values.append(0.0)
    return [(time, value, 0.65, 1.28, 0.80, 0.92, 0.70 + 0.1e6 * time, 0.64)
            for time, value in zip(times, values)]


def write(name, table, header=HEADER):
    with open(HERE / name, "w") as handle:
        handle.write(f" {header}\n")
        for row in table:
            handle.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def main():
    # error halves each conversion from 40 mV: 0.625 mV at conversion 6, 0.3125 mV at 7
    write("startup_settles.txt", rows(1e-6, [SETTLED + 40e-3 * 0.5 ** index for index in range(25)]))

    # within from conversion 3, out again at 6 (0.8 mV low), within for good from 8
    errors = [30e-3, 5e-3, 1e-3, 0.2e-3, 0.1e-3, 0.0, -0.8e-3, 0.6e-3] + [0.1e-3] * 17
    write("startup_leaves.txt", rows(1e-6, [SETTLED + error for error in errors]))

    write("startup_never.txt", rows(1e-6, [SETTLED + 0.6e-3] * 25))
    write("startup_wrong_sign.txt", rows(1e-6, [-SETTLED] * 25))
    write("startup_short.txt", rows(1e-6, [SETTLED] * 20))

    write("startup_reference.txt", rows(100e-9, [SETTLED - 0.02e-3, SETTLED, SETTLED, SETTLED, SETTLED]))
    write("startup_reference_drifting.txt", rows(100e-9, [SETTLED + index * 0.1e-3 for index in range(5)]))

    table = [row[:6] + row[7:] for row in rows(1e-6, [SETTLED] * 25)]
    write("startup_no_ctl.txt", table, header=HEADER.replace(" ctl", ""))


if __name__ == "__main__":
    main()
