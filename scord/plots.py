import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from scord.errors import ScordError
from scord.post import output_window
from scord.spectrum import amplitudes
from scord.tables import read_row
from scord.trim import TARGET_FRACTION, TRIM_VDD, read_records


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
    response.semilogy(power, 1e3 * rise, "o-", label="extracted core, tt")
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


CORNERS = ("tt", "ss_cold", "ff_hot")
STYLE = {"tt": "o-", "ss_cold": "s-", "ff_hot": "^-"}


def save(figure, image):
    figure.tight_layout()
    Path(image).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(image, dpi=80)
    plt.close(figure)


def law_plot(curves, source, image, style="-"):
    figure, (response, error) = plt.subplots(2, 1, sharex=True, figsize=(6, 6))
    for corner, (power, rise, law_error) in curves.items():
        marker = STYLE[corner][0] if style == "-" else ""
        response.semilogy(power, 1e3 * rise, marker + style, markersize=3, label=corner)
        error.plot(power, law_error, marker + style, markersize=3, label=corner)
    response.set_ylabel("output rise (mV)")
    response.grid(True, which="both", alpha=0.3)
    response.legend(title=source, fontsize=8)
    error.axhspan(-1, 1, color="green", alpha=0.1)
    error.set_ylim(-3, 3)
    error.set_xlabel("available input power (dBm)")
    error.set_ylabel("law error (dB)")
    error.grid(True, alpha=0.3)
    save(figure, image)


def spectrum_plot(spectra, source, image):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for index, (corner, (frequency, amplitude)) in enumerate(spectra.items()):
        levels = 20 * np.log10(np.maximum(amplitude, 1e-12) / 1e-3)
        axis.plot(frequency / 1e6 + (index - 1) * 0.15, levels, STYLE[corner][0], label=corner)
    axis.set_xticks(frequency / 1e6)
    axis.set_xlabel("output frequency (MHz)")
    axis.set_ylabel("amplitude (dB re 1 mV)")
    axis.set_title("two tones at 1.9 GHz +- 1 MHz, -20 dBm each", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(title=source, fontsize=8)
    save(figure, image)


def sqlaw_corners(spec, image):
    curves = {}
    for corner in CORNERS:
        data = read_csv(Path(spec) / "sqlaw" / corner / "sqlaw_table.csv")
        curves[corner] = (data["p_dbm"], data["dv_v"], data["e_db"])
    law_plot(curves, "extracted core", image)


def envelope(spec, image):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = Path(spec) / "envelope" / corner
        time, out, start, stop = output_window(folder, "envelope")
        zero = read_row(folder / "envelope_zero.txt", ("out_v",))["out_v"]
        inside = (time >= start) & (time <= stop)
        axis.plot(1e9 * (time[inside] - start), 1e3 * (out[inside] - zero), label=corner)
    axis.set_xlabel("time in the analysis window (ns)")
    axis.set_ylabel("output rise (mV)")
    axis.set_title("two tones 15 MHz apart, -20 dBm in all", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(title="extracted core", fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    save(figure, image)


def twotone(spec, image):
    # one envelope period of two equal tones holds only the even multiples of fm
    offsets = np.arange(2, 11, 2) * 1e6
    spectra = {}
    for corner in CORNERS:
        time, out, start, stop = output_window(Path(spec) / "twotone" / corner, "twotone")
        spectra[corner] = (offsets, np.array(amplitudes(time, out, offsets, start, stop)))
    spectrum_plot(spectra, "extracted core", image)


def trim(spec, image):
    records = sorted((Path(spec) / "trim").glob("tt_sample_*/trim_record.txt"),
                     key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not records:
        raise ScordError(f"{spec}: no trim records at tt")
    rows = [entry for path in records for entry in read_records(path)]
    samples = np.arange(1, len(rows) + 1)
    codes = np.array([row["code"] for row in rows])
    residual = np.array([row["residual_mv"] for row in rows])
    before = np.array([1e3 * (row["out_before_v"] - TARGET_FRACTION * TRIM_VDD) for row in rows])

    figure, (code_axis, residual_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    code_axis.bar(samples, codes, color="tab:blue")
    code_axis.axhline(32, color="black", linewidth=0.8)
    code_axis.set_ylim(0, 63)
    code_axis.set_ylabel("chosen code")
    code_axis.grid(True, axis="y", alpha=0.3)
    residual_axis.plot(samples, before, "s", label="before trim (code 32)")
    residual_axis.plot(samples, residual, "o", label="after trim")
    residual_axis.axhspan(-2, 2, color="green", alpha=0.1)
    residual_axis.set_xlabel("mismatch sample")
    residual_axis.set_ylabel("OUT - 0.2 VDD (mV)")
    residual_axis.set_xticks(samples)
    residual_axis.grid(True, alpha=0.3)
    residual_axis.legend(fontsize=8)
    save(figure, image)


def datasheet(spec, folder):
    folder = Path(folder)
    sqlaw_corners(spec, folder / "sqlaw_corners.png")
    envelope(spec, folder / "envelope.png")
    twotone(spec, folder / "twotone.png")
    trim(spec, folder / "trim_samples.png")


def records(folder, images):
    folder = Path(folder)
    images = Path(images)

    curves = {}
    spectra = {}
    for corner in CORNERS:
        data = read_csv(folder / corner / "linearity.csv")
        curves[corner] = (data["p_dbm"], data["rise_v"], data["law_error_db"])
        data = read_csv(folder / corner / "twotone.csv")
        spectra[corner] = (data["frequency_hz"], data["amplitude_v"])
    law_plot(curves, "model", images / "model_linearity.png", style="--")
    spectrum_plot(spectra, "model", images / "model_twotone.png")

    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        data = read_csv(folder / corner / "frequency.csv")
        axis.plot(data["carrier_hz"] / 1e9, data["response_db"], STYLE[corner], markersize=3, label=corner)
    axis.axhline(-3, color="black", linewidth=0.8, linestyle="--")
    axis.set_xlabel("carrier frequency (GHz)")
    axis.set_ylabel("response against 1.9 GHz (dB)")
    axis.set_title("-20 dBm", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(title="model", fontsize=8)
    save(figure, images / "model_frequency.png")


def main(argv):
    kinds = {"sqlaw": sqlaw, "datasheet": datasheet, "records": records}
    if len(argv) != 3 or argv[0] not in kinds:
        sys.exit("usage: python3 -m scord.plots sqlaw TABLE.csv IMAGE.png\n"
                 "       python3 -m scord.plots datasheet SPEC_FOLDER IMAGE_FOLDER\n"
                 "       python3 -m scord.plots records RECORD_FOLDER IMAGE_FOLDER")
    try:
        kinds[argv[0]](argv[1], argv[2])
    except ScordError as error:
        sys.exit(f"plot failed: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
