import numpy as np

from .envelope import peak
from .waveform import to_uniform


def first_lobe_sign(t, v, t_from, t_to, share=0.05):
    """Sign of the first lobe of v in the window whose extreme exceeds share of the window peak.

    A lobe is a run of samples of one sign. Samples exactly at zero end a lobe.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = (t >= t_from) & (t <= t_to)
    window = v[keep]
    if window.size == 0:
        raise ValueError(f"no samples between {t_from:g} and {t_to:g} s")
    threshold = share * np.max(np.abs(window))
    if threshold <= 0:
        raise ValueError("signal is zero over the window")

    signs = np.sign(window)
    edges = np.flatnonzero(np.diff(signs) != 0) + 1
    for lobe in np.split(window, edges):
        if lobe[0] != 0 and np.max(np.abs(lobe)) > threshold:
            return 1 if lobe[0] > 0 else -1
    raise ValueError("no lobe above the threshold")


def correlation_sign(t_ref, v_ref, t, v, dt=1e-12):
    """Sign of the zero-lag correlation of two pulses.

    Both time arrays are relative to their own trigger. The correlation runs
    over the span that both records cover.
    """
    start = max(np.min(t_ref), np.min(t))
    stop = min(np.max(t_ref), np.max(t))
    if stop - start < 2 * dt:
        raise ValueError("the two records do not overlap")
    _, ref = to_uniform(t_ref, v_ref, dt, start=start, stop=stop)
    _, other = to_uniform(t, v, dt, start=start, stop=stop)
    product = float(np.dot(ref, other))
    if product == 0:
        raise ValueError("zero correlation, sign undefined")
    return 1 if product > 0 else -1


def _slice(t, v, t_from, t_to):
    keep = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no samples between {t_from:g} and {t_to:g} s")
    return t[keep] - t_from, v[keep]


def judge_pattern(t, vtank, vout, triggers, bits, window=2.2e-9, share=0.05, vmin=0.150):
    """Polarity and amplitude of every pulse of a pattern.

    The reference is the first pulse with bit 1. Its absolute sign is the
    first lobe of the tank, and when that is not +1 every pulse is reported
    wrong. The other pulses take the sign of their output correlation with
    the reference, times the reference's absolute sign. A bit-1 pulse is
    right at +1 and a bit-0 pulse at -1. A pulse is good when it is right
    and its output peak reaches vmin.
    """
    t = np.asarray(t, dtype=float)
    vtank = np.asarray(vtank, dtype=float)
    vout = np.asarray(vout, dtype=float)
    triggers = [float(x) for x in triggers]
    bits = [int(b) for b in bits]
    if len(triggers) != len(bits) or not triggers:
        raise ValueError("need one bit per trigger and at least one pulse")
    if any(b not in (0, 1) for b in bits):
        raise ValueError("bits must be 0 or 1")
    if triggers[0] < t[0] or triggers[-1] + window > t[-1]:
        raise ValueError("pulse windows are not covered by the data")
    if len(triggers) > 1 and np.min(np.diff(triggers)) < window:
        raise ValueError("pulse window is longer than the trigger spacing")
    if 1 not in bits:
        raise ValueError("no pulse with bit 1 to serve as reference")

    # REFERENCE
    reference = bits.index(1)
    start = triggers[reference]
    absolute = first_lobe_sign(t, vtank, start, start + window, share)
    t_ref, v_ref = _slice(t, vout, start, start + window)

    # PULSES
    signs, peaks, right = [], [], []
    for index, (trigger, bit) in enumerate(zip(triggers, bits)):
        t_pulse, v_pulse = _slice(t, vout, trigger, trigger + window)
        relative = 1 if index == reference else correlation_sign(t_ref, v_ref, t_pulse, v_pulse)
        sign = relative * absolute
        signs.append(sign)
        peaks.append(peak(t, vout, trigger, trigger + window))
        right.append(absolute == 1 and sign == (1 if bit else -1))

    good = [ok and level >= vmin for ok, level in zip(right, peaks)]
    return {
        "polarity_errors": sum(not ok for ok in right),
        "pulses_good": sum(good),
        "pulses": len(triggers),
        "reference": reference,
        "reference_sign": absolute,
        "sign": signs,
        "peak_out": peaks,
        "right": right,
        "good": good,
    }
