import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scord.errors import ScordError
from scord.post import output_window, print_figures, run, run_folder
from scord.spectrum import amplitudes
from scord.tables import read_row

BEAT_HZ = 15e6


def main():
    run_dir = run_folder()
    time, out, start, stop = output_window(run_dir, "envelope")
    out_zero = read_row(run_dir / "envelope_zero.txt", ("out_v",))["out_v"]

    mean, beat = amplitudes(time, out, [0.0, BEAT_HZ], start, stop)
    rise = mean - out_zero
    if rise <= 0:
        raise ScordError(f"mean OUT under the two tones is {1e3 * rise:.4g} mV from zero input, "
                         f"not a rise")
    if beat == 0:
        raise ScordError("no 15 MHz component in OUT")

    # two equal tones of amplitude a square to a^2 (1 + cos(2 pi 15 MHz t)) after
    # the carrier is filtered, so an ideal detector reads 0 dB here and not -6 dB
    print_figures({"gain_15mhz_db": 20 * math.log10(beat / rise)})


if __name__ == "__main__":
    run(main, "envelope_post")
