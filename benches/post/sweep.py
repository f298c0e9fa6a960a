"""Gap between the upward and downward stepped sweeps."""
import math
import os
import re

from bandpass import measure, rawfile

RATIOS = [0.5, 0.63, 0.794, 1.0, 1.26, 1.587, 2.0]
STEP = 20


def level(time, out, centre, ratio, end):
    """Return the fundamental in Vpp over the last 10/fc of the step ending at end/fc."""
    keep = time <= end / centre * (1 + 1e-9)
    return measure.fundamental_vpp(time[keep], out[keep], ratio * centre, cycles=int(10 * ratio))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        runs = re.findall(r"sweep run at fc ([0-9.eE+-]+) Hz", log.read())
    if len(runs) != 1:
        raise SystemExit(f"sweep: expected one 'sweep run at fc' line in run.log, found {len(runs)}")
    centre = float(runs[0])
    plot = rawfile.read(os.path.join(folder, "sweep.raw"))[-1]
    time, out = plot.scale, plot["v(out)"]
    steps = 2 * len(RATIOS)
    if time[-1] < steps * STEP / centre * (1 - 1e-6):
        raise SystemExit(f"sweep: record ends at {time[-1]} s, before the last step")

    # Steps run up the ratios, then down them again
    gaps = []
    for index, ratio in enumerate(RATIOS):
        up = level(time, out, centre, ratio, (index + 1) * STEP)
        down = level(time, out, centre, ratio, (steps - index) * STEP)
        gap = 20 * math.log10(up / down)
        print(f"sweep: {ratio * centre:8.1f} Hz up {up:.4f} Vpp down {down:.4f} Vpp gap {gap:+.3f} dB")
        gaps.append(abs(gap))
    print(f"updown_db = {measure.worst(gaps, 'max'):.3f}")


if __name__ == "__main__":
    main()
