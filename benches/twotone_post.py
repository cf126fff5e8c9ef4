import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scord.errors import ScordError
from scord.post import print_figures, run, run_folder
from scord.spectrum import amplitudes
from scord.tables import read_row, read_waveform

OFFSET_HZ = 1e6


def lines(run_dir, stem, start, stop):
    """The 2fm and 4fm lines of OUT in one run's window."""
    time, out = read_waveform(run_dir / f"{stem}.txt", "v(out)")
    second, fourth = amplitudes(time, out, [2 * OFFSET_HZ, 4 * OFFSET_HZ], start, stop)
    if second == 0 or fourth == 0:
        raise ScordError(f"{stem}: 2fm at {1e3 * second:.4g} mV and 4fm at {1e3 * fourth:.4g} mV, "
                         f"a zero product gives no ratio")
    return second, fourth, 20 * math.log10(second / fourth)


def main():
    run_dir = run_folder()
    window = read_row(run_dir / "twotone_window.txt", ("t0", "t1", "step", "half_step"))
    start, stop = window["t0"], window["t1"]

    # the bench's figure at its own step, and the same window at half that step
    second, fourth, ratio = lines(run_dir, "twotone_out", start, stop)
    _, fourth_half, ratio_half = lines(run_dir, "twotone_half_out", start, stop)

    print_figures({
        "im4_rejection_db": ratio,
        "v2fm_mv": 1e3 * second,
        "v4fm_mv": 1e3 * fourth,
        "step_ps": 1e12 * window["step"],
        "im4_rejection_half_step_db": ratio_half,
        "v4fm_half_step_mv": 1e3 * fourth_half,
        "im4_step_change_db": abs(ratio - ratio_half),
    })


if __name__ == "__main__":
    run(main, "twotone_post")
