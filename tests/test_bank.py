"""Bank settings, bank deck and tuning-sweep currents"""

import math
import re

import pytest

from bandpass import bank, tuning

HEADER = bank.GENERATED + "\n" + ",".join(bank.COLUMNS) + "\n"


def settings_text(rows):
    return HEADER + "".join(",".join(str(value) for value in row) + "\n" for row in rows)


def good_rows():
    rows = []
    for channel, target in enumerate(bank.targets(), start=1):
        band = "low" if target < 600 else "high"
        rows.append((channel, f"{target:g}", band, "10", 16, f"{target:.2f}"))
    return rows


def test_targets_are_spaced_evenly_in_log_f():
    centres = bank.targets()
    print(f"bank: {', '.join(f'{centre:g}' for centre in centres)}")
    assert len(centres) == 16 and centres[0] == 100 and centres[-1] == 10e3
    steps = [math.log(b / a) for a, b in zip(centres, centres[1:])]
    assert max(steps) - min(steps) < 1e-3


def test_sweep_currents_include_both_ends():
    currents = tuning.currents()
    assert len(currents) == 8
    assert currents[0] == 2.35e-9 and currents[-1] == 74e-9
    steps = [math.log(b / a) for a, b in zip(currents, currents[1:])]
    assert max(steps) - min(steps) < 1e-3


def test_deck_has_every_channel_and_its_load(tmp_path):
    path = tmp_path / "bank_settings.csv"
    path.write_text(settings_text(good_rows()))
    settings = bank.read_settings(path)
    text = bank.deck(settings)
    assert text.startswith("* ")
    channels = re.findall(r"^x(\d\d) in out\1 vref ib\1 range_(low|high) ", text, re.M)
    loads = re.findall(r"^xl(\d\d) out\1 next\1 vref il\1 range_(low|high) ", text, re.M)
    assert len(channels) == 16 and len(loads) == 16
    assert channels == loads
    assert text.count("rsrc src in 10k") == 1
    assert "write bank.raw v(in) v(out01)" in text and "v(out16)" in text


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(bank.GENERATED + "\n", ""), "first line"),
    (lambda text: text.replace("\n1,100,low,", "\n1,100,middle,"), "band"),
    (lambda text: text.replace("\n1,100,low,10,", "\n1,100,low,80,"), "outside"),
    (lambda text: text.replace("\n1,100,low,10,16,", "\n1,100,low,10,40,"), "trim"),
    (lambda text: text.replace("\n2,", "\n3,", 1), "in order"),
    (lambda text: text.replace("\n1,100,low,10,", "\n1,100,low,ten,"), "cannot read"),
])
def test_settings_that_cannot_be_used_are_refused(change, message, tmp_path):
    path = tmp_path / "bank_settings.csv"
    path.write_text(change(settings_text(good_rows())))
    with pytest.raises(ValueError, match=message):
        bank.read_settings(path)
