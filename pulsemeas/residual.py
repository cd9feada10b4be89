import numpy as np


def residual_terms(t, vtank, triggers, before=1e-9):
    """Largest |vtank| before each trigger and the tank peak after it.

    The quiet window of a trigger is the 'before' seconds ahead of it,
    clipped at the start of the record, so only the first trigger can be
    judged over a shorter stretch. A trigger with no sample ahead of it
    gets no residual. The pulse window runs from a trigger to the next one,
    or to the end of the record for the last.

    |vtank| is used rather than a Hilbert envelope, because the Hilbert
    kernel falls off only as 1/t and would carry any baseband step of the
    pulse into the quiet window. On a 5 ps or finer step the largest |v|
    over a window longer than a carrier period reads the envelope to
    within about 1%.

    Returns (residuals, peaks), one entry per trigger, residuals NaN where
    skipped.
    """
    t = np.asarray(t, dtype=float)
    magnitude = np.abs(np.asarray(vtank, dtype=float))
    triggers = np.asarray(triggers, dtype=float)
    if triggers.size == 0:
        raise ValueError("no triggers")
    if np.any(np.diff(triggers) <= 0):
        raise ValueError("triggers must increase")
    if triggers[-1] >= t[-1] or triggers[0] < t[0]:
        raise ValueError("triggers lie outside the record")

    residuals = np.full(triggers.size, np.nan)
    peaks = np.empty(triggers.size)
    ends = np.append(triggers[1:], t[-1])
    for index, (trigger, end) in enumerate(zip(triggers, ends)):
        quiet = (t >= trigger - before) & (t < trigger)
        if np.any(quiet):
            residuals[index] = np.max(magnitude[quiet])
        last = index == triggers.size - 1
        pulse = (t >= trigger) & ((t <= end) if last else (t < end))
        if not np.any(pulse):
            raise ValueError(f"no samples after the trigger at {trigger:g} s")
        peaks[index] = np.max(magnitude[pulse])
    if np.all(np.isnan(residuals)):
        raise ValueError("no trigger has data ahead of it")
    return residuals, peaks


def residual_pct(t, vtank, triggers, before=1e-9):
    """Largest pre-trigger residual as a percentage of the smallest pulse peak.

    Windows are those of residual_terms.
    """
    residuals, peaks = residual_terms(t, vtank, triggers, before)
    smallest = np.min(peaks)
    if smallest <= 0:
        raise ValueError("a pulse has zero tank peak")
    return float(100 * np.nanmax(residuals) / smallest)


def ringdown_times(t, vtank, triggers, share=0.1):
    """Time from each trigger until |vtank| stays below share of the smallest pulse peak.

    The search for each pulse ends at the next trigger, or at the end of the
    record for the last. A pulse whose tank never falls below the level
    before then raises, because its ring-down cannot be read.
    """
    t = np.asarray(t, dtype=float)
    magnitude = np.abs(np.asarray(vtank, dtype=float))
    _, peaks = residual_terms(t, vtank, triggers)
    level = share * np.min(peaks)
    if level <= 0:
        raise ValueError("a pulse has zero tank peak")
    triggers = np.asarray(triggers, dtype=float)
    ends = np.append(triggers[1:], t[-1])
    times = np.empty(triggers.size)
    for index, (trigger, end) in enumerate(zip(triggers, ends)):
        window = (t >= trigger) & (t < end)
        above = np.flatnonzero(window & (magnitude > level))
        if above.size == 0:
            raise ValueError(f"no tank swing above the level after the trigger at {trigger:g} s")
        last = above[-1]
        if last + 1 >= t.size or not window[last + 1]:
            raise ValueError(f"the tank is still above the level at the end of the pulse at {trigger:g} s")
        times[index] = t[last + 1] - trigger
    return times
