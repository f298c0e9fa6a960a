"""Model stepped sweeps"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass.blocks import BlockFileError  # noqa: E402
from bandpass.datasheet import CORNERS, plot_options, RANGES, save_plot  # noqa: E402
from bandpass.report import sweep_steps  # noqa: E402

def transistor_steps(path):
    try:
        return sweep_steps(path)
    except BlockFileError as error:
        raise SystemExit(f"plot: error: {error}")


def main():
    arguments, models = plot_options("Plot the model's up and down sweeps with the describing-function branches.",
                                     os.path.join(os.path.dirname(__file__), "sweep.png"), corner=True, run=True)

    # The sweep bench runs the high band at tt alone
    bench = os.path.join(arguments.run, "spec", "sweep", "tt", "post.log")
    steps = transistor_steps(bench) if arguments.corner == "tt" else []
    if steps:
        print(f"plot: reading {bench}")

    figure, panels = plt.subplots(1, 2, figsize=(6, 3.4), dpi=100)
    for axes, band in zip(panels, RANGES):
        sweep = models[arguments.corner, band]["sweep"]
        # Draw every level that the describing function allows at each step, so a jump shows as a column
        levels = [(frequency, level) for frequency, found in zip(sweep["df_freq_hz"], sweep["df_branches_vpp"])
                  for level in found]
        axes.semilogx([point[0] for point in levels], [point[1] for point in levels], "s", color="grey",
                      markersize=7, alpha=0.35, label="describing function")
        axes.semilogx(sweep["freq_hz"], sweep["up_vpp"], "-", color="tab:blue", label="up")
        axes.semilogx(sweep["freq_hz"], sweep["down_vpp"], "--", color="tab:red", label="down")
        if band == "high" and steps:
            axes.semilogx([step[0] for step in steps], [step[1] for step in steps], "o", color="tab:blue",
                          markerfacecolor="none", label="up, extracted")
            axes.semilogx([step[0] for step in steps], [step[2] for step in steps], "x", color="tab:red",
                          label="down, extracted")
        jump = "jump predicted" if sweep["jump_predicted"] else "no jump predicted"
        axes.set_title(f"{band} band, {arguments.corner}, model, {jump}", fontsize=8)
        axes.set_xlabel("frequency (Hz)", fontsize=8)
        axes.set_ylabel("output (Vpp)", fontsize=8)
        axes.xaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
        axes.xaxis.set_major_formatter(ScalarFormatter())
        axes.xaxis.set_minor_formatter(NullFormatter())
    save_plot(figure, panels, arguments.out)


if __name__ == "__main__":
    main()
