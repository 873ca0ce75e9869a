"""Conversions after the supply ramp until the residue settles, from the startup bench's two wrdata files.

The settled value is the residue of a separate run of the same input and corner that starts from a
biased operating point.  A conversion counts as settled only when it and every later one lie within
the tolerance of that value, so a residue that passes through the band and leaves again is not
settled, and one that never settles gives one more than the number of conversions.
"""

import argparse
import sys

from measure import wrdata

LEVELS = ("vcmo", "vcmi", "booster_n_cm", "booster_p_cm", "ctl", "outcm")


def table(path):
    names, columns = wrdata.read(path)
    found = {name.lower(): column for name, column in zip(names, columns)}
    for name in ("vout",) + LEVELS:
        if name not in found:
            raise wrdata.WaveformError(f"{path}: no vector {name}")
    found["scale"] = columns[0]
    return found


def read_times(first, period, count):
    return [first + index * period for index in range(count)]


def sample(waves, name, times):
    return [wrdata.at(waves["scale"], waves[name], time) for time in times]


def settled_value(residues, spread):
    """The reference's last residue, once its last three agree within spread."""
    if len(residues) < 3:
        raise wrdata.WaveformError("the reference needs at least three conversions")
    last = residues[-3:]
    if max(last) - min(last) > spread:
        raise wrdata.WaveformError(
            f"the reference has not settled: its last three residues span {(max(last) - min(last)) * 1e3:.4f} mV")
    return residues[-1]


def conversions_to_settle(residues, settled, tolerance):
    """Index of the first conversion from which every residue is within tolerance."""
    count = len(residues)
    for index in range(count - 1, -1, -1):
        if abs(residues[index] - settled) > tolerance:
            return index + 1 if index + 1 < count else count + 1
    return 0


def evaluate(startup, reference, first, reference_first, period, count, reference_count,
             tolerance, spread):
    times = read_times(first, period, count)
    reference_times = read_times(reference_first, period, reference_count)
    residues = sample(startup, "vout", times)
    settled = settled_value(sample(reference, "vout", reference_times), spread)
    conversions = conversions_to_settle(residues, settled, tolerance)

    figures = {
        "conversions": conversions,
        "settled_mv": settled * 1e3,
        "first_error_mv": (residues[0] - settled) * 1e3,
        "last_error_mv": (residues[-1] - settled) * 1e3,
    }
    points = [("reference", reference, reference_times[-1]), ("end", startup, times[-1])]
    if conversions < count:
        points.insert(1, ("first_good", startup, times[conversions]))
    for label, waves, time in points:
        for name in LEVELS:
            figures[f"{name}_{label}_v"] = wrdata.at(waves["scale"], waves[name], time)
    return figures, residues


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("startup")
    parser.add_argument("reference")
    parser.add_argument("--first", type=float, required=True,
                        help="read time of the first conversion after the ramp, s")
    parser.add_argument("--reference-first", type=float, required=True,
                        help="read time of the reference's first conversion, s")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--count", type=int, default=25)
    parser.add_argument("--reference-count", type=int, default=5)
    parser.add_argument("--tolerance", type=float, default=0.5e-3, help="V, differential")
    parser.add_argument("--spread", type=float, default=0.05e-3,
                        help="largest spread of the reference's last three residues, V")
    parser.add_argument("--residues", help="write the residue of each conversion to this file")
    args = parser.parse_args(argv)
    try:
        figures, residues = evaluate(table(args.startup), table(args.reference), args.first,
                                     args.reference_first, args.period, args.count,
                                     args.reference_count, args.tolerance, args.spread)
    except wrdata.WaveformError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1

    if args.residues:
        with open(args.residues, "w") as handle:
            handle.write("conversion residue_mv error_mv\n")
            for index, residue in enumerate(residues):
                handle.write(f"{index} {residue * 1e3:.4f} {(residue * 1e3 - figures['settled_mv']):.4f}\n")
    if figures["conversions"] > args.count:
        print(f"startup: the residue is not within {args.tolerance * 1e3:g} mV of the settled value "
              f"at the last of {args.count} conversions")
    for name, value in figures.items():
        print(f"{name} = {value:.5f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
