"""Phase margins of the G1, G2 and G3 loops from a double-injection ac run."""
import os
import sys

from bandpass import measure, rawfile

# loop, net side of the probe, driver side, probe source
PROBES = [("G1", "v(va1)", "v(g1)", "i(vp1)"),
          ("G2", "v(fo2)", "v(g2)", "i(vp2)"),
          ("G3", "v(vb3)", "v(g3)", "i(vp3)")]


def main():
    name = sys.argv[1]
    plots = rawfile.read(os.path.join(os.environ.get("SIGNOFF_DIR", "."), name))
    if len(plots) != 2:
        raise SystemExit(f"loop: {name} holds {len(plots)} plots, expected the two injections")
    voltage, current = plots

    margins = []
    for loop, net, driver, probe in PROBES:
        gain = measure.loop_gain(voltage[net], voltage[driver], current[probe])
        margin = measure.phase_margin_deg(voltage.scale, gain)
        crossing = measure.unity_gain_hz(voltage.scale, gain)
        print(f"loop: {loop} crosses unity at {crossing:.1f} Hz with {margin:.1f} deg")
        margins.append(margin)
    print(f"pm_deg = {measure.worst(margins, 'min'):.2f}")
    print(f"g3_pm_deg = {margins[-1]:.2f}")


if __name__ == "__main__":
    main()
