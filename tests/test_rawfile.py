"""Raw file reader tests"""

import numpy as np
import pytest

from bandpass.rawfile import RawFileError, read


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_noise_file_holds_both_plots(simulate, form):
    print(f"reading rc_noise {form}")
    plots = read(simulate("rc_noise") / f"{form}.raw")
    assert [plot.plotname for plot in plots] == ["Noise Spectral Density Curves",
                                                 "Integrated Noise"]
    spectrum, total = plots
    assert spectrum.title == "* rc thermal noise"
    assert spectrum.flags == "real"
    assert spectrum.names == ["frequency", "inoise_spectrum", "onoise_spectrum"]
    assert spectrum.types == ["frequency", "voltage-density", "voltage-density"]
    assert spectrum.points == 1101
    assert spectrum.scale[0] == pytest.approx(0.01, rel=1e-12)
    assert spectrum.scale[-1] == pytest.approx(1e9, rel=1e-12)
    assert total.points == 1
    assert total["V(ONOISE_TOTAL)"][0] == pytest.approx(20.36e-6, rel=0.01)


def test_binary_and_ascii_agree(simulate):
    for deck, name in [("rc_noise", "onoise_spectrum"), ("tone", "v(out)"),
                       ("rc_bandpass", "v(out)")]:
        print(f"comparing binary and ascii for {deck}")
        folder = simulate(deck)
        binary = read(folder / "binary.raw")[0]
        text = read(folder / "ascii.raw")[0]
        assert binary.flags == text.flags
        assert binary.names == text.names
        np.testing.assert_allclose(text.scale, binary.scale, rtol=1e-14)
        np.testing.assert_allclose(text[name], binary[name], rtol=1e-14, atol=0)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_ac_file_is_complex(simulate, form):
    print(f"reading rc_bandpass {form}")
    plot, = read(simulate("rc_bandpass") / f"{form}.raw")
    assert plot.plotname == "AC Analysis"
    assert plot.flags == "complex"
    assert np.iscomplexobj(plot["v(out)"])
    assert not np.iscomplexobj(plot.scale)
    assert plot.points == 301
    assert np.max(np.abs(plot["v(out)"].imag)) > 0.1


def test_tran_file_scale_is_time(simulate):
    plot, = read(simulate("tone") / "binary.raw")
    assert plot.names[0] == "time"
    assert plot.scale[0] == 0
    assert plot.scale[-1] == pytest.approx(5.3e-3, rel=1e-9)
    with pytest.raises(KeyError):
        plot["v(missing)"]


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read(tmp_path / "absent.raw")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read(path)


@pytest.mark.parametrize("form", ["binary", "ascii"])
def test_trailing_bytes_raise(simulate, tmp_path, form):
    path = tmp_path / f"{form}.raw"
    path.write_bytes((simulate("tone") / f"{form}.raw").read_bytes() + b"\x00junk\n")
    with pytest.raises(RawFileError):
        read(path)


def test_unknown_flags_raise(simulate, tmp_path):
    path = tmp_path / "flags.raw"
    content = (simulate("tone") / "binary.raw").read_bytes()
    path.write_bytes(content.replace(b"Flags: real", b"Flags: reel", 1))
    with pytest.raises(RawFileError, match="neither real nor complex"):
        read(path)
