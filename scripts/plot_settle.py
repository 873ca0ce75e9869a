"""Plots the settle bench's full-scale step at tt and at the corner with the largest settling error."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# run as a file, the project's root is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import settle, wrdata  # noqa: E402
from scripts import datasheet  # noqa: E402

# the first amplify phase of the bench, as its post command measures it
START = 100e-9
AMPLIFY = 45e-9
FINAL = 500e-9


def main(folder, picture):
    try:
        row = datasheet.spec_row(folder, "settling_error")
        slowest = datasheet.table_line(folder, "settling_error")["Where"]
        corners = ["tt"] + [corner for corner in [slowest] if corner != "tt"]
        waves = {}
        for corner in corners:
            scale, vout = wrdata.vector(Path(folder) / "spec" / "settle" / corner / "settle.txt", "vout")
            settled = wrdata.at(scale, vout, START + FINAL)
            error = settle.settling_error(scale, vout, START, AMPLIFY, FINAL)
            waves[corner] = (scale, vout, settled, error)
    except (datasheet.DatasheetError, wrdata.WaveformError) as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    for (corner, (scale, vout, settled, error)), colour in zip(waves.items(), ("tab:blue", "tab:red")):
        window = [index for index, time in enumerate(scale) if START - 2e-9 <= time <= START + AMPLIFY + 2e-9]
        times = [scale[index] * 1e9 for index in window]
        upper.plot(times, [vout[index] * 1e3 for index in window], color=colour, linewidth=1, label=corner)
        lower.semilogy(times, [max(abs(vout[index] - settled), 1e-12) * 1e3 for index in window], color=colour,
                       linewidth=1, label=f"{corner}: {abs(error) * 1e3:.2g} mV at 145 ns")
    for axes in (upper, lower):
        axes.axvline((START + AMPLIFY) * 1e9, color="grey", linewidth=0.6, linestyle=":")
        axes.grid(linewidth=0.3)
    lower.axhline(row["max"], color="black", linewidth=0.8, linestyle="--", label=f"{row['max']:g} mV bound")

    upper.set_title(f"settle bench, full-scale step, {' and '.join(corners)}\nextracted OTA, rest schematic",
                    fontsize=9)
    upper.set_ylabel("differential output (mV)", fontsize=8)
    upper.legend(fontsize=7, loc="lower right")
    lower.set_ylim(1e-4, 1e3)
    lower.set_xlabel("time (ns), amplify phase from 100 ns to 145 ns (dotted)", fontsize=8)
    lower.set_ylabel("|output - output at 600 ns| (mV)", fontsize=8)
    lower.legend(fontsize=7, loc="upper right")
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
