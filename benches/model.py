import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scord.errors import ScordError  # noqa: E402
from scord.fit import fit_law, fit_line, tone_ratio, v1db  # noqa: E402
from scord.model import (HIGH_HZ, LOAD_FARADS, REFERENCE_CODE, REFERENCE_HZ,  # noqa: E402
                         compiled_model, corner_frequency, coupler_capacitance, coupler_loss,
                         gain_at, input_pole, mean_rise, model_card, model_coefficients,
                         output_capacitance, output_time_constant, read_columns, read_parameters,
                         response_error_db, settle_time, write_parameters)
from scord.source import emf_half_volts  # noqa: E402
from scord.spectrum import amplitudes  # noqa: E402
from scord.spice import SINGULAR, TROUBLE, figure, run_deck, setting  # noqa: E402

TOP = ROOT / "spice" / "scord.spice"

# the pair's law holds to -10 dBm: above it the rise falls faster than a fourth-order term gives
LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -12.0, -10.0)
COMPARE_DBM = -20.0
HIGH_DBM = -10.0
LOW_HZ = 1e3
PIN_HZ = 100e6

# the gain law is fitted at these codes, and the model meets the transistors at another
FIT_CODES = (0, 32, 63)
COMPARE_CODE = 48

TONE_DBM = -20.0
TONE_OFFSET_HZ = 1e6
TONE_WINDOW = (150e-9, 650e-9)
# the 4fm line is a few microvolts, and at 25 ps it read several times too small
TONE_STEP = 10e-12

BEAT_DBM = -23.0
BEAT_HZ = 15e6
BEAT_SETTLE = 150e-9
BEAT_PERIODS = 2

# the model's own rise must follow its law within this, or the Verilog-A is wrong; gear
# at 25 ps steps already reads the model about 0.7 % low at 1.9 GHz
LAW_TOLERANCE = 0.01


class BenchError(Exception):
    pass


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist

    def run(self, stem, title, body, preamble=()):
        return run_deck(self.folder, stem, "\n".join([
            title,
            f".include {self.header}",
            f".include {self.netlist}",
            *preamble,
            body,
        ]), refuse=(TROUBLE, SINGULAR))


def body(name):
    return (ROOT / "benches" / f"model_{name}.sp").read_text()


def detector(runner):
    runner.run("model_det", "scord model bench, termination and detector", body("det"),
               [f".include {TOP}"])
    folder = runner.folder

    levels = read_columns(folder / "model_det_levels.txt", 4)
    if len(levels) != len(LEVELS_DBM) + 1:
        raise BenchError(f"model_det_levels.txt holds {len(levels)} levels, "
                         f"expected {len(LEVELS_DBM) + 1}")
    vs, vr = levels[:, 1], levels[:, 3]
    difference = vs - vr
    rise = difference[1:] - difference[0]
    fit = fit_law(LEVELS_DBM, emf_half_volts(LEVELS_DBM), rise)

    node = read_columns(folder / "model_det_node.txt", 2)
    pin = read_columns(folder / "model_det_pin.txt", 4)
    if len(pin) != 1 or abs(pin[0, 0] - PIN_HZ) > 1e-6 * PIN_HZ:
        raise BenchError(f"model_det_pin.txt holds no single point at {PIN_HZ:g} Hz")
    cc = coupler_capacitance(complex(pin[0, 1], pin[0, 3]), PIN_HZ)

    # the roll-off from the detector's own rise, so the device's gate
    # resistance and channel charge count, not only the network to its pins
    log = runner.run("model_high", "scord model bench, detector rise at 10.5 GHz", body("high"),
                     [f".include {TOP}"])
    rise_low, rise_high = figure(log, "rise_low"), figure(log, "rise_high")
    couplers = coupler_loss(HIGH_HZ, cc) / coupler_loss(REFERENCE_HZ, cc)
    return {
        "fit": fit,
        "cc": cc,
        "vs_zero": vs[0],
        "vr_zero": vr[0],
        "input_pole": input_pole(rise_high / rise_low / couplers),
        "high_drop_db": -10 * math.log10(rise_high / rise_low),
        "carrier_pole": corner_frequency(node[:, 0], node[:, 1]),
        "node_ohm": node[0, 1],
    }


def tones(runner):
    text = body("tones")
    if text.count("{step}") != 2:
        raise BenchError("model_tones.sp must name its maximum step as {step} in its one tran line")
    runner.run("model_tones", "scord model bench, two tones at the detector node",
               text.replace("{step}", f"{TONE_STEP:g}"), [f".include {TOP}"])
    out = read_columns(runner.folder / "model_tones_out.txt", 2)
    return tone_ratio(out[:, 0], out[:, 1], *TONE_WINDOW, TONE_OFFSET_HZ,
                      float(emf_half_volts(TONE_DBM)))


def amplifier_at(runner, code, vs_zero, vr_zero, vdd, carrier_pole):
    stem = f"model_amp_{code}"
    log = runner.run(stem, f"scord model bench, difference amplifier at gain code {code}",
                     body("amp").replace("model_amp_", f"{stem}_"),
                     [f".include {TOP}", f".param vs_zero = {vs_zero:.10g}",
                      f".param vr_zero = {vr_zero:.10g}", f".param gain_code = {code}"])
    folder = runner.folder

    response = read_columns(folder / f"{stem}_gain.txt", 8)
    frequency = response[:, 0]
    transfer = response[:, 1] + 1j * response[:, 3]
    behind = response[:, 5] + 1j * response[:, 7]
    if abs(frequency[0] - LOW_HZ) > 1e-6 * LOW_HZ:
        raise BenchError(f"amplifier response starts at {frequency[0]:.4g} Hz, not {LOW_HZ:g} Hz")
    # OUT falls as VS rises, so the low-frequency transfer from VS is close to -G
    gain = -transfer[0].real
    if not gain > 0 or abs(transfer[0].imag) > 1e-3 * gain:
        raise BenchError(f"amplifier transfer at {LOW_HZ:g} Hz is {transfer[0]:.4g}, "
                         f"not a negative gain")

    # the model puts the detector node's own carrier pole ahead of the output pole
    carrier = np.sqrt(1 + (frequency / carrier_pole) ** 2)
    out = read_columns(folder / f"{stem}_out.txt", 2)
    out_top = figure(log, "out_top")
    if not 0 < out_top < vdd:
        raise BenchError(f"top of the output swing {out_top:.4g} V is outside the supply")
    return {
        "gain": gain,
        "out_zero": figure(log, "v(out)"),
        "out_top": out_top,
        "ro": out[0, 1],
        "pole_source": corner_frequency(frequency, np.abs(transfer)),
        "pole": corner_frequency(frequency, np.abs(behind) * carrier),
    }


def amplifier(runner, vs_zero, vr_zero, vdd, carrier_pole):
    runs = {code: amplifier_at(runner, code, vs_zero, vr_zero, vdd, carrier_pole)
            for code in FIT_CODES}
    codes = np.array(FIT_CODES, dtype=float)

    def column(name):
        return np.array([runs[code][name] for code in FIT_CODES])

    gain = fit_line(codes, column("gain"))
    if not (gain.intercept > 0 and gain.slope > 0):
        raise BenchError(f"gain law {gain.intercept:.4g} + {gain.slope:.4g}·code does not rise "
                         f"from a positive gain")
    gain_residual = np.max(np.abs(column("gain") / gain.at(codes) - 1))

    # Ro barely moves with the code, so the pole's time constant carries the code
    ro = float(np.mean(column("ro")))
    tau = fit_line(codes, 1 / (2 * np.pi * column("pole")))
    co = output_capacitance(ro, 1 / (2 * np.pi * tau.intercept))
    co_slope = tau.slope / ro
    if co + co_slope * codes[-1] <= 0:
        raise BenchError("the output capacitance falls below zero inside the code range")
    headroom = fit_line(codes, vdd - column("out_top"))

    reference = runs[REFERENCE_CODE]
    return {
        "runs": runs,
        "gain": gain.intercept,
        "gain_slope": gain.slope / gain.intercept,
        "gain_residual": gain_residual,
        "out_zero": float(np.mean(column("out_zero"))),
        "out_zero_spread": float(np.ptp(column("out_zero"))),
        "ro": ro,
        "ro_spread": float(np.ptp(column("ro")) / ro),
        "co": co,
        "co_slope": co_slope,
        "tau_residual": tau.residual / np.min(tau.at(codes)),
        "headroom": headroom.intercept,
        "headroom_slope": headroom.slope,
        "headroom_residual": headroom.residual,
        "pole_source": reference["pole_source"],
    }


def compare(runner, values, settle, osdi):
    text = body("compare")
    if text.count("{osdi}") != 1:
        raise BenchError("model_compare.sp must name the compiled model once as {osdi}")
    start = 3 * (settle + 50e-9) + BEAT_SETTLE
    stop = start + BEAT_PERIODS / BEAT_HZ

    found = {}
    for name, transistors in (("transistors", 1), ("model", 0)):
        runner.run(f"model_compare_{name}", f"scord model bench, {name} against the other",
                   text.replace("{osdi}", str(osdi)),
                   [f".include {TOP}", model_card(values, COMPARE_CODE),
                    f".param settle = {settle:.4g}", f".param transistors = {transistors}",
                    f".param gain_code = {COMPARE_CODE}"])
        levels = read_columns(runner.folder / "model_compare_levels.txt", 2)[:, 1]
        if len(levels) != 3:
            raise BenchError(f"model_compare_levels.txt holds {len(levels)} levels, expected 3")
        out = read_columns(runner.folder / "model_compare_out.txt", 2)
        mean, beat = amplitudes(out[:, 0], out[:, 1], [0.0, BEAT_HZ], start, stop)
        if not mean > levels[0] or not beat > 0:
            raise BenchError(f"{name}: no rise or no {BEAT_HZ / 1e6:g} MHz line under the tones")
        # two equal tones square to a^2 (1 + cos(2 pi fb t)), so a flat response reads 0 dB
        found[name] = (levels[1] - levels[0], levels[2] - levels[0],
                       20 * math.log10(beat / (mean - levels[0])))

    return {key: (found["model"][index], found["transistors"][index])
            for index, key in enumerate(("rise_m20", "rise_m10", "envelope_db"))}


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    runner = Runner(folder, Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST")))
    osdi = compiled_model()
    vdd = float(setting("SIGNOFF_VDD"))

    det = detector(runner)
    ratio_tones = tones(runner)
    amp = amplifier(runner, det["vs_zero"], det["vr_zero"], vdd, det["carrier_pole"])
    # the law of the detector node itself, which the model's gain law scales
    coefficients = model_coefficients(det["fit"], 1.0)

    parameters = folder / "model_params.txt"
    write_parameters(parameters, {
        "alpha2": coefficients.alpha2,
        "alpha4": coefficients.alpha4,
        "supply": vdd,
        "cc": det["cc"],
        "input_pole": det["input_pole"],
        "carrier_pole": det["carrier_pole"],
        **{name: amp[name] for name in ("gain", "gain_slope", "out_zero", "ro", "co", "co_slope",
                                        "headroom", "headroom_slope")},
    })
    values = read_parameters(parameters)

    compare_gain = gain_at(values, COMPARE_CODE)
    settle = settle_time(output_time_constant(values, COMPARE_CODE))
    compared = compare(runner, values, settle, osdi)
    rise_model, rise_transistors = compared["rise_m20"]
    high_model, high_transistors = compared["rise_m10"]
    envelope_model, envelope_transistors = compared["envelope_db"]

    amplitude = float(emf_half_volts(COMPARE_DBM))
    expected = compare_gain * float(mean_rise(values["alpha2"], values["alpha4"], amplitude))
    if abs(rise_model / expected - 1) > LAW_TOLERANCE:
        raise BenchError(f"the model rises {1e3 * rise_model:.4f} mV at {COMPARE_DBM:g} dBm, "
                         f"its law gives {1e3 * expected:.4f} mV")

    fit = det["fit"]
    v1db_fit = v1db(1.0, fit.ratio)
    v1db_tones = v1db(1.0, ratio_tones)
    if not (math.isfinite(v1db_fit) and math.isfinite(v1db_tones)):
        raise BenchError("a zero alpha4 gives no V1dB to compare")

    print(f"alpha2_v = {abs(coefficients.alpha2):.6g}")
    print(f"alpha4_v = {abs(coefficients.alpha4):.6g}")
    print(f"alpha_ratio_per_v2 = {abs(coefficients.ratio):.6g}")
    print(f"alpha4_sigma_pct = {100 * fit.alpha4_sigma / abs(fit.alpha4):.4g}")
    print(f"alpha_ratio_tones_per_v2 = {abs(ratio_tones):.6g}")
    print(f"alpha_ratio_signs_agree = {int(fit.ratio * ratio_tones > 0)}")
    print(f"v1db_fit_mv = {1e3 * v1db_fit:.6g}")
    print(f"v1db_tones_mv = {1e3 * v1db_tones:.6g}")
    print(f"v1db_agreement_db = {abs(20 * math.log10(v1db_fit / v1db_tones)):.4f}")
    for code, run in amp["runs"].items():
        print(f"gain_at_code_{code} = {run['gain']:.6g}")
        print(f"pole_code_{code}_mhz = {run['pole'] / 1e6:.6g}")
        print(f"pole_source_code_{code}_mhz = {run['pole_source'] / 1e6:.6g}")
        print(f"out_top_code_{code}_v = {run['out_top']:.6g}")
    print(f"gain = {amp['gain']:.6g}")
    print(f"gain_slope = {amp['gain_slope']:.6g}")
    print(f"gain_residual_pct = {100 * amp['gain_residual']:.4f}")
    print(f"out_zero_v = {amp['out_zero']:.6g}")
    print(f"out_zero_spread_mv = {1e3 * amp['out_zero_spread']:.4f}")
    print(f"headroom_v = {amp['headroom']:.6g}")
    print(f"headroom_slope_mv = {1e3 * amp['headroom_slope']:.6g}")
    print(f"headroom_residual_mv = {1e3 * amp['headroom_residual']:.4f}")
    print(f"out_resistance_ohm = {amp['ro']:.6g}")
    print(f"out_resistance_spread_pct = {100 * amp['ro_spread']:.4f}")
    print(f"out_capacitance_pf = {amp['co'] * 1e12:.6g}")
    print(f"out_capacitance_slope_ff = {amp['co_slope'] * 1e15:.6g}")
    print(f"time_constant_residual_pct = {100 * amp['tau_residual']:.4f}")
    # the amplifier alone from an ideal source at VS, gain code 32
    print(f"pole_mhz = {amp['pole_source'] / 1e6:.6g}")
    print(f"compare_gain_code = {COMPARE_CODE}")
    print(f"compare_gain = {compare_gain:.6g}")
    print(f"coupler_pf = {det['cc'] * 1e12:.6g}")
    print(f"carrier_pole_mhz = {det['carrier_pole'] / 1e6:.6g}")
    print(f"input_pole_ghz = {det['input_pole'] / 1e9:.6g}")
    print(f"detector_drop_10g5_db = {det['high_drop_db']:.4f}")
    print(f"detector_node_ohm = {det['node_ohm']:.6g}")
    print(f"detector_zero_v = {det['vs_zero']:.6g}")
    print(f"replica_zero_v = {det['vr_zero']:.6g}")
    print(f"settle_ns = {settle * 1e9:.0f}")
    print(f"rise_model_mv = {1e3 * rise_model:.6g}")
    print(f"rise_transistors_mv = {1e3 * rise_transistors:.6g}")
    print(f"response_error_db = {response_error_db(rise_model, rise_transistors):.4f}")
    print(f"rise_m10_model_mv = {1e3 * high_model:.6g}")
    print(f"rise_m10_transistors_mv = {1e3 * high_transistors:.6g}")
    print(f"rise_m10_error_db = {response_error_db(high_model, high_transistors):.4f}")
    print(f"envelope_drop_model_db = {abs(envelope_model):.4f}")
    print(f"envelope_drop_transistors_db = {abs(envelope_transistors):.4f}")
    print(f"envelope_error_db = {abs(envelope_model - envelope_transistors):.4f}")


def main():
    try:
        run()
    except (BenchError, ScordError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
