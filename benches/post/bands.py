"""Band ratio from the two ac runs of the bands bench."""
import os
import sys

from bandpass import measure, rawfile


def main():
    name = sys.argv[1]
    plots = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))
    if len(plots) != 2:
        raise SystemExit(f"bands: {name} holds {len(plots)} plots, expected the low and the high range")
    centres = []
    for band, plot in zip(("low", "high"), plots):
        f0 = measure.centre_frequency(plot.scale, plot["v(out)"] / plot["v(in)"])[0]
        print(f"f0_{band}_hz = {f0:.2f}")
        centres.append(f0)
    print(f"ratio = {centres[1] / centres[0]:.4f}")


if __name__ == "__main__":
    main()
