import numpy as np

from .envelope import envelope

HALF = 0.5
PLATEAU = 0.9


def top_step(t, step_current, tail_current, vtank, drains, units=8):
    """Timing, charge and headroom of the tail's top step.

    The top step is on while the current of its own switch group (units
    units) is above half its peak. Its charge is the whole tail current
    integrated over that time, the unit current is the group's peak over its
    units, and the level at its start is the tank envelope there. The unit
    drains are read while the group is above 90% of its peak, so the dip as
    its switch turns on does not count.
    """
    t = np.asarray(t, dtype=float)
    step = np.asarray(step_current, dtype=float)
    tail = np.asarray(tail_current, dtype=float)
    if t.ndim != 1 or t.size < 3 or step.shape != t.shape or tail.shape != t.shape:
        raise ValueError("time and currents must be 1-D arrays of one length, at least 3 points")
    if not drains:
        raise ValueError("no unit drain voltages given")
    if not (np.all(np.isfinite(step)) and np.all(np.isfinite(tail))):
        raise ValueError("a current is not finite")
    if units <= 0:
        raise ValueError("the step needs at least one unit")

    # STEP INTERVAL
    top = np.max(step)
    if top <= 0:
        raise ValueError("the top step never conducts")
    on = np.flatnonzero(step > HALF * top)
    first, last = on[0], on[-1]
    if first == 0 or last == t.size - 1:
        raise ValueError("the top step is on at an end of the record")
    if np.any(np.diff(on) != 1):
        raise ValueError("the top step turns on more than once")
    start = _cross(t, step, HALF * top, first - 1)
    stop = _cross(t, step, HALF * top, last)

    # CHARGE
    grid = np.concatenate(([start], t[first:last + 1], [stop]))
    current = np.interp(grid, t, tail)
    charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(grid)))
    length = stop - start

    # LEVEL AND HEADROOM
    tu, env = envelope(t, vtank)
    level = float(np.interp(start, tu, env))
    plateau = step > PLATEAU * top
    bottoms = [float(np.min(np.asarray(v, dtype=float)[plateau])) for v in drains]
    if not all(np.isfinite(bottoms)):
        raise ValueError("a drain voltage is not finite")
    return {"start": start, "length": length, "charge": charge, "unit_current": top / units,
            "level": level, "drain_min": min(bottoms)}


def _cross(t, v, level, index):
    """Time at which v passes level between samples index and index + 1."""
    share = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + share * (t[index + 1] - t[index]))
