"""Figures of the CMBIAS override from the cmbias bench's three wrdata files (pin open, driven up, driven down).

Each conversion is read at the stage's own output 44.5 ns into its amplify phase, the input at its
sampling instant.  A move is the driven run minus the open run at the same conversion, so the
residue's own effect on the output common mode cancels.  The output CM is judged in the last
conversion, once the CMFB has left the level that the bench servo gave it; its change over the
conversions before shows whether it had.
"""

import argparse
import sys

from measure import wrdata

GAIN = 1.9
SHIFT = 0.475
NAMES = ("vin", "dec", "vout", "outcm", "cmbias")


def ideal_residue(vin, decision):
    return GAIN * vin - SHIFT if decision else GAIN * vin + SHIFT


def read_conversions(path, first, period, count, read_delay):
    """One dict per conversion; first is the first sampling instant."""
    names, columns = wrdata.read(path)
    found = {name.lower(): column for name, column in zip(names, columns)}
    for name in NAMES:
        if name not in found:
            raise wrdata.WaveformError(f"{path}: no vector {name}")
    scale = columns[0]
    conversions = []
    for index in range(count):
        sample = first + index * period
        read = sample + read_delay
        level = wrdata.at(scale, found["dec"], read)
        if 0.2 < level < 0.8:
            raise wrdata.WaveformError(f"decision at {read:g} s is not a logic level ({level:.2f} VDD)")
        conversions.append({
            "vin": wrdata.at(scale, found["vin"], sample),
            "decision": level > 0.5,
            "residue": wrdata.at(scale, found["vout"], read),
            "outcm": wrdata.at(scale, found["outcm"], read),
            "cmbias": wrdata.at(scale, found["cmbias"], read),
        })
    return conversions


def worst(values):
    """The value of largest magnitude, keeping its sign."""
    return max(values, key=abs)


def is_bad(conversion, bound):
    wrong = conversion["decision"] != (conversion["vin"] > 0)
    error = conversion["residue"] - ideal_residue(conversion["vin"], conversion["decision"])
    return wrong or abs(error) > bound


def evaluate(open_run, driven_runs, bound, span=5):
    figures = {}
    follow, change, shift, error = [], [], [], []
    bad = 0
    for label, run in driven_runs.items():
        if len(run) != len(open_run):
            raise wrdata.WaveformError(f"{label}: {len(run)} conversions against {len(open_run)} open")
        if len(run) <= span:
            raise wrdata.WaveformError(f"{label}: {len(run)} conversions, more than {span} needed")
        errors = [driven["outcm"] - reference["outcm"] - (driven["cmbias"] - reference["cmbias"])
                  for driven, reference in zip(run, open_run)]
        follow.append(errors[-1])
        change.append(errors[-1] - errors[-1 - span])
        for driven, reference in zip(run, open_run):
            shift.append(driven["residue"] - reference["residue"])
            error.append(driven["residue"] - ideal_residue(driven["vin"], driven["decision"]))
            bad += is_bad(driven, bound)
        figures[f"cmbias_move_{label}_mv"] = (run[-1]["cmbias"] - open_run[-1]["cmbias"]) * 1e3
        figures[f"outcm_move_{label}_mv"] = (run[-1]["outcm"] - open_run[-1]["outcm"]) * 1e3
    figures["cm_follow_error_mv"] = worst(follow) * 1e3
    figures["cm_follow_change_mv"] = worst(change) * 1e3
    figures["bad_conversions"] = bad
    figures["residue_shift_mv"] = worst(shift) * 1e3
    figures["residue_error_mv"] = worst(error) * 1e3
    figures["open_bad_conversions"] = sum(is_bad(conversion, bound) for conversion in open_run)
    figures["open_residue_error_mv"] = worst(
        [c["residue"] - ideal_residue(c["vin"], c["decision"]) for c in open_run]) * 1e3
    figures["open_cm_offset_mv"] = (open_run[-1]["outcm"] - open_run[-1]["cmbias"]) * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("open")
    parser.add_argument("up")
    parser.add_argument("down")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant, s")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--count", type=int, default=25)
    parser.add_argument("--read-delay", type=float, required=True,
                        help="from the sampling instant to the read time in the amplify phase, s")
    parser.add_argument("--bound", type=float, required=True,
                        help="largest residue error from 1.9 Vin -/+ 0.475 V, V")
    parser.add_argument("--span", type=int, default=5,
                        help="conversions before the last over which the follow error's change is taken")
    args = parser.parse_args(argv)
    try:
        runs = [read_conversions(path, args.first, args.period, args.count, args.read_delay)
                for path in (args.open, args.up, args.down)]
        figures = evaluate(runs[0], {"up": runs[1], "down": runs[2]}, args.bound, args.span)
    except wrdata.WaveformError as error:
        print(f"cmbias: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
