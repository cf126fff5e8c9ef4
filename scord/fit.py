import math
from dataclasses import dataclass

import numpy as np

from scord.errors import MeasurementError


@dataclass(frozen=True)
class LawFit:
    alpha2: float
    alpha4: float
    alpha4_sigma: float = math.nan

    @property
    def ratio(self):
        return self.alpha4 / self.alpha2

    @property
    def v1db(self):
        return v1db(self.alpha2, self.alpha4)


@dataclass(frozen=True)
class LineFit:
    intercept: float
    slope: float
    residual: float

    def at(self, x):
        return self.intercept + self.slope * x


def fit_line(x, y):
    """Least-squares line through the points, with the largest residual."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or len(np.unique(x)) < 2 or len(x) != len(y):
        raise MeasurementError("a line needs two or more points at different abscissae")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point of the line is not finite")
    slope, intercept = np.polyfit(x, y, 1)
    residual = np.max(np.abs(y - (intercept + slope * x)))
    return LineFit(float(intercept), float(slope), float(residual))


def fit_law(p_dbm, amplitude, rise, p_min=-30.0, p_max=-10.0):
    p_dbm, amplitude, rise = (np.asarray(values, dtype=float)
                              for values in (p_dbm, amplitude, rise))
    selected = (p_dbm >= p_min - 1e-9) & (p_dbm <= p_max + 1e-9)
    if np.count_nonzero(selected) < 2:
        raise MeasurementError(f"fewer than two sweep points from {p_min:g} to {p_max:g} dBm")

    square = amplitude[selected] ** 2
    basis = np.column_stack([square, square ** 2])

    # scale the columns first because a^4 is orders of magnitude below a^2
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise MeasurementError("zero input amplitude in the fitted points")
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, rise[selected], rcond=None)
    if rank < 2:
        raise MeasurementError("fitted points do not separate the a^2 and a^4 terms")

    alpha2, alpha4 = solution / scale
    if alpha2 == 0:
        raise MeasurementError("fitted alpha2 is zero")

    # standard error of alpha4 from the residual, where there are points to spare
    sigma = math.nan
    spare = np.count_nonzero(selected) - 2
    if spare > 0:
        residual = rise[selected] - basis @ (solution / scale)
        variance = np.sum(residual ** 2) / spare
        covariance = np.linalg.inv((basis / scale).T @ (basis / scale)) * variance
        sigma = math.sqrt(covariance[1, 1]) / scale[1]
    return LawFit(float(alpha2), float(alpha4), float(sigma))


def tone_ratio(time, rise, start, stop, offset_hz, amplitude):
    """alpha4/alpha2 from the 2fm and 4fm lines of the rise under two tones of equal amplitude.

    The tones sit at the carrier -+ offset_hz, so the envelope 2a |cos(2 pi fm t)| peaks at t = 0.
    The law's rise a2 E^2 + a4 E^4 then holds 2 a2 a^2 + 8 a4 a^4 at 2fm and 2 a4 a^4 at 4fm,
    both as cosines from t = 0.
    """
    time, rise = np.asarray(time, dtype=float), np.asarray(rise, dtype=float)
    duration = stop - start
    periods = 2 * offset_hz * duration
    if not duration > 0 or abs(periods - round(periods)) > 1e-6 * periods or round(periods) < 1:
        raise MeasurementError(f"window of {duration:.9g} s holds {periods:.9g} envelope periods, "
                               f"not a whole number")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window [{start:.9g}, {stop:.9g}] s runs past the data")
    if not amplitude > 0:
        raise MeasurementError(f"tone amplitude {amplitude:.4g} V is not positive")

    count = max(8192, 4 * np.count_nonzero((time >= start) & (time <= stop)))
    grid = start + duration * np.arange(count) / count
    samples = np.interp(grid, time, rise)
    second, fourth = (2 * np.mean(samples * np.cos(2 * np.pi * n * offset_hz * grid)) for n in (2, 4))
    if not second > 0:
        raise MeasurementError(f"the 2fm line of the rise is {second:.4g} V, not a rise")
    ratio = fourth / second
    if abs(4 * ratio) >= 1:
        raise MeasurementError(f"4fm over 2fm is {ratio:.4g}, beyond the fourth-order law")
    return ratio / (amplitude ** 2 * (1 - 4 * ratio))


def v1db(alpha2, alpha4):
    if alpha2 <= 0:
        raise MeasurementError(f"alpha2 = {alpha2:.4g} V/V^2, the output does not rise")
    if alpha4 == 0:
        return math.inf
    return 2 * math.sqrt(alpha2 / (3 * abs(alpha4)) * (1 - 10 ** (-1 / 10)))
