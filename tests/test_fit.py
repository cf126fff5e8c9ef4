import math

import numpy as np
import pytest

from scord.errors import MeasurementError
from scord.fit import fit_law, v1db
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
