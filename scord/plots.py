import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scord.errors import ScordError


def read_csv(path):
    path = Path(path)
    if not path.is_file():
        raise ScordError(f"{path}: no such file")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size == 0 or any(np.isnan(data[name]).any() for name in data.dtype.names):
        raise ScordError(f"{path}: empty or garbled")
    return data


def sqlaw(table, image):
    data = read_csv(table)
    figure, (response, error) = plt.subplots(2, 1, sharex=True, figsize=(6, 6))
    power = data["p_dbm"]
    rise = data["dv_v"]

    # response against the ideal square law through -30 dBm
    reference = np.interp(-30, power, rise)
    response.semilogy(power, 1e3 * rise, "o-", label="schematic, tt")
    response.semilogy(power, 1e3 * reference * 10 ** ((power + 30) / 10), "--", label="square law")
    response.set_ylabel("output rise (mV)")
    response.grid(True, which="both", alpha=0.3)
    response.legend()

    error.plot(power, data["e_db"], "o-")
    error.axhspan(-1, 1, color="green", alpha=0.1)
    error.set_ylim(-3, 3)
    error.set_xlabel("available input power (dBm)")
    error.set_ylabel("law error (dB)")
    error.grid(True, alpha=0.3)

    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=80)


def main(argv):
    kinds = {"sqlaw": sqlaw}
    if len(argv) != 3 or argv[0] not in kinds:
        sys.exit("usage: python3 -m scord.plots sqlaw TABLE.csv IMAGE.png")
    try:
        kinds[argv[0]](argv[1], argv[2])
    except ScordError as error:
        sys.exit(f"plot failed: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
