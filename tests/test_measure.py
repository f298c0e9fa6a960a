"""Measurement tests"""

import math
import re

import numpy as np
import pytest
from scipy.constants import Boltzmann, zero_Celsius

from bandpass.measure import (amplitude_vpp, centre_frequency, dynamic_range_db,
                              fundamental_vpp, gain_db_at, integrate_noise, mean_level,
                              phase_margin_deg, thd_pct, worst)
from bandpass.rawfile import RawFileError, read

# Tone with 1 % third and 0.3 % fifth harmonic
TONE_HZ = 1e3
TONE_AMPLITUDE = 0.3
TONE_HARMONICS = {3: 0.01, 5: 0.003}
TONE_THD_PCT = 100 * math.hypot(*TONE_HARMONICS.values())

# Values in tests/cases/rc_noise.sp
NOISE_R = 1e6
NOISE_C = 10e-12
NOISE_KELVIN = zero_Celsius + 27

# Values in tests/cases/rc_bandpass.sp
LADDER_R1, LADDER_C1 = 100e3, 3.3e-9
LADDER_R2, LADDER_C2 = 220e3, 1e-9


def tone(t, offset=0.6):
    phase = 2 * math.pi * TONE_HZ * t
    v = offset + TONE_AMPLITUDE * np.sin(phase + 0.4)
    for order, ratio in TONE_HARMONICS.items():
        v += ratio * TONE_AMPLITUDE * np.sin(order * phase + 0.7 * order)
    return v


def uneven_time(start, stop, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * (stop - start) * TONE_HZ * 300))
    t = start + np.cumsum(steps) / (300 * TONE_HZ)
    return np.concatenate(([start], t[t < stop], [stop]))


def half_power_edges(product, sum_):
    """Return the -3 dB points of K s / (s^2 product + s sum_ + 1) in Hz."""
    w0 = 1 / math.sqrt(product)
    bandwidth = sum_ / product
    high = bandwidth / 2 + math.sqrt(bandwidth ** 2 / 4 + w0 ** 2)
    return (w0 ** 2 / high) / (2 * math.pi), high / (2 * math.pi)


# THD

def test_thd_of_uneven_tone():
    t = uneven_time(0.37e-3, 8.1e-3)
    v = tone(t)
    print(f"{len(t)} uneven samples, expecting THD {TONE_THD_PCT:.4f} %")
    assert thd_pct(t, v, TONE_HZ) == pytest.approx(TONE_THD_PCT, rel=0.01)
    assert thd_pct(t, v, TONE_HZ, cycles=5) == pytest.approx(TONE_THD_PCT, rel=0.01)
    assert thd_pct(t, v, TONE_HZ, harmonics=3) == pytest.approx(1.0, rel=0.01)
    assert thd_pct(t, v, TONE_HZ, harmonics=2) < 0.01


def test_tone_amplitude():
    t = uneven_time(0.37e-3, 8.1e-3)
    v = tone(t)
    dense = tone(np.linspace(0, 1 / TONE_HZ, 100001))
    expected = dense.max() - dense.min()
    print(f"expecting {expected:.6f} Vpp, fundamental {2 * TONE_AMPLITUDE} Vpp")
    assert abs(expected - 2 * TONE_AMPLITUDE) > 1e-3
    assert amplitude_vpp(t, v, TONE_HZ, 6) == pytest.approx(expected, rel=1e-3)
    assert fundamental_vpp(t, v, TONE_HZ) == pytest.approx(2 * TONE_AMPLITUDE, rel=1e-3)


def test_thd_window_is_at_the_end():
    t = uneven_time(0, 8e-3)
    v = np.where(t < 4.5e-3, np.sign(np.sin(2 * math.pi * TONE_HZ * t)), tone(t))
    print("square wave for 4.5 cycles, then the tone")
    assert thd_pct(t, v, TONE_HZ, cycles=3) == pytest.approx(TONE_THD_PCT, rel=0.01)
    assert thd_pct(t, v, TONE_HZ) > 10
    with pytest.raises(ValueError):
        thd_pct(t, v, TONE_HZ, cycles=9)


def test_mean_level_of_offset_tone():
    t = uneven_time(0.37e-3, 8.1e-3)
    v = np.where(t < 2e-3, tone(t, offset=0.0623), tone(t, offset=0.0123))
    print("tone on 62.3 mV until 2 ms, then on 12.3 mV")
    assert mean_level(t, v, TONE_HZ, cycles=5) == pytest.approx(0.0123, abs=1e-5)
    assert mean_level(t, v, TONE_HZ) > 0.0123 + 1e-3
    with pytest.raises(ValueError):
        mean_level(t, v, TONE_HZ, cycles=9)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_thd_from_ngspice(simulate, form):
    plot = read(simulate("tone") / f"{form}.raw")[0]
    thd = thd_pct(plot.scale, plot["v(out)"], TONE_HZ)
    print(f"ngspice tone {form}: THD {thd:.4f} %")
    assert thd == pytest.approx(TONE_THD_PCT, rel=0.01)
    assert fundamental_vpp(plot.scale, plot["v(out)"], TONE_HZ) == pytest.approx(0.6, rel=1e-3)


# Centre frequency

def test_centre_frequency_of_highpass_lowpass():
    p1, p2 = 500.0, 1000.0
    f = np.logspace(1, 5, 201)
    s = 1j * f
    h = (s / p1) / (1 + s / p1) / (1 + s / p2)
    low, high = half_power_edges(1 / (p1 * p2), 1 / p1 + 1 / p2)
    low, high = low * 2 * math.pi, high * 2 * math.pi
    print(f"expecting edges {low:.2f} and {high:.2f} Hz")
    assert (low + high) / 2 > 1.2 * math.sqrt(p1 * p2)

    for response in (h, np.abs(h)):
        f0, peak_db, f_low, f_high = centre_frequency(f, response)
        assert f0 == pytest.approx(math.sqrt(p1 * p2), rel=1e-3)
        assert peak_db == pytest.approx(20 * math.log10(p2 / (p1 + p2)), abs=0.01)
        assert f_low == pytest.approx(low, rel=2e-3)
        assert f_high == pytest.approx(high, rel=2e-3)

    assert gain_db_at(f, h, math.sqrt(p1 * p2)) == pytest.approx(peak_db, abs=0.01)
    exact = 20 * math.log10(abs((300j / p1) / (1 + 300j / p1) / (1 + 300j / p2)))
    assert gain_db_at(f, h, 300) == pytest.approx(exact, abs=0.01)


def test_centre_frequency_needs_both_edges():
    p1, p2 = 500.0, 1000.0
    for f in (np.logspace(1, math.log10(1.5e3), 100), np.logspace(math.log10(400), 5, 100)):
        s = 1j * f
        h = (s / p1) / (1 + s / p1) / (1 + s / p2)
        with pytest.raises(ValueError, match="outside the sweep"):
            centre_frequency(f, h)
    with pytest.raises(ValueError):
        gain_db_at(f, h, 100)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_centre_frequency_from_ngspice(simulate, form):
    plot = read(simulate("rc_bandpass") / f"{form}.raw")[0]
    f0, peak_db, f_low, f_high = centre_frequency(plot.scale, plot["v(out)"])
    product = LADDER_R1 * LADDER_C1 * LADDER_R2 * LADDER_C2
    sum_ = LADDER_R1 * LADDER_C1 + LADDER_R2 * LADDER_C2 + LADDER_R1 * LADDER_C2
    low, high = half_power_edges(product, sum_)
    print(f"ngspice ladder {form}: f0 {f0:.2f} Hz, edges {f_low:.2f} and {f_high:.2f} Hz")
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(product)), rel=1e-3)
    assert peak_db == pytest.approx(20 * math.log10(LADDER_R1 * LADDER_C1 / sum_), abs=0.01)
    assert f_low == pytest.approx(low, rel=2e-3)
    assert f_high == pytest.approx(high, rel=2e-3)


# Noise

@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_noise_matches_kt_over_c(simulate, form):
    spectrum, total = read(simulate("rc_noise") / f"{form}.raw")
    f, density = spectrum.scale, spectrum["onoise_spectrum"]
    whole = integrate_noise(f, density, f[0], f[-1])
    expected = math.sqrt(Boltzmann * NOISE_KELVIN / NOISE_C)
    print(f"ngspice RC {form}: {whole * 1e6:.3f} uVrms, kT/C gives {expected * 1e6:.3f}")
    assert whole == pytest.approx(expected, rel=0.02)
    assert whole == pytest.approx(total["v(onoise_total)"][0], rel=1e-3)

    corner = 1 / (2 * math.pi * NOISE_R * NOISE_C)
    band = 4 * Boltzmann * NOISE_KELVIN * NOISE_R * corner * (
        math.atan(10e3 / corner) - math.atan(100 / corner))
    print(f"100 Hz to 10 kHz: {integrate_noise(f, density) * 1e6:.3f} uVrms, "
          f"closed form {math.sqrt(band) * 1e6:.3f}")
    assert integrate_noise(f, density) == pytest.approx(math.sqrt(band), rel=0.005)
    assert integrate_noise(f, density, 1e3, 2e3) < 0.5 * integrate_noise(f, density)


def test_noise_of_white_density():
    f = np.logspace(1, 5, 37)
    density = np.full_like(f, 10e-9)
    assert integrate_noise(f, density) == pytest.approx(10e-9 * math.sqrt(9900), rel=1e-9)
    assert integrate_noise(f, density, 150, 7e3) == pytest.approx(
        10e-9 * math.sqrt(6850), rel=1e-9)
    for f_low, f_high in [(5, 1e4), (100, 2e5), (1e3, 1e3)]:
        with pytest.raises(ValueError):
            integrate_noise(f, density, f_low, f_high)


def test_dynamic_range():
    assert dynamic_range_db(0.6 / (2 * math.sqrt(2)) / 1000) == pytest.approx(60)
    assert dynamic_range_db(280e-6) == pytest.approx(57.589, abs=1e-3)
    assert dynamic_range_db(280e-6, vpp=0.3) == pytest.approx(57.589 - 6.021, abs=1e-3)
    with pytest.raises(ValueError):
        dynamic_range_db(0)


# Damaged raw files

def damage(content, kind):
    marker = b"Binary:\n" if b"Binary:\n" in content else b"Values:\n"
    start = content.index(marker) + len(marker)
    if kind == "empty":
        return b""
    if kind == "cut":
        return content[:int(0.6 * len(content))]
    if kind == "tail":
        return content[:-3]
    if kind in ("variables", "points"):
        key = b"No. Variables: " if kind == "variables" else b"No. Points: "
        match = re.search(re.escape(key) + rb"(\d+)", content)
        change = 1 if kind == "variables" else -1
        return (content[:match.start(1)] + str(int(match[1]) + change).encode()
                + content[match.end(1):])
    if kind == "number":
        if marker == b"Binary:\n":
            position = start + 8 * ((len(content) - start) // 24)
            return content[:position] + b"\xff" * 8 + content[position + 8:]
        position = content.index(b"e", start + (len(content) - start) // 3)
        return content[:position] + b"#" + content[position + 1:]
    raise ValueError(kind)


def measure_tone(plots):
    return thd_pct(plots[0].scale, plots[0]["v(out)"], TONE_HZ)


def measure_bandpass(plots):
    return centre_frequency(plots[0].scale, plots[0]["v(out)"])


def measure_noise(plots):
    return integrate_noise(plots[0].scale, plots[0]["onoise_spectrum"])


MEASURES = {"tone": measure_tone, "rc_bandpass": measure_bandpass,
            "rc_noise": measure_noise}


@pytest.mark.parametrize("kind", ["empty", "cut", "tail", "variables", "points", "number"])
@pytest.mark.parametrize("form", ["binary", "ascii"])
@pytest.mark.parametrize("deck", list(MEASURES))
def test_damaged_file_is_rejected(simulate, tmp_path, deck, form, kind):
    good = simulate(deck) / f"{form}.raw"
    MEASURES[deck](read(good))

    path = tmp_path / f"{kind}.raw"
    path.write_bytes(damage(good.read_bytes(), kind))
    print(f"{deck} {form} with {kind} damage")
    with pytest.raises(RawFileError):
        MEASURES[deck](read(path))


# Phase margin

def test_phase_margin_of_two_pole_loop():
    gain, p1, p2 = 1000.0, 10.0, 10e3
    f = np.logspace(-1, 7, 801)
    s = 1j * f
    loop = gain / ((1 + s / p1) * (1 + s / p2))

    # Solve |T| = 1 as a quadratic in f^2
    a, b, c = 1 / (p1 * p2) ** 2, 1 / p1 ** 2 + 1 / p2 ** 2, 1 - gain ** 2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2))
    print(f"crossing {crossing:.1f} Hz, expecting {expected:.2f} degrees")
    assert phase_margin_deg(f, loop) == pytest.approx(expected, abs=0.2)

    # Add a delay that takes 100 degrees at the crossing
    delay = 100 / (360 * crossing)
    late = loop * np.exp(-s * 2 * math.pi * delay)
    margin = phase_margin_deg(f, late)
    print(f"with delay {margin:.2f} degrees")
    assert margin < 0
    assert margin == pytest.approx(expected - 100, abs=0.2)


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 6, 61)
    with pytest.raises(ValueError, match="never crosses"):
        phase_margin_deg(f, 0.5 / (1 + 1j * f / 100))


# Worst value

def test_worst_in_both_orders():
    for values in ([0.3, 0.1, 0.2], [0.2, 0.1, 0.3], [0.1, 0.3], [0.3, 0.1]):
        print(f"worst of {values}")
        assert worst(values, "min") == 0.1
        assert worst(values, "max") == 0.3
    assert worst(np.array([-2.0, 5.0]), "min") == -2.0


def test_worst_rejects_bad_input():
    for values, sense in [([], "min"), ([], "max"), ([1.0, float("nan")], "min"),
                          ([float("nan"), 1.0], "max"), ([1.0, 2.0], "mean")]:
        with pytest.raises(ValueError):
            worst(values, sense)
