"""THD, swing and fout's mean over the last eight periods of a thd bench."""
import os
import re
import sys

from bandpass import measure, rawfile

CYCLES = 8
VREF = 0.6


def main():
    name = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        runs = re.findall(r"thd run at f0 ([0-9.eE+-]+) Hz .* settled ([01])$", log.read(), re.M)
    if len(runs) != 1:
        raise SystemExit(f"thd: expected one 'thd run at f0' line in run.log, found {len(runs)}")
    f0, settled = float(runs[0][0]), runs[0][1] == "1"

    # A search that never reached the long run leaves a record read before G3's loop settled
    if not settled:
        raise SystemExit("thd: the drive search ended before the long, settled run")

    plot = rawfile.read(os.path.join(folder, name))[-1]
    if plot.plotname.lower().find("transient") < 0:
        raise SystemExit(f"thd: last plot of {name} is '{plot.plotname}', not a transient")
    time, out, fout = plot.scale, plot["v(out)"], plot["v(xdut.fout)"]
    print(f"thd: f0 {f0:.2f} Hz, {CYCLES} periods ending at {time[-1] * 1e3:.1f} ms")
    print(f"thd_pct = {measure.thd_pct(time, out, f0, cycles=CYCLES):.4f}")

    # Take the swing from the raw samples of the window, as the deck's search does
    window = out[time >= time[-1] - CYCLES / f0]
    print(f"out_vpp = {window.max() - window.min():.4f}")

    # Compare fout's mean with the window before, to show that G3's loop has settled
    mean = measure.mean_level(time, fout, f0, cycles=CYCLES) - VREF
    earlier = measure.mean_level(time, fout, f0, cycles=2 * CYCLES) - VREF
    print(f"fout_mean_mv = {1e3 * mean:.3f}")
    print(f"fout_drift_mv = {1e3 * 2 * (mean - earlier):.3f}")


if __name__ == "__main__":
    main()
