import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import fftconvolve, hilbert

from .waveform import checked_record, to_uniform

# IEEE 802.15.4 HRP UWB PHY, CHANNEL 11
CHANNEL_HZ = 7987.2e6
PULSE_DURATION = 0.75e-9  # Tp of the 1331.2 MHz channels
ROLL_OFF = 0.5
LOBE_LEVEL = 0.8
REFERENCE_SPAN = 8  # Tp each side, where the tail is 0.2% of the peak
LOBE_TOLERANCE = 1e-3
MASK_ZONES = ((0.65, -10.0), (0.8, -18.0))  # |f - fc| Tp beyond which, dBr
MASK_RANGE = (3e9, 13e9)

# ENVELOPE GOALS
GAUSS_SIGMA = 0.33e-9
GAUSS_SPAN_SHARE = 0.05


@dataclass(frozen=True)
class Correlation:
    peak: float
    lobe: float  # s above LOBE_LEVEL, main lobe only
    side: float  # largest magnitude outside the main lobe, 0 if there is none
    delay: np.ndarray
    magnitude: np.ndarray


@dataclass(frozen=True)
class MaskCheck:
    excess_db: float  # worst of spectrum minus mask, negative when met
    frequency: float  # where the worst excess lies
    frequencies: np.ndarray
    spectrum_db: np.ndarray  # relative to its peak within the range
    limit_db: np.ndarray


@dataclass(frozen=True)
class GaussianFit:
    centre: float
    peak: float
    sigma: float
    error_pct: float  # RMS of envelope minus fit, percent of the envelope peak


def _window(t, v, t_start, record, dt):
    t, v = checked_record(t, v, least=3)
    stop = t_start + record
    slack = 1e-6 * dt
    if t_start < t[0] - slack or stop > t[-1] + slack:
        raise ValueError(f"record {t_start:g} to {stop:g} s is not covered by data {t[0]:g} to {t[-1]:g} s")
    tu, vu = to_uniform(t, v, dt, start=max(t_start, t[0]), stop=min(stop, t[-1]))
    if not np.any(vu):
        raise ValueError("signal is zero over the record")
    return tu, vu


# REFERENCE PULSE

def reference_pulse(t, duration=PULSE_DURATION, roll_off=ROLL_OFF):
    """Root-raised-cosine reference pulse r(t), typed in from IEEE Std 802.15.4,
    "IEEE Standard for Low-Rate Wireless Networks", HRP UWB PHY, section
    "Baseband impulse response":

        r(t) = 4b / (pi sqrt(Tp)) * [cos((1 + b) pi t/Tp) + sin((1 - b) pi t/Tp) / (4b t/Tp)]
               / [1 - (4b t/Tp)^2]

    with b the roll-off and Tp the pulse duration. The removable points at
    t = 0 and |t| = Tp/(4b) take their limits.
    """
    if duration <= 0 or not 0 < roll_off <= 1:
        raise ValueError("the pulse duration must be positive and the roll-off in (0, 1]")
    x = np.asarray(t, dtype=float) / duration
    b = roll_off
    scale = 4 * b / (math.pi * math.sqrt(duration))
    with np.errstate(divide="ignore", invalid="ignore"):
        value = scale * (np.cos((1 + b) * math.pi * x) + np.sin((1 - b) * math.pi * x) / (4 * b * x)) \
            / (1 - (4 * b * x) ** 2)

    centre = np.abs(x) < 1e-9
    value = np.where(centre, scale * (1 + (1 - b) * math.pi / (4 * b)), value)
    edge = np.abs(np.abs(4 * b * x) - 1) < 1e-9
    at_edge = b / math.sqrt(2 * duration) * ((1 + 2 / math.pi) * math.sin(math.pi / (4 * b))
                                             + (1 - 2 / math.pi) * math.cos(math.pi / (4 * b)))
    return np.where(edge, at_edge, value)


# CORRELATION

def baseband(t, v, t_start, record, carrier=CHANNEL_HZ, dt=1e-12):
    """Complex baseband of v over the record, mixed down at carrier."""
    tu, vu = _window(t, v, t_start, record, dt)
    return tu, hilbert(vu) * np.exp(-2j * math.pi * carrier * tu)


def _main_lobe(magnitude, top, tolerance):
    """Indices of the first minimum on either side of top.

    A minimum counts once the curve has risen tolerance above it, so
    rounding ripple on a flank does not end the lobe.
    """
    def outward(values):
        lowest = np.minimum.accumulate(values)
        rising = np.flatnonzero(values - lowest > tolerance)
        if rising.size == 0:
            return values.size - 1
        return int(np.argmin(values[:rising[0]]))

    return top - outward(magnitude[top::-1]), top + outward(magnitude[top:])


def _width_above(delay, magnitude, top, first, last, level):
    """Width of the stretch around top where magnitude stays at or above level."""
    if magnitude[top] < level:
        return 0.0
    below = np.flatnonzero(magnitude[first:top + 1] < level)
    if below.size:
        k = first + below[-1]
        start = delay[k] + (level - magnitude[k]) / (magnitude[k + 1] - magnitude[k]) * (delay[k + 1] - delay[k])
    else:
        start = delay[first]
    below = np.flatnonzero(magnitude[top:last + 1] < level)
    if below.size:
        k = top + below[0]
        stop = delay[k - 1] + (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k]) * (delay[k] - delay[k - 1])
    else:
        stop = delay[last]
    return float(stop - start)


def reference_correlation(t, v, t_start, record, carrier=CHANNEL_HZ, duration=PULSE_DURATION,
                          roll_off=ROLL_OFF, level=LOBE_LEVEL, dt=1e-12):
    """Normalised cross-correlation of v with the reference pulse, carrier phase free.

    v is brought to complex baseband at carrier and correlated with the real
    reference over every delay. The magnitude, normalised by both energies,
    is the best a receiver that recovers the carrier phase can reach, and
    is 1 for v = r(t) cos(2 pi carrier t + phase).
    """
    tu, z = baseband(t, v, t_start, record, carrier, dt)
    half = int(round(REFERENCE_SPAN * duration / dt))
    reference = reference_pulse(dt * np.arange(-half, half + 1), duration, roll_off)

    # Output index k puts the reference's centre at tu[0] + (k - half) dt
    product = fftconvolve(z, reference[::-1], mode="full") * dt
    energy = np.sum(reference ** 2) * dt * np.sum(np.abs(z) ** 2) * dt
    magnitude = np.abs(product) / math.sqrt(energy)
    delay = tu[0] + dt * (np.arange(magnitude.size) - half)

    top = int(np.argmax(magnitude))
    first, last = _main_lobe(magnitude, top, LOBE_TOLERANCE)
    outside = np.concatenate((magnitude[:first], magnitude[last + 1:]))
    side = float(np.max(outside)) if outside.size else 0.0
    return Correlation(peak=float(magnitude[top]), lobe=_width_above(delay, magnitude, top, first, last, level),
                       side=side, delay=delay, magnitude=magnitude)


# TRANSMIT MASK

def energy_spectrum(t, v, t_start, record, bin_hz=5e6, dt=1e-12):
    """Frequencies and energy spectrum |V(f)|^2 of v over the record, zero-padded to bin_hz bins."""
    tu, vu = _window(t, v, t_start, record, dt)
    size = int(round(1.0 / (bin_hz * dt)))
    if size < tu.size:
        raise ValueError(f"{bin_hz:g} Hz bins are too wide for a {record:g} s record")
    return np.fft.rfftfreq(size, dt), np.abs(np.fft.rfft(vu, n=size) * dt) ** 2


def mask_limit_db(frequency, centre=CHANNEL_HZ, duration=PULSE_DURATION):
    """Transmit PSD mask in dB relative to the spectrum's peak.

    From the same standard, HRP UWB PHY, section "Transmit PSD mask".
    """
    offset = np.abs(np.asarray(frequency, dtype=float) - centre) * duration
    limit = np.zeros_like(offset)
    for edge, level in MASK_ZONES:
        limit = np.where(offset > edge, level, limit)
    return limit


def mask_excess(t, v, t_start, record, centre=CHANNEL_HZ, duration=PULSE_DURATION, band=MASK_RANGE,
                bin_hz=5e6, dt=1e-12):
    """Worst excess of the energy spectrum over the transmit mask, within band.

    The spectrum is taken relative to its own peak inside band, so the mask
    moves with the pulse's energy but not with its frequency. Only the
    skirts below 0 dBr are judged, because the peak meets the centre zone
    by definition and would pin the figure at 0 dB.
    """
    low, high = band
    if not 0 <= low < centre < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz does not hold the centre {centre:g} Hz")
    frequency, energy = energy_spectrum(t, v, t_start, record, bin_hz, dt)
    if high > frequency[-1]:
        raise ValueError(f"the band reaches {high:g} Hz, past the record's {frequency[-1]:g} Hz")
    keep = (frequency >= low) & (frequency <= high)
    frequency, energy = frequency[keep], energy[keep]
    if not np.max(energy) > 0:
        raise ValueError("no energy inside the band")
    with np.errstate(divide="ignore"):
        relative = 10 * np.log10(energy / np.max(energy))
    limit = mask_limit_db(frequency, centre, duration)
    skirts = np.flatnonzero(limit < 0)
    if skirts.size == 0:
        raise ValueError("the band holds no part of the mask's skirts")
    excess = relative - limit
    worst = skirts[int(np.argmax(excess[skirts]))]
    return MaskCheck(excess_db=float(excess[worst]), frequency=float(frequency[worst]), frequencies=frequency,
                     spectrum_db=relative, limit_db=limit)


# ENVELOPE SHAPE

def gaussian(t, centre, peak, sigma):
    return peak * np.exp(-((np.asarray(t, dtype=float) - centre) ** 2) / (2 * sigma ** 2))


def fit_gaussian(t, v, t_start, record, sigma=None, share=GAUSS_SPAN_SHARE, dt=1e-12):
    """Gaussian fitted by least squares to the envelope of v over the record.

    The centre and peak are always free, and sigma too when none is given.
    The error is the RMS difference over the span where the envelope or the
    fit is above share of the envelope's peak, in percent of that peak.
    """
    tu, vu = _window(t, v, t_start, record, dt)
    env = np.abs(hilbert(vu))
    top = int(np.argmax(env))
    height = float(env[top])
    guess_sigma = max(float(np.sum(env) * dt / (height * math.sqrt(2 * math.pi))), 2e-12)
    scale = 1e-9  # fit in ns, so the parameters are of one order

    x = (tu - tu[0]) / scale
    if sigma is None:
        def residual(p):
            return gaussian(x, p[0], p[1], p[2]) - env
        start = [x[top], height, guess_sigma / scale]
        lower, upper = [x[0], 0.0, 1e-3], [x[-1], np.inf, x[-1] - x[0]]
    else:
        if sigma <= 0:
            raise ValueError("sigma must be positive")

        def residual(p):
            return gaussian(x, p[0], p[1], sigma / scale) - env
        start = [x[top], height]
        lower, upper = [x[0], 0.0], [x[-1], np.inf]
    found = least_squares(residual, start, bounds=(lower, upper), x_scale=[1.0, height] + [1.0] * (len(start) - 2))
    if not found.success:
        raise ValueError(f"the Gaussian fit did not converge: {found.message}")

    centre = tu[0] + found.x[0] * scale
    peak = float(found.x[1])
    width = sigma if sigma is not None else float(found.x[2]) * scale
    fit = gaussian(tu, centre, peak, width)
    span = (env > share * height) | (fit > share * height)
    error = 100 * math.sqrt(np.mean((env[span] - fit[span]) ** 2)) / height
    return GaussianFit(centre=float(centre), peak=peak, sigma=float(width), error_pct=float(error))
