"""The noise bench's post script integrates the band that its deck printed."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bandpass.measure import dynamic_range_db

ROOT = Path(__file__).parent.parent
POST = ROOT / "benches" / "post" / "noise.py"

# flat output noise from 10 Hz to 100 kHz, so that every band has a closed-form rms value
DENSITY = 1e-6
SPAN = (10.0, 100e3)


def write_ascii_raw(path, plotname, names, columns):
    """Write one real plot in ngspice's ASCII raw format."""
    points = len(columns[0])
    lines = ["Title: noise post test", "Date: none", f"Plotname: {plotname}", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n\n")


def run_post(folder, band_line, sweep_line=f"noise sweep {SPAN[0]:g} Hz to {SPAN[1]:g} Hz"):
    """Run the post script on a flat spectrum with the given band and sweep lines in run.log; return its figures."""
    f = np.logspace(math.log10(SPAN[0]), math.log10(SPAN[1]), 401)
    write_ascii_raw(folder / "noise_low.raw", "Noise Spectral Density Curves",
                    ["frequency", "onoise_spectrum"], [f, np.full_like(f, DENSITY)])
    write_ascii_raw(folder / "noise_low_devices.raw", "Integrated Noise",
                    ["onoise_total", "onoise_total.m.xdut.m1.msky130_fd_pr__nfet_01v8.1overf",
                     "onoise_total.m.xdut.m1.msky130_fd_pr__nfet_01v8.id"],
                    [[1e-4], [5e-5], [8e-5]])
    (folder / "run.log").write_text(f"ngspice output\n{band_line}\n{sweep_line}\nmore output\n")
    result = subprocess.run([sys.executable, str(POST), "noise_low"], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stdout + result.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M)}


@pytest.mark.parametrize("low, high", [(20.0, 50.1e3), (20.0, 20e3), (100.0, 10e3)])
def test_post_integrates_the_printed_band(tmp_path, low, high):
    figures = run_post(tmp_path, f"noise band {low:g} Hz to {high:g} Hz")
    expected = DENSITY * math.sqrt(high - low)
    assert figures["vn_uv"] == pytest.approx(expected * 1e6, rel=1e-3)
    assert figures["dr_db"] == pytest.approx(dynamic_range_db(expected), abs=0.01)
    assert figures["band_top_hz"] == pytest.approx(high, abs=0.5)


def test_post_fails_without_its_band_line(tmp_path):
    with pytest.raises(AssertionError, match="noise band"):
        run_post(tmp_path, "no band printed here")


def test_post_fails_without_its_sweep_line(tmp_path):
    with pytest.raises(AssertionError, match="noise sweep"):
        run_post(tmp_path, "noise band 20 Hz to 20000 Hz", "no sweep printed here")


def test_post_fails_on_a_band_beyond_the_sweep(tmp_path):
    with pytest.raises(AssertionError, match="not covered by the sweep"):
        run_post(tmp_path, "noise band 20 Hz to 200000 Hz")
