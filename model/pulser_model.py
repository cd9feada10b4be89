import numpy as np
from scipy.integrate import solve_ivp
from scipy.special import log_ndtr

BOLTZMANN = 1.380649e-23
TARGET_HZ = 8.0e9
CODES = range(8)
MIDDLE_CODE = 3
WEIGHTS = (1, 3, 7, 15, 7, 3, 1)


# TANK

def inductor_from_impedance(frequency, impedance):
    """Series L and R of a differential inductor from its impedance at one frequency."""
    omega = 2 * np.pi * frequency
    return impedance.imag / omega, impedance.real


def capacitance_from_admittance(frequency, admittance):
    return np.asarray(admittance).imag / (2 * np.pi * np.asarray(frequency))


def inductor_conductance(frequency, inductance, series_resistance):
    """Parallel conductance of L with its series loss, at the given frequency."""
    omega = 2 * np.pi * frequency
    return series_resistance / (series_resistance**2 + (omega * inductance) ** 2)


def lc_frequency(inductance, capacitance):
    return 1 / (2 * np.pi * np.sqrt(inductance * capacitance))


def resonance(inductance, series_resistance, capacitance):
    """Zero-phase frequency of C in parallel with L and its series loss."""
    squared = 1 / (inductance * capacitance) - (series_resistance / inductance) ** 2
    if squared <= 0:
        raise ValueError("the series loss leaves the tank without a resonance")
    return np.sqrt(squared) / (2 * np.pi)


def centre_frequency(inductance, series_resistance, frequency, capacitance, iterations=4):
    """Tank resonance with C(f) read at the resonance itself.

    capacitance is sampled on the frequency grid; the tank capacitance of the
    core moves slightly with frequency because the trim caps sit behind switches.
    """
    frequency = np.asarray(frequency, dtype=float)
    capacitance = np.asarray(capacitance, dtype=float)
    f = lc_frequency(inductance, np.interp(TARGET_HZ, frequency, capacitance))
    for _ in range(iterations):
        if not frequency[0] <= f <= frequency[-1]:
            raise ValueError(f"resonance {f / 1e9:.3f} GHz lies outside the core's AC sweep")
        f = resonance(inductance, series_resistance, np.interp(f, frequency, capacitance))
    return float(f)


# TRIM

def choose_trim(frequencies, target=TARGET_HZ):
    """Code whose centre frequency is closest to the target; the lower code wins a tie."""
    codes = sorted(frequencies)
    if not codes:
        raise ValueError("no trim codes")
    return min(codes, key=lambda code: (abs(frequencies[code] - target), code))


def offset_pct(frequency, target=TARGET_HZ):
    return 100 * (frequency - target) / target


def error_pct(model, reference):
    return 100 * abs(model - reference) / reference


# ENVELOPE

def growth_rate(conductance, capacitance):
    """Small-signal envelope rate of a tank whose net parallel conductance is given."""
    return -conductance / (2 * capacitance)


def commutated_amplitude(current, parallel_resistance):
    return (2 / np.pi) * current * parallel_resistance


def envelope(time, tail_current, net_conductance, parallel_resistance, capacitance, start, initial):
    """Tank envelope under the tail staircase, from the kick's ring onwards.

    net_conductance(I) is the small-signal tank conductance with the pair at tail
    current I. The envelope grows at the slower of the small-signal rate and the
    commutated approach to (2/pi) I Rp, and is zero before the kick.
    """
    time = np.asarray(time, dtype=float)
    tail_current = np.asarray(tail_current, dtype=float)
    time_constant = 2 * parallel_resistance * capacitance

    def slope(t, amplitude):
        current = np.interp(t, time, tail_current)
        small = growth_rate(net_conductance(current), capacitance) * amplitude[0]
        large = (commutated_amplitude(current, parallel_resistance) - amplitude[0]) / time_constant
        return [min(small, large)]

    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError("the kick lies after the end of the tail record")
    solution = solve_ivp(slope, (start, time[-1]), [initial], t_eval=time[after], max_step=2e-12,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ValueError(f"envelope integration failed: {solution.message}")
    result = np.zeros_like(time)
    result[after] = solution.y[0]
    return result


def staircase_span(time, tail_current, unit):
    """First and last times at which the tail carries more than half a unit."""
    above = np.flatnonzero(np.asarray(tail_current) > unit / 2)
    if above.size == 0:
        raise ValueError("the tail never reaches half a unit")
    return float(time[above[0]]), float(time[above[-1]])


def ideal_envelope(time, centre, step, weights=WEIGHTS):
    """Weighted staircase of equal steps, centred on the given time, normalised to its peak."""
    time = np.asarray(time, dtype=float)
    weights = np.asarray(weights, dtype=float)
    start = centre - step * len(weights) / 2
    slot = np.floor((time - start) / step).astype(int)
    inside = (slot >= 0) & (slot < len(weights))
    shape = np.zeros_like(time)
    shape[inside] = weights[slot[inside]]
    return shape / weights.max()


def envelope_error_pct(time, model, step, weights=WEIGHTS):
    """RMS difference of the model envelope and the ideal shape over the ideal's span.

    Both are normalised to their peaks, and the ideal is centred on the model's
    peak (the middle of its samples at the peak value, for a flat top).
    """
    time = np.asarray(time, dtype=float)
    model = np.asarray(model, dtype=float)
    top = np.max(model)
    if not top > 0:
        raise ValueError("the model envelope never rises")
    centre = float(np.mean(time[model >= top]))
    ideal = ideal_envelope(time, centre, step, weights)
    half = step * len(weights) / 2
    span = (time >= centre - half) & (time < centre + half)
    if np.count_nonzero(span) < len(weights):
        raise ValueError("the envelope record does not cover the ideal shape")
    difference = model[span] / top - ideal[span]
    return float(100 * np.sqrt(np.mean(difference**2))), ideal


# POLARITY

def rms_noise(frequency, density):
    """RMS voltage of a noise density in V/sqrt(Hz), integrated over the given grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise frequencies must increase")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("the noise density is not a finite, non-negative spectrum")
    return float(np.sqrt(np.trapezoid(density**2, frequency)))


def thermal_noise(temperature_c, capacitance):
    """kT/C noise voltage of a passive tank."""
    return float(np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance))


def log10_polarity_error(kick, sigma):
    """log10 of 0.5 erfc(V_kick / (sqrt(2) sigma)), which is the normal tail beyond V_kick/sigma."""
    if not sigma > 0:
        raise ValueError("the tank noise must be positive")
    return float(log_ndtr(-kick / sigma) / np.log(10))


# POWER

def average_power(energy, rate, idle_current, vdd, reference_current):
    """Pulse energy at the pulse rate plus the idle supply and the reference drawn at vdd."""
    return energy * rate + vdd * (idle_current + reference_current)
