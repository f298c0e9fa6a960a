"""Plot the channel's response in both bands from a sign-off run's ac benches; it writes doc/response.png."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from bandpass import rawfile  # noqa: E402


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/channel/spec"
    target = os.path.join(os.path.dirname(__file__), "response.png")
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for bench, colour in (("ac_low", "tab:blue"), ("ac_high", "tab:red")):
        for corner, style in (("slow_cold", ":"), ("tt", "-"), ("fast_hot", "--")):
            path = os.path.join(run, bench, corner, f"{bench}.raw")
            print(f"plot: reading {path}")
            plot = rawfile.read(path)[-1]
            gain = 20 * np.log10(np.abs(plot["v(out)"] / plot["v(in)"]))
            label = f"{bench[3:]} band, {corner}"
            axes.semilogx(plot.scale, gain, style, color=colour, label=label)
    axes.set_xlim(20, 50e3)
    axes.set_ylim(-40, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("out / in (dB)")
    axes.set_title("Channel response, extracted layout, from signoff run", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main()
