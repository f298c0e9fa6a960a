"""Tone gains in each range segment of the func bench."""
import math
import os

import numpy as np

from bandpass import measure, rawfile

# segment end, tone, periods, figure
SEGMENTS = [
    (30e-3, 700.0, 7, "gain_low_db"),
    (45e-3, 3500.0, 28, "gain_high_db"),
    (75e-3, 700.0, 7, "gain_low_db"),
]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = rawfile.read(os.path.join(folder, "func.raw"))[-1]
    time = plot.scale
    if time[-1] < SEGMENTS[-1][0] * (1 - 1e-6):
        raise SystemExit(f"func: record ends at {time[-1]} s, before {SEGMENTS[-1][0]} s")

    for end, tone, periods, figure in SEGMENTS:
        # Cut the record at the segment end so the window is its last whole periods
        keep = time <= end * (1 + 1e-9)
        out = measure.fundamental_vpp(time[keep], plot["v(out)"][keep], tone, cycles=periods)
        source = measure.fundamental_vpp(time[keep], plot["v(in)"][keep], tone, cycles=periods)
        level = float(np.mean(plot["v(range)"][keep][-10:]))
        print(f"func: segment ending {end * 1e3:.0f} ms, range at {level:.2f} V, {tone:.0f} Hz")
        print(f"{figure} = {20 * math.log10(out / source):.3f}")


if __name__ == "__main__":
    main()
