"""Tone gains in each range segment of the func bench."""
import math
import os

import numpy as np

from bandpass import measure, rawfile

# range edge, tone after it, segment end, figure
SWITCHES = [
    (30e-3, 3500.0, 45e-3, "switch_high_ms"),
    (45e-3, 700.0, 75e-3, "switch_low_ms"),
]
SETTLED_DB = 0.5

# segment end, tone, periods, figure
SEGMENTS = [
    (30e-3, 700.0, 7, "gain_low_db"),
    (45e-3, 3500.0, 28, "gain_high_db"),
    (75e-3, 700.0, 7, "gain_low_db"),
]


def gain_db(time, plot, end, tone, periods):
    keep = time <= end * (1 + 1e-9)
    out = measure.fundamental_vpp(time[keep], plot["v(out)"][keep], tone, cycles=periods)
    source = measure.fundamental_vpp(time[keep], plot["v(in)"][keep], tone, cycles=periods)
    return 20 * math.log10(out / source)


def settling_ms(time, plot, edge, tone, end):
    """Time from a range edge until the gain over each 700 Hz period stays within SETTLED_DB of its final value."""
    # Windows of one 700 Hz period hold whole periods of both tones
    step = 1 / 700.0
    periods = round(tone * step)
    ends = edge + step * np.arange(1, int((end - edge) / step) + 1)
    gains = np.array([gain_db(time, plot, stop, tone, periods) for stop in ends])
    outside = np.nonzero(np.abs(gains - gains[-1]) > SETTLED_DB)[0]
    if len(outside) and outside[-1] >= len(ends) - 3:
        raise SystemExit(f"func: gain after the edge at {edge * 1e3:.0f} ms has not settled by {end * 1e3:.0f} ms")
    last = ends[outside[-1]] if len(outside) else edge
    return 1e3 * (last - edge)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = rawfile.read(os.path.join(folder, "func.raw"))[-1]
    time = plot.scale
    if time[-1] < SEGMENTS[-1][0] * (1 - 1e-6):
        raise SystemExit(f"func: record ends at {time[-1]} s, before {SEGMENTS[-1][0]} s")

    for end, tone, periods, figure in SEGMENTS:
        # Cut the record at the segment end so the window is its last whole periods
        keep = time <= end * (1 + 1e-9)
        level = float(np.mean(plot["v(range)"][keep][-10:]))
        print(f"func: segment ending {end * 1e3:.0f} ms, range at {level:.2f} V, {tone:.0f} Hz")
        print(f"{figure} = {gain_db(time, plot, end, tone, periods):.3f}")

    # Report how long each range change takes to reach its final gain
    for edge, tone, end, figure in SWITCHES:
        print(f"{figure} = {settling_ms(time, plot, edge, tone, end):.2f}")


if __name__ == "__main__":
    main()
