from dataclasses import dataclass

import numpy as np

from .waveform import to_uniform


@dataclass(frozen=True)
class Band:
    f_low: float  # Hz
    f_high: float
    fc: float
    bw: float
    f_peak: float


def _edge_db(energy_db, freq, inside, outside, level):
    """Frequency where the dB spectrum passes level between two adjacent bins."""
    a, b = energy_db[inside], energy_db[outside]
    if not np.isfinite(b) or a == b:
        return freq[inside]
    share = (a - level) / (a - b)
    return freq[inside] + share * (freq[outside] - freq[inside])


def band_edges(t, v, t_start, record=10e-9, bin_hz=5e6, level_db=-10.0, dt=1e-12):
    """Band of the energy spectrum of v over [t_start, t_start + record].

    f_low and f_high are the lowest and highest frequencies, DC included, at
    which the energy spectrum lies within level_db of its peak.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if level_db >= 0:
        raise ValueError("level_db must be negative")
    stop = t_start + record
    slack = 1e-6 * dt
    if t_start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(
            f"record {t_start:g} to {stop:g} s is not covered by data {t[0]:g} to {t[-1]:g} s")

    # UNIFORM RECORD
    tu, vu = to_uniform(t, v, dt, start=max(t_start, t[0]), stop=min(stop, t[-1]))
    if not np.any(vu):
        raise ValueError("signal is zero over the record")
    size = int(round(1.0 / (bin_hz * dt)))
    if size < tu.size:
        raise ValueError(f"{bin_hz:g} Hz bins are too wide for a {record:g} s record")

    # ENERGY SPECTRUM
    spectrum = np.fft.rfft(vu, n=size)
    freq = np.fft.rfftfreq(size, dt)
    energy = np.abs(spectrum) ** 2
    top = int(np.argmax(energy))
    with np.errstate(divide="ignore"):
        energy_db = 10 * np.log10(energy / energy[top])

    # EDGES
    inside = np.flatnonzero(energy_db >= level_db)
    low, high = inside[0], inside[-1]
    f_low = freq[0] if low == 0 else _edge_db(energy_db, freq, low, low - 1, level_db)
    f_high = freq[-1] if high == freq.size - 1 else _edge_db(energy_db, freq, high, high + 1, level_db)
    return Band(f_low=float(f_low), f_high=float(f_high), fc=float((f_low + f_high) / 2),
                bw=float(f_high - f_low), f_peak=float(freq[top]))
