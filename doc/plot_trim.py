"""Centre frequency against trim code"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass.datasheet import (CORNERS, DatasheetError, RANGES, RECORDS_COMMAND, TRIM_CODES,  # noqa: E402
                                TRIM_TARGETS, code_sweeps, config_rows, core_blocks, load_config, plot_options,
                                save_plot)

STYLES = {"slow_cold": ":", "tt": "-", "fast_hot": "--"}
MARKERS = {"slow_cold": "v", "tt": "o", "fast_hot": "^"}


def windows(config_path):
    """Return the half-widths in percent of the trimmed and the held windows, from the configuration's rows."""
    rows = {row.name: row for row in config_rows(load_config(config_path), config_path)}
    found = []
    for name in ("trim_low", "trim_held_low"):
        if name not in rows or rows[name].maximum is None:
            raise DatasheetError(f"{config_path} has no row {name} with a maximum")
        found.append(rows[name].maximum)
    return found


def main():
    arguments, _ = plot_options("Plot f0 against the trim code at the sign-off corners from the code sweeps.",
                                os.path.join(os.path.dirname(__file__), "trim.png"), trim=True, model=False)
    print(f"plot: reading the code sweeps in {arguments.records}")
    try:
        trimmed, held = windows(arguments.config)
        blocks = core_blocks(load_config(arguments.config))
        sweeps = code_sweeps(arguments.records, CORNERS, blocks)
    except DatasheetError as error:
        raise SystemExit(f"plot: error: {error}")
    missing = [corner for corner in CORNERS if sweeps[corner] is None]
    for corner in missing:
        print(f"plot: the code sweep at {corner} is not recorded, so it is left out")

    figure, panels = plt.subplots(1, 2, figsize=(6, 3.4), dpi=100)
    codes = list(TRIM_CODES)
    for axes, band in zip(panels, RANGES):
        target = TRIM_TARGETS[band]

        # Draw the held window under the trimmed one
        axes.axhspan(target * (1 - held / 100), target * (1 + held / 100), color="tab:green", alpha=0.12,
                     label=f"±{held:g}%")
        axes.axhspan(target * (1 - trimmed / 100), target * (1 + trimmed / 100), color="tab:green", alpha=0.25,
                     label=f"±{trimmed:g}%")
        views = set()
        for corner in CORNERS:
            sweep = sweeps[corner]
            if sweep is None:
                continue
            views.add(sweep["view"])
            axes.plot(codes, [sweep[band][code] for code in codes], STYLES[corner], marker=MARKERS[corner],
                      markersize=2.5, linewidth=0.9, color="tab:blue" if band == "low" else "tab:red", label=corner)
        if not views:
            axes.text(0.5, 0.5, f"not recorded\nrun {RECORDS_COMMAND}", transform=axes.transAxes, ha="center",
                      va="center", fontsize=8)
        view = " and ".join(sorted(views)) or "no record"
        axes.set_title(f"{band} band, {view}", fontsize=8)
        axes.set_xlabel("trim code", fontsize=8)
        axes.set_ylabel("f0 (Hz)", fontsize=8)
        axes.set_xlim(codes[0] - 0.5, codes[-1] + 0.5)
    save_plot(figure, panels, arguments.out)


if __name__ == "__main__":
    main()
