"""Centre frequency by the master current

Band rule: where both bands reach the target, the one that draws the lower supply current
at tt (supply bench) is chosen, provided that its dynamic range (noise bench with wide=1)
holds 60 dB. Where only one band holds 60 dB, that band is chosen, and where neither does,
the one with the higher dynamic range.
"""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import benches

BANDS = ("low", "high")
CORNERS = ("tt", "slow_cold", "fast_hot")
LOWEST_F0, HIGHEST_F0 = 100.0, 10e3
LOWEST_CURRENT, HIGHEST_CURRENT = 2.35e-9, 74e-9
NOMINAL_CODE = 16
CODES = range(32)
TOLERANCE = 0.005
MOST_RUNS = 8
DR_FLOOR_DB = 60.0

# Start from f0 at 20 nA, code 16 and tt, and the local exponents of the tuning sweep
ANCHOR_CURRENT = 20e-9
ANCHOR_F0 = {"low": 687.6, "high": 3372.0}
EXPONENT_BELOW, EXPONENT_ABOVE = 0.9, 0.84

# The trim DAC returns (36 + code)/52 of the master current to G1 and G2
TRIM_FIXED_UNITS, TRIM_DIODE_UNITS = 36, 52

RULE = (f"the band that draws the lower supply current at tt where both hold {DR_FLOOR_DB:g} dB of dynamic range "
        "(noise bench, wide=1); the one that holds it where only one does; else the one with more")


class TuneError(RuntimeError):
    """A target that cannot be tuned, or a solve that did not converge."""


class Unreachable(TuneError):
    """A band whose f0 at the end of the supported master current is still short of the target."""

    def __init__(self, message, side):
        super().__init__(message)
        self.side = side


@dataclass
class Setting:
    band: str
    current: float
    code: int
    f0: float


@dataclass
class Figures:
    supply_ua: float
    dr_db: float


def round_current(current):
    """Round to four significant digits, so the printed setting is the simulated one."""
    return float(f"{current:.4g}")


def starting_current(band, code, target):
    trimmed = ANCHOR_F0[band] * ((TRIM_FIXED_UNITS + code) / TRIM_DIODE_UNITS) ** EXPONENT_BELOW
    exponent = EXPONENT_BELOW if target < trimmed else EXPONENT_ABOVE
    return ANCHOR_CURRENT * (target / trimmed) ** (1 / exponent), exponent


def solve_current(f0_at, target, start, exponent, lowest=LOWEST_CURRENT, highest=HIGHEST_CURRENT,
                  tolerance=TOLERANCE, most_runs=MOST_RUNS):
    """Return (current, f0) with f0_at(current) within tolerance of target.

    f0_at is called once a run. The first step uses the given exponent, each later one the
    secant through the last two runs. Raises Unreachable once a run at an end of the window
    still falls short, and TuneError after most_runs runs.
    """
    points = []
    current = round_current(min(max(start, lowest), highest))
    for _ in range(most_runs):
        f0 = f0_at(current)
        points.append((current, f0))
        if abs(f0 / target - 1) <= tolerance:
            return current, f0

        # Stop at an end of the window that falls short
        if current <= lowest and f0 > target:
            raise Unreachable(f"f0 is {f0:.1f} Hz already at {lowest * 1e9:g} nA", "below")
        if current >= highest and f0 < target:
            raise Unreachable(f"f0 is only {f0:.1f} Hz at {highest * 1e9:g} nA", "above")

        # Step along the secant where it rises, else along the given exponent
        slope = exponent
        if len(points) >= 2:
            (x0, y0), (x1, y1) = points[-2], points[-1]
            if x0 != x1:
                secant = (math.log(y1) - math.log(y0)) / (math.log(x1) - math.log(x0))
                if 0.2 < secant < 2:
                    slope = secant
        step = math.exp(math.log(current) + (math.log(target) - math.log(f0)) / slope)
        following = round_current(min(max(step, lowest), highest))
        if following == current:
            following = round_current(current * (1.0002 if f0 < target else 0.9998))
        current = following
    raise TuneError(f"no f0 within {tolerance:.1%} of {target:g} Hz after {most_runs} runs: "
                    + ", ".join(f"{x * 1e9:.4g} nA {y:.1f} Hz" for x, y in points))


def find_code(f0_at_code, target, side):
    """Return the code nearest 16 whose f0 at the window's end lets the band reach the target, or None.

    side is where the target lies beyond the band at code 16, "below" or "above". f0 rises
    with the code, so the search halves the codes on that side.
    """
    if side == "below":
        # f0 at the lowest current must be at most the target
        low, high = min(CODES), NOMINAL_CODE - 1
        if f0_at_code(low) > target:
            return None
        while low < high:
            middle = (low + high + 1) // 2
            if f0_at_code(middle) <= target:
                low = middle
            else:
                high = middle - 1
        return low
    low, high = NOMINAL_CODE + 1, max(CODES)
    if f0_at_code(high) < target:
        return None
    while low < high:
        middle = (low + high) // 2
        if f0_at_code(middle) >= target:
            high = middle
        else:
            low = middle + 1
    return low


def choose_band(figures):
    """Return (band, reason) from {band: Figures} of the bands that reach the target."""
    if len(figures) == 1:
        band = next(iter(figures))
        return band, f"only the {band} band reaches the target"
    holding = [band for band in BANDS if band in figures and figures[band].dr_db >= DR_FLOOR_DB]
    if len(holding) == 2:
        band = min(holding, key=lambda name: figures[name].supply_ua)
        return band, f"both hold {DR_FLOOR_DB:g} dB of dynamic range and the {band} band draws less"
    if len(holding) == 1:
        return holding[0], f"only the {holding[0]} band holds {DR_FLOOR_DB:g} dB of dynamic range"
    band = max(figures, key=lambda name: figures[name].dr_db)
    return band, f"neither holds {DR_FLOOR_DB:g} dB of dynamic range, and the {band} band has more"


class Channel:
    """The channel's benches at one target, each run in its own folder."""

    def __init__(self, folder, report=print):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.report = report

    def f0(self, band, current, code, corner="tt"):
        label = f"ac_{band}_{corner}_code{code}_{current * 1e9:.4g}n"
        figures = benches.run(f"ac_{band}", corner, self.folder / label, [{"ibias": current, "trim": code}],
                              ("f0_hz", "gain_db"), report=self.report)[0]
        return figures["f0_hz"]

    def figures(self, band, current, code):
        range_v = benches.TT_VDD if band == "high" else 0
        supply = benches.run("supply", "tt", self.folder / f"supply_{band}",
                             [{"ibias": current, "trim": code, "range_v": range_v}], ("idd_ua",),
                             report=self.report)[0]
        noise = benches.run(f"noise_{band}", "tt", self.folder / f"noise_{band}",
                            [{"ibias": current, "trim": code, "wide": 1, "vdd": benches.TT_VDD}],
                            ("vn_uv", "dr_db"), report=self.report)[0]
        return Figures(supply["idd_ua"], noise["dr_db"])


def code_16(channel, band, target, report=print):
    """Return the band's Setting at code 16, or raise Unreachable."""
    start, exponent = starting_current(band, NOMINAL_CODE, target)
    current, f0 = solve_current(f0_at(channel, band, NOMINAL_CODE, target, report), target, start, exponent)
    return Setting(band, current, NOMINAL_CODE, f0)


def other_code(channel, band, target, side, report=print):
    """Return the band's Setting at the code nearest 16 that reaches the target, or raise Unreachable."""
    end = LOWEST_CURRENT if side == "below" else HIGHEST_CURRENT
    code = find_code(lambda code: f0_at(channel, band, code, target, report)(end), target, side)
    if code is None:
        raise Unreachable(f"{band} band cannot reach {target:g} Hz at any code", side)
    report(f"tune: {band} band reaches {target:g} Hz at code {code}")
    start, exponent = starting_current(band, code, target)
    current, f0 = solve_current(f0_at(channel, band, code, target, report), target, start, exponent)
    return Setting(band, current, code, f0)


def f0_at(channel, band, code, target, report):
    def run(current):
        f0 = channel.f0(band, current, code)
        report(f"tune: {band} band, code {code}, {current * 1e9:.4g} nA: f0 {f0:.2f} Hz "
               f"({(f0 / target - 1) * 100:+.2f}%)")
        return f0
    return run


def each_band(solve, bands, *arguments):
    """Run solve for every band side by side; return (settings, failures) by band."""
    settings, failures = {}, {}
    with ThreadPoolExecutor(len(bands)) as pool:
        jobs = {band: pool.submit(solve, band, *arguments) for band in bands}
        for band, job in jobs.items():
            try:
                settings[band] = job.result()
            except Unreachable as error:
                failures[band] = error
    return settings, failures


def tune(channel, target, report=print):
    """Return (Setting, {band: Figures}, reason) for the target at tt."""
    if not LOWEST_F0 <= target <= HIGHEST_F0:
        raise TuneError(f"{target:g} Hz is outside {LOWEST_F0:g} Hz to {HIGHEST_F0:g} Hz")

    # Solve both bands at code 16, then at other codes only where neither reaches
    settings, failures = each_band(lambda band: code_16(channel, band, target, report), BANDS)
    for band, error in failures.items():
        report(f"tune: {band} band cannot reach {target:g} Hz at code {NOMINAL_CODE}: {error}")
    if not settings:
        settings, failures = each_band(lambda band: other_code(channel, band, target, failures[band].side, report),
                                       BANDS)
    if not settings:
        raise TuneError(f"{target:g} Hz needs a master current outside {LOWEST_CURRENT * 1e9:g} to "
                        f"{HIGHEST_CURRENT * 1e9:g} nA in both bands ("
                        + "; ".join(f"{band}: {error}" for band, error in failures.items()) + ")")
    if len(settings) == 1:
        band = next(iter(settings))
        return settings[band], {}, f"only the {band} band reaches {target:g} Hz"

    # Measure the supply and the dynamic range of both
    report(f"tune: both bands reach {target:g} Hz; the supply and the dynamic range at tt decide")
    with ThreadPoolExecutor(len(BANDS)) as pool:
        jobs = {band: pool.submit(channel.figures, band, setting.current, setting.code)
                for band, setting in settings.items()}
        figures = {band: job.result() for band, job in jobs.items()}
    for band in BANDS:
        report(f"tune: {band} band at {settings[band].current * 1e9:.4g} nA: supply {figures[band].supply_ua:.3f} uA, "
               f"dynamic range {figures[band].dr_db:.2f} dB")
    band, reason = choose_band(figures)
    return settings[band], figures, reason


def corner_f0(channel, setting, report=print):
    """Return f0 at every corner with the setting, tt from its own solve."""
    others = [corner for corner in CORNERS if corner != "tt"]
    with ThreadPoolExecutor(len(others)) as pool:
        jobs = {corner: pool.submit(channel.f0, setting.band, setting.current, setting.code, corner)
                for corner in others}
        found = {corner: job.result() for corner, job in jobs.items()}
    return {"tt": setting.f0, **found}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--f0", required=True, help="target centre frequency in Hz")
    parser.add_argument("--out", default="build/tune", help="folder for the runs")
    parser.add_argument("--no-corners", action="store_true", help="leave out f0 at slow_cold and fast_hot")
    arguments = parser.parse_args(argv)
    try:
        target = float(arguments.f0)
    except ValueError:
        raise SystemExit(f"tune: error: F0 must be a frequency in Hz, not {arguments.f0!r}")
    if not math.isfinite(target):
        raise SystemExit(f"tune: error: F0 must be a frequency in Hz, not {arguments.f0!r}")
    if not LOWEST_F0 <= target <= HIGHEST_F0:
        raise SystemExit(f"tune: error: {target:g} Hz is outside {LOWEST_F0:g} Hz to {HIGHEST_F0:g} Hz")

    folder = Path(arguments.out) / f"f0_{target:g}"
    print(f"tune: {target:g} Hz at tt, master current {LOWEST_CURRENT * 1e9:g} to {HIGHEST_CURRENT * 1e9:g} nA, "
          f"code {NOMINAL_CODE} unless it cannot reach; runs in {folder}", flush=True)
    channel = Channel(folder, report=lambda text: print(text, flush=True))
    try:
        setting, figures, reason = tune(channel, target, report=channel.report)
        corners = {"tt": setting.f0} if arguments.no_corners else corner_f0(channel, setting, channel.report)
    except (TuneError, benches.BenchError) as error:
        raise SystemExit(f"tune: error: {error}")

    print(f"tune: band rule: {RULE}")
    print(f"tune: {setting.band} band, because {reason}")
    print()
    print("| setting | value |")
    print("|---|---|")
    print(f"| band | {setting.band} |")
    print(f"| ibias | {setting.current * 1e9:.4g} nA |")
    print(f"| trim | {setting.code} |")
    for corner, f0 in corners.items():
        print(f"| f0 at {corner} | {f0:.1f} Hz ({(f0 / target - 1) * 100:+.2f}%) |")
    for band, values in figures.items():
        print(f"| {band} band, supply and dynamic range at tt | {values.supply_ua:.3f} uA, {values.dr_db:.2f} dB |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
