import os
import sys
from pathlib import Path

from scord.errors import ScordError
from scord.tables import read_row, read_waveform


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ScordError("SIGNOFF_DIR is not set")
    return Path(folder)


def output_window(run_dir, stem):
    """OUT against time from STEM_out.txt and its analysis window (t0, t1) from STEM_window.txt."""
    time, out = read_waveform(run_dir / f"{stem}_out.txt", "v(out)")
    window = read_row(run_dir / f"{stem}_window.txt", ("t0", "t1"))
    return time, out, window["t0"], window["t1"]


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, name):
    try:
        main()
    except (ScordError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
