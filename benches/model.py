import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scord.errors import ScordError  # noqa: E402
from scord.fit import fit_law  # noqa: E402
from scord.model import (compiled_model, corner_frequency, input_pole, mean_rise,  # noqa: E402
                         model_card, model_coefficients, output_capacitance, read_columns,
                         read_parameters, response_error_db, settle_time, write_parameters)
from scord.source import emf_half_volts  # noqa: E402
from scord.spice import SINGULAR, TROUBLE, run_deck, setting  # noqa: E402

TOP = ROOT / "spice" / "scord.spice"

LEVELS_DBM = (-30.0, -25.0, -20.0, -15.0, -10.0)
COMPARE_DBM = -20.0
LOW_HZ = 1e3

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


def reading(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one {name} reading, found {len(values)}")
    value = float(values[0])
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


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

    # the roll-off from the detector's own rise, so the device's gate
    # resistance and channel charge count, not only the network to its pins
    log = runner.run("model_high", "scord model bench, detector rise at 10.5 GHz", body("high"),
                     [f".include {TOP}"])
    rise_low, rise_high = reading(log, "rise_low"), reading(log, "rise_high")
    return {
        "fit": fit,
        "vs_zero": vs[0],
        "vr_zero": vr[0],
        "input_pole": input_pole(rise_high / rise_low),
        "high_drop_db": -10 * math.log10(rise_high / rise_low),
        "carrier_pole": corner_frequency(node[:, 0], node[:, 1]),
        "node_ohm": node[0, 1],
    }


def amplifier(runner, vs_zero, vr_zero, vdd):
    log = runner.run("model_amp", "scord model bench, difference amplifier", body("amp"),
                     [f".param vs_zero = {vs_zero:.10g}", f".param vr_zero = {vr_zero:.10g}"])
    folder = runner.folder

    response = read_columns(folder / "model_amp_gain.txt", 4)
    frequency = response[:, 0]
    transfer = response[:, 1] + 1j * response[:, 3]
    if abs(frequency[0] - LOW_HZ) > 1e-6 * LOW_HZ:
        raise BenchError(f"amplifier response starts at {frequency[0]:.4g} Hz, not {LOW_HZ:g} Hz")
    # OUT falls as VS rises, so the low-frequency transfer from VS is close to -G
    gain = -transfer[0].real
    if not gain > 0 or abs(transfer[0].imag) > 1e-3 * gain:
        raise BenchError(f"amplifier transfer at {LOW_HZ:g} Hz is {transfer[0]:.4g}, "
                         f"not a negative gain")

    out = read_columns(folder / "model_amp_out.txt", 2)
    ro = out[0, 1]
    pole = corner_frequency(frequency, np.abs(transfer))
    out_top = reading(log, "out_top")
    if not 0 < out_top < vdd:
        raise BenchError(f"top of the output swing {out_top:.4g} V is outside the supply")
    return {
        "gain": gain,
        "out_zero": reading(log, "v(out)"),
        "out_top": out_top,
        "headroom": vdd - out_top,
        "ro": ro,
        "pole": pole,
        "co": output_capacitance(ro, pole),
    }


def compare(runner, values, settle, osdi):
    text = body("compare")
    if text.count("{osdi}") != 1:
        raise BenchError("model_compare.sp must name the compiled model once as {osdi}")
    runner.run("model_compare", "scord model bench, model against transistors",
               text.replace("{osdi}", str(osdi)),
               [f".include {TOP}", model_card(values), f".param settle = {settle:.4g}"])

    levels = read_columns(runner.folder / "model_compare_levels.txt", 4)
    if len(levels) != 2:
        raise BenchError(f"model_compare_levels.txt holds {len(levels)} levels, expected 2")
    rise_transistors = levels[1, 1] - levels[0, 1]
    rise_model = levels[1, 3] - levels[0, 3]
    return rise_model, rise_transistors


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    runner = Runner(folder, Path(setting("SIGNOFF_HEADER")), Path(setting("SIGNOFF_NETLIST")))
    osdi = compiled_model()

    det = detector(runner)
    amp = amplifier(runner, det["vs_zero"], det["vr_zero"], float(setting("SIGNOFF_VDD")))
    coefficients = model_coefficients(det["fit"], amp["gain"])

    parameters = folder / "model_params.txt"
    write_parameters(parameters, {
        "alpha2": coefficients.alpha2,
        "alpha4": coefficients.alpha4,
        "out_zero": amp["out_zero"],
        "input_pole": det["input_pole"],
        "carrier_pole": det["carrier_pole"],
        "ro": amp["ro"],
        "co": amp["co"],
        "headroom": amp["headroom"],
    })
    values = read_parameters(parameters)

    settle = settle_time(1 / (2 * math.pi * amp["pole"]))
    rise_model, rise_transistors = compare(runner, values, settle, osdi)

    amplitude = float(emf_half_volts(COMPARE_DBM))
    expected = float(mean_rise(values["alpha2"], values["alpha4"], amplitude))
    if abs(rise_model / expected - 1) > LAW_TOLERANCE:
        raise BenchError(f"the model rises {1e3 * rise_model:.4f} mV at {COMPARE_DBM:g} dBm, "
                         f"its law gives {1e3 * expected:.4f} mV")

    print(f"alpha2_v = {abs(coefficients.alpha2):.6g}")
    print(f"alpha4_v = {abs(coefficients.alpha4):.6g}")
    print(f"alpha_ratio_per_v2 = {abs(coefficients.ratio):.6g}")
    print(f"gain = {amp['gain']:.6g}")
    print(f"out_zero_v = {amp['out_zero']:.6g}")
    print(f"out_top_v = {amp['out_top']:.6g}")
    print(f"headroom_v = {amp['headroom']:.6g}")
    print(f"out_resistance_ohm = {amp['ro']:.6g}")
    print(f"pole_mhz = {amp['pole'] / 1e6:.6g}")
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


def main():
    try:
        run()
    except (BenchError, ScordError, OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
