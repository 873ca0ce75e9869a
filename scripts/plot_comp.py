"""Plots the comparator thresholds of the comp bench's mismatch samples at each corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# run as a file, the project's root is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from scripts import datasheet  # noqa: E402

THRESHOLD = re.compile(r"^threshold_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
SAMPLE = re.compile(r"(\w+?)_sample_(\d+)")


def read_threshold(log):
    """The threshold that one sample's run.log prints, in mV."""
    try:
        found = THRESHOLD.findall(Path(log).read_text())
    except OSError as error:
        raise datasheet.DatasheetError(f"{log}: {error.strerror}") from error
    if len(found) != 1:
        raise datasheet.DatasheetError(f"{log}: {len(found)} lines of threshold_mv, not one")
    try:
        return float(found[0])
    except ValueError:
        raise datasheet.DatasheetError(f"{log}: threshold_mv {found[0]!r} is not a number") from None


def thresholds(bench):
    """Thresholds of every corner's samples 1 to N, from the comp bench's run folders."""
    samples = {}
    for run in Path(bench).iterdir():
        match = SAMPLE.fullmatch(run.name)
        if not match:
            raise datasheet.DatasheetError(f"{run}: not a sample's run folder")
        samples.setdefault(match.group(1), {})[int(match.group(2))] = read_threshold(run / "run.log")
    if not samples:
        raise datasheet.DatasheetError(f"{bench}: no samples")
    for corner, found in samples.items():
        if sorted(found) != list(range(1, len(found) + 1)):
            raise datasheet.DatasheetError(f"{bench}: the samples of {corner} are not 1 to {len(found)}")
    return {corner: [found[number] for number in sorted(found)] for corner, found in samples.items()}


def spreads(values):
    """Each corner's (mean - 3 sigma, mean + 3 sigma) as signoff gives them for the row, in values.csv."""
    found = {}
    for value, where, _, _ in values:
        corner = where.split(",")[0].strip()
        found.setdefault(corner, []).append(value)
    for corner, pair in found.items():
        if len(pair) != 2:
            raise datasheet.DatasheetError(f"{corner}: {len(pair)} values of the row, not a low and a high")
    return {corner: (min(pair), max(pair)) for corner, pair in found.items()}


def main(folder, picture):
    try:
        row = datasheet.spec_row(folder, "comparator_threshold")
        config = datasheet.read_config(*datasheet.run_config(folder))
        found = thresholds(Path(folder) / "spec" / "comp")
        values = datasheet.read_values(Path(folder) / "spec" / "values.csv").get(row["name"], [])
        bounds = spreads(values)
        if set(bounds) != set(found):
            raise datasheet.DatasheetError(f"{folder}: values.csv has the row at {sorted(bounds)}, "
                                           f"the samples at {sorted(found)}")
    except datasheet.DatasheetError as error:
        print(f"plot_comp: {error}", file=sys.stderr)
        return 1
    order = [corner["name"] for corner in config.get("corner", [])]
    corners = sorted(found, key=lambda corner: order.index(corner) if corner in order else len(order))
    counts = {len(values) for values in found.values()}

    figure, axes = plt.subplots(figsize=(5, 4), dpi=100)
    for position, corner in enumerate(corners):
        values = found[corner]
        low, high = bounds[corner]
        mean = (low + high) / 2
        # a fixed spread across the strip, so that equal thresholds stay apart
        offsets = [position + 0.25 * ((index % 7) / 6 - 0.5) for index in range(len(values))]
        axes.plot(offsets, values, "o", color="tab:blue", markersize=3, alpha=0.7,
                  label="sample" if position == 0 else None)
        axes.errorbar(position + 0.3, mean, yerr=[[mean - low], [high - mean]], fmt="s", color="tab:red",
                      markersize=4, capsize=4, linewidth=1, label="mean +/- 3 sigma" if position == 0 else None)
    for bound in (row["min"], row["max"]):
        axes.axhline(bound, color="black", linewidth=0.8, linestyle="--",
                     label=f"+/-{row['max']:g} mV bound" if bound == row["max"] else None)

    axes.set_xticks(range(len(corners)), corners, fontsize=8)
    axes.set_xlim(-0.5, len(corners) - 0.5)
    axes.set_ylim(row["min"] * 1.25, row["max"] * 1.6)
    axes.set_ylabel("threshold (mV)", fontsize=8)
    axes.set_xlabel("corner", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(axis="y", linewidth=0.3)
    samples = "/".join(str(count) for count in sorted(counts))
    axes.set_title(f"comp bench, threshold of {samples} mismatch samples a corner\ncomparator alone, schematic",
                   fontsize=9)
    axes.legend(fontsize=7, loc="upper center", ncols=3)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
