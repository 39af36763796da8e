import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

ONE_DB_LOAD = 1 - 10 ** (-1 / 20)  # c * p at the 1 dB point
MIN_DROP_DB = 1e-6  # smallest fitted drop at the top level taken as compression
REACH_DB = 3.0  # farthest that a fitted 1 dB point may lie above the top level
DUPLICATE_DB = 1e-6


class CompressionError(ValueError):
    pass


@dataclass(frozen=True)
class CompressionFit:
    ip1db_dbm: float
    lower_bound: bool  # no compression in the sweep, ip1db_dbm is its top level
    gain0_db: float
    c_per_mw: float
    residual_db: float  # rms over the points


def fit_compression(points):
    """Input 1 dB compression point from (input dBm, gain dB) points in any order.

    The gain is fitted as G0 + 20 log10(1 - c p), with p the input power in mW.
    The sweep's top level is returned as a lower bound unless the gain there
    has dropped from its peak and the fitted point lies at most REACH_DB above it.
    """
    levels, gains = _validate(points)
    powers = 10 ** (levels / 10)
    top = powers.max()

    # The fit runs on u = c * top, which must stay below 1 for the log to exist.
    def misfit(u):
        error = gains - 20 * np.log10(1 - u * powers / top)
        error = error - error.mean()
        return float(error @ error)

    # Coarse grid
    compressing = 1 - np.logspace(-12, 0, 241)
    expanding = -np.logspace(-12, 6, 181)
    grid = np.sort(np.concatenate((compressing, expanding)))
    values = [misfit(u) for u in grid]
    best = int(np.argmin(values))

    # Refinement
    lower = grid[max(best - 1, 0)]
    upper = grid[min(best + 1, len(grid) - 1)]
    refined = minimize_scalar(misfit, bounds=(lower, upper), method="bounded", options={"xatol": 1e-13})
    u = refined.x if refined.fun < values[best] else grid[best]

    c = float(u / top)
    gain0 = float(np.mean(gains - 20 * np.log10(1 - u * powers / top)))
    residual = math.sqrt(misfit(u) / len(levels))

    # Expansion gives a negative drop. A positive drop this small is rounding
    # in the gains, and its 1 dB point would lie some 60 dB beyond the sweep.
    drop_db = -20 * math.log10(1 - u)
    if drop_db < MIN_DROP_DB:
        return CompressionFit(float(levels.max()), True, gain0, c, residual)
    ip1db = 10 * math.log10(ONE_DB_LOAD / c)

    # Gain that rises before it falls fits a 1 dB point far past the sweep,
    # which is an extrapolation, not a measurement.
    top_gain = gains[np.argmax(levels)]
    if gains.max() - top_gain < MIN_DROP_DB or ip1db > levels.max() + REACH_DB:
        return CompressionFit(float(levels.max()), True, gain0, c, residual)
    return CompressionFit(ip1db, False, gain0, c, residual)


def _validate(points):
    try:
        points = list(points)
    except TypeError:
        raise CompressionError(f"compression points must be a sequence of pairs, got {points!r}") from None
    if len(points) < 3:
        raise CompressionError(f"three (input dBm, gain dB) points are needed, got {len(points)}")

    levels = []
    gains = []
    for index, point in enumerate(points, start=1):
        if point is None:
            raise CompressionError(f"point {index} is missing")
        try:
            level, gain = point
        except (TypeError, ValueError):
            raise CompressionError(f"point {index} is not an (input dBm, gain dB) pair: {point!r}") from None
        levels.append(_number(level, "input level", index))
        gains.append(_number(gain, "gain", index))

    ordered = sorted(levels)
    for low, high in zip(ordered, ordered[1:]):
        if high - low < DUPLICATE_DB:
            raise CompressionError(f"input level {low} dBm appears twice")
    return np.array(levels), np.array(gains)


def _number(value, name, index):
    if value is None:
        raise CompressionError(f"point {index} has no {name}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise CompressionError(f"point {index}: {name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise CompressionError(f"point {index}: {name} {value} is not finite")
    return value
