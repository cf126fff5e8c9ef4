import math
from dataclasses import dataclass

import numpy as np

from scord.errors import MeasurementError


@dataclass(frozen=True)
class LawFit:
    alpha2: float
    alpha4: float

    @property
    def ratio(self):
        return self.alpha4 / self.alpha2

    @property
    def v1db(self):
        return v1db(self.alpha2, self.alpha4)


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
    return LawFit(float(alpha2), float(alpha4))


def v1db(alpha2, alpha4):
    if alpha2 <= 0:
        raise MeasurementError(f"alpha2 = {alpha2:.4g} V/V^2, the output does not rise")
    if alpha4 == 0:
        return math.inf
    return 2 * math.sqrt(alpha2 / (3 * abs(alpha4)) * (1 - 10 ** (-1 / 10)))
