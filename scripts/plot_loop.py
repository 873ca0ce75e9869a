"""Plots the main differential loop gain of the loop bench at one corner, with its crossover and margin."""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# run as a file, the project's root is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import loop, wrdata  # noqa: E402


def main(folder, picture, corner="tt"):
    run = Path(folder) / "spec" / "loop" / corner
    try:
        frequencies, gains = loop.loop_gain(run / "loop_v.txt", run / "loop_i.txt", "dm")
        crossover, margin = loop.worst_margin(loop.margins(frequencies, gains))
    except (loop.LoopError, wrdata.WaveformError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    phases = loop.unwrapped_phase(gains)
    crossing_phase = wrdata.at([math.log(frequency) for frequency in frequencies], phases, math.log(crossover))

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.semilogx(frequencies, [20 * math.log10(abs(gain)) for gain in gains], color="tab:blue", linewidth=1,
                   label="|T|")
    upper.axhline(0, color="grey", linewidth=0.6)
    lower.semilogx(frequencies, phases, color="tab:blue", linewidth=1, label="phase of T")
    lower.axhline(-180, color="grey", linewidth=0.6)
    upper.axvline(crossover, color="tab:red", linewidth=0.8, linestyle="--",
                  label=f"unity gain, {crossover / 1e6:.1f} MHz")
    lower.axvline(crossover, color="tab:red", linewidth=0.8, linestyle="--")
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
        axes.tick_params(labelsize=7)
    lower.annotate("", xy=(crossover, crossing_phase), xytext=(crossover, -180),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
    lower.plot([], [], color="tab:red", linewidth=0.8, label=f"phase margin {margin:.1f} deg")

    upper.set_title(f"loop bench, main differential loop, {corner}\nextracted OTA, rest schematic", fontsize=9)
    upper.set_ylabel("loop gain (dB)", fontsize=8)
    upper.legend(fontsize=7, loc="lower left")
    lower.set_xlabel("frequency (Hz)", fontsize=8)
    lower.set_ylabel("phase (deg)", fontsize=8)
    lower.set_ylim(-210, 20)
    lower.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
