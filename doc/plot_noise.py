"""Model noise and dynamic range"""
import math
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass.datasheet import CORNERS, plot_options, RANGES, save_plot  # noqa: E402

COLOURS = {"low": "tab:blue", "high": "tab:red"}


def main():
    arguments, models = plot_options("Plot the model's noise spectrum and dynamic-range curve.",
                                     os.path.join(os.path.dirname(__file__), "noise.png"), corner=True)

    figure, (spectrum, curve) = plt.subplots(1, 2, figsize=(6, 3.4), dpi=100)
    for band in RANGES:
        record = models[arguments.corner, band]
        noise, dynamic = record["noise"], record["dynamic_range"]

        # Plot densities as nV per root hertz
        model = [1e9 * math.sqrt(value) for value in noise["model_v2_per_hz"]]
        transistor = [1e9 * math.sqrt(value) for value in noise["transistor_v2_per_hz"]]
        spectrum.loglog(noise["freq_hz"], model, "-", color=COLOURS[band], label=f"{band}, model")
        spectrum.loglog(noise["freq_hz"], transistor, ":", color=COLOURS[band], label=f"{band}, transistors")

        points = sorted(zip(dynamic["out_vpp"], dynamic["snr_db"], dynamic["sndr_db"]))
        amplitudes = [point[0] for point in points]
        curve.semilogx(amplitudes, [point[1] for point in points], ":", color=COLOURS[band], label=f"{band}, SNR")
        curve.semilogx(amplitudes, [point[2] for point in points], "-", color=COLOURS[band], label=f"{band}, SNDR")
        if dynamic["amp_1pct_vpp"] is not None:
            curve.axvline(dynamic["amp_1pct_vpp"], color=COLOURS[band], linewidth=0.8, linestyle="--")
        else:
            print(f"plot: {band} band reaches no 1% THD within its curve, so no marker is drawn")

    spectrum.set_xlabel("frequency (Hz)", fontsize=8)
    spectrum.set_ylabel("output noise (nV/√Hz)", fontsize=8)
    spectrum.set_title(f"Noise at {arguments.corner}, model and transistors", fontsize=8)
    curve.set_xlabel("output amplitude (Vpp)", fontsize=8)
    curve.set_ylabel("dB", fontsize=8)
    curve.set_title(f"Dynamic range at {arguments.corner}, model", fontsize=8)
    save_plot(figure, (spectrum, curve), arguments.out)


if __name__ == "__main__":
    main()
