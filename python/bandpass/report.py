"""Model runs from the command line"""

import argparse
import json
import math
import os
import re
import subprocess
import sys

import numpy as np

from . import blocks, measure, model

CORNERS = ("tt", "slow_cold", "fast_hot")
RUN_FOLDERS = ("build/signoff/channel/spec", "build/signoff/channel.sim.model/spec", "build/model/sim/spec")
SWEEP_FOLDERS = ("build/signoff/channel/spec", "build/signoff/channel.sim.sweep/spec")
THD_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3)
SWEEP_STEPS = 13


def find_blocks(corner, root="."):
    """Return the newest block-simulation file of the corner that a model bench wrote."""
    path = newest([os.path.join(root, folder, "model", corner, "blocks.json") for folder in RUN_FOLDERS])
    if not path:
        raise blocks.BlockFileError(
            f"no block simulation of corner {corner} under {', '.join(RUN_FOLDERS)}; "
            f"run 'signoff sim signoff/channel.toml model --corner {corner}' first")
    return path


STEP = re.compile(r"^sweep:\s+([0-9.eE+-]+) Hz up ([0-9.eE+-]+) Vpp down ([0-9.eE+-]+) Vpp", re.MULTILINE)


def newest(paths):
    """Return the most recently written of the paths that exist, or None."""
    found = [path for path in paths if os.path.isfile(path)]
    return max(found, key=os.path.getmtime) if found else None


def sweep_steps(path):
    """Return the sweep bench's steps as (frequency, up, down) from its post log."""
    try:
        with open(path) as log:
            steps = [tuple(float(value) for value in match.groups()) for match in STEP.finditer(log.read())]
    except OSError as error:
        raise blocks.BlockFileError(f"{path}: cannot read the sweep record ({error.strerror})") from None
    if not steps:
        raise blocks.BlockFileError(f"{path}: no sweep steps in the record")
    return steps


def transistor_sweep(corner, root="."):
    """Return (path, steps) from the newest sweep bench record, or (None, [])."""
    path = newest([os.path.join(root, folder, "sweep", corner, "post.log") for folder in SWEEP_FOLDERS])
    return (path, sweep_steps(path)) if path else (None, [])


def transistor_thd(range_name, corner, root="."):
    """Return (path, THD %, out Vpp) of the newest thd bench record of the band and corner, or Nones."""
    bench = f"thd_{range_name}"
    path = newest([os.path.join(root, folder, bench, corner, "post.log")
                   for folder in ("build/signoff/channel/spec", f"build/signoff/channel.sim.{bench}/spec")])
    if not path:
        return None, None, None
    with open(path) as log:
        text = log.read()
    values = {}
    for name in ("thd_pct", "out_vpp"):
        match = re.search(rf"^{name} = ([0-9.eE+-]+)$", text, re.MULTILINE)
        if not match:
            raise blocks.BlockFileError(f"{path}: no '{name}' line in the record")
        values[name] = float(match.group(1))
    return path, values["thd_pct"], values["out_vpp"]


def _amplitude(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"amplitude '{text}' is not a number") from None
    if not 0 < value <= 1.2:
        raise argparse.ArgumentTypeError(f"amplitude {value} Vpp lies outside 0 to 1.2 Vpp")
    return value


def _sweeps(text):
    if text == "none":
        return []
    directions = text.split(",")
    for direction in directions:
        if direction not in ("up", "down"):
            raise argparse.ArgumentTypeError(f"sweep '{direction}' is not up or down (use up, down, up,down or none)")
    if len(set(directions)) != len(directions):
        raise argparse.ArgumentTypeError(f"sweep '{text}' names a direction twice")
    return directions


def parser():
    result = argparse.ArgumentParser(prog="make model ARGS=...", description="Run the channel's state-space model.")
    result.add_argument("--range", choices=("low", "high", "both"), default="both", help="band (default both)")
    result.add_argument("--amp", type=_amplitude, default=0.6, help="output level at f0 in Vpp (default 0.6)")
    result.add_argument("--sweep", type=_sweeps, default=[], help="stepped sweeps: up, down, up,down or none")
    result.add_argument("--corner", choices=CORNERS, default="tt", help="corner of the block simulation")
    result.add_argument("--blocks", help="block-simulation file (default: the newest the model bench wrote)")
    result.add_argument("--simulate-missing", action="store_true",
                        help="run the model bench through signoff when no block simulation exists")
    result.add_argument("--records", metavar="FOLDER",
                        help="also write CORNER/RANGE.json with the curves for the datasheet into FOLDER")
    return result


def _db(values):
    return [20 * math.log10(abs(value)) for value in values]


def run_range(channel, data, options, transistor):
    name = channel.range_name
    record = {"corner": channel.corner, "range": name, "view": "model"}

    # centre frequency against the channel
    f0 = channel.centre_frequency()
    f0_channel = measure.centre_frequency(data.freq_hz, data.channel_out)[0]
    error = 100 * (f0 / f0_channel - 1)
    print(f"model: {name} range at {channel.corner}: f0 {f0:.1f} Hz, channel {f0_channel:.1f} Hz, "
          f"error {error:+.2f}%, Q {channel.quality_factor():.3f}")
    record.update(f0_model_hz=f0, f0_transistor_hz=f0_channel, f0_err_pct=error, q_model=channel.quality_factor())

    # distortion at the asked level
    drive, start, amplitudes = channel.drive_for(options.amp, f0)
    thd = model.thd_from(amplitudes)
    print(f"model: THD at {options.amp:.3f} Vpp and f0 is {thd:.3f}% (drive {drive * 2:.4f} Vpp at in)")
    record["thd_at_amp"] = {"out_vpp": options.amp, "thd_pct": thd, "drive_vpk": drive}

    # stepped sweeps and the describing function at the drive that gives the level at f0 in small signal
    peak = max(abs(value) for value in channel.response(np.geomspace(f0 / 2, f0 * 2, 201)))
    sweep_drive = options.amp / 2 / peak
    ratios = np.geomspace(0.5, 2.0, SWEEP_STEPS)
    frequencies = list(f0 * ratios)
    branches = channel.describing_sweep(sweep_drive, frequencies)
    jump = any(len(levels) > 1 for levels in branches)
    print(f"model: describing function of G2 at {sweep_drive * 2:.4f} Vpp drive: "
          f"{'predicts a jump' if jump else 'one operating point at every step, no jump'}")
    sweep = {"drive_vpk": sweep_drive, "out_vpp_at_f0": options.amp, "freq_hz": frequencies,
             "df_freq_hz": frequencies, "df_branches_vpp": branches, "jump_predicted": jump}
    if options.sweep:
        results = {}
        for direction in options.sweep:
            order = frequencies if direction == "up" else frequencies[::-1]
            levels = channel.stepped_sweep(sweep_drive, order)
            results[direction] = levels if direction == "up" else levels[::-1]
        print(f"model: stepped sweeps at {sweep_drive * 2:.4f} Vpp drive, {SWEEP_STEPS} steps from f0/2 to 2 f0")
        print("model:   freq (Hz)  " + "  ".join(f"{direction:>9s} (Vpp)" for direction in options.sweep)
              + "  describing function (Vpp)")
        for index, frequency in enumerate(frequencies):
            columns = "  ".join(f"{results[direction][index]:15.4f}" for direction in options.sweep)
            df = ", ".join(f"{level:.4f}" for level in branches[index])
            print(f"model: {frequency:11.1f}  {columns}  {df}")
        if len(options.sweep) == 2:
            gaps = [abs(20 * math.log10(up / down)) for up, down in zip(results["up"], results["down"])]
            print(f"model: largest up/down difference {max(gaps):.4f} dB")
            sweep["max_gap_db"] = max(gaps)
        sweep.update({f"{direction}_vpp": levels for direction, levels in results.items()})

    # transistor sweep bench, where a record exists
    path, steps = transistor
    if name == "high" and path:
        print(f"model: transistor sweep bench ({path}), high range at its own f0:")
        for frequency, up, down in steps:
            gap = 20 * math.log10(up / down)
            print(f"model: {frequency:11.1f} Hz up {up:.4f} down {down:.4f} Vpp gap {gap:+.4f} dB")
        sweep["transistor"] = [list(step) for step in steps]
    record["sweep"] = sweep
    return record


def records(channel, data, record):
    """Add the response, THD curve, noise and dynamic range for the datasheet."""
    f0 = record["f0_model_hz"]
    freq = data.freq_hz
    record["response"] = {"freq_hz": list(freq), "model_db": _db(channel.response(freq)),
                          "transistor_db": _db(data.channel_out)}
    levels, thd = model.thd_curve(channel, THD_LEVELS, f0)
    path, transistor, transistor_vpp = transistor_thd(channel.range_name, channel.corner)
    record["thd"] = {"out_vpp": levels, "thd_pct": thd, "transistor_thd_pct": transistor,
                     "transistor_out_vpp": transistor_vpp, "transistor_record": path}
    if path:
        print(f"model: transistor THD {transistor:.3f}% at {transistor_vpp:.4f} Vpp ({path})")
    else:
        print(f"model: no transistor THD record of {channel.range_name} range at {channel.corner}")
    noise_freq = data.noise_freq_hz
    density = channel.noise_density(noise_freq)
    noise = channel.noise_rms()
    channel_noise = measure.integrate_noise(noise_freq, data.channel_noise)
    record["noise"] = {"freq_hz": list(noise_freq), "model_v2_per_hz": list(density),
                       "transistor_v2_per_hz": list(data.channel_noise ** 2),
                       "model_uvrms": noise * 1e6, "transistor_uvrms": channel_noise * 1e6}
    limit = model.amplitude_at_thd(levels, thd)
    rms = np.array(levels) / (2 * math.sqrt(2))
    distortion = rms * np.array(thd) / 100
    record["dynamic_range"] = {
        "amp_1pct_vpp": limit, "noise_uvrms": noise * 1e6,
        "dr_db": None if limit is None else 20 * math.log10(limit / (2 * math.sqrt(2)) / noise),
        "out_vpp": levels, "snr_db": list(20 * np.log10(rms / noise)),
        "sndr_db": list(20 * np.log10(rms / np.sqrt(noise ** 2 + distortion ** 2)))}
    print(f"model: noise {noise * 1e6:.1f} uVrms (channel .noise {channel_noise * 1e6:.1f} uVrms), "
          f"1% THD at {'beyond the curve' if limit is None else f'{limit:.3f} Vpp'}")


def main(argv=None):
    options = parser().parse_args(argv)
    try:
        try:
            path = options.blocks or find_blocks(options.corner)
        except blocks.BlockFileError:
            if not options.simulate_missing:
                raise
            command = ["signoff", "sim", "signoff/channel.toml", "model", "--corner", options.corner,
                       "--out", "build/model/sim"]
            print(f"model: no block simulation yet, running {' '.join(command)}", flush=True)
            if subprocess.run(command).returncode != 0:
                print("error: the model bench failed", file=sys.stderr)
                return 1
            path = find_blocks(options.corner)
        loaded = blocks.load(path)
    except blocks.BlockFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"model: block simulation {path} (corner {loaded.corner}, {loaded.vdd} V, {loaded.temp} C)")
    transistor = transistor_sweep(loaded.corner)
    names = blocks.RANGES if options.range == "both" else (options.range,)
    for name in names:
        channel = model.Channel(loaded, name)
        record = run_range(channel, loaded.ranges[name], options, transistor)
        record["blocks"] = path
        if options.records:
            records(channel, loaded.ranges[name], record)
            folder = os.path.join(options.records, loaded.corner)
            os.makedirs(folder, exist_ok=True)
            target = os.path.join(folder, f"{name}.json")
            with open(target, "w") as handle:
                json.dump(record, handle, indent=1)
            print(f"model: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
