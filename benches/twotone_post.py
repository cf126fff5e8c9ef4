import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scord.errors import ScordError
from scord.post import output_window, print_figures, run, run_folder
from scord.spectrum import amplitudes

OFFSET_HZ = 1e6


def main():
    run_dir = run_folder()
    time, out, start, stop = output_window(run_dir, "twotone")

    second, fourth = amplitudes(time, out, [2 * OFFSET_HZ, 4 * OFFSET_HZ],
                                start, stop)
    if second == 0 or fourth == 0:
        raise ScordError(f"2fm at {1e3 * second:.4g} mV and 4fm at {1e3 * fourth:.4g} mV, "
                         f"a zero product gives no ratio")

    print_figures({
        "im4_rejection_db": 20 * math.log10(second / fourth),
        "v2fm_mv": 1e3 * second,
        "v4fm_mv": 1e3 * fourth,
    })


if __name__ == "__main__":
    run(main, "twotone_post")
