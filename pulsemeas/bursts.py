import numpy as np

from .waveform import checked_record


def bursts(t, v, level, gap):
    """Start, end and peak |v| of every burst of |v| above level.

    Runs above the level that are less than gap apart belong to one burst, so
    the zero crossings of a carrier do not split a pulse. Start and end are
    the first and last samples above the level.
    """
    t, v = checked_record(t, v)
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
