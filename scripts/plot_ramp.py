"""Plots residue and residue error against input from the ramp bench's table of points (make demo)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(table, picture, title="32-point ramp, tt, OTA extracted"):
    with open(table) as handle:
        header = handle.readline().split()
        rows = [dict(zip(header, map(float, line.split()))) for line in handle if line.strip()]
    if len(rows) != 32 or "output_mv" not in header:
        print(f"plot_ramp: {table} needs 32 points with the stage's output", file=sys.stderr)
        return 1

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5.4), dpi=100, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    for decision, colour in ((0, "tab:blue"), (1, "tab:red")):
        chosen = [row for row in rows if row["decision"] == decision]
        inputs = [row["vin_mv"] for row in chosen]
        upper.plot(inputs, [row["output_mv"] for row in chosen], "o", color=colour, markersize=4,
                   label=f"D = {decision}")
        upper.plot(inputs, [row["ideal_mv"] for row in chosen], "-", color=colour, linewidth=0.8)
        lower.plot(inputs, [row["output_mv"] - row["ideal_mv"] for row in chosen], "o", color=colour,
                   markersize=4)
        lower.plot(inputs, [row["residue_mv"] - row["ideal_mv"] for row in chosen], "x", color=colour,
                   markersize=4)
    upper.axhline(500, color="grey", linewidth=0.6, linestyle="--")
    upper.axhline(-500, color="grey", linewidth=0.6, linestyle="--")
    upper.set_ylabel("stage output (mV)")
    upper.set_title(title, fontsize=10)
    upper.legend(fontsize=8)
    upper.grid(linewidth=0.3)

    # legend entries for the two markers
    lower.plot([], [], "o", color="black", markersize=4, label="stage output at 44.4 ns")
    lower.plot([], [], "x", color="black", markersize=4, label="held by next-stage switch")
    lower.set_xlabel("differential input (mV)")
    lower.set_ylabel("error against 1.9 Vin -/+ 475 mV (mV)", fontsize=8)
    lower.legend(fontsize=7)
    lower.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(picture)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
