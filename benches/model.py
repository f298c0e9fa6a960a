"""Model bench: block simulations, the model's centre frequency and its error against the channel."""
import json
import os
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bandpass import blocks, measure, model, rawfile

NODES = ("in", "va", "vb", "fout")
SUPPLY_LINES = """
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vref vref 0 0.6
vrg rg 0 {range_v}
rrg rg range 10k
vtr4 tr4 0 {vdd*floor(trim/16)}
rtr4 tr4 trim4 10k
vtr3 tr3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
rtr3 tr3 trim3 10k
vtr2 tr2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
rtr2 tr2 trim2 10k
vtr1 tr1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
rtr1 tr1 trim1 10k
vtr0 tr0 0 {vdd*(trim-2*floor(trim/2))}
rtr0 tr0 trim0 10k
"""
SUFFIXES = {"meg": 1e6, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}


def spice_number(text):
    """A number as SPICE reads it, with its scale suffix."""
    lowered = text.strip().lower()
    for suffix, scale in SUFFIXES.items():
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * scale
    return float(lowered)


# master current in amperes at 27 C, 20 nA unless a row sets ibias
IBIAS = spice_number(os.environ.get("SIGNOFF_IBIAS", "20e-9"))
PTAT = f"{IBIAS:g}*(temper+273.15)/300.15"

# the admittance is taken near f0, which follows the master current
RANGES = {"low": ("0", 700.0 * IBIAS / 20e-9), "high": ("{vdd}", 3500.0 * IBIAS / 20e-9)}
NOISE_SOURCES = {"g1": "vg1o", "g2": "vg2o", "g3": "vg3o", "va": "vsvao", "vb": "vsvbo"}
CURVE_VECTORS = "i(vg1d) i(vg2d) i(vg3d) i(vsvad) i(vsvbd) i(vsfoutd) v(vad) v(vbd) v(foutd) v(g1d) v(g2d) v(g3d)"
PINS = "trim4 trim3 trim2 trim1 trim0"
VREF = 0.6

PROCESSES = 3


def axis(*pieces):
    """Sorted sweep values from (start, stop, step) pieces, which may overlap."""
    values = set()
    for start, stop, step in pieces:
        count = int(round((stop - start) / step))
        values.update(round(start + index * step, 6) for index in range(count + 1))
    return tuple(sorted(values))


# Sweep grids of the OTA curves in volts, about the operating point except G2's output axis.
# Each input axis is fine where the slopes at the operating point are taken. G2's output axis
# is fine within 0.2 V of its ends, where its output device leaves saturation and a coarse
# axis puts ripple on THD at large amplitudes.
G1_INPUT = axis((-0.2, 0.2, 0.01), (-0.1, 0.1, 0.005))
G1_OUTPUT = axis((-0.15, 0.15, 0.075))
G2_INPUT = axis((-0.1, 0.1, 0.01), (-0.05, 0.05, 0.005))
G2_OUTPUT = axis((0.0, 1.4, 0.05), (0.0, 0.2, 0.025), (1.2, 1.4, 0.025))
G3_INPUT = axis((-0.65, 0.65, 0.02))
G3_OUTPUT = (-0.1, -0.02, 0.02, 0.1)


def bias(tag):
    """Bank and its estimated wire loads for one copy of the core."""
    return f"""
bib{tag} vdd ibias{tag} i={PTAT}
xbias{tag} ibias{tag} range range_buf{tag} rangeb{tag} {PINS} vbg1{tag} vbg1h{tag} vbg2{tag} vbg2h{tag} vbg3{tag} vbbuf{tag} vdd 0 bias
cw1{tag} vbg1{tag} 0 30f
cw2{tag} vbg1h{tag} 0 30f
cw3{tag} vbg2{tag} 0 40f
cw4{tag} vbg2h{tag} 0 40f
cw5{tag} vbg3{tag} 0 60f
cw6{tag} vbbuf{tag} 0 40f
"""


def core(tag, outputs):
    return (f"xcore{tag} in{tag} fout{tag} vref range_buf{tag} rangeb{tag} vbg1{tag} vbg1h{tag} vbg2{tag} vbg2h{tag} "
            f"vbg3{tag} vdd 0 va{tag} vb{tag} {outputs} core\n")


def header(title, range_v):
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {os.path.abspath('benches/channel.spice')}\n"
            f".param range_v={range_v} trim={os.environ.get('SIGNOFF_TRIM', '16')}\n"
            + SUPPLY_LINES)


def channel_deck(name, range_v):
    """The channel as in the ac and noise benches, with its operating point."""
    return header(f"{name}: channel response, operating point and output noise", range_v) + f"""
bib vdd ibias i={PTAT}
bibl vddl ibiasl i={PTAT}
vsrc src 0 dc 0.6 ac 1
rsrc src in 10k
xdut in out vref ibias range {PINS} vdd 0 channel
xload out out2 vref ibiasl range {PINS} vddl 0 channel

.control
set num_threads=1
op
print v(xdut.va) v(xdut.vb) v(xdut.fout) v(out)
ac dec 200 10 100k
write {name}_ac.raw v(in) v(out) v(xdut.fout)
noise v(out) vsrc dec 50 100 10k 1
setplot previous
write {name}_noise.raw onoise_spectrum
.endc
.end
"""


def held_nets(tag, op, input_ac=0):
    return (f"vsin{tag} in{tag} 0 dc {VREF} ac {input_ac}\nvsva{tag} va{tag} 0 dc {op['va']} ac 0\n"
            f"vsvb{tag} vb{tag} 0 dc {op['vb']} ac 0\nvsfout{tag} fout{tag} 0 dc {op['fout']} ac 0\n")


def admittance_deck(name, range_v, op, frequency):
    """Every net held by a source and each OTA joined to its net, so the source
    currents give the admittance matrix, one driven source at a time."""
    lines = header(f"{name}: admittance matrix", range_v)
    lines += bias("j")
    lines += "bibl vddl ibiasl i=" + PTAT + "\n"
    lines += core("j", "vaj foutj vbj")
    lines += "xbufj foutj outj vbbufj vdd 0 buffer\n"
    lines += f"xloadj outj nextj vref ibiasl range {PINS} vddl 0 channel\n"
    lines += held_nets("j", op)
    currents = " ".join(f"i(vs{node}j)" for node in NODES)
    lines += "\n.control\nset num_threads=1\n"
    for index, node in enumerate(NODES):
        if index:
            lines += f"alter vs{NODES[index - 1]}j acmag=0\n"
        lines += f"alter vs{node}j acmag=1\nac lin 1 {frequency} {frequency}\n"
        lines += f"{'set appendwrite' + chr(10) if index else ''}write {name}.raw {currents}\n"
    lines += "unset appendwrite\n.endc\n.end\n"
    return lines


def current_noise_deck(name, range_v, op):
    """Every net and OTA output held by a source, whose current noise each source reads
    as a voltage across 1 ohm."""
    lines = header(f"{name}: current noise of the OTA outputs and pseudo-resistors", range_v)
    lines += bias("o")
    lines += core("o", "g1o g2o g3o")
    lines += held_nets("o", op, input_ac=1)
    lines += f"vg1o g1o 0 dc {op['va']}\nvg2o g2o 0 dc {op['fout']}\nvg3o g3o 0 dc {op['vb']}\n"
    for key, source in NOISE_SOURCES.items():
        lines += f"h{key} n{key} 0 {source} 1\n"
    lines += "\n.control\nset num_threads=1\n"
    for key in NOISE_SOURCES:
        lines += (f"noise v(n{key}) vsino dec 20 100 10k\nsetplot previous\n"
                  f"write {name}_{key}.raw onoise_spectrum\n")
    lines += ".endc\n.end\n"
    return lines


def runs(values):
    """Split a sorted axis into stretches of equal steps, one dc sweep each, as (first, last, step)."""
    result, start = [], 0
    while start < len(values):
        end = min(start + 1, len(values) - 1)
        step = values[end] - values[start] or 0.01
        while end + 1 < len(values) and abs(values[end + 1] - values[end] - step) < 1e-9:
            end += 1
        result.append((values[start], values[end], step))
        start = end + 1
    return result


def held_circuit(title, range_v, op):
    """One copy of the core with every net and OTA output held at the operating point.
    vb follows 2*vcm - va, so a sweep of va moves G2's input about its common mode."""
    va, vb, fout = op["va"], op["vb"], op["fout"]
    centre = (va + vb) / 2
    lines = header(title, range_v)
    lines += bias("d")
    lines += core("d", "g1d g2d g3d")
    lines += (f"vsind ind 0 dc {VREF}\nvsvad vad 0 dc {va}\nbvbd vbsrc 0 v={2 * centre:.6f}-v(vad)\n"
              f"vsvbd vbsrc vbd dc 0\nvsfoutd foutd 0 dc {fout}\n"
              f"vg1d g1d 0 dc {va}\nvg2d g2d 0 dc {fout}\nvg3d g3d 0 dc {vb}\n")
    return lines


def rest_deck(name, range_v, op):
    """The curve decks' circuit at the operating point, every node written for their nodesets."""
    return held_circuit(f"{name}: operating point of the held core", range_v, op) + f"""
.control
set num_threads=1
op
write {name}.raw
.endc
.end
"""


def nodesets(folder, name, text):
    """Return a .nodeset line for each node of the rest deck that no voltage source holds."""
    held = set()
    for line in text.splitlines():
        words = line.lower().split()
        if words and (words[0].startswith("v") or (words[0].startswith("b") and " v=" in line.lower())):
            held.update(words[1:3])
    plot = rawfile.read(os.path.join(folder, f"{name}.raw"))[-1]
    lines = []
    for vector in plot.names:
        node = vector.lower()[2:-1] if vector.lower().startswith("v(") else ""
        # device-internal nodes (body#...) cannot take a nodeset
        if node and "#" not in node and node not in held:
            lines.append(f".nodeset v({node})={float(np.real(plot[vector][0])):.9g}\n")
    if not lines:
        raise SystemExit(f"model: {name}.raw gives no node for a nodeset")
    return "".join(lines)


def curves_deck(name, range_v, op, key, starts):
    """The held core swept for one OTA, each point started from the nodesets in starts."""
    va, vb = op["va"], op["vb"]
    lines = held_circuit(f"{name}: large-signal curve of {key.upper()}", range_v, op)
    source, centre_in, inputs, output, centre_out, outputs = {
        "g1": ("vsvad", va, G1_INPUT, "vg1d", va, G1_OUTPUT),
        "g2": ("vsvad", va, G2_INPUT, "vg2d", 0.0, G2_OUTPUT),
        "g3": ("vsfoutd", VREF, G3_INPUT, "vg3d", vb, G3_OUTPUT),
    }[key]

    # Start every point from the operating point. The sign-off's compatibility mode
    # (ngbehavior=hsa) solves each DC sweep point afresh from the junction guesses, which takes
    # 150 to 300 Newton steps here and often falls back to gmin stepping. From the nodesets a
    # point takes about ten steps, and ngspice releases them before it converges.
    lines += starts

    # Converge to 1e-5. From a nodeset the default reltol of 1e-3 stops a point within a few
    # 1e-4 of its current, which moved the f0 error at slow_cold by 0.07 points.
    lines += ".options itl2=400 reltol=1e-5\n"

    # sweep each stretch of equal steps on both axes into one raw file
    lines += "\n.control\nset num_threads=1\n"
    sweeps = [(stretch, out_stretch) for stretch in runs(inputs) for out_stretch in runs(outputs)]
    for index, ((low, high, step), (out_low, out_high, out_step)) in enumerate(sweeps):
        lines += (f"dc {source} {centre_in + low:.6f} {centre_in + high + step / 2:.6f} {step:.6f} "
                  f"{output} {centre_out + out_low:.6f} {centre_out + out_high + out_step / 2:.6f} {out_step:.6f}\n"
                  f"{'set appendwrite' + chr(10) if index == 1 else ''}write {name}.raw {CURVE_VECTORS}\n")
    lines += "unset appendwrite\n.endc\n.end\n"
    return lines


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: running {name}.sp", flush=True)
    started = time.monotonic()
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    # ngspice can exit 0 after a failed command, and may print its message mid-line
    bad = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or bad:
        raise SystemExit(f"model: {name}.sp failed (exit {status}): {' | '.join(bad[:5])}")
    print(f"model: {name}.sp done in {time.monotonic() - started:.0f} s", flush=True)
    return text


def run_all(folder, decks):
    """Run (name, text) decks in their order, at most PROCESSES at a time, and return their logs by name."""
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(run, folder, name, text) for name, text in decks}
        try:
            return {name: future.result() for name, future in futures.items()}
        except BaseException:
            # let the decks already running finish, and start no more
            for future in futures.values():
                future.cancel()
            raise


def printed(text, names):
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            values[parts[0].strip()] = float(parts[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"model: the operating point lacks {', '.join(missing)}")
    return values


def channel_entry(folder, name, log):
    op = printed(log, ["v(xdut.va)", "v(xdut.vb)", "v(xdut.fout)", "v(out)"])
    entry = {"op": {"va": op["v(xdut.va)"], "vb": op["v(xdut.vb)"], "fout": op["v(xdut.fout)"], "out": op["v(out)"]}}
    plot = rawfile.read(os.path.join(folder, f"{name}_ac.raw"))[-1]
    entry["channel_ac"] = {"freq_hz": list(np.real(plot.scale)),
                           "out_re": list(np.real(plot["v(out)"] / plot["v(in)"])),
                           "out_im": list(np.imag(plot["v(out)"] / plot["v(in)"])),
                           "fout_re": list(np.real(plot["v(xdut.fout)"] / plot["v(in)"])),
                           "fout_im": list(np.imag(plot["v(xdut.fout)"] / plot["v(in)"]))}
    plot = rawfile.read(os.path.join(folder, f"{name}_noise.raw"))[-1]
    entry["channel_noise"] = {"freq_hz": list(np.real(plot.scale)),
                              "v_per_rthz": list(np.real(plot["onoise_spectrum"]))}
    return entry


def admittance_entry(folder, name, frequency):
    columns = rawfile.read(os.path.join(folder, f"{name}.raw"))
    if len(columns) != len(NODES):
        raise SystemExit(f"model: {name}.raw holds {len(columns)} plots, {len(NODES)} expected")
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for column, plot in enumerate(columns):
        for row, node in enumerate(NODES):
            matrix[row, column] = -complex(plot[f"i(vs{node}j)"][0])
    return {"nodes": list(NODES), "freq_hz": frequency, "re": matrix.real.tolist(), "im": matrix.imag.tolist()}


def current_noise_entry(folder, name):
    noise = {}
    for key in NOISE_SOURCES:
        plot = rawfile.read(os.path.join(folder, f"{name}_{key}.raw"))[-1]
        noise[key] = list(np.real(plot["onoise_spectrum"]) ** 2)
        noise["freq_hz"] = list(np.real(plot.scale))
    return noise


def curve_entry(folder, name, key):
    plots = rawfile.read(os.path.join(folder, f"{name}.raw"))
    first, second = {"g1": ("v(vad)", "v(g1d)"), "g2": ("v(vad)", "v(g2d)"), "g3": ("v(foutd)", "v(g3d)")}[key]
    columns = {vector: np.concatenate([np.real(np.asarray(plot[vector])) for plot in plots])
               for vector in CURVE_VECTORS.split()}
    try:
        inputs, outputs, grids = blocks.sweep_grid(columns[first], columns[second], columns)
    except blocks.BlockFileError as error:
        raise SystemExit(f"model: {name}.raw: {error}") from None

    # current into a source's + terminal is what the OTA drives into its output
    middle = len(outputs) // 2
    curve = {"input": inputs.tolist(), "output": outputs.tolist(), "current": grids[f"i(vg{key[1]}d)"].tolist()}
    if key == "g1":
        curve["va_load"] = (-grids["i(vsvad)"][:, middle]).tolist()
    if key == "g2":
        curve["vb"] = grids["v(vbd)"][:, 0].tolist()
        curve["vb_load"] = grids["i(vsvbd)"][:, middle].tolist()
    if key == "g3":
        curve["fout_load"] = (-grids["i(vsfoutd)"][:, middle]).tolist()
    return curve


def simulate(folder):
    """Run every deck of both ranges and return the block-simulation record's ranges."""
    # operating point, response and output noise of the channel
    logs = run_all(folder, [(f"channel_{name}", channel_deck(f"channel_{name}", range_v))
                            for name, (range_v, _) in RANGES.items()])
    entries = {name: channel_entry(folder, f"channel_{name}", logs[f"channel_{name}"]) for name in RANGES}

    # the held core at each operating point, for the nodesets of its sweeps
    rests = {name: rest_deck(f"rest_{name}", range_v, entries[name]["op"]) for name, (range_v, _) in RANGES.items()}
    run_all(folder, [(f"rest_{name}", text) for name, text in rests.items()])
    starts = {name: nodesets(folder, f"rest_{name}", text) for name, text in rests.items()}

    # the block decks of both ranges, longest first
    decks = []
    for key in ("g2", "g3", "g1"):
        for name in ("high", "low"):
            deck = curves_deck(f"curves_{name}_{key}", RANGES[name][0], entries[name]["op"], key, starts[name])
            decks.append((f"curves_{name}_{key}", deck))
    for name, (range_v, frequency) in RANGES.items():
        op = entries[name]["op"]
        decks.append((f"admittance_{name}", admittance_deck(f"admittance_{name}", range_v, op, frequency)))
        decks.append((f"noise_{name}", current_noise_deck(f"noise_{name}", range_v, op)))
    run_all(folder, decks)

    for name, (_, frequency) in RANGES.items():
        entry = entries[name]
        entry["admittance"] = admittance_entry(folder, f"admittance_{name}", frequency)
        entry["current_noise"] = current_noise_entry(folder, f"noise_{name}")
        entry["curves"] = {key: curve_entry(folder, f"curves_{name}_{key}", key) for key in ("g1", "g2", "g3")}
    return entries


def main():
    folder = os.environ["SIGNOFF_DIR"]
    record = {"version": blocks.VERSION, "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
              "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "netlist": os.environ["SIGNOFF_NETLIST"], "vref": VREF, "ranges": simulate(folder)}
    path = os.path.join(folder, "blocks.json")
    with open(path, "w") as handle:
        json.dump(record, handle)
    print(f"model: block simulations written to {path}")

    # model against the channel
    loaded = blocks.load(path)
    slopes = {}
    for range_name in RANGES:
        channel = model.Channel(loaded, range_name)
        va, vb, fout = channel.rest
        slopes[range_name] = (channel.g1.slopes(VREF - va, va)[0], channel.g2.slopes(va - vb, fout)[0])
        print(f"model: {range_name} range, G1 {slopes[range_name][0] * 1e9:.2f} nS, "
              f"G2 {slopes[range_name][1] * 1e9:.2f} nS at the operating point")
        data = loaded.ranges[range_name]
        f0_model = channel.centre_frequency()
        f0_channel = measure.centre_frequency(data.freq_hz, data.channel_out)[0]
        print(f"model: {range_name} range, model f0 {f0_model:.2f} Hz, channel f0 {f0_channel:.2f} Hz")
        print(f"f0_err_{range_name}_pct = {100 * (f0_model / f0_channel - 1):.3f}")

        # distortion, noise and the describing function at 0.6 Vpp
        _, _, amplitudes = channel.drive_for(0.6, f0_model)
        print(f"thd_{range_name}_pct = {model.thd_from(amplitudes):.4f}")
        noise = channel.noise_rms()
        channel_noise = measure.integrate_noise(data.noise_freq_hz, data.channel_noise)
        print(f"model: {range_name} range, noise {noise * 1e6:.1f} uVrms, channel .noise {channel_noise * 1e6:.1f} uVrms")
        print(f"noise_{range_name}_uv = {noise * 1e6:.2f}")
        peak = np.max(np.abs(channel.response(np.geomspace(f0_model / 2, f0_model * 2, 201))))
        branches = channel.describing_sweep(0.3 / peak, f0_model * np.geomspace(0.5, 2.0, 13))
        print(f"jump_{range_name} = {int(any(len(levels) > 1 for levels in branches))}")
        outside = channel.g1.outside + channel.g2.outside + channel.g3.outside
        if outside:
            raise SystemExit(f"model: {range_name} range left the swept curves {outside} times")

    # range scaling of G1 and G2 on the extracted core
    print(f"g1_ratio = {slopes['high'][0] / slopes['low'][0]:.4f}")
    print(f"g2_ratio = {slopes['high'][1] / slopes['low'][1]:.4f}")


if __name__ == "__main__":
    main()
