import math

import numpy as np
import pytest

from scord.errors import MeasurementError
from scord.sqlaw import analyse, law_error, top_of_law

P_DBM = np.arange(-40.0, 1.0, 2.0)
RISE_M30 = 1e-3
QUIET = 1e-9


def sweep(errors):
    law = np.array([errors.get(power, 0.0) for power in P_DBM])
    return RISE_M30 * 10 ** ((P_DBM + 30 + law) / 10)


def test_law_error_is_in_power_decibels():
    rise = sweep({-20.0: 0.5})
    assert law_error(P_DBM, rise)[P_DBM == -20.0] == pytest.approx([0.5])
    rise[P_DBM == -20.0] *= 2
    assert law_error(P_DBM, rise)[P_DBM == -20.0] == pytest.approx([0.5 + 10 * math.log10(2)])


def test_hand_compression():
    # dV = a^2 (1 - x) with x = a^2 / A^2, a^2 = 0.2 * 10^(P / 10) and A^2 = 0.25 V^2.
    # e passes -1 dB where 1 - x = 10^-0.1 (1 - x30).
    p_dbm = np.arange(-40.0, 0.001, 0.05)
    square = 0.2 * 10 ** (p_dbm / 10)
    rise = square * (1 - square / 0.25)
    x30 = 2e-4 / 0.25
    x_hi = 1 - 10 ** -0.1 * (1 - x30)
    p_hi = 10 * math.log10(x_hi * 0.25 / 0.2)
    e_m10 = 10 * math.log10((1 - 0.02 / 0.25) / (1 - x30))

    law = analyse(p_dbm, rise, QUIET)
    assert p_hi == pytest.approx(-5.886, abs=1e-3)
    assert law.p_hi_dbm == pytest.approx(p_hi, abs=0.01)
    assert not law.p_hi_bound
    assert law.worst_error_db == pytest.approx(-e_m10, abs=1e-6)
    assert law.worst_error_db == pytest.approx(0.359, abs=1e-3)
    assert law.p_lo_bound
    assert law.range_db == pytest.approx(p_hi + 40, abs=0.01)


def test_sweep_that_never_passes_one_db_gives_a_bound():
    law = analyse(P_DBM, sweep({-10.0: 0.3, -4.0: 0.8, 0.0: 0.95}), QUIET)
    assert law.p_hi_dbm == 0.0
    assert law.p_hi_bound
    assert law.worst_error_db == pytest.approx(0.3)


@pytest.mark.parametrize("errors, worst", [
    ({-20.0: 0.4, -14.0: -0.6}, 0.6),
    ({-20.0: -0.6, -14.0: 0.4}, 0.6),
    ({-20.0: -0.4, -14.0: 0.6}, 0.6),
    ({-20.0: 0.6, -14.0: -0.4}, 0.6),
])
def test_worst_error_is_the_largest_magnitude(errors, worst):
    errors.update({-32.0: 0.9, -8.0: -0.95})
    assert analyse(P_DBM, sweep(errors), QUIET).worst_error_db == pytest.approx(worst)


@pytest.mark.parametrize("errors, p_hi", [
    ({-14.0: 1.2, -8.0: -3.0}, -16 + 2 / 1.2),
    ({-14.0: -3.0, -8.0: 1.2}, -16 + 2 / 3.0),
    ({-16.0: 0.5, -14.0: -1.5}, -14.5),
    ({-16.0: -0.5, -14.0: 1.5}, -14.5),
])
def test_upper_limit_is_the_first_crossing(errors, p_hi):
    law = analyse(P_DBM, sweep(errors), QUIET)
    assert law.p_hi_dbm == pytest.approx(p_hi)
    assert not law.p_hi_bound


@pytest.mark.parametrize("errors, p_lo", [
    ({-34.0: 1.2, -38.0: -3.0}, -32 - 2 / 1.2),
    ({-34.0: -3.0, -38.0: 1.2}, -32 - 2 / 3.0),
])
def test_lower_law_limit_is_the_first_crossing_going_down(errors, p_lo):
    law = analyse(P_DBM, sweep(errors), QUIET)
    assert law.p_lo_dbm == pytest.approx(p_lo)
    assert law.p_lo_source == "law error"


def noise_at(level_db):
    return RISE_M30 * 10 ** (level_db / 10) / math.sqrt(10)


@pytest.mark.parametrize("errors, noise, p_lo, source", [
    ({-38.0: -2.0, -40.0: -4.0}, noise_at(-5.0), -35.0, "noise"),
    ({-34.0: -2.0, -36.0: -2.0, -38.0: -2.0, -40.0: -2.0}, noise_at(-9.0), -33.0, "law error"),
    ({-34.0: -2.0}, noise_at(-3.0), -32.5, "noise"),
    ({-34.0: -2.0}, noise_at(-5.0), -33.0, "law error"),
])
def test_lower_limit_is_the_higher_of_noise_and_law(errors, noise, p_lo, source):
    law = analyse(P_DBM, sweep(errors), noise)
    assert law.p_lo_dbm == pytest.approx(p_lo)
    assert law.p_lo_source == source
    assert not law.p_lo_bound


def test_noise_above_the_reference_point():
    law = analyse(P_DBM, sweep({}), noise_at(2.0))
    assert law.p_lo_dbm == pytest.approx(-28.0)
    assert law.p_lo_source == "noise"


def test_lower_limit_bound_and_range():
    law = analyse(P_DBM, sweep({-16.0: 0.5, -14.0: -1.5}), QUIET)
    assert law.p_lo_dbm == -40.0
    assert law.p_lo_bound
    assert law.range_db == pytest.approx(25.5)


def test_reference_point_is_required():
    with pytest.raises(MeasurementError, match="no point at -30 dBm"):
        analyse(P_DBM + 1, sweep({}), QUIET)


def test_falling_output_inside_the_error_span_fails():
    rise = sweep({})
    rise[P_DBM == -20.0] = -1e-4
    with pytest.raises(MeasurementError, match="-20 dBm"):
        analyse(P_DBM, rise, QUIET)


def test_noise_must_be_positive():
    with pytest.raises(MeasurementError, match="noise"):
        analyse(P_DBM, sweep({}), 0.0)


def test_top_of_law_on_a_compressing_polynomial():
    # rise = a2 A^2 (1 + r A^2) with r < 0, so e(P) = 10 log10((1 + r A^2) / (1 + r A30^2)) and
    # the -1 dB point is where 1 + r A^2 = 10^-0.1 (1 + r A30^2)
    ratio = -9.0
    p_dbm = np.arange(-40.0, 5.01, 0.5)
    square = 0.8 * 10 ** (p_dbm / 10) / 4
    rise = 11.0 * square * (1 + ratio * square)
    reference = 0.8 * 10 ** (-3.0) / 4
    square_hi = (10 ** -0.1 * (1 + ratio * reference) - 1) / ratio
    expected = 10 * math.log10(4 * square_hi / 0.8)
    top, bound = top_of_law(p_dbm[::-1], rise[::-1])
    assert not bound
    assert top == pytest.approx(expected, abs=0.02)


def test_top_of_law_bound_at_the_sweep_top():
    p_dbm = np.arange(-40.0, -9.9, 2.0)
    top, bound = top_of_law(p_dbm, 1e-3 * 10 ** (p_dbm / 10))
    assert bound and top == -10.0
