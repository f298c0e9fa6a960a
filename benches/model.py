"""Model bench: block simulations, the model's centre frequency and its error against the channel."""
import json
import os
import subprocess

import numpy as np

from bandpass import blocks, measure, model, rawfile

RANGES = {"low": ("0", 700.0), "high": ("{vdd}", 3500.0)}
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
PTAT = "20n*(temper+273.15)/300.15"
PINS = "trim4 trim3 trim2 trim1 trim0"
VREF = 0.6

# sweep grids of the OTA curves in volts, about the operating point except G2's output axis
G1_INPUT = (-0.2, 0.2, 0.005)
G1_OUTPUT = (-0.15, 0.15, 0.075)
G2_INPUT = (-0.1, 0.1, 0.005)
G2_OUTPUT = (0.0, 1.4, 0.025)
G3_INPUT = (-0.65, 0.65, 0.02)
G3_OUTPUT = (-0.1, 0.1, 0.04)


def bias(tag):
    """Bank and its estimated wire loads for one copy of the core."""
    return f"""
bib{tag} vdd ibias{tag} i={PTAT}
xbias{tag} ibias{tag} range rangeb{tag} {PINS} vbg1{tag} vbg1h{tag} vbg2{tag} vbg2h{tag} vbg3{tag} vbbuf{tag} vdd 0 bias
cw1{tag} vbg1{tag} 0 30f
cw2{tag} vbg1h{tag} 0 30f
cw3{tag} vbg2{tag} 0 40f
cw4{tag} vbg2h{tag} 0 40f
cw5{tag} vbg3{tag} 0 60f
cw6{tag} vbbuf{tag} 0 40f
"""


def core(tag, outputs):
    return (f"xcore{tag} in{tag} fout{tag} vref range rangeb{tag} vbg1{tag} vbg1h{tag} vbg2{tag} vbg2h{tag} "
            f"vbg3{tag} vdd 0 va{tag} vb{tag} {outputs} core\n")


def header(title, range_v):
    return (f"* {title}\n.include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {os.path.abspath('cells/channel.spice')}\n"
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


def blocks_deck(name, range_v, op, frequency):
    """Copy J has each OTA joined to its net, copy O has each OTA output held at its level.
    Every net is held by a source, so the source currents give the admittance matrix (J)
    and the current noise of each OTA output and of each pseudo-resistor (O)."""
    va, vb, fout = op["va"], op["vb"], op["fout"]
    lines = header(f"{name}: capacitance matrix and current noise", range_v)
    lines += bias("j") + bias("o")
    lines += "bibl vddl ibiasl i=" + PTAT + "\n"
    lines += core("j", "vaj foutj vbj")
    lines += "xbufj foutj outj vbbufj vdd 0 buffer\n"
    lines += f"xloadj outj nextj vref ibiasl range {PINS} vddl 0 channel\n"
    lines += core("o", "g1o g2o g3o")
    for tag in ("j", "o"):
        lines += (f"vsin{tag} in{tag} 0 dc {VREF} ac {1 if tag == 'o' else 0}\nvsva{tag} va{tag} 0 dc {va} ac 0\n"
                  f"vsvb{tag} vb{tag} 0 dc {vb} ac 0\nvsfout{tag} fout{tag} 0 dc {fout} ac 0\n")
    lines += f"vg1o g1o 0 dc {va}\nvg2o g2o 0 dc {fout}\nvg3o g3o 0 dc {vb}\n"
    noise_sources = {"g1": "vg1o", "g2": "vg2o", "g3": "vg3o", "va": "vsvao", "vb": "vsvbo"}
    for key, source in noise_sources.items():
        lines += f"h{key} n{key} 0 {source} 1\n"
    currents = " ".join(f"i(vs{node}j)" for node in NODES)
    lines += "\n.control\nset num_threads=1\nop\n"
    for index, node in enumerate(NODES):
        if index:
            lines += f"alter vs{NODES[index - 1]}j acmag=0\n"
        lines += f"alter vs{node}j acmag=1\nac lin 1 {frequency} {frequency}\n"
        lines += f"{'set appendwrite' + chr(10) if index else ''}write {name}_y.raw {currents}\n"
    lines += "unset appendwrite\n"

    # output current noise, each source's current read as a voltage across 1 ohm
    for key in noise_sources:
        lines += (f"noise v(n{key}) vsino dec 20 100 10k\nsetplot previous\n"
                  f"write {name}_noise_{key}.raw onoise_spectrum\n")
    lines += ".endc\n.end\n"
    return lines


def curves_deck(name, range_v, op):
    """One copy of the core with every net and OTA output held, swept for each OTA.
    vb follows 2*vcm - va, so a sweep of va moves G2's input about its common mode."""
    va, vb, fout = op["va"], op["vb"], op["fout"]
    centre = (va + vb) / 2
    lines = header(f"{name}: large-signal curves of G1, G2 and G3", range_v)
    lines += bias("d")
    lines += core("d", "g1d g2d g3d")
    lines += (f"vsind ind 0 dc {VREF}\nvsvad vad 0 dc {va}\nbvbd vbsrc 0 v={2 * centre:.6f}-v(vad)\n"
              f"vsvbd vbsrc vbd dc 0\nvsfoutd foutd 0 dc {fout}\n"
              f"vg1d g1d 0 dc {va}\nvg2d g2d 0 dc {fout}\nvg3d g3d 0 dc {vb}\n")
    # Give Newton more steps at each point. The sign-off's compatibility mode (ngbehavior=hsa)
    # makes every point about 20 times slower, so only G2's output axis is fine: its output
    # device leaves saturation near the swing ends, and a coarse axis puts ripple on THD.
    lines += ".options itl2=400\n"
    saved = "i(vg1d) i(vg2d) i(vg3d) i(vsvad) i(vsvbd) i(vsfoutd) v(vad) v(vbd) v(foutd) v(g1d) v(g2d) v(g3d)"
    sweeps = (
        ("g1", "vsvad", va, G1_INPUT, "vg1d", va, G1_OUTPUT),
        ("g2", "vsvad", va, G2_INPUT, "vg2d", 0.0, G2_OUTPUT),
        ("g3", "vsfoutd", VREF, G3_INPUT, "vg3d", vb, G3_OUTPUT),
    )
    lines += "\n.control\nset num_threads=1\nop\n"
    for key, source, centre_in, (low, high, step), output, centre_out, (out_low, out_high, out_step) in sweeps:
        lines += (f"dc {source} {centre_in + low:.6f} {centre_in + high + step / 2:.6f} {step} "
                  f"{output} {centre_out + out_low:.6f} {centre_out + out_high + out_step / 2:.6f} {out_step}\n"
                  f"write {name}_{key}.raw {saved}\n")
        lines += f"alter {source} dc={centre_in:.6f}\nalter {output} dc={centre_out if key != 'g2' else fout:.6f}\n"
    lines += ".endc\n.end\n"
    return lines


def run(folder, name, text):
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: running {name}.sp", flush=True)
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(log_path) as log:
        text = log.read()
    # ngspice can exit 0 after a failed command, and may print its message mid-line
    bad = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or bad:
        raise SystemExit(f"model: {name}.sp failed (exit {status}): {' | '.join(bad[:5])}")
    return text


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


def grid(plot, name, first, second, first_count, second_count):
    values = np.asarray(plot[name]).real.reshape(second_count, first_count).T
    return values.tolist()


def main():
    folder = os.environ["SIGNOFF_DIR"]
    record = {"version": blocks.VERSION, "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
              "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
              "netlist": os.environ["SIGNOFF_NETLIST"], "vref": VREF, "ranges": {}}
    for range_name, (range_v, frequency) in RANGES.items():
        entry = {}

        # operating point, response and output noise of the channel
        name = f"channel_{range_name}"
        log = run(folder, name, channel_deck(name, range_v))
        op = printed(log, ["v(xdut.va)", "v(xdut.vb)", "v(xdut.fout)", "v(out)"])
        op = {"va": op["v(xdut.va)"], "vb": op["v(xdut.vb)"], "fout": op["v(xdut.fout)"], "out": op["v(out)"]}
        entry["op"] = op
        plot = rawfile.read(os.path.join(folder, f"{name}_ac.raw"))[-1]
        entry["channel_ac"] = {"freq_hz": list(np.real(plot.scale)),
                               "out_re": list(np.real(plot["v(out)"] / plot["v(in)"])),
                               "out_im": list(np.imag(plot["v(out)"] / plot["v(in)"])),
                               "fout_re": list(np.real(plot["v(xdut.fout)"] / plot["v(in)"])),
                               "fout_im": list(np.imag(plot["v(xdut.fout)"] / plot["v(in)"]))}
        plot = rawfile.read(os.path.join(folder, f"{name}_noise.raw"))[-1]
        entry["channel_noise"] = {"freq_hz": list(np.real(plot.scale)),
                                  "v_per_rthz": list(np.real(plot["onoise_spectrum"]))}

        # admittance matrix with the OTAs joined, current noise with them held
        name = f"blocks_{range_name}"
        run(folder, name, blocks_deck(name, range_v, op, frequency))
        columns = rawfile.read(os.path.join(folder, f"{name}_y.raw"))
        if len(columns) != len(NODES):
            raise SystemExit(f"model: {name}_y.raw holds {len(columns)} plots, {len(NODES)} expected")
        matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
        for column, plot in enumerate(columns):
            for row, node in enumerate(NODES):
                matrix[row, column] = -complex(plot[f"i(vs{node}j)"][0])
        entry["admittance"] = {"nodes": list(NODES), "freq_hz": frequency,
                               "re": matrix.real.tolist(), "im": matrix.imag.tolist()}
        noise = {}
        for key in ("g1", "g2", "g3", "va", "vb"):
            plot = rawfile.read(os.path.join(folder, f"{name}_noise_{key}.raw"))[-1]
            noise[key] = list(np.real(plot["onoise_spectrum"]) ** 2)
            noise["freq_hz"] = list(np.real(plot.scale))
        entry["current_noise"] = noise

        # large-signal curves
        name = f"curves_{range_name}"
        run(folder, name, curves_deck(name, range_v, op))
        curves = {}
        for key, current, first, second in (("g1", "i(vg1d)", "v(vad)", "v(g1d)"),
                                            ("g2", "i(vg2d)", "v(vad)", "v(g2d)"),
                                            ("g3", "i(vg3d)", "v(foutd)", "v(g3d)")):
            plot = rawfile.read(os.path.join(folder, f"{name}_{key}.raw"))[-1]
            first_values = np.real(np.asarray(plot[first]))
            second_values = np.real(np.asarray(plot[second]))
            second_levels = np.unique(np.round(second_values, 9))
            count = len(second_levels)
            points = len(first_values) // count
            if points * count != len(first_values):
                raise SystemExit(f"model: {name}_{key}.raw is not a full grid")
            shape = (count, points)
            inputs = first_values.reshape(shape)[0]
            outputs = second_values.reshape(shape)[:, 0]
            # current into a source's + terminal is what the OTA drives into its output
            drive = np.real(np.asarray(plot[current])).reshape(shape).T
            curve = {"input": inputs.tolist(), "output": outputs.tolist(), "current": drive.tolist()}
            if key == "g1":
                curve["va_load"] = (-np.real(np.asarray(plot["i(vsvad)"])).reshape(shape)[count // 2]).tolist()
            if key == "g2":
                curve["vb"] = np.real(np.asarray(plot["v(vbd)"])).reshape(shape)[0].tolist()
                curve["vb_load"] = (np.real(np.asarray(plot["i(vsvbd)"])).reshape(shape)[count // 2]).tolist()
            if key == "g3":
                curve["fout_load"] = (-np.real(np.asarray(plot["i(vsfoutd)"])).reshape(shape)[count // 2]).tolist()
            curves[key] = curve
        entry["curves"] = curves
        record["ranges"][range_name] = entry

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
