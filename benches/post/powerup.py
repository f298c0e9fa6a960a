"""Settling of the filter node after the supply ramp."""
import os

import numpy as np

from bandpass import rawfile

BAND_V = 0.02


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    plot = rawfile.read(os.path.join(folder, "powerup.raw"))[-1]
    time, error = plot.scale, plot["v(xdut.fout)"] - plot["v(vref)"]
    outside = np.nonzero(np.abs(error) > BAND_V)[0]
    if len(outside) and outside[-1] == len(time) - 1:
        print(f"powerup: fout is still {error[-1] * 1e3:.1f} mV from vref at {time[-1]:.3f} s")
        settle = float("inf")
    else:
        settle = float(time[outside[-1] + 1]) if len(outside) else float(time[0])
    for moment in (1e-3, 10e-3, 0.1, 0.3, 0.6, time[-1]):
        index = min(np.searchsorted(time, moment), len(time) - 1)
        print(f"powerup: at {time[index] * 1e3:7.1f} ms fout - vref is {error[index] * 1e3:8.2f} mV")
    print(f"settle_ms = {settle * 1e3:.2f}")
    print(f"final_offset_mv = {error[-1] * 1e3:.3f}")


if __name__ == "__main__":
    main()
