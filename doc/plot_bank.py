"""Response of the channel bank"""
import argparse
import io
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from PIL import Image

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass import bank, measure, rawfile  # noqa: E402

COLOURS = {"low": "tab:blue", "high": "tab:red"}
TICKS_HZ = (20, 50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000, 40000)


def main():
    parser = argparse.ArgumentParser(description="Plot every channel of the bank run and print its f0 and gain.")
    parser.add_argument("--run", default="build/bank/run/spec/bank/tt", help="folder of the bank run")
    parser.add_argument("--settings", default=os.path.join(os.path.dirname(__file__), "bank_settings.csv"))
    parser.add_argument("--out", default=os.path.join(os.path.dirname(__file__), "bank.png"))
    arguments = parser.parse_args()
    path = os.path.join(arguments.run, bank.RAW)
    print(f"plot: reading {path} and {arguments.settings}")
    try:
        settings = {setting["channel"]: setting for setting in bank.read_settings(arguments.settings)}
        frequency, source, channels = bank.responses(path)
    except (OSError, ValueError) as error:
        raise SystemExit(f"plot: error: {error}")

    # Measure every channel against its own target
    print()
    print("| channel | band | ibias (nA) | target (Hz) | f0 alone (Hz) | f0 in the bank (Hz) | against target | gain (dB) |")
    print("|---|---|---|---|---|---|---|---|")
    worst = 0.0
    for channel, response in channels:
        setting = settings[channel]
        try:
            f0, _, _, _ = measure.centre_frequency(frequency, response)
            gain = measure.gain_db_at(frequency, response, f0)
        except ValueError as error:
            raise SystemExit(f"plot: error: channel {channel}: {error}")
        error_pct = 100 * (f0 / setting["target_hz"] - 1)
        worst = max(worst, abs(error_pct))
        print(f"| {channel} | {setting['band']} | {setting['ibias'] * 1e9:.4g} | {setting['target_hz']:g} | "
              f"{setting['f0_hz']:.1f} | {f0:.1f} | {error_pct:+.2f}% | {gain:.2f} |")
    print()
    print(f"plot: largest f0 error in the bank {worst:.2f}%")

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for channel, response in channels:
        band = settings[channel]["band"]
        axes.semilogx(frequency, 20 * np.log10(np.abs(response)), color=COLOURS[band], linewidth=0.9)
    axes.semilogx(frequency, 20 * np.log10(np.abs(source)), "--", color="black", linewidth=0.9,
                  label="in, loaded by every channel")
    for band in ("low", "high"):
        axes.plot([], [], color=COLOURS[band], label=f"out / in, {band} band")
    axes.set_xlim(20, 40e3)
    axes.set_ylim(-40, 2)
    axes.set_xlabel("frequency (Hz)", fontsize=9)
    axes.set_ylabel("gain (dB)", fontsize=9)
    axes.set_title("Bank of 16 channels, make bank at tt, extracted layout, settings from make bank-settings",
                   fontsize=10)
    axes.set_xticks(TICKS_HZ, [f"{tick:g}" for tick in TICKS_HZ])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.tick_params(labelsize=8)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center")
    figure.tight_layout()

    # Store the image with a palette, which keeps it under 100 kB
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(arguments.out, optimize=True)
    print(f"plot: wrote {arguments.out}")


if __name__ == "__main__":
    main()
