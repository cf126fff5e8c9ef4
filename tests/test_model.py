import math
import os

import numpy as np
import pytest

from scord.errors import MeasurementError
from scord.fit import fit_law
from scord.model import (PARAMETERS, compiled_model, corner_frequency, coupler_capacitance,
                         coupler_loss, input_pole,
                         gain_at, instantaneous_law, mean_rise, model_card, model_coefficients,
                         output_time_constant,
                         output_capacitance, read_parameters, response_error_db, settle_time,
                         write_parameters)
from scord.source import emf_half_volts

LEVELS_DBM = np.array([-30.0, -25.0, -20.0, -15.0, -10.0])

VALUES = {
    "alpha2": 1.68,
    "alpha4": -0.377,
    "gain": 5.03,
    "gain_slope": 0.0107,
    "out_zero": 0.2405,
    "supply": 1.2,
    "cc": 1.38e-11,
    "input_pole": 2.25e10,
    "carrier_pole": 3.21e8,
    "ro": 2167.6,
    "co": 1.58e-12,
    "co_slope": 2.1e-14,
    "headroom": 0.08,
    "headroom_slope": 1.4e-3,
}


def parameter_text(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    write_parameters(path, VALUES)
    values = read_parameters(path)
    assert set(values) == set(PARAMETERS)
    for name in PARAMETERS:
        assert values[name] == pytest.approx(VALUES[name], rel=1e-9)


def test_model_card_names_every_parameter():
    card = model_card(VALUES)
    assert card.startswith(".model scord_model scord ")
    for name in PARAMETERS:
        assert f" {name}=" in card
    assert card.endswith(" gain_code=32")
    assert model_card(VALUES, 48).endswith(" gain_code=48")


@pytest.mark.parametrize("code", [-1, 64, 32.5, "32"])
def test_model_card_refuses_a_code_outside_the_range(code):
    with pytest.raises(MeasurementError, match="gain code"):
        model_card(VALUES, code)


def test_gain_and_time_constant_follow_the_code():
    assert gain_at(VALUES, 0) == pytest.approx(5.03)
    assert gain_at(VALUES, 63) == pytest.approx(5.03 * (1 + 63 * 0.0107))
    assert output_time_constant(VALUES, 48) == pytest.approx(2167.6 * (1.58e-12 + 48 * 2.1e-14 + 2e-12))


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        read_parameters(tmp_path / "model_params.txt")


@pytest.mark.parametrize("line", ["alpha2 11.4", "alpha2 = 11.4 V", "alpha2 = eleven",
                                  "alpha2 = nan", "= 11.4"])
def test_garbled_line(tmp_path, line):
    values = dict(VALUES)
    del values["alpha2"]
    path = tmp_path / "model_params.txt"
    path.write_text(parameter_text(values) + line + "\n")
    with pytest.raises(MeasurementError):
        read_parameters(path)


def test_missing_parameter(tmp_path):
    values = dict(VALUES)
    del values["carrier_pole"]
    path = tmp_path / "model_params.txt"
    path.write_text(parameter_text(values))
    with pytest.raises(MeasurementError, match="carrier_pole"):
        read_parameters(path)


def test_repeated_and_unknown_parameters(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text(parameter_text(VALUES) + "alpha2 = 11.4\n")
    with pytest.raises(MeasurementError, match="twice"):
        read_parameters(path)
    path.write_text(parameter_text(VALUES) + "alpha6 = 1\n")
    with pytest.raises(MeasurementError, match="unknown"):
        read_parameters(path)


def test_writer_needs_every_parameter(tmp_path):
    values = dict(VALUES)
    del values["ro"]
    with pytest.raises(MeasurementError, match="ro"):
        write_parameters(tmp_path / "model_params.txt", values)


def test_coefficients_from_a_falling_detector_node():
    # VS - VR falls by 1.67 A^2 - 0.37 A^4, and the amplifier gives OUT = V0 + G (VR - VS)
    node_alpha2, node_alpha4, gain = -1.67, 0.37, 6.82
    amplitude = emf_half_volts(LEVELS_DBM)
    rise = node_alpha2 * amplitude ** 2 + node_alpha4 * amplitude ** 4
    fit = fit_law(LEVELS_DBM, amplitude, rise)

    coefficients = model_coefficients(fit, gain)
    assert coefficients.alpha2 == pytest.approx(11.3894, rel=1e-6)
    assert coefficients.alpha4 == pytest.approx(-2.5234, rel=1e-6)
    assert coefficients.ratio == pytest.approx(-0.37 / 1.67, rel=1e-6)

    out_rise = gain * -rise
    assert mean_rise(coefficients.alpha2, coefficients.alpha4, amplitude) == pytest.approx(out_rise,
                                                                                          rel=1e-9)


def test_coefficients_refuse_a_rising_node_or_bad_gain():
    amplitude = emf_half_volts(LEVELS_DBM)
    fit = fit_law(LEVELS_DBM, amplitude, 1.67 * amplitude ** 2)
    with pytest.raises(MeasurementError, match="does not rise"):
        model_coefficients(fit, 6.82)
    with pytest.raises(MeasurementError, match="gain"):
        model_coefficients(fit, -6.82)


@pytest.mark.parametrize("alpha2, alpha4", [(11.4, -2.56), (11.4, 0.0), (0.0, 5.0)])
def test_instantaneous_law_has_the_sine_mean(alpha2, alpha4):
    # 2 a2 cos^2 averages to a2, and 8/3 a4 cos^4 to a4
    amplitude = 0.0447
    phase = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    mean = np.mean(instantaneous_law(alpha2, alpha4, amplitude * np.cos(phase)))
    assert mean == pytest.approx(alpha2 * amplitude ** 2 + alpha4 * amplitude ** 4, rel=1e-12)


def test_instantaneous_law_factors():
    assert instantaneous_law(1.0, 0.0, 1.0) == pytest.approx(2.0)
    assert instantaneous_law(0.0, 1.0, 1.0) == pytest.approx(8 / 3)


def one_pole(frequency, pole, scale=3.0):
    return scale / np.sqrt(1 + (frequency / pole) ** 2)


def test_corner_frequency_of_one_pole():
    frequency = np.logspace(3, 9, 241)
    assert corner_frequency(frequency, one_pole(frequency, 20e6)) == pytest.approx(20e6, rel=2e-3)


def test_corner_frequency_needs_a_corner():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasurementError, match="within 3 dB"):
        corner_frequency(frequency, one_pole(frequency, 20e6))


def test_input_pole_of_one_pole():
    ratio = (1 + (1.9e9 / 14e9) ** 2) / (1 + (10.5e9 / 14e9) ** 2)
    assert input_pole(ratio) == pytest.approx(14e9, rel=1e-9)
    # a slower pole gives a deeper drop
    assert input_pole(ratio * 0.9) < 14e9


@pytest.mark.parametrize("ratio", [1.0, 1.2, 0.0, -0.5, (1.9 / 10.5) ** 2, 0.01])
def test_input_pole_needs_a_one_pole_roll_off(ratio):
    with pytest.raises(MeasurementError):
        input_pole(ratio)


def test_output_capacitance():
    co = output_capacitance(2000.0, 1 / (2 * math.pi * 2000.0 * 3e-12))
    assert co == pytest.approx(1e-12, rel=1e-9)
    with pytest.raises(MeasurementError, match="faster"):
        output_capacitance(2000.0, 100e6)


def test_response_error():
    assert response_error_db(2e-2, 1e-2) == pytest.approx(10 * math.log10(2))
    assert response_error_db(1e-2, 2e-2) == pytest.approx(10 * math.log10(2))
    with pytest.raises(MeasurementError):
        response_error_db(-1e-3, 1e-2)


def test_compiled_model_missing_or_stale(tmp_path):
    source = tmp_path / "scord.va"
    osdi = tmp_path / "scord.osdi"
    source.write_text("module scord; endmodule\n")
    with pytest.raises(MeasurementError, match="missing"):
        compiled_model(source, osdi)

    osdi.write_bytes(b"")
    os.utime(osdi, (1000, 1000))
    with pytest.raises(MeasurementError, match="older"):
        compiled_model(source, osdi)

    os.utime(osdi, None)
    os.utime(source, (1000, 1000))
    assert compiled_model(source, osdi) == osdi


def test_settle_time_floor_and_rounding():
    assert settle_time(1e-9) == pytest.approx(60e-9)
    assert settle_time(7.77e-9) == pytest.approx(63e-9)
    assert settle_time(10e-9) == pytest.approx(80e-9)


def test_coupler_from_the_pin_beside_the_source():
    # 50 ohm termination behind 14 pF, in parallel with the source's 50 ohm
    frequency = 100e6
    termination = 50 + 1 / (2j * math.pi * frequency * 14e-12)
    pin = 1 / (1 / termination + 1 / 50)
    assert coupler_capacitance(pin, frequency) == pytest.approx(14e-12, rel=1e-9)
    with pytest.raises(MeasurementError, match="not a coupler"):
        coupler_capacitance(1 / (1 / (50 + 30j) + 1 / 50), frequency)
    with pytest.raises(MeasurementError):
        coupler_capacitance(50.0, frequency)


def test_coupler_loss():
    # 1/(2 pi 1.9 GHz 10 pF 100 ohm) = 0.083766, so the power ratio is 1/1.0070167
    assert coupler_loss(1.9e9, 10e-12) == pytest.approx(1 / 1.0070167, rel=1e-6)
    assert coupler_loss(10.5e9, 10e-12) > coupler_loss(1.9e9, 10e-12)
