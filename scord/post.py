import os
import sys
from pathlib import Path

from scord.errors import ScordError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ScordError("SIGNOFF_DIR is not set")
    return Path(folder)


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, name):
    try:
        main()
    except (ScordError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
