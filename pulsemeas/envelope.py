import numpy as np
from scipy.signal import hilbert

from .waveform import checked_record, to_uniform


def envelope(t, v, dt=1e-12):
    """Uniform grid and magnitude of the analytic signal of v."""
    tu, vu = to_uniform(t, v, dt)
    return tu, np.abs(hilbert(vu))


def _window(t, t_from, t_to):
    t = np.asarray(t, dtype=float)
    low = t[0] if t_from is None else t_from
    high = t[-1] if t_to is None else t_to
    keep = (t >= low) & (t <= high)
    if not np.any(keep):
        raise ValueError(f"no samples between {low:g} and {high:g} s")
    return keep


def peak(t, v, t_from=None, t_to=None):
    """Largest |v| between t_from and t_to (whole record by default)."""
    keep = _window(t, t_from, t_to)
    return float(np.max(np.abs(np.asarray(v, dtype=float)[keep])))


def highest(t, nodes, t_from=None, t_to=None):
    """Highest value that any of the node voltages reaches between t_from and t_to."""
    if not nodes:
        raise ValueError("no node voltages given")
    keep = _window(t, t_from, t_to)
    tops = [np.max(np.asarray(v, dtype=float)[keep]) for v in nodes]
    if not all(np.isfinite(tops)):
        raise ValueError("a node voltage is not finite")
    return float(max(tops))


def t90(t, v, t_trigger, dt=1e-12):
    """Time from t_trigger until the envelope of v first reaches 90% of its peak.

    Only the envelope after t_trigger is searched, for its peak as well.
    """
    return rise_to(t, v, t_trigger, 0.9, dt)


def latency(t, v, t_trigger, dt=1e-12):
    """Time from t_trigger until the envelope of v first reaches half its peak."""
    return rise_to(t, v, t_trigger, 0.5, dt)


def rise_to(t, v, t_trigger, share, dt=1e-12):
    """Time from t_trigger until the envelope of v first reaches share of its later peak."""
    tu, env = envelope(t, v, dt)
    after = tu >= t_trigger
    if np.count_nonzero(after) < 2:
        raise ValueError(f"no data after the trigger at {t_trigger:g} s")
    tu, env = tu[after], env[after]
    level = share * np.max(env)
    if level <= 0:
        raise ValueError("signal is zero after the trigger")
    return crossing(tu, env, level, rising=True, after=t_trigger, inclusive=True) - t_trigger


def lowest_while(t, nodes, gate, level):
    """Lowest value that any of the node voltages reaches while gate is above level."""
    if not nodes:
        raise ValueError("no node voltages given")
    keep = np.asarray(gate, dtype=float) > level
    if not np.any(keep):
        raise ValueError(f"the gate never rises above {level:g}")
    bottoms = [np.min(np.asarray(v, dtype=float)[keep]) for v in nodes]
    if not all(np.isfinite(bottoms)):
        raise ValueError("a node voltage is not finite")
    return float(min(bottoms))


def lowest_during_pulse(t, nodes, v, share=0.1, gate=None, level=None):
    """Lowest value of the node voltages while the envelope of v is above share of its peak.

    With a gate, the samples must also have the gate above level, so a window
    that closes inside the pulse cuts the reading off where it closes.
    """
    if not nodes:
        raise ValueError("no node voltages given")
    if not 0 < share < 1:
        raise ValueError(f"share {share:g} is not between 0 and 1")
    t = np.asarray(t, dtype=float)
    tu, env = envelope(t, v)
    keep = np.interp(t, tu, env) > share * np.max(env)
    if gate is not None:
        keep &= np.asarray(gate, dtype=float) > level
    if not np.any(keep):
        raise ValueError("no sample lies inside the pulse")
    bottoms = [np.min(np.asarray(node, dtype=float)[keep]) for node in nodes]
    if not all(np.isfinite(bottoms)):
        raise ValueError("a node voltage is not finite")
    return float(min(bottoms))


def levels_before(t, v, events, lead):
    """Value of v at lead seconds before each event time."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not len(events):
        raise ValueError("no event times given")
    if lead < 0:
        raise ValueError(f"lead {lead:g} is negative")
    times = np.asarray(events, dtype=float) - lead
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("a sample time falls outside the record")
    values = np.interp(times, t, v)
    if not np.all(np.isfinite(values)):
        raise ValueError("a sampled value is not finite")
    return [float(x) for x in values]


def crossing(t, v, level, rising=True, after=None, inclusive=False):
    """First time v crosses level in the given direction, by linear interpolation.

    With inclusive, a signal already at or beyond the level on its first
    sample counts as crossing there.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if not rising:
        v = -v
    if inclusive and v[0] >= 0 and (after is None or t[0] >= after):
        return float(t[0])

    # Below before, at or above after, for the chosen direction.
    index = np.flatnonzero((v[:-1] < 0) & (v[1:] >= 0))
    if index.size:
        share = -v[index] / (v[index + 1] - v[index])
        times = t[index] + share * (t[index + 1] - t[index])
        if after is not None:
            times = times[times >= after]
        if times.size:
            return float(times[0])
    direction = "rising" if rising else "falling"
    where = "" if after is None else f" after {after:g} s"
    raise ValueError(f"no {direction} crossing of {level:g}{where}")


def settling_time(t, v, level, band, after, hold):
    """Time at which v last leaves the band of half-width band about level, by linear interpolation.

    v must be outside the band at after, so the record shows the approach, and
    inside it for the last hold seconds, so the record shows it settled.
    """
    t, v = checked_record(t, v)
    if band <= 0 or hold <= 0:
        raise ValueError("band and hold must be positive")
    if not t[0] <= after < t[-1] - hold:
        raise ValueError(f"{after:g} s is not inside the record before its last {hold:g} s")
    error = np.abs(v - level) - band
    if np.interp(after, t, error) <= 0:
        raise ValueError(f"the signal is already within {band:g} of {level:g} at {after:g} s")
    if np.any(error[t >= t[-1] - hold] > 0):
        raise ValueError(f"the signal is not within {band:g} of {level:g} over the last {hold:g} s")

    # The last sample outside the band and the first one inside after it.
    last = int(np.flatnonzero(error > 0)[-1])
    share = error[last] / (error[last] - error[last + 1])
    return float(t[last] + share * (t[last + 1] - t[last]))
