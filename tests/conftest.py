"""Testbench fixtures"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def simulate(tmp_path_factory):
    """Return a function that runs a deck from tests/cases once and gives its folder."""
    folders = {}

    def run(deck):
        if deck in folders:
            return folders[deck]
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            pytest.fail("ngspice is not on PATH")

        # Run in a fresh folder because every deck writes binary.raw and ascii.raw
        folder = tmp_path_factory.mktemp(deck)
        print(f"running ngspice on {deck}.sp in {folder}")
        result = subprocess.run([ngspice, "-b", str(CASES / f"{deck}.sp")],
                                cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        (folder / "ngspice.log").write_text(log)
        if result.returncode != 0 or "error" in log.lower():
            pytest.fail(f"ngspice failed on {deck}.sp:\n{log[-2000:]}")
        for name in ("binary.raw", "ascii.raw"):
            if not (folder / name).is_file():
                pytest.fail(f"{deck}.sp wrote no {name}")
        folders[deck] = folder
        return folder

    return run
