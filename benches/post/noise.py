"""Integrated output noise, dynamic range and the largest device contributions."""
import os
import re
import sys

from bandpass import measure, rawfile

LISTED = 12


def main():
    name = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # The deck prints the band to integrate and the span that it swept, which may run on past the band
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    spans = {}
    for kind in ("band", "sweep"):
        found = re.findall(rf"^noise {kind} ([0-9.eE+-]+) Hz to ([0-9.eE+-]+) Hz$", text, re.M)
        if len(found) != 1:
            raise SystemExit(f"noise: expected one 'noise {kind}' line in run.log, found {len(found)}")
        spans[kind] = tuple(float(value) for value in found[0])
    low, high = spans["band"]
    spectrum = rawfile.read(os.path.join(folder, f"{name}.raw"))[-1]
    vn = measure.integrate_noise(spectrum.scale, spectrum["onoise_spectrum"], low, high)

    # List the largest contributors, each device split into flicker and the rest
    totals = rawfile.read(os.path.join(folder, f"{name}_devices.raw"))[-1]
    devices = {}
    for key, value in totals.data.items():
        match = re.fullmatch(r"(?:v\()?onoise_total\.(.+?)\.(1overf|id|rs|rd|rg|rbdb|rbpb|rbpd|rbps|rbsb|igb|igd|igs)\)?", key)
        if not match:
            continue
        device = match.group(1).replace("msky130_fd_pr__", "")
        share = devices.setdefault(device, [0.0, 0.0])
        share[0 if match.group(2) == "1overf" else 1] += float(value[0]) ** 2
    ranked = sorted(devices.items(), key=lambda item: -(item[1][0] + item[1][1]))
    if not ranked:
        raise SystemExit(f"noise: no device totals in {name}_devices.raw")
    print(f"noise: largest of {len(ranked)} devices, swept {spans['sweep'][0]:g} Hz to {spans['sweep'][1]:g} Hz "
          "(flicker, thermal and shot)")
    for device, (flicker, rest) in ranked[:LISTED]:
        print(f"noise: {device:48s} {flicker ** 0.5 * 1e6:8.2f} uV {rest ** 0.5 * 1e6:8.2f} uV")
    print(f"vn_uv = {vn * 1e6:.2f}")
    print(f"dr_db = {measure.dynamic_range_db(vn):.2f}")
    print(f"band_top_hz = {high:.0f}")


if __name__ == "__main__":
    main()
