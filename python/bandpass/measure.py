"""Channel measurements"""

import math

import numpy as np
from scipy.interpolate import CubicSpline

SAMPLES_PER_CYCLE = 256
HALF_POWER_DB = 20 * math.log10(math.sqrt(0.5))


def _as_arrays(*arrays):
    result = [np.asarray(array) for array in arrays]
    length = len(result[0])
    for array in result:
        if array.ndim != 1 or len(array) != length:
            raise ValueError("inputs must be 1-D arrays of one length")
    if length < 2:
        raise ValueError("inputs hold fewer than two points")
    for array in result:
        if not np.all(np.isfinite(array)):
            raise ValueError("inputs hold a value that is not finite")
    return result


def _increasing(x, name):
    if np.any(np.diff(x) <= 0):
        raise ValueError(f"{name} is not strictly increasing")


def _cycles(t, v, f0, cycles):
    """Return the last whole periods of v on a uniform grid, one row a cycle."""
    t, v = _as_arrays(t, v)
    _increasing(t, "time")
    if f0 <= 0:
        raise ValueError(f"fundamental {f0} Hz is not positive")
    period = 1.0 / f0
    available = int(math.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if cycles is None:
        cycles = available
    if cycles < 1 or cycles > available:
        raise ValueError(f"record holds {available} whole periods, "
                         f"{cycles} asked for")

    # Resample with a spline because the simulator's time steps are not uniform
    start = t[-1] - cycles * period
    first = max(np.searchsorted(t, start) - 4, 0)
    spline = CubicSpline(t[first:], v[first:])
    grid = start + np.arange(cycles * SAMPLES_PER_CYCLE) * (period / SAMPLES_PER_CYCLE)
    return spline(grid).reshape(cycles, SAMPLES_PER_CYCLE)


def _harmonic_amplitudes(t, v, f0, cycles, harmonics):
    samples = _cycles(t, v, f0, cycles)
    count = samples.shape[0]
    if not 1 <= harmonics < SAMPLES_PER_CYCLE // 2:
        raise ValueError(f"harmonics {harmonics} out of range")
    spectrum = np.fft.rfft(samples.ravel()) * 2 / samples.size
    return np.abs(spectrum[count * np.arange(1, harmonics + 1)])


def thd_pct(t, v, f0, cycles=None, harmonics=9):
    """Return THD in percent of the fundamental from harmonics 2 to `harmonics`."""
    amplitudes = _harmonic_amplitudes(t, v, f0, cycles, harmonics)
    if amplitudes[0] <= 0:
        raise ValueError("fundamental is zero")
    return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]


def fundamental_vpp(t, v, f0, cycles=None):
    """Return twice the fundamental's amplitude over the last whole periods."""
    return 2 * _harmonic_amplitudes(t, v, f0, cycles, 1)[0]


def mean_level(t, v, f0, cycles=None):
    """Return the mean of v over the last whole periods."""
    return float(_cycles(t, v, f0, cycles).mean())


def amplitude_vpp(t, v, f0, cycles=None):
    """Return the peak-to-peak of the waveform averaged over the last whole periods."""
    period = _cycles(t, v, f0, cycles).mean(axis=0)
    return float(period.max() - period.min())


def _response_db(f, h):
    f, h = _as_arrays(f, h)
    f = np.real(f)
    _increasing(f, "frequency")
    if f[0] <= 0:
        raise ValueError("frequency must be positive")
    magnitude = np.abs(h)
    if np.any(magnitude <= 0):
        raise ValueError("response has a zero magnitude")
    return np.log10(f), 20 * np.log10(magnitude)


def _crossing(log_f, gain_db, level, index, step):
    """Return log10 f where gain_db first falls below level, walking from index by step."""
    while 0 <= index + step < len(gain_db):
        following = index + step
        if gain_db[following] < level:
            fraction = (level - gain_db[index]) / (gain_db[following] - gain_db[index])
            return log_f[index] + fraction * (log_f[following] - log_f[index])
        index = following
    return None


def centre_frequency(f, h):
    """Return (f0, peak gain in dB, f_low, f_high), f0 being the geometric mean of the -3 dB points."""
    log_f, gain_db = _response_db(f, h)
    peak = int(np.argmax(gain_db))

    # Refine the peak with a parabola in log f
    peak_db = gain_db[peak]
    if 0 < peak < len(gain_db) - 1:
        x = log_f[peak - 1:peak + 2] - log_f[peak]
        a, b, c = np.polyfit(x, gain_db[peak - 1:peak + 2], 2)
        if a < 0:
            peak_db = max(peak_db, c - b * b / (4 * a))

    # Find both half-power points
    level = peak_db + HALF_POWER_DB
    low = _crossing(log_f, gain_db, level, peak, -1)
    high = _crossing(log_f, gain_db, level, peak, 1)
    if low is None or high is None:
        side = "lower" if low is None else "upper"
        raise ValueError(f"{side} -3 dB point lies outside the sweep")
    return 10 ** ((low + high) / 2), float(peak_db), 10 ** low, 10 ** high


def gain_db_at(f, h, f_at):
    """Return the gain in dB at f_at, interpolated in log frequency."""
    log_f, gain_db = _response_db(f, h)
    if not 10 ** log_f[0] <= f_at <= 10 ** log_f[-1]:
        raise ValueError(f"{f_at} Hz lies outside the sweep")
    return float(np.interp(math.log10(f_at), log_f, gain_db))


def integrate_noise(f, density, f_low=100, f_high=10e3):
    """Return the rms voltage of a V/sqrt(Hz) density between f_low and f_high."""
    f, density = _as_arrays(f, density)
    f = np.real(f)
    _increasing(f, "frequency")
    if not f_low < f_high:
        raise ValueError(f"band {f_low} to {f_high} Hz is empty")

    # Accept band edges within rounding of the sweep's own end points
    slack = 1e-9 * f_high
    if f_low < f[0] - slack or f_high > f[-1] + slack:
        raise ValueError(f"band {f_low} to {f_high} Hz is not covered by "
                         f"the sweep {f[0]} to {f[-1]} Hz")
    f_low, f_high = max(f_low, f[0]), min(f_high, f[-1])

    # Integrate the squared density
    power = np.abs(density) ** 2
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.interp(grid, f, power)
    return math.sqrt(np.trapezoid(values, grid))


def dynamic_range_db(vn_rms, vpp=0.6):
    """Return the ratio in dB of a vpp sine's rms value to the rms noise."""
    if vn_rms <= 0 or vpp <= 0:
        raise ValueError("noise and amplitude must be positive")
    return 20 * math.log10(vpp / (2 * math.sqrt(2)) / vn_rms)


def phase_margin_deg(f, loop_gain):
    """Return 180 plus the unwrapped phase in degrees of loop gain T where |T| first falls through 1."""
    f, loop_gain = _as_arrays(f, loop_gain)
    f = np.real(f)
    _increasing(f, "frequency")
    if f[0] <= 0:
        raise ValueError("frequency must be positive")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(below) == 0:
        raise ValueError("loop gain magnitude never crosses 1")
    index = below[0]
    log_f = np.log10(f)
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    crossing = log_f[index] + fraction * (log_f[index + 1] - log_f[index])
    return 180 + float(np.interp(crossing, log_f, phase))


def loop_gain(net_voltage, driver_voltage, probe_current):
    """Return the loop gain T from a series-voltage and a shunt-current injection at one break."""
    net_voltage, driver_voltage, probe_current = _as_arrays(net_voltage, driver_voltage, probe_current)

    # The probe source runs from the net (+) to the driver (-); the current source
    # puts 1 A into the net. Middlebrook's combination of the two return ratios.
    voltage_ratio = -driver_voltage / net_voltage
    current_ratio = probe_current / (1 - probe_current)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def unity_gain_hz(f, loop_gain):
    """Return the frequency where |T| first falls through 1."""
    f, loop_gain = _as_arrays(f, loop_gain)
    f = np.real(f)
    _increasing(f, "frequency")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if len(below) == 0:
        raise ValueError("loop gain magnitude never crosses 1")
    index = below[0]
    log_f = np.log10(f)
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    return float(10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index])))


def worst(values, sense):
    """Return the worst value, the smallest for sense "min" and the largest for "max"."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values to choose from")
    if any(math.isnan(value) for value in values):
        raise ValueError("values hold a NaN")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise ValueError(f"sense {sense!r} is neither 'min' nor 'max'")
