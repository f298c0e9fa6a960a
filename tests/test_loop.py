"""Double-injection loop gain on a loaded loop with a known return ratio."""
import numpy as np
import pytest

from bandpass.measure import loop_gain, phase_margin_deg, unity_gain_hz


def injections(gain, output_resistance, input_resistance):
    """Solve both injections for a driver of gain -A behind Ro, loaded by Rin."""
    # voltage run: v(net) = v(driver) + 1
    driver = -(gain + output_resistance / input_resistance) / (
        1 + gain + output_resistance / input_resistance)
    net = driver + 1

    # current run: 1 A into the net, probe current from net to driver
    node = 1 / (1 / input_resistance + (1 + gain) / output_resistance)
    probe = (1 + gain) * node / output_resistance
    return net, driver, probe


def test_loop_gain_of_loaded_loop():
    print("loop: loaded single-pole loop, Ro 3 kOhm, Rin 7 kOhm")
    f = np.logspace(0, 6, 601)
    gain = 1000 / (1 + 1j * f / 100)
    for ro, rin in ((3e3, 7e3), (7e3, 3e3)):
        net, driver, probe = injections(gain, ro, rin)
        expected = gain * rin / (rin + ro)
        assert np.allclose(loop_gain(net, driver, probe), expected, rtol=1e-9)
        # the voltage ratio alone is wrong by the loading, so it must differ
        assert not np.allclose(-driver / net, expected, rtol=1e-3)


def test_unity_gain_and_margin_of_loaded_loop():
    f = np.logspace(0, 7, 1401)
    gain = 1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 1e5))
    net, driver, probe = injections(gain, 3e3, 7e3)
    measured = loop_gain(net, driver, probe)

    # closed form: |0.7 A(f)| = 1
    dc = 700.0
    magnitude = lambda x: dc / np.sqrt((1 + (x / 100) ** 2) * (1 + (x / 1e5) ** 2))
    low, high = 1e2, 1e6
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    margin = 180 - np.degrees(np.arctan(low / 100) + np.arctan(low / 1e5))
    print(f"loop: expected crossing {low:.1f} Hz, margin {margin:.2f} deg")
    assert unity_gain_hz(f, measured) == pytest.approx(low, rel=2e-3)
    assert phase_margin_deg(f, measured) == pytest.approx(margin, abs=0.2)


def test_loop_without_crossing_is_rejected():
    f = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        unity_gain_hz(f, 0.5 / (1 + 1j * f))
