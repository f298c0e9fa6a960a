"""Centre frequency and gain from an ac bench."""
import os
import sys

from bandpass import measure, rawfile


def main():
    name = sys.argv[1]
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
    plot = rawfile.read(path)[-1]
    response = plot["v(out)"] / plot["v(in)"]
    f0, peak_db, f_low, f_high = measure.centre_frequency(plot.scale, response)
    print(f"ac: -3 dB edges {f_low:.1f} Hz and {f_high:.1f} Hz")
    print(f"f0_hz = {f0:.2f}")
    print(f"gain_db = {measure.gain_db_at(plot.scale, response, f0):.3f}")


if __name__ == "__main__":
    main()
