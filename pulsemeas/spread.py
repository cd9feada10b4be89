import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    low: float
    high: float

    @property
    def minus_3sigma(self):
        return self.mean - 3 * self.sigma

    @property
    def plus_3sigma(self):
        return self.mean + 3 * self.sigma


def spread(values):
    """Mean, sample standard deviation and extremes of a set of mismatch samples."""
    data = np.asarray(values, dtype=float)
    if data.ndim != 1 or data.size < 2:
        raise ValueError(f"need at least two samples, got {data.size}")
    if not np.all(np.isfinite(data)):
        raise ValueError("a sample is not a finite number")
    sigma = float(np.std(data, ddof=1))
    return Spread(int(data.size), float(np.mean(data)), sigma, float(np.min(data)), float(np.max(data)))


def within(value, low=None, high=None):
    """True when value lies inside the given bounds; a bound left out is open."""
    if not math.isfinite(value):
        return False
    return (low is None or value >= low) and (high is None or value <= high)
