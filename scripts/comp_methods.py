"""Compares two comparator mismatch runs sample by sample, as Markdown tables."""

import argparse
import re
import statistics
import sys
from pathlib import Path

SAMPLE = re.compile(r"(\w+?)_sample_(\d+)")
SEED = re.compile(r"^\.option seed=(\d+)\b", re.MULTILINE)

# The operating point at zero input depends on the draw alone, so equal figures there show that
# sample k of one run holds the same mismatch as sample k of the other.
DRAW_FIGURES = ("tail_vds_mv", "preamp_zero_mv")
DRAW_TOLERANCE_MV = 1e-3

# the bench's other figures, for --figures
OTHER_FIGURES = ("preamp_gain", "comp_ua", "kick_diff_mv", "kick_cm_mv", "decision_ns", "d_valid_ns")

# thresholds closer than this are the same, below the 0.05 mV resolution of both searches
SAME_MV = 1e-3


class CompareError(Exception):
    pass


def figure(text, name, where):
    """The one value printed as 'name = value' in a run.log."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise CompareError(f"{where}: {len(found)} lines of {name}, not one")
    try:
        return float(found[0])
    except ValueError:
        raise CompareError(f"{where}: {name} {found[0]!r} is not a number") from None


def read_sample(folder, others=()):
    """Seed, threshold, draw figures and the named other figures of one sample's run folder."""
    try:
        deck = (folder / "run.sp").read_text()
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise CompareError(f"{folder}: {error.strerror}") from error
    seeds = SEED.findall(deck)
    if len(seeds) != 1:
        raise CompareError(f"{folder / 'run.sp'}: {len(seeds)} seed options, not one")
    where = folder / "run.log"
    return {"seed": int(seeds[0]), "threshold": figure(log, "threshold_mv", where),
            **{name: figure(log, name, where) for name in (*DRAW_FIGURES, *others)}}


def read_run(bench, others=()):
    """Every sample of a bench's run folder, by (corner, number)."""
    bench = Path(bench)
    if not bench.is_dir():
        raise CompareError(f"{bench}: not a folder")
    samples = {}
    for run in sorted(bench.iterdir()):
        match = SAMPLE.fullmatch(run.name)
        if not match:
            raise CompareError(f"{run}: not a sample's run folder")
        samples[match.group(1), int(match.group(2))] = read_sample(run, others)
    if not samples:
        raise CompareError(f"{bench}: no samples")
    return samples


def pair(new, old):
    """(key, new sample, old sample) for every sample, once both runs are shown to hold the same draws."""
    if set(new) != set(old):
        missing = sorted(set(new) ^ set(old))
        raise CompareError(f"the runs hold different samples, for example {missing[0][0]} sample {missing[0][1]}")
    pairs = []
    for key in sorted(new):
        first, second = new[key], old[key]
        if first["seed"] != second["seed"]:
            raise CompareError(f"{key[0]} sample {key[1]}: seeds {first['seed']} and {second['seed']}")
        for name in DRAW_FIGURES:
            if abs(first[name] - second[name]) > DRAW_TOLERANCE_MV:
                raise CompareError(f"{key[0]} sample {key[1]}: {name} {first[name]} and {second[name]}, "
                                   f"so the draws differ")
        pairs.append((key, first, second))
    return pairs


def spread(values):
    """Mean, sigma (n - 1) and mean -/+ 3 sigma, as signoff's 3sigma statistic gives them."""
    if len(values) < 2:
        raise CompareError(f"{len(values)} samples are too few for a sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def shown(difference):
    """A difference as printed, with no sign on the print-outs' rounding noise around zero."""
    return round(difference, 4) + 0.0


def table(pairs, names):
    """Markdown lines: the per-sample table, the largest difference and each method's spread."""
    lines = [f"| corner | sample | seed | {names[0]} (mV) | {names[1]} (mV) | difference (mV) |",
             "|---|---|---|---|---|---|"]
    for (corner, number), first, second in pairs:
        difference = shown(first["threshold"] - second["threshold"])
        lines.append(f"| {corner} | {number} | {first['seed']} | {first['threshold']:.4f} | "
                     f"{second['threshold']:.4f} | {difference:+.4f} |")
    (corner, number), first, second = max(pairs, key=lambda item: abs(item[1]["threshold"] - item[2]["threshold"]))
    largest = first["threshold"] - second["threshold"]
    differing = sum(abs(first["threshold"] - second["threshold"]) >= SAME_MV for _, first, second in pairs)
    lines += ["", f"Largest difference: {shown(largest):+.4f} mV ({corner} sample {number}); "
              f"{differing} of {len(pairs)} samples differ.", "",
              "| method | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | mean + 3 sigma (mV) |",
              "|---|---|---|---|---|"]
    for index, name in enumerate(names):
        values = [item[index + 1]["threshold"] for item in pairs]
        lines.append("| {} | {:.4f} | {:.4f} | {:.4f} | {:.4f} |".format(name, *spread(values)))
    return lines, abs(largest)


def figure_table(pairs, names):
    """Markdown lines: for each figure, the differences over the samples and the values of both runs."""
    lines = [f"| figure | smallest difference | largest difference | {names[0]} | {names[1]} |",
             "|---|---|---|---|---|"]
    for name in (*DRAW_FIGURES, *OTHER_FIGURES):
        differences = [(first[name] - second[name] + 0.0, key) for key, first, second in pairs]
        low = min(differences, key=lambda item: item[0])
        high = max(differences, key=lambda item: item[0])
        ranges = []
        for index in (1, 2):
            values = [item[index][name] for item in pairs]
            ranges.append(f"{min(values):.6g} to {max(values):.6g}")
        lines.append(f"| {name} | {low[0]:+.6g} ({low[1][0]} sample {low[1][1]}) | "
                     f"{high[0]:+.6g} ({high[1][0]} sample {high[1][1]}) | {ranges[0]} | {ranges[1]} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("new", help="the bench folder of one run, for example build/comp-new/spec/comp")
    parser.add_argument("old", help="the bench folder of the other run")
    parser.add_argument("--names", nargs=2, default=["successive approximation", "bisection"])
    parser.add_argument("--tolerance", type=float, default=0.2, help="largest difference allowed, mV")
    parser.add_argument("--figures", action="store_true",
                        help="also compare every other figure the bench prints, sample by sample")
    arguments = parser.parse_args(argv)
    others = OTHER_FIGURES if arguments.figures else ()
    try:
        pairs = pair(read_run(arguments.new, others), read_run(arguments.old, others))
        lines, largest = table(pairs, arguments.names)
        if arguments.figures:
            lines += ["", *figure_table(pairs, arguments.names)]
    except CompareError as error:
        print(f"comp_methods: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if largest > arguments.tolerance:
        print(f"comp_methods: {largest:.4f} mV apart, more than {arguments.tolerance:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
