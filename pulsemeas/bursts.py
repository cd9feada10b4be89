import numpy as np


def bursts(t, v, level, gap):
    """Start, end and peak |v| of every burst of |v| above level.

    Runs above the level that are less than gap apart belong to one burst, so
    the zero crossings of a carrier do not split a pulse. Start and end are
    the first and last samples above the level.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length, at least 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    if level <= 0 or gap <= 0:
        raise ValueError("level and gap must be positive")

    above = np.flatnonzero(np.abs(v) > level)
    if above.size == 0:
        return []

    # GROUP RUNS
    split = np.flatnonzero(np.diff(t[above]) > gap) + 1
    found = []
    for group in np.split(above, split):
        first, last = group[0], group[-1]
        found.append({"start": float(t[first]), "end": float(t[last]),
                      "peak": float(np.max(np.abs(v[first:last + 1])))})
    return found


def sort_pulses(t, v, trigger, window, level, gap):
    """Bursts of v split into those that start within window after trigger and all others."""
    t = np.asarray(t, dtype=float)
    if window <= 0:
        raise ValueError("window must be positive")
    if not t[0] <= trigger < trigger + window <= t[-1]:
        raise ValueError(f"the record does not cover the window after the trigger at {trigger:g} s")
    triggered, untriggered = [], []
    for burst in bursts(t, v, level, gap):
        inside = trigger <= burst["start"] <= trigger + window
        (triggered if inside else untriggered).append(burst)
    return {"triggered": triggered, "untriggered": untriggered}
