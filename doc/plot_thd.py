"""Model THD against amplitude"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass.datasheet import CORNERS, plot_options  # noqa: E402

COLOURS = {"low": "tab:blue", "high": "tab:red"}
STYLES = {"slow_cold": ":", "tt": "-", "fast_hot": "--"}
MARKERS = {"slow_cold": "v", "tt": "o", "fast_hot": "^"}


def main():
    arguments, models = plot_options("Plot the model's THD against output amplitude.",
                                     os.path.join(os.path.dirname(__file__), "thd.png"))

    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for (corner, band), record in models.items():
        thd = record["thd"]
        points = sorted(zip(thd["out_vpp"], thd["thd_pct"]))
        axes.semilogy([point[0] for point in points], [point[1] for point in points], STYLES[corner],
                      color=COLOURS[band], label=f"{band} band, {corner}")
        if thd["transistor_thd_pct"] is not None:
            axes.semilogy(thd["transistor_out_vpp"], thd["transistor_thd_pct"], MARKERS[corner],
                          color=COLOURS[band], markerfacecolor="none")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.axvline(0.6, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("output amplitude (Vpp)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD against amplitude, model (open marks: transistors in the records)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="lower right")
    figure.tight_layout()
    figure.savefig(arguments.out)
    print(f"plot: wrote {arguments.out}")


if __name__ == "__main__":
    main()
