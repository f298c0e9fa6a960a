"""State-space model of the channel"""

import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import CubicSpline, RectBivariateSpline
from scipy.optimize import brentq

from . import measure

STATES = ("va", "vb", "fout")
SAMPLES = 256
HARMONICS = 9


class ModelError(RuntimeError):
    """The model left the range of its block simulations or found no solution."""


def describing_function(curve, amplitude, offset=0.0):
    """Return N(A) = (1/(pi A)) * integral over a period of curve(offset + A sin t) sin t dt."""
    theta = 2 * math.pi * np.arange(SAMPLES) / SAMPLES
    return 2 * float(np.mean(curve(offset + amplitude * np.sin(theta)) * np.sin(theta))) / amplitude


class Transconductor:
    """Output current I(vd, vout) of one OTA, from its DC sweep."""

    def __init__(self, curve):
        order = min(3, len(curve.output) - 1)
        self.spline = RectBivariateSpline(curve.input, curve.output, curve.current, kx=3, ky=order)
        self.vd_range = (curve.input[0], curve.input[-1])
        self.out_range = (curve.output[0], curve.output[-1])
        self.outside = 0

    def _clip(self, vd, vout):
        vd_c = np.clip(vd, *self.vd_range)
        vout_c = np.clip(vout, *self.out_range)
        if np.any(vd_c != vd) or np.any(vout_c != vout):
            self.outside += 1
        return vd_c, vout_c

    def current(self, vd, vout, counted=True):
        if not counted:
            return self.spline.ev(np.clip(vd, *self.vd_range), np.clip(vout, *self.out_range))
        return self.spline.ev(*self._clip(vd, vout))

    def slopes(self, vd, vout):
        """Return (dI/dvd, dI/dvout)."""
        vd, vout = self._clip(vd, vout)
        return float(self.spline.ev(vd, vout, dx=1)), float(self.spline.ev(vd, vout, dy=1))


class NetLoad:
    """Current that a net draws into the rest of the core, from the same sweeps."""

    def __init__(self, load):
        self.spline = CubicSpline(load.voltage, load.current)
        self.range = (load.voltage[0], load.voltage[-1])

    def current(self, voltage):
        return self.spline(np.clip(voltage, *self.range))

    def slope(self, voltage):
        return float(self.spline(np.clip(voltage, *self.range), 1))


class Channel:
    """Node equations of va, vb and fout.

        C dx/dt = i(x) - c_in dvin/dt,   x = (va, vb, fout)

    C is the capacitance matrix of the extracted core with every OTA joined to its net
    (C1, A*C1, C2, A*C2, C3, wiring and device capacitance), c_in is the column of C1 from
    the input, and i(x) holds the large-signal OTA currents less the current each net draws
    through its pseudo-resistor and gates:

        i_va   = I1(vref - va, va) - load_va(va)
        i_vb   = I3(fout - vref, vb) - load_vb(vb)
        i_fout = I2(va - vb, fout) - load_fout(fout)
    """

    def __init__(self, blocks, range_name):
        data = blocks.ranges[range_name]
        self.range_name = range_name
        self.corner = blocks.corner
        self.vref = blocks.vref
        omega = 2 * math.pi * data.admittance_hz
        capacitance = data.admittance.imag / omega
        self.capacitance = capacitance[1:, 1:]
        self.input_capacitance = capacitance[1:, 0]
        self.inverse = np.linalg.inv(self.capacitance)
        self.g1 = Transconductor(data.curves["g1"])
        self.g2 = Transconductor(data.curves["g2"])
        self.g3 = Transconductor(data.curves["g3"])
        self.loads = {name: NetLoad(load) for name, load in data.loads.items()}
        self.op = np.array([data.op["va"], data.op["vb"], data.op["fout"]])
        self.data = data
        self.rest = self.equilibrium(self.op)

        # The buffer is linear and is taken from the channel's own response at f0.
        f0 = measure.centre_frequency(data.freq_hz, data.channel_out)[0]
        index = int(np.argmin(np.abs(np.log(data.freq_hz / f0))))
        self.buffer_gain = complex(data.channel_out[index] / data.channel_fout[index])

    # Node currents and their Jacobian
    def currents(self, x):
        va, vb, fout = x
        return np.array([
            self.g1.current(self.vref - va, va) - self.loads["va"].current(va),
            self.g3.current(fout - self.vref, vb) - self.loads["vb"].current(vb),
            self.g2.current(va - vb, fout) - self.loads["fout"].current(fout),
        ])

    def jacobian(self, x, g2_gm=None):
        va, vb, fout = x
        g1_vd, g1_out = self.g1.slopes(self.vref - va, va)
        g2_vd, g2_out = self.g2.slopes(va - vb, fout)
        g3_vd, g3_out = self.g3.slopes(fout - self.vref, vb)
        if g2_gm is not None:
            g2_vd = g2_gm
        return np.array([
            [-g1_vd + g1_out - self.loads["va"].slope(va), 0.0, 0.0],
            [0.0, g3_out - self.loads["vb"].slope(vb), g3_vd],
            [g2_vd, -g2_vd, g2_out - self.loads["fout"].slope(fout)],
        ])

    def equilibrium(self, start):
        x = np.array(start, dtype=float)
        for _ in range(50):
            step = np.linalg.solve(self.jacobian(x), -self.currents(x))
            x += np.clip(step, -0.05, 0.05)
            if np.max(np.abs(step)) < 1e-9:
                return x
        raise ModelError("no operating point within 50 Newton steps")

    # Small-signal response
    def node_response(self, freq_hz, g2_gm=None, at=None):
        """Return the response of (va, vb, fout) to vin, one row a frequency."""
        jac = self.jacobian(self.rest if at is None else at, g2_gm)
        result = []
        for frequency in np.atleast_1d(freq_hz):
            s = 2j * math.pi * frequency
            result.append(np.linalg.solve(s * self.capacitance - jac, -s * self.input_capacitance))
        return np.array(result)

    def response(self, freq_hz):
        """Return out / in: fout's response through the buffer's gain."""
        return self.node_response(freq_hz)[:, 2] * self.buffer_gain

    def centre_frequency(self):
        freq = self.data.freq_hz
        return measure.centre_frequency(freq, self.response(freq))[0]

    def quality_factor(self):
        freq = self.data.freq_hz
        f0, _, low, high = measure.centre_frequency(freq, self.response(freq))
        return f0 / (high - low)

    # Noise
    def noise_density(self, freq_hz):
        """Return out's noise in V^2/Hz from the OTA and pseudo-resistor current noise."""
        data = self.data
        entries = {"g1": 0, "g2": 2, "g3": 1, "va": 0, "vb": 1}
        log_f = np.log(data.current_noise_hz)
        density = np.zeros(len(freq_hz))
        jac = self.jacobian(self.rest)
        for index, frequency in enumerate(freq_hz):
            s = 2j * math.pi * frequency
            impedance = np.linalg.inv(s * self.capacitance - jac)
            for key, node in entries.items():
                psd = math.exp(np.interp(math.log(frequency), log_f, np.log(data.current_noise[key])))
                density[index] += abs(impedance[2, node]) ** 2 * psd
        return density * abs(self.buffer_gain) ** 2

    def noise_rms(self, f_low=100, f_high=10e3):
        freq = np.geomspace(f_low, f_high, 400)
        return measure.integrate_noise(freq, np.sqrt(self.noise_density(freq)), f_low, f_high)

    # Large signal
    def _derivative(self, drive, omega):
        def rate(time, x):
            source = drive * omega * math.cos(omega * time)
            return self.inverse @ (self.currents(x) - self.input_capacitance * source)
        return rate

    def _period(self, x, drive, frequency, samples=None):
        omega = 2 * math.pi * frequency
        period = 1 / frequency
        times = None if samples is None else np.arange(samples + 1) * period / samples
        result = solve_ivp(self._derivative(drive, omega), (0, period), x, method="DOP853",
                           rtol=1e-9, atol=1e-12, t_eval=times, max_step=period / 64)
        if not result.success:
            raise ModelError(f"integration failed: {result.message}")
        return result

    def periodic(self, drive, frequency, start=None, periods=4):
        """Return the periodic state at phase zero under vin = vref + drive*sin(wt), by shooting."""
        x = np.array(self.rest if start is None else start, dtype=float)
        for _ in range(periods):
            x = self._period(x, drive, frequency).y[:, -1]
        for _ in range(30):
            end = self._period(x, drive, frequency).y[:, -1]
            residual = end - x
            if np.max(np.abs(residual)) < 1e-8:
                return end
            sensitivity = np.zeros((3, 3))
            for column in range(3):
                nudge = np.zeros(3)
                nudge[column] = 1e-5
                sensitivity[:, column] = (self._period(x + nudge, drive, frequency).y[:, -1] - end) / 1e-5
            step = np.linalg.solve(sensitivity - np.eye(3), -residual)
            x = x + np.clip(step, -0.05, 0.05)
        raise ModelError(f"no periodic solution at {frequency:.1f} Hz within 30 shooting steps")

    def waveform(self, drive, frequency, start=None):
        """Return (x at phase zero, out over one period at SAMPLES points)."""
        x = self.periodic(drive, frequency, start)
        result = self._period(x, drive, frequency, SAMPLES)
        out = result.y[2, :-1]
        return x, out

    def harmonics(self, drive, frequency, start=None):
        """Return (x, out's harmonic amplitudes 1..HARMONICS in V, out's mean)."""
        x, fout = self.waveform(drive, frequency, start)
        spectrum = np.fft.rfft(fout) * 2 / len(fout)
        amplitudes = np.abs(spectrum[1:HARMONICS + 1]) * abs(self.buffer_gain)
        return x, amplitudes, float(np.mean(fout))

    def drive_for(self, out_vpp, frequency, start=None):
        """Return (drive in V peak, x, harmonic amplitudes) for out_vpp of fundamental at out."""
        small = abs(self.response([frequency])[0])
        drive = out_vpp / 2 / small
        x = start
        for _ in range(8):
            x, amplitudes, _ = self.harmonics(drive, frequency, x)
            reached = 2 * amplitudes[0]
            if abs(reached / out_vpp - 1) < 2e-4:
                return drive, x, amplitudes
            drive *= out_vpp / reached
        raise ModelError(f"drive for {out_vpp} Vpp at {frequency:.1f} Hz not found in 8 steps")

    def thd_pct(self, out_vpp, frequency=None):
        frequency = frequency or self.centre_frequency()
        _, _, amplitudes = self.drive_for(out_vpp, frequency)
        return 100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]

    # Describing function of G2 and the jump-resonance prediction
    def g2_describing(self, amplitude):
        """Return G2's describing function at vd amplitude, about its operating point."""
        va, vb, fout = self.rest
        return describing_function(lambda vd: self.g2.current(vd, np.full(len(vd), fout), counted=False),
                                   amplitude, va - vb)

    def operating_points(self, drive, frequency, count=400):
        """Return G2's vd amplitudes that satisfy the describing-function balance at this frequency.

        The linear part sets vd = drive*|Hd(jw, gm)| and G2 sets gm = N(vd); every crossing of
        the two is an operating point (Salthouse, Jump Resonance, Section 3, Graphical Method)."""
        def balance(vd):
            nodes = self.node_response([frequency], g2_gm=self.g2_describing(vd))[0]
            return drive * abs(nodes[0] - nodes[1]) - vd

        va, vb, _ = self.rest
        vd_max = min(-self.g2.vd_range[0], self.g2.vd_range[1]) - abs(va - vb)
        grid = np.geomspace(1e-4, vd_max, count)
        values = [balance(vd) for vd in grid]
        roots = []
        for index in range(count - 1):
            if values[index] == 0 or values[index] * values[index + 1] < 0:
                roots.append(brentq(balance, grid[index], grid[index + 1], xtol=1e-9))
        return roots

    def describing_sweep(self, drive, freq_hz):
        """Return, for each frequency, the out amplitudes (Vpp) of every describing-function solution."""
        branches = []
        for frequency in freq_hz:
            levels = []
            for vd in self.operating_points(drive, frequency):
                nodes = self.node_response([frequency], g2_gm=self.g2_describing(vd))[0]
                levels.append(2 * drive * abs(nodes[2] * self.buffer_gain))
            branches.append(levels)
        return branches

    def stepped_sweep(self, drive, freq_hz):
        """Return out's fundamental (Vpp) at each frequency, each step starting from the last state."""
        levels, x = [], None
        for frequency in freq_hz:
            x, amplitudes, _ = self.harmonics(drive, frequency, x)
            levels.append(2 * amplitudes[0])
        return levels


def thd_from(amplitudes):
    return 100 * math.sqrt(float(np.sum(np.asarray(amplitudes[1:]) ** 2))) / amplitudes[0]


def thd_curve(channel, out_vpp, frequency):
    """Return (out_vpp reached, THD %) up to the last amplitude that stays inside the swept curves."""
    levels, thd, x = [], [], None
    for target in out_vpp:
        before = (channel.g1.outside, channel.g2.outside, channel.g3.outside)
        try:
            _, x, amplitudes = channel.drive_for(target, frequency, x)
        except ModelError as error:
            print(f"model: THD curve stops below {target} Vpp ({error})")
            break
        if (channel.g1.outside, channel.g2.outside, channel.g3.outside) != before:
            print(f"model: THD curve stops at {target} Vpp, where the state leaves the swept curves")
            break
        levels.append(2 * amplitudes[0])
        thd.append(thd_from(amplitudes))
    return levels, thd


def amplitude_at_thd(levels, thd, limit=1.0):
    """Return the output Vpp where THD first reaches limit, interpolated in log THD, or None."""
    for index in range(1, len(thd)):
        if thd[index] >= limit > thd[index - 1]:
            fraction = (math.log(limit) - math.log(thd[index - 1])) / (math.log(thd[index]) - math.log(thd[index - 1]))
            return levels[index - 1] + fraction * (levels[index] - levels[index - 1])
    return None
