import math
from dataclasses import dataclass

import numpy as np

from scord.errors import MeasurementError

REFERENCE_DBM = -30.0
ERROR_TOP_DBM = -10.0
LIMIT_DB = 1.0
NOISE_FACTOR = math.sqrt(10)
MATCH_DB = 1e-3


@dataclass(frozen=True)
class SquareLaw:
    p_dbm: np.ndarray
    rise: np.ndarray
    error_db: np.ndarray
    worst_error_db: float
    p_hi_dbm: float
    p_hi_bound: bool
    p_lo_dbm: float
    p_lo_source: str
    noise_level: float

    @property
    def p_lo_bound(self):
        return self.p_lo_source == "sweep bottom"

    @property
    def range_db(self):
        return self.p_hi_dbm - self.p_lo_dbm


def point_at(p_dbm, target_dbm):
    matches = np.flatnonzero(np.abs(np.asarray(p_dbm) - target_dbm) <= MATCH_DB)
    if len(matches) == 0:
        raise MeasurementError(f"the sweep has no point at {target_dbm:g} dBm")
    return int(matches[0])


def law_error(p_dbm, rise):
    p_dbm = np.asarray(p_dbm, dtype=float)
    rise = np.asarray(rise, dtype=float)
    reference = point_at(p_dbm, REFERENCE_DBM)
    if rise[reference] <= 0:
        raise MeasurementError(f"dV at {REFERENCE_DBM:g} dBm is {rise[reference]:.4g} V, "
                               f"not positive")

    error = np.full(len(rise), np.nan)
    positive = rise > 0
    error[positive] = (10 * np.log10(rise[positive] / rise[reference])
                       - (p_dbm[positive] - p_dbm[reference]))
    return error


def top_of_law(p_dbm, rise):
    p_dbm, rise = _sorted_sweep(p_dbm, rise)
    error = law_error(p_dbm, rise)
    return _upper_limit(p_dbm, error, point_at(p_dbm, REFERENCE_DBM))


def analyse(p_dbm, rise, noise_rms):
    p_dbm, rise = _sorted_sweep(p_dbm, rise)
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise MeasurementError(f"rms output noise is {noise_rms:.4g} V, not positive")

    error = law_error(p_dbm, rise)
    reference = point_at(p_dbm, REFERENCE_DBM)
    level = NOISE_FACTOR * noise_rms
    p_hi, p_hi_bound = _upper_limit(p_dbm, error, reference)
    p_lo, p_lo_source = _lower_limit(p_dbm, rise, error, reference, level)

    return SquareLaw(
        p_dbm=p_dbm,
        rise=rise,
        error_db=error,
        worst_error_db=_worst_error(p_dbm, rise, error),
        p_hi_dbm=p_hi,
        p_hi_bound=p_hi_bound,
        p_lo_dbm=p_lo,
        p_lo_source=p_lo_source,
        noise_level=level,
    )


def _sorted_sweep(p_dbm, rise):
    p_dbm = np.asarray(p_dbm, dtype=float)
    rise = np.asarray(rise, dtype=float)
    if p_dbm.shape != rise.shape or p_dbm.ndim != 1:
        raise MeasurementError("power and dV sweeps differ in length")

    order = np.argsort(p_dbm, kind="stable")
    p_dbm, rise = p_dbm[order], rise[order]
    if np.any(np.diff(p_dbm) <= MATCH_DB):
        raise MeasurementError("the sweep repeats an input power")
    return p_dbm, rise


def _worst_error(p_dbm, rise, error):
    if p_dbm[-1] < ERROR_TOP_DBM - MATCH_DB:
        raise MeasurementError(f"the sweep stops at {p_dbm[-1]:g} dBm, below {ERROR_TOP_DBM:g} dBm")

    inside = (p_dbm >= REFERENCE_DBM - MATCH_DB) & (p_dbm <= ERROR_TOP_DBM + MATCH_DB)
    for power, value in zip(p_dbm[inside], rise[inside]):
        if value <= 0:
            raise MeasurementError(f"dV at {power:g} dBm is {value:.4g} V, not positive")
    return float(np.max(np.abs(error[inside])))


def _upper_limit(p_dbm, error, reference):
    for index in range(reference + 1, len(p_dbm)):
        if not math.isfinite(error[index]):
            raise MeasurementError(f"dV at {p_dbm[index]:g} dBm is not positive")
        if abs(error[index]) > LIMIT_DB:
            return _law_crossing(p_dbm, error, index - 1, index), False
    return float(p_dbm[-1]), True


def _lower_limit(p_dbm, rise, error, reference, level):
    if rise[reference] <= level:
        return _noise_point_above(p_dbm, rise, reference, level), "noise"

    for index in range(reference - 1, -1, -1):
        law_passed = abs(error[index]) > LIMIT_DB
        noise_reached = rise[index] <= level
        if not (law_passed or noise_reached):
            continue

        # both limits can fall in one step, and going down the higher one is met first
        candidates = []
        if noise_reached:
            candidates.append((_noise_crossing(p_dbm, rise, index, index + 1, level), "noise"))
        if law_passed:
            candidates.append((_law_crossing(p_dbm, error, index + 1, index), "law error"))
        return max(candidates, key=lambda candidate: candidate[0])

    return float(p_dbm[0]), "sweep bottom"


def _noise_point_above(p_dbm, rise, reference, level):
    for index in range(reference + 1, len(p_dbm)):
        if rise[index] > level:
            return _noise_crossing(p_dbm, rise, index - 1, index, level)
    raise MeasurementError(f"dV never rises above the noise level ({level:.4g} V)")


def _law_crossing(p_dbm, error, inside, outside):
    # interpolate e itself, because |e| bends where e changes sign inside the step
    limit = math.copysign(LIMIT_DB, error[outside])
    return _interpolate(p_dbm[inside], error[inside], p_dbm[outside], error[outside], limit)


def _noise_crossing(p_dbm, rise, first, second, level):
    for index in (first, second):
        if rise[index] <= 0:
            raise MeasurementError(f"dV at {p_dbm[index]:g} dBm is not positive, so the noise "
                                   f"point next to it cannot be placed in dB")
    return _interpolate(p_dbm[first], 10 * math.log10(rise[first]),
                        p_dbm[second], 10 * math.log10(rise[second]),
                        10 * math.log10(level))


def _interpolate(x0, y0, x1, y1, y):
    return float(x0 + (x1 - x0) * (y - y0) / (y1 - y0))
