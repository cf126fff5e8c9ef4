import numpy as np
import pytest

from scord.errors import MeasurementError
from scord.spectrum import amplitude, amplitudes


def uneven_time(stop, step):
    rng = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(step * (0.5 + rng.random(int(2 * stop / step))))])
    return time[: np.searchsorted(time, stop) + 1]


def two_tone(time):
    phase = 2 * np.pi * 1e6 * time
    return (0.25 + 3e-3 * np.cos(2 * phase + 0.3) + 0.2e-3 * np.sin(4 * phase)
            + 1e-3 * np.cos(7 * phase))


def test_two_tone_amplitudes_and_ratio():
    time = uneven_time(2e-6, 1e-9)
    mean, second, fourth = amplitudes(time, two_tone(time), [0.0, 2e6, 4e6], 0.5e-6, 1.5e-6)
    assert mean == pytest.approx(0.25, rel=1e-6)
    assert second == pytest.approx(3e-3, rel=1e-4)
    assert fourth == pytest.approx(0.2e-3, rel=1e-3)
    assert 20 * np.log10(second / fourth) == pytest.approx(20 * np.log10(15), abs=0.01)


def test_window_at_rounding_of_printed_times_is_accepted():
    time = uneven_time(2e-6, 1e-9)
    value = amplitude(time, two_tone(time), 2e6, 0.5e-6, 1.5e-6 * (1 + 1e-9))
    assert value == pytest.approx(3e-3, rel=1e-4)


@pytest.mark.parametrize("frequencies", [[2e6, 3.3e6], [0.5e6]])
def test_window_of_broken_periods_is_refused(frequencies):
    time = uneven_time(2e-6, 1e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        amplitudes(time, two_tone(time), frequencies, 0.5e-6, 1.5e-6)


def test_window_past_data_is_refused():
    time = uneven_time(2e-6, 1e-9)
    with pytest.raises(MeasurementError, match="runs past the data"):
        amplitude(time, two_tone(time), 2e6, 1.5e-6, 2.5e-6)
