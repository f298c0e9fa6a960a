"""Tuning solver and band rule on a fake channel"""

import math

import pytest

from bandpass import benches, tune
from bandpass.tune import Figures, TuneError, Unreachable

# Fake f0 at code 16 and 20 nA, with a bend in the exponent at 20 nA as the drawn channel has
FAKE_F0 = {"low": 690.0, "high": 3380.0}
FAKE_BELOW, FAKE_ABOVE = 0.93, 0.86


def fake_f0(band, current, code=16, anchor=None):
    anchor = (anchor or FAKE_F0)[band] * ((36 + code) / 52) ** 0.85
    exponent = FAKE_BELOW if current < 20e-9 else FAKE_ABOVE
    return anchor * (current / 20e-9) ** exponent


class FakeChannel:
    """Channel whose benches are closed forms, counting every run."""

    def __init__(self, figures=None, anchor=None):
        self.runs = []
        self.figure_runs = []
        self.given = figures or {"low": Figures(1.4, 60.5), "high": Figures(1.0, 61.5)}
        self.anchor = anchor

    def f0(self, band, current, code, corner="tt"):
        self.runs.append((band, current, code, corner))
        scale = {"tt": 1.0, "slow_cold": 0.87, "fast_hot": 1.16}[corner]
        return scale * fake_f0(band, current, code, self.anchor)

    def figures(self, band, current, code):
        self.figure_runs.append(band)
        return self.given[band]


def quiet(text):
    print(text)


@pytest.mark.parametrize("band, target", [("low", 100.0), ("low", 450.0), ("low", 1900.0),
                                          ("high", 600.0), ("high", 3372.0), ("high", 9990.0)])
def test_secant_meets_the_tolerance(band, target):
    calls = []

    def f0_at(current):
        calls.append(current)
        return fake_f0(band, current)

    start, exponent = tune.starting_current(band, 16, target)
    current, f0 = tune.solve_current(f0_at, target, start, exponent)
    print(f"tune: {band} band, {target:g} Hz: {current * 1e9:.4g} nA in {len(calls)} runs")
    assert abs(f0 / target - 1) <= tune.TOLERANCE
    assert f0 == pytest.approx(fake_f0(band, current))
    assert tune.LOWEST_CURRENT <= current <= tune.HIGHEST_CURRENT
    assert len(calls) <= 4


def test_secant_from_a_poor_start():
    calls = []

    def f0_at(current):
        calls.append(current)
        return fake_f0("low", current)

    current, f0 = tune.solve_current(f0_at, 1500.0, 3e-9, 0.5)
    assert abs(f0 / 1500 - 1) <= tune.TOLERANCE
    assert len(calls) <= tune.MOST_RUNS


def test_currents_are_rounded_to_what_is_printed():
    seen = []

    def f0_at(current):
        seen.append(current)
        return fake_f0("high", current)

    tune.solve_current(f0_at, 5000.0, 31.234567e-9, 0.82)
    for current in seen:
        assert current == float(f"{current:.4g}")


@pytest.mark.parametrize("band, target, side", [("low", 5000.0, "above"), ("high", 200.0, "below")])
def test_a_band_that_cannot_reach_stops_at_the_end(band, target, side):
    calls = []

    def f0_at(current):
        calls.append(current)
        return fake_f0(band, current)

    start, exponent = tune.starting_current(band, 16, target)
    with pytest.raises(Unreachable) as caught:
        tune.solve_current(f0_at, target, start, exponent)
    assert caught.value.side == side
    assert calls[-1] in (tune.LOWEST_CURRENT, tune.HIGHEST_CURRENT)
    assert len(calls) <= 2


def test_a_solve_that_does_not_converge_fails():
    with pytest.raises(TuneError, match="after"):
        tune.solve_current(lambda current: 1000.0 * (1.5 if current > 30e-9 else 1.0), 1200.0, 20e-9, 0.9)


@pytest.mark.parametrize("side, target", [("below", 93.0), ("above", 10600.0)])
def test_code_search_gives_the_code_nearest_16(side, target):
    band, end = ("low", 2.35e-9) if side == "below" else ("high", 74e-9)

    def reaches(code):
        f0 = fake_f0(band, end, code)
        return f0 <= target if side == "below" else f0 >= target

    code = tune.find_code(lambda code: fake_f0(band, end, code), target, side)
    expected = [code for code in range(32) if reaches(code)]
    expected = max(expected) if side == "below" else min(expected)
    print(f"tune: {side}, {target:g} Hz: code {code}")
    assert code == expected
    assert code != 16


def test_code_search_gives_none_beyond_every_code():
    assert tune.find_code(lambda code: fake_f0("low", 2.35e-9, code), 40.0, "below") is None
    assert tune.find_code(lambda code: fake_f0("high", 74e-9, code), 20e3, "above") is None


def test_band_rule_picks_the_lower_supply_where_both_hold():
    band, reason = tune.choose_band({"low": Figures(1.4, 60.5), "high": Figures(1.0, 61.5)})
    assert band == "high"
    assert "draws less" in reason
    band, _ = tune.choose_band({"low": Figures(0.9, 60.1), "high": Figures(1.0, 61.5)})
    assert band == "low"


def test_band_rule_picks_the_one_that_holds_60_db():
    band, reason = tune.choose_band({"low": Figures(1.4, 60.2), "high": Figures(1.0, 59.9)})
    assert band == "low"
    assert "only the low band holds" in reason


def test_band_rule_without_60_db_picks_the_higher_dynamic_range():
    band, reason = tune.choose_band({"low": Figures(1.4, 58.0), "high": Figures(1.0, 59.0)})
    assert band == "high"
    assert "neither" in reason


def test_tune_in_the_overlap_runs_the_rule():
    channel = FakeChannel()
    setting, figures, reason = tune.tune(channel, 1250.0, report=quiet)
    assert setting.band == "high" and setting.code == 16
    assert abs(setting.f0 / 1250 - 1) <= tune.TOLERANCE
    assert sorted(channel.figure_runs) == ["high", "low"]
    assert set(figures) == {"low", "high"}


def test_tune_where_only_one_band_reaches():
    for target, band in ((100.0, "low"), (300.0, "low"), (5000.0, "high"), (10e3, "high")):
        channel = FakeChannel()
        setting, figures, reason = tune.tune(channel, target, report=quiet)
        assert setting.band == band and setting.code == 16
        assert figures == {} and channel.figure_runs == []
        assert math.isclose(setting.f0, target, rel_tol=tune.TOLERANCE)


def test_tune_takes_another_code_only_where_16_cannot_reach():
    # The low band starts at 105 Hz and the high band ends at 9.6 kHz at code 16
    anchor = {"low": 690.0 * 105 / fake_f0("low", 2.35e-9), "high": 3380.0 * 9600 / fake_f0("high", 74e-9)}
    for target, band, side in ((100.0, "low", "below"), (10e3, "high", "above")):
        channel = FakeChannel(anchor=anchor)
        setting, _, _ = tune.tune(channel, target, report=quiet)
        assert setting.band == band
        assert (setting.code < 16) if side == "below" else (setting.code > 16)
        assert abs(setting.f0 / target - 1) <= tune.TOLERANCE
        assert tune.LOWEST_CURRENT <= setting.current <= tune.HIGHEST_CURRENT


def test_tune_fails_where_no_code_reaches():
    anchor = {"low": 690.0 * 150 / fake_f0("low", 2.35e-9), "high": 3380.0}
    with pytest.raises(TuneError, match="outside"):
        tune.tune(FakeChannel(anchor=anchor), 100.0, report=quiet)


@pytest.mark.parametrize("target", [99.0, 10.1e3, 0.0, -5.0])
def test_tune_refuses_targets_outside_100_hz_to_10_khz(target):
    channel = FakeChannel()
    with pytest.raises(TuneError, match="outside"):
        tune.tune(channel, target, report=quiet)
    assert channel.runs == []


@pytest.mark.parametrize("value", ["50", "20000", "abc", "nan"])
def test_command_stops_with_an_error(value, tmp_path, monkeypatch):
    monkeypatch.setattr(tune.Channel, "f0", lambda *arguments, **keywords: pytest.fail("simulated"))
    with pytest.raises(SystemExit) as caught:
        tune.main(["--f0", value, "--out", str(tmp_path)])
    assert caught.value.code not in (0, None)


def test_corners_come_from_their_own_runs():
    channel = FakeChannel()
    setting = tune.Setting("high", 6.58e-9, 16, 1249.9)
    found = tune.corner_f0(channel, setting, report=quiet)
    assert found["tt"] == 1249.9
    assert sorted(corner for *_, corner in channel.runs) == ["fast_hot", "slow_cold"]


def test_result_lines_are_read_by_their_parameters():
    text = ("ac_low tt ibias=2.35e-09 trim=16.0: f0_hz=99.07, gain_db=-4.063\n"
            "row f0_low, missed: 99.07 Hz (at least 560, at most 840) at tt ibias=2.35e-09\n"
            "supply tt ibias=2e-08 range_v=0.0: drawn=-7.2949e-07, idd_ua=0.72949, power_uw=1.3131\n")
    results = benches.parse_results(text, "ac_low")
    assert results == [("tt", {"ibias": 2.35e-9, "trim": 16.0}, {"f0_hz": 99.07, "gain_db": -4.063})]
    assert benches.same_params(results[0][1], {"ibias": "2.35e-09", "trim": "16"})
    assert not benches.same_params(results[0][1], {"ibias": "2.36e-09"})


def test_a_failed_run_is_an_error():
    text = ("ac_low tt ibias=-0.001: the post of bench ac_low exited with 1: ValueError: lower -3 dB point "
            "lies outside the sweep; see post.log\n")
    with pytest.raises(benches.BenchError, match="run failed"):
        benches.parse_results(text, "ac_low")


class Completed:
    def __init__(self, returncode, stdout):
        self.returncode, self.stdout, self.stderr = returncode, stdout, ""


def fake_sim(returncode, stdout, commands):
    def run(command, **keywords):
        commands.append(command)
        return Completed(returncode, stdout)
    return run


def test_bench_run_matches_each_point(tmp_path, monkeypatch):
    commands = []
    stdout = ("ac_high tt gmin=1e-12 ibias=2.35e-09 trim=16.0: f0_hz=510.2, gain_db=-4.4\n"
              "ac_high tt gmin=1e-12 ibias=7.4e-08 trim=16.0: f0_hz=10115.0, gain_db=-4.6\n"
              "row f0_high, missed: 510.2 Hz (at least 2800, at most 4200) at tt ibias=2.35e-09\n")
    monkeypatch.setattr(benches.subprocess, "run", fake_sim(1, stdout, commands))
    points = [{"ibias": 74e-9, "trim": 16}, {"ibias": 2.35e-9, "trim": 16}]
    found = benches.run("ac_high", "tt", tmp_path / "sweep", points, ("f0_hz", "gain_db"), report=quiet)
    assert [values["f0_hz"] for values in found] == [10115.0, 510.2]
    assert "--at" in commands[0] and "ibias=7.4e-08,2.35e-09" in commands[0] and "gmin=1e-12" in commands[0]
    assert (tmp_path / "sweep.log").is_file()


@pytest.mark.parametrize("returncode, stdout", [
    (2, "error: configuration\n"),
    (0, ""),
    (1, "ac_high tt ibias=2.35e-09 trim=16.0: f0_hz=510.2\n"),
    (1, "ac_high slow_cold ibias=2.35e-09 trim=16.0: f0_hz=510.2, gain_db=-4.4\n"),
])
def test_bench_run_without_its_figures_fails(returncode, stdout, tmp_path, monkeypatch):
    monkeypatch.setattr(benches.subprocess, "run", fake_sim(returncode, stdout, []))
    with pytest.raises(benches.BenchError):
        benches.run("ac_high", "tt", tmp_path / "run", [{"ibias": 2.35e-9, "trim": 16}], ("f0_hz", "gain_db"),
                    report=quiet)
