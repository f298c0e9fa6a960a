"""Tests of the channel model"""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from bandpass import blocks, model, report

VREF = 0.6
C1, C2, C3, A = 15e-12, 15e-12, 7.5e-12, 11
G1, G2 = 0.5e-6, 1.5e-6


def linear_record(g1=G1, g2=G2):
    """A channel of ideal linear OTAs and capacitors, G3 off, as a block-simulation record."""
    capacitance = np.array([
        [C1, -C1, 0, 0],
        [-C1, (A + 1) * C1, 0, 0],
        [0, 0, (A + 1) * C2, -C2],
        [0, 0, -C2, C2 + C3],
    ])
    omega = 2 * math.pi * 1e3
    vd = np.linspace(-0.2, 0.2, 41)
    out = np.linspace(0.1, 1.1, 11)
    inputs = np.linspace(VREF - 0.5, VREF + 0.5, 101)

    # analytic response s*p2 / ((s + p1)(s + p2))
    p1 = g1 / ((A + 1) * C1)
    p2 = g2 / ((A + 1) * C3 + A * C2)
    freq = np.geomspace(10, 1e5, 801)
    s = 2j * math.pi * freq
    response = s * p2 / ((s + p1) * (s + p2))

    def curve(swept, slope):
        return {"input": list(swept), "output": list(out),
                "current": (slope(swept)[:, None] * np.ones(len(out))).tolist()}

    g1_curve = curve(VREF - vd, lambda va: g1 * (VREF - va))
    g1_curve["va_load"] = [0.0] * len(vd)
    g2_curve = curve(VREF + vd / 2, lambda va: g2 * 2 * (va - VREF))
    g2_curve["vb"] = list(VREF - vd / 2)
    g2_curve["vb_load"] = list(1e-15 * (-vd / 2))
    g3_curve = curve(inputs, lambda fout: 0 * fout)
    g3_curve["fout_load"] = [0.0] * len(inputs)

    entry = {
        "op": {"va": VREF, "vb": VREF, "fout": VREF, "out": VREF + 0.3},
        "channel_ac": {"freq_hz": list(freq), "out_re": list(response.real), "out_im": list(response.imag),
                       "fout_re": list(response.real), "fout_im": list(response.imag)},
        "channel_noise": {"freq_hz": [100.0, 1e4], "v_per_rthz": [1e-6, 1e-6]},
        "admittance": {"nodes": list(blocks.NODES), "freq_hz": 1e3,
                       "re": np.zeros((4, 4)).tolist(), "im": (omega * capacitance).tolist()},
        "current_noise": {"freq_hz": [100.0, 1e4], **{key: [1e-28, 1e-28] for key in blocks.NOISE_KEYS}},
        "curves": {"g1": g1_curve, "g2": g2_curve, "g3": g3_curve},
    }
    record = {"version": blocks.VERSION, "corner": "tt", "vdd": 1.8, "temp": 27.0, "vref": VREF,
              "ranges": {"low": entry, "high": json.loads(json.dumps(entry))}}
    return record, p1, p2


def test_linear_channel_centre_frequency_and_q():
    record, p1, p2 = linear_record()
    channel = model.Channel(blocks.from_record(record), "low")
    f0 = math.sqrt(p1 * p2) / (2 * math.pi)
    q = math.sqrt(p1 * p2) / (p1 + p2)
    print(f"linear channel: f0 {channel.centre_frequency():.2f} Hz against {f0:.2f} Hz, "
          f"Q {channel.quality_factor():.4f} against {q:.4f}")
    assert channel.centre_frequency() == pytest.approx(f0, rel=2e-3)
    assert channel.quality_factor() == pytest.approx(q, rel=5e-3)


def test_linear_channel_has_no_distortion():
    record, _, _ = linear_record()
    channel = model.Channel(blocks.from_record(record), "low")
    assert channel.thd_pct(0.6) < 1e-3


def test_describing_function_of_tanh():
    # series of tanh, term by term: x^n gives A^(n-1) times the mean of 2 sin^(n+1)
    for amplitude in (0.05, 0.1, 0.2):
        closed = 1 - amplitude ** 2 / 4 + amplitude ** 4 / 12 - 17 / 576 * amplitude ** 6
        assert model.describing_function(np.tanh, amplitude) == pytest.approx(closed, rel=1e-6)

    # saturated: a square wave of height 1
    assert model.describing_function(np.tanh, 1e4) == pytest.approx(4 / (math.pi * 1e4), rel=1e-3)


def test_describing_function_of_a_limiter():
    for amplitude in (1.5, 3.0, 10.0):
        ratio = 1 / amplitude
        closed = 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
        found = model.describing_function(lambda x: np.clip(x, -1, 1), amplitude)
        assert found == pytest.approx(closed, rel=2e-3)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(blocks.BlockFileError, match="no such block-simulation file"):
        blocks.load(tmp_path / "blocks.json")
    assert report.main(["--blocks", str(tmp_path / "blocks.json")]) == 1


def test_garbled_block_file_fails(tmp_path):
    record, _, _ = linear_record()
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(record)[:-200])
    with pytest.raises(blocks.BlockFileError, match="not a readable"):
        blocks.load(path)

    # a missing sweep, a value that is not finite and a grid of the wrong shape
    cases = []
    broken = json.loads(json.dumps(record))
    del broken["ranges"]["high"]["curves"]["g2"]
    cases.append((broken, "'g2' is missing"))
    broken = json.loads(json.dumps(record))
    broken["ranges"]["low"]["admittance"]["im"][1][1] = float("nan")
    cases.append((broken, "not finite"))
    broken = json.loads(json.dumps(record))
    broken["ranges"]["low"]["curves"]["g1"]["current"].pop()
    cases.append((broken, "has shape"))
    for index, (case, message) in enumerate(cases):
        path = tmp_path / f"case{index}.json"
        path.write_text(json.dumps(case, allow_nan=True))
        with pytest.raises(blocks.BlockFileError, match=message):
            blocks.load(path)


def test_sweep_grid_joins_sweeps():
    # two sweeps of one input axis over two stretches of the output axis, points shuffled
    inputs, outputs = np.array([0.5, 0.55, 0.6]), np.array([0.0, 0.025, 0.05, 0.1, 0.15])
    points = [(vin, vout) for vout in outputs for vin in inputs]
    order = np.random.default_rng(1).permutation(len(points))
    first = np.array([points[index][0] for index in order])
    second = np.array([points[index][1] for index in order])
    found_in, found_out, grids = blocks.sweep_grid(first, second, {"i": 10 * first + second})
    print(f"grid of {len(found_in)} by {len(found_out)} from {len(points)} points")
    assert np.allclose(found_in, inputs) and np.allclose(found_out, outputs)
    assert np.allclose(grids["i"], 10 * inputs[:, None] + outputs[None, :])


def test_sweep_grid_refuses_a_gap_or_a_repeat():
    first = np.array([0.5, 0.6, 0.5, 0.6])
    second = np.array([0.0, 0.0, 0.1, 0.1])
    for keep in ([0, 1, 2], [0, 1, 2, 3, 3]):
        with pytest.raises(blocks.BlockFileError, match="do not fill a grid"):
            blocks.sweep_grid(first[keep], second[keep], {"i": first[keep]})


def test_bench_sweeps_cover_each_axis():
    spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parents[1] / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    for name in ("G1_INPUT", "G1_OUTPUT", "G2_INPUT", "G2_OUTPUT", "G3_INPUT", "G3_OUTPUT"):
        values = getattr(bench, name)
        swept = []
        for low, high, step in bench.runs(values):
            count = int(round((high - low) / step))
            swept += [low + index * step for index in range(count + 1)]
        print(f"{name}: {len(values)} values in {len(bench.runs(values))} sweeps")
        assert np.allclose(swept, values, atol=1e-9)


@pytest.mark.parametrize("arguments", [["--range", "middle"], ["--amp", "5"], ["--amp", "loud"],
                                       ["--sweep", "sideways"], ["--sweep", "up,up"], ["--corner", "typical"]])
def test_wrong_arguments_stop(arguments, capsys):
    with pytest.raises(SystemExit) as stop:
        report.main(arguments)
    assert stop.value.code == 2
    assert "error" in capsys.readouterr().err
