import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from scord.errors import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "scord.va"
OSDI = ROOT / "build" / "model" / "scord.osdi"

PARAMETERS = ("alpha2", "alpha4", "gain", "gain_slope", "out_zero", "supply", "cc", "input_pole",
              "carrier_pole", "ro", "co", "co_slope", "headroom", "headroom_slope")
GAIN_CODES = range(64)
REFERENCE_CODE = 32
MODEL_NAME = "scord_model"
MODULE_NAME = "scord"
REFERENCE_HZ = 1.9e9
HIGH_HZ = 10.5e9
LOAD_FARADS = 2e-12
SOURCE_OHMS = 50.0

LINE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)$")

# a level settles for this many output time constants, and 60 ns at least
SETTLE_TIME_CONSTANTS = 8
SETTLE_MIN = 60e-9


@dataclass(frozen=True)
class Coefficients:
    alpha2: float
    alpha4: float

    @property
    def ratio(self):
        return self.alpha4 / self.alpha2


def compiled_model(source=SOURCE, osdi=OSDI):
    if not osdi.is_file():
        raise MeasurementError(f"{osdi} is missing: compile {source} with openvaf")
    if osdi.stat().st_mtime < source.stat().st_mtime:
        raise MeasurementError(f"{osdi} is older than {source}: compile it again")
    return osdi


def model_coefficients(detector_fit, gain):
    # OUT = V0 + G (VR - VS), and the detector's fitted rise is that of VS - VR, which falls
    if not gain > 0:
        raise MeasurementError(f"amplifier gain {gain:.4g} V/V is not positive")
    coefficients = Coefficients(-gain * detector_fit.alpha2, -gain * detector_fit.alpha4)
    if coefficients.alpha2 <= 0:
        raise MeasurementError(f"OUT-referred alpha2 = {coefficients.alpha2:.4g} V/V^2, "
                               f"the output does not rise")
    return coefficients


def gain_at(values, code):
    return values["gain"] * (1 + values["gain_slope"] * code)


def output_time_constant(values, code, load=LOAD_FARADS):
    return values["ro"] * (max(values["co"] + values["co_slope"] * code, 0.0) + load)


def settle_time(time_constant):
    time = max(SETTLE_MIN, SETTLE_TIME_CONSTANTS * time_constant)
    return math.ceil(time * 1e9 - 1e-6) * 1e-9


def mean_rise(alpha2, alpha4, amplitude):
    square = np.asarray(amplitude, dtype=float) ** 2
    return alpha2 * square + alpha4 * square ** 2


def instantaneous_law(alpha2, alpha4, vd):
    # the means of cos^2 and cos^4 are 1/2 and 3/8
    vd = np.asarray(vd, dtype=float)
    return 2 * alpha2 * vd ** 2 + (8 / 3) * alpha4 * vd ** 4


def corner_frequency(frequency, magnitude):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    if len(frequency) < 2 or not np.all(np.isfinite(magnitude)) or magnitude[0] <= 0:
        raise MeasurementError("no usable AC response for a corner frequency")

    level = magnitude[0] / math.sqrt(2)
    below = np.flatnonzero(magnitude < level)
    if len(below) == 0:
        raise MeasurementError(f"the response stays within 3 dB up to {frequency[-1]:.4g} Hz")
    high = below[0]
    if high == 0:
        raise MeasurementError("the response starts below its own -3 dB level")
    low = high - 1

    # log-log interpolation between the two points either side
    x0, x1 = math.log(frequency[low]), math.log(frequency[high])
    y0, y1 = math.log(magnitude[low]), math.log(magnitude[high])
    return math.exp(x0 + (math.log(level) - y0) * (x1 - x0) / (y1 - y0))


def coupler_capacitance(impedance, frequency, source=SOURCE_OHMS):
    """The coupler from a pin's impedance with the source's half (source) in parallel."""
    if impedance == 0 or not math.isfinite(abs(impedance)):
        raise MeasurementError(f"pin impedance {impedance:.4g} ohm is not usable")
    admittance = 1 / impedance - 1 / source
    if admittance == 0:
        raise MeasurementError("the pin draws nothing beside the source resistor")
    reactance = (1 / admittance).imag
    if not reactance < 0:
        raise MeasurementError(f"the pin's reactance at {frequency:.4g} Hz is {reactance:.4g} ohm, "
                               f"not a coupler")
    return -1 / (2 * math.pi * frequency * reactance)


def coupler_loss(frequency, cc, rterm=SOURCE_OHMS):
    """Power ratio through a coupler with a matched source and the termination behind it."""
    x = 1 / (2 * math.pi * frequency * cc * 2 * rterm)
    return 1 / (1 + x * x)


def input_pole(ratio, high=HIGH_HZ, reference=REFERENCE_HZ):
    """The one pole whose squared roll-off gives the rectified rise at high over that at reference."""
    # rise ~ |H|^2 = 1 / (1 + f^2 / fp^2), so ratio (1 + h^2 / fp^2) = 1 + r^2 / fp^2
    lowest = (reference / high) ** 2
    if not 0 < ratio < 1:
        raise MeasurementError(f"the rise does not roll off from {reference:.4g} to {high:.4g} Hz "
                               f"(ratio {ratio:.4g})")
    if ratio <= lowest:
        raise MeasurementError(f"a rise ratio of {ratio:.4g} falls faster than one pole can give")
    return math.sqrt((ratio * high ** 2 - reference ** 2) / (1 - ratio))


def output_capacitance(ro, pole, load=LOAD_FARADS):
    if not (ro > 0 and pole > 0):
        raise MeasurementError(f"output resistance {ro:.4g} ohm or pole {pole:.4g} Hz not positive")
    co = 1 / (2 * math.pi * ro * pole) - load
    if co <= 0:
        raise MeasurementError(f"the output pole {pole / 1e6:.4g} MHz is faster than Ro with the "
                               f"load alone: the OTA sets it, and Ro with Co cannot stand for it")
    return co


def response_error_db(rise_model, rise_transistors):
    if not (rise_model > 0 and rise_transistors > 0):
        raise MeasurementError(f"rises of {rise_model:.4g} V (model) and {rise_transistors:.4g} V "
                               f"(transistors) are not both positive")
    return abs(10 * math.log10(rise_model / rise_transistors))


def write_parameters(path, values):
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"model parameters missing: {', '.join(missing)}")
    lines = []
    for name in PARAMETERS:
        value = float(values[name])
        if not math.isfinite(value):
            raise MeasurementError(f"model parameter {name} is {value}")
        lines.append(f"{name} = {value:.10g}\n")
    Path(path).write_text("".join(lines))


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read model parameters: {error}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        name, text_value = match.groups()
        if name not in PARAMETERS:
            raise MeasurementError(f"{path}:{number}: unknown model parameter {name}")
        if name in values:
            raise MeasurementError(f"{path}:{number}: {name} given twice")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {name} is not a number: "
                                   f"{text_value!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is {value}")
        values[name] = value

    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: model parameters missing: {', '.join(missing)}")
    return values


def model_card(values, gain_code=REFERENCE_CODE):
    if gain_code not in GAIN_CODES:
        raise MeasurementError(f"gain code {gain_code!r} is not an integer from 0 to 63")
    settings = " ".join(f"{name}={float(values[name]):.10g}" for name in PARAMETERS)
    return f".model {MODEL_NAME} {MODULE_NAME} {settings} gain_code={gain_code}"


def read_columns(path, columns):
    path = Path(path)
    try:
        lines = path.read_text().split("\n")
    except OSError as error:
        raise MeasurementError(f"cannot read simulation output: {error}") from error

    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not numeric: {line.strip()!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: expected {columns} finite numbers, "
                                   f"found {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no data")
    return np.array(rows)
