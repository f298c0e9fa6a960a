"""Centre frequency against master current"""
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass import tuning  # noqa: E402
from bandpass.tune import ANCHOR_CURRENT, BANDS, CORNERS  # noqa: E402

COLOURS = {"low": "tab:blue", "high": "tab:red"}
STYLES = {"slow_cold": ":", "tt": "-", "fast_hot": "--"}
MARKERS = {"slow_cold": "v", "tt": "o", "fast_hot": "^"}
FIT_LIMIT_PCT = 3.0
TICKS_NA = (2.35, 5, 10, 20, 50, 74)
TICKS_HZ = (100, 200, 500, 1000, 2000, 5000, 10000)


def hinge_fit(currents, f0):
    """Fit log f0 with one exponent below 20 nA and another above, joined at 20 nA; return (f0 at 20 nA, below, above)."""
    x = np.log(np.asarray(currents) / ANCHOR_CURRENT)
    design = np.column_stack((np.ones_like(x), np.minimum(x, 0), np.maximum(x, 0)))
    solution, *_ = np.linalg.lstsq(design, np.log(f0), rcond=None)
    return math.exp(solution[0]), solution[1], solution[2]


def hinge(fit, currents):
    anchor, below, above = fit
    x = np.log(np.asarray(currents) / ANCHOR_CURRENT)
    return anchor * np.exp(np.where(x < 0, below * x, above * x))


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "tuning_sweep.csv")
    target = os.path.join(os.path.dirname(__file__), "tuning.png")
    print(f"plot: reading {source}")
    try:
        rows = tuning.read(source)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot: error: {error}")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band in BANDS:
        for corner in CORNERS:
            points = sorted((row["ibias_na"], row["f0_hz"]) for row in rows
                            if row["band"] == band and row["corner"] == corner)
            if not points:
                raise SystemExit(f"plot: error: {source} has no {band} band rows at {corner}")
            currents, f0 = zip(*points)
            axes.loglog(currents, f0, STYLES[corner], marker=MARKERS[corner], markersize=4, linewidth=1,
                        color=COLOURS[band], label=f"{band} band, {corner}")

        # Fit the band at tt, and draw it only where it holds every swept point
        points = sorted((row["ibias_na"] * 1e-9, row["f0_hz"]) for row in rows
                        if row["band"] == band and row["corner"] == "tt")
        currents, f0 = map(np.array, zip(*points))
        fit = hinge_fit(currents, f0)
        deviation = 100 * (hinge(fit, currents) / f0 - 1)
        worst = int(np.argmax(np.abs(deviation)))
        law = (f"f0 = {fit[0]:.1f} Hz x (ibias / 20 nA)^{fit[1]:.3f} below 20 nA, ^{fit[2]:.3f} above")
        print(f"plot: {band} band at tt, {law}; worst deviation {deviation[worst]:+.2f}% at "
              f"{currents[worst] * 1e9:.4g} nA")
        if abs(deviation[worst]) <= FIT_LIMIT_PCT:
            grid = np.geomspace(currents[0], currents[-1], 200)
            axes.loglog(grid * 1e9, hinge(fit, grid), "-.", color="black", linewidth=0.7,
                        label=f"{band} band fit at tt, exponent {fit[1]:.2f} / {fit[2]:.2f} "
                              f"(within {abs(deviation[worst]):.1f}%)")
        else:
            print(f"plot: the {band} band fit is off by more than {FIT_LIMIT_PCT:g}%, so it is left out")

    axes.set_xlabel("master current at 27 C (nA)", fontsize=9)
    axes.set_ylabel("f0 (Hz)", fontsize=9)
    axes.set_title("f0 against master current, make tuning-sweep, extracted layout, code 16", fontsize=10)
    axes.set_xticks(TICKS_NA, [f"{tick:g}" for tick in TICKS_NA])
    axes.set_yticks(TICKS_HZ, [f"{tick:g}" for tick in TICKS_HZ])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.tick_params(labelsize=8)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()
