import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

from scord.errors import MeasurementError, ScordError
from scord.model import (LOAD_FARADS, REFERENCE_CODE, compiled_model, model_card,
                         output_time_constant, read_parameters, settle_time)
from scord.source import emf_half_volts
from scord.spectrum import amplitudes
from scord.spice import SINGULAR, TROUBLE, run_deck
from scord.sqlaw import law_error, top_of_law

CARRIER_HZ = 1.9e9
WINDOW = 50e-9
POINTS_PER_PERIOD = 40

LINEARITY_DBM = np.round(np.arange(-40.0, 5.0 + 1e-9, 0.5), 1)
LINEARITY_TOP_DBM = -10.0

TONE_DBM = -20.0
TONE_OFFSET_HZ = 1e6
SPECTRUM_WINDOW = 1e-6
SPECTRUM_LINES = 10

SWEEP_DBM = -20.0
SWEEP_HZ = np.unique(np.concatenate([np.arange(0.5e9, 12e9 + 1, 0.5e9), [CARRIER_HZ]]))


def settling(values):
    pole_tau = output_time_constant(values, REFERENCE_CODE)
    carrier_tau = 1 / (2 * math.pi * values["carrier_pole"])
    return settle_time(pole_tau + carrier_tau)


def deck(values, osdi, instances, stop, step, stem):
    lines = [
        f"scord model record {stem}",
        model_card(values, REFERENCE_CODE),
        ".option method=trap reltol=1e-6",
        f"vdd VDD 0 {values['supply']:.6g}",
    ]
    outputs = []
    for index, tones in enumerate(instances):
        # each side of the 100 ohm differential source carries half of the EMF
        positive = " + ".join(f"{amplitude:.10g}*sin(2*pi*{frequency:.10g}*time)"
                              for amplitude, frequency in tones) or "0"
        lines += [
            f"bp{index} sp{index} 0 v = {positive}",
            f"bn{index} sn{index} 0 v = -({positive})",
            f"rp{index} sp{index} p{index} 50",
            f"rn{index} sn{index} n{index} 50",
            f"n{index} p{index} n{index} out{index} VDD 0 scord_model",
            f"cl{index} out{index} 0 {LOAD_FARADS:g}",
        ]
        outputs.append(f"v(out{index})")

    lines += [
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"save {' '.join(outputs)}",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "set wr_singlescale",
        f"wrdata {stem}_out.txt {' '.join(outputs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(folder, stem, text, count):
    run_deck(folder, stem, text, refuse=(TROUBLE, SINGULAR))

    # the waveforms run to tens of MB, so only the records are kept
    waveform = folder / f"{stem}_out.txt"
    try:
        data = np.loadtxt(waveform, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{waveform.name}: {error}") from None
    waveform.unlink()
    if data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{waveform.name} holds {data.shape[1]} columns, "
                               f"expected {count + 1}")
    return data[:, 0], data[:, 1:]


def means(time, outputs, start):
    return np.array([amplitudes(time, outputs[:, index], [0.0], start, start + WINDOW)[0]
                     for index in range(outputs.shape[1])])


def step_for(frequency):
    return 1 / (POINTS_PER_PERIOD * frequency)


def linearity(values, osdi, folder):
    settle = settling(values)
    instances = [[]] + [[(float(emf_half_volts(p)), CARRIER_HZ)] for p in LINEARITY_DBM]
    stop = settle + WINDOW
    time, outputs = simulate(folder, "linearity",
                             deck(values, osdi, instances, stop, step_for(CARRIER_HZ), "linearity"),
                             len(instances))
    levels = means(time, outputs, settle)
    rise = levels[1:] - levels[0]
    error = law_error(LINEARITY_DBM, rise)
    return [{"p_dbm": p, "emf_half_v": float(emf_half_volts(p)), "out_v": out, "rise_v": dv,
             "law_error_db": e}
            for p, out, dv, e in zip(LINEARITY_DBM, levels[1:], rise, error)]


def two_tone(values, osdi, folder):
    settle = settling(values)
    amplitude = float(emf_half_volts(TONE_DBM))
    tones = [(amplitude, CARRIER_HZ - TONE_OFFSET_HZ), (amplitude, CARRIER_HZ + TONE_OFFSET_HZ)]
    stop = settle + SPECTRUM_WINDOW
    time, outputs = simulate(folder, "twotone",
                             deck(values, osdi, [tones], stop, step_for(CARRIER_HZ), "twotone"), 1)
    lines = TONE_OFFSET_HZ * np.arange(1, SPECTRUM_LINES + 1)
    spectrum = amplitudes(time, outputs[:, 0], lines, settle, stop)
    reference = spectrum[1]
    if not reference > 0:
        raise MeasurementError("no output at 2fm")
    return [{"frequency_hz": f, "amplitude_v": a,
             "below_2fm_db": 20 * math.log10(reference / a) if a > 0 else math.inf}
            for f, a in zip(lines, spectrum)]


def carrier_sweep(values, osdi, folder):
    settle = settling(values)
    amplitude = float(emf_half_volts(SWEEP_DBM))
    instances = [[]] + [[(amplitude, f)] for f in SWEEP_HZ]
    stop = settle + WINDOW
    time, outputs = simulate(folder, "frequency",
                             deck(values, osdi, instances, stop, step_for(SWEEP_HZ.max()),
                                  "frequency"),
                             len(instances))
    levels = means(time, outputs, settle)
    rise = levels[1:] - levels[0]
    reference = rise[np.argmin(np.abs(SWEEP_HZ - CARRIER_HZ))]
    if np.any(rise <= 0):
        raise MeasurementError("the model's output does not rise at every carrier frequency")
    return [{"carrier_hz": f, "rise_v": dv, "response_db": 10 * math.log10(dv / reference)}
            for f, dv in zip(SWEEP_HZ, rise)]


def summary(linearity_rows, tone_rows, sweep_rows):
    p_hi, bound = top_of_law([row["p_dbm"] for row in linearity_rows],
                             [row["rise_v"] for row in linearity_rows])
    fourth = next(row for row in tone_rows if abs(row["frequency_hz"] - 4 * TONE_OFFSET_HZ) < 1)
    high = next(row for row in sweep_rows if abs(row["carrier_hz"] - 10.5e9) < 1)
    return {
        "p_hi_dbm": p_hi,
        "p_hi_is_sweep_top": float(bound),
        "im4_rejection_db": fourth["below_2fm_db"],
        "response_drop_10g5_db": abs(high["response_db"]),
    }


def write_csv(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{value:.8g}" for name, value in row.items()})


def main(arguments=None):
    parser = argparse.ArgumentParser(description="long records of the SCORD model at one corner")
    parser.add_argument("parameters", type=Path, help="model_params.txt of a model bench run")
    parser.add_argument("folder", type=Path, help="folder for the CSV records")
    options = parser.parse_args(arguments)

    try:
        values = read_parameters(options.parameters)
        osdi = compiled_model()
        folder = options.folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        law = linearity(values, osdi, folder)
        tones = two_tone(values, osdi, folder)
        sweep = carrier_sweep(values, osdi, folder)
        write_csv(folder / "linearity.csv", law)
        write_csv(folder / "twotone.csv", tones)
        write_csv(folder / "frequency.csv", sweep)
        figures = summary(law, tones, sweep)
        text = "".join(f"{name} = {value:.4f}\n" for name, value in figures.items())
        (folder / "summary.txt").write_text(text)
        print(text, end="")
    except (ScordError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
