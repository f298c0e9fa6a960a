"""THD and swing over the last eight periods of a thd bench."""
import os
import re
import sys

from bandpass import measure, rawfile

CYCLES = 8


def main():
    name = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    with open(os.path.join(folder, "run.log")) as log:
        runs = re.findall(r"thd run at f0 ([0-9.eE+-]+) Hz", log.read())
    if len(runs) != 1:
        raise SystemExit(f"thd: expected one 'thd run at f0' line in run.log, found {len(runs)}")
    f0 = float(runs[0])

    plot = rawfile.read(os.path.join(folder, name))[-1]
    if plot.plotname.lower().find("transient") < 0:
        raise SystemExit(f"thd: last plot of {name} is '{plot.plotname}', not a transient")
    time, out = plot.scale, plot["v(out)"]
    print(f"thd: f0 {f0:.2f} Hz, {CYCLES} periods")
    print(f"thd_pct = {measure.thd_pct(time, out, f0, cycles=CYCLES):.4f}")
    # Take the swing from the raw samples of the window, as the deck's search does
    window = out[time >= time[-1] - CYCLES / f0]
    print(f"out_vpp = {window.max() - window.min():.4f}")


if __name__ == "__main__":
    main()
