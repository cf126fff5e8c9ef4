import math

import numpy as np
import pytest

from scord.errors import MeasurementError
from scord.fit import fit_law, fit_line, tone_ratio, v1db
from scord.source import emf_half_volts

P_DBM = np.arange(-40.0, 1.0, 2.0)


def test_source_amplitude():
    assert emf_half_volts([-10, -20, -30]) == pytest.approx([0.14142, 0.044721, 0.014142], rel=1e-4)


@pytest.mark.parametrize("alpha4", [-24.0, 3.0])
def test_fit_recovers_both_terms(alpha4):
    amplitude = emf_half_volts(P_DBM)
    rise = 4.0 * amplitude ** 2 + alpha4 * amplitude ** 4
    fit = fit_law(P_DBM, amplitude, rise)
    assert fit.alpha2 == pytest.approx(4.0, rel=1e-9)
    assert fit.alpha4 == pytest.approx(alpha4, rel=1e-6)
    assert fit.ratio == pytest.approx(alpha4 / 4.0, rel=1e-6)
    assert math.copysign(1, fit.ratio) == math.copysign(1, alpha4)


def test_fit_uses_only_selected_points():
    amplitude = emf_half_volts(P_DBM)
    rise = 4.0 * amplitude ** 2 - 24.0 * amplitude ** 4
    outside = (P_DBM < -30) | (P_DBM > -10)
    rise[outside] *= 3
    fit = fit_law(P_DBM, amplitude, rise)
    assert fit.alpha2 == pytest.approx(4.0, rel=1e-9)
    assert fit.alpha4 == pytest.approx(-24.0, rel=1e-6)


def test_fit_needs_two_points():
    amplitude = emf_half_volts(P_DBM)
    with pytest.raises(MeasurementError, match="fewer than two"):
        fit_law(P_DBM, amplitude, amplitude ** 2, p_min=-11, p_max=-9)


def test_v1db():
    # 2 * sqrt(4 / 72 * (1 - 10^-0.1)) = 2 * sqrt(0.0114262)
    assert v1db(4.0, -24.0) == pytest.approx(0.213787, rel=1e-5)
    assert v1db(4.0, 24.0) == v1db(4.0, -24.0)
    assert v1db(4.0, 0.0) == math.inf


def test_v1db_needs_a_rise():
    with pytest.raises(MeasurementError, match="does not rise"):
        v1db(-4.0, -24.0)


def test_fit_uncertainty_from_the_residual():
    amplitude = emf_half_volts(P_DBM)
    clean = 4.0 * amplitude ** 2 - 24.0 * amplitude ** 4
    assert fit_law(P_DBM, amplitude, clean).alpha4_sigma == pytest.approx(0, abs=1e-6)

    # alternating 1 uV errors on the eleven points from -30 to -10 dBm
    wobble = 1e-6 * (-1.0) ** np.arange(len(P_DBM))
    fit = fit_law(P_DBM, amplitude, clean + wobble)
    assert 0.001 < fit.alpha4_sigma < 1.0
    assert fit_law(P_DBM, amplitude, clean + 10 * wobble).alpha4_sigma == pytest.approx(
        10 * fit.alpha4_sigma, rel=1e-6)
    # two points leave nothing to judge the residual by
    assert math.isnan(fit_law([-30, -10], amplitude[[5, 15]], clean[[5, 15]]).alpha4_sigma)


def envelope_rise(alpha2, alpha4, amplitude, offset, time):
    envelope = 2 * amplitude * np.abs(np.cos(2 * np.pi * offset * time))
    return 0.7 + alpha2 * envelope ** 2 + alpha4 * envelope ** 4


@pytest.mark.parametrize("alpha4", [-0.3, 0.2])
def test_tone_ratio_recovers_the_law(alpha4):
    time = np.linspace(0, 700e-9, 70001)
    rise = envelope_rise(1.7, alpha4, 0.0447, 1e6, time)
    ratio = tone_ratio(time, rise, 150e-9, 650e-9, 1e6, 0.0447)
    assert ratio == pytest.approx(alpha4 / 1.7, rel=1e-4)


def test_tone_ratio_needs_whole_periods_and_a_rise():
    time = np.linspace(0, 700e-9, 70001)
    rise = envelope_rise(1.7, -0.3, 0.0447, 1e6, time)
    with pytest.raises(MeasurementError, match="whole"):
        tone_ratio(time, rise, 150e-9, 600e-9, 1e6, 0.0447)
    with pytest.raises(MeasurementError, match="past"):
        tone_ratio(time, rise, 250e-9, 750e-9, 1e6, 0.0447)
    with pytest.raises(MeasurementError, match="not a rise"):
        tone_ratio(time, -rise, 150e-9, 650e-9, 1e6, 0.0447)


def test_line_through_three_codes():
    line = fit_line([0, 32, 63], [5.03, 6.77, 8.44])
    assert line.slope == pytest.approx((8.44 - 5.03) / 63, rel=0.01)
    assert line.at(32) == pytest.approx(6.77, abs=line.residual + 1e-12)
    assert fit_line([0, 32, 63], [1.0, 2.0, 3.0 - 1 / 32]).residual == pytest.approx(0, abs=1e-12)
    assert fit_line([0, 32, 63], [5.0, 6.0, 8.0]).residual > 0.1


def test_line_needs_two_abscissae():
    with pytest.raises(MeasurementError):
        fit_line([32, 32], [6.77, 6.78])
    with pytest.raises(MeasurementError):
        fit_line([0, 32], [5.03, math.nan])
