import numpy as np

from scord.errors import MeasurementError

PERIOD_TOLERANCE = 1e-6
MINIMUM_POINTS = 8192


def amplitudes(time, values, frequencies, t0, t1):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    duration = t1 - t0
    _check_window(time, duration, t0, t1)
    for frequency in frequencies:
        _check_whole_periods(frequency, duration)

    grid, samples = _resample(time, values, t0, duration)
    return [_component(grid, samples, frequency) for frequency in frequencies]


def amplitude(time, values, frequency, t0, t1):
    return amplitudes(time, values, [frequency], t0, t1)[0]


def _check_window(time, duration, t0, t1):
    if not duration > 0:
        raise MeasurementError(f"window [{t0:.9g}, {t1:.9g}] s is empty")
    slack = PERIOD_TOLERANCE * duration
    if t0 < time[0] - slack or t1 > time[-1] + slack:
        raise MeasurementError(f"window [{t0:.9g}, {t1:.9g}] s runs past the data "
                               f"[{time[0]:.9g}, {time[-1]:.9g}] s")


def _check_whole_periods(frequency, duration):
    if frequency < 0:
        raise MeasurementError(f"negative frequency {frequency:g} Hz")
    periods = frequency * duration
    whole = round(periods)
    if abs(periods - whole) > PERIOD_TOLERANCE * periods or (frequency > 0 and whole == 0):
        raise MeasurementError(f"window of {duration:.9g} s holds {periods:.9g} periods of "
                               f"{frequency:g} Hz, not a whole number")


def _resample(time, values, t0, duration):
    inside = np.count_nonzero((time >= t0) & (time <= t0 + duration))
    count = max(MINIMUM_POINTS, 4 * inside)
    grid = t0 + duration * np.arange(count) / count
    return grid, np.interp(grid, time, values)


def _component(grid, samples, frequency):
    if frequency == 0:
        return float(np.mean(samples))
    phasor = np.mean(samples * np.exp(-2j * np.pi * frequency * (grid - grid[0])))
    return float(2 * abs(phasor))
