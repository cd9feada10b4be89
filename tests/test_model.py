import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfc

from model import pulser_model as pm
from pulsemeas.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def load_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


# TANK

def test_lc_frequency_of_the_budget_tank():
    assert pm.lc_frequency(2.0e-9, 198e-15) == pytest.approx(7.9976e9, rel=1e-4)


def test_series_loss_lowers_the_resonance_to_zero_phase():
    inductance, series, capacitance = 2.0e-9, 10.0, 198e-15
    f = pm.resonance(inductance, series, capacitance)
    omega = 2 * np.pi * f
    admittance = 1j * omega * capacitance + 1 / (series + 1j * omega * inductance)
    assert abs(admittance.imag) < 1e-9 * abs(admittance.real)
    assert f / pm.lc_frequency(inductance, capacitance) == pytest.approx(0.99504, rel=1e-4)


def test_resonance_without_loss_fails_loudly():
    with pytest.raises(ValueError):
        pm.resonance(1e-9, 1e3, 1e-12)


def test_centre_frequency_reads_capacitance_at_resonance():
    frequency = np.linspace(6e9, 10e9, 41)
    flat = np.full_like(frequency, 198e-15)
    assert pm.centre_frequency(2e-9, 0.0, frequency, flat) == pytest.approx(pm.lc_frequency(2e-9, 198e-15), rel=1e-9)
    rising = 198e-15 * (1 + 0.02 * (frequency - 8e9) / 1e9)
    f = pm.centre_frequency(2e-9, 0.0, frequency, rising)
    assert f == pytest.approx(pm.lc_frequency(2e-9, np.interp(f, frequency, rising)), rel=1e-6)


def test_centre_frequency_outside_the_sweep_fails():
    frequency = np.linspace(6e9, 10e9, 41)
    with pytest.raises(ValueError):
        pm.centre_frequency(2e-9, 0.0, frequency, np.full_like(frequency, 20e-15))


def test_inductor_and_capacitor_from_their_impedances():
    frequency = 8e9
    omega = 2 * np.pi * frequency
    inductance, series = pm.inductor_from_impedance(frequency, 10 + 1j * omega * 2e-9)
    assert inductance == pytest.approx(2e-9)
    assert series == pytest.approx(10)
    assert pm.capacitance_from_admittance(frequency, 1e-3 + 1j * omega * 198e-15) == pytest.approx(198e-15)


def test_inductor_conductance_at_q_of_ten():
    omega = 2 * np.pi * 8e9
    series = omega * 2e-9 / 10
    assert 1 / pm.inductor_conductance(8e9, 2e-9, series) == pytest.approx(series * 101, rel=1e-9)


# TRIM

@pytest.mark.parametrize("frequencies, best", [
    ({0: 8.30e9, 1: 8.12e9, 2: 7.97e9, 3: 7.85e9}, 2),
    ({0: 7.85e9, 1: 7.97e9, 2: 8.12e9, 3: 8.30e9}, 1),
    ({0: 8.05e9, 1: 7.95e9}, 0),
])
def test_trim_takes_the_code_nearest_8_ghz(frequencies, best):
    assert pm.choose_trim(frequencies) == best


def test_trim_without_codes_fails():
    with pytest.raises(ValueError):
        pm.choose_trim({})


def test_offsets_keep_their_sign():
    assert pm.offset_pct(8.4e9) == pytest.approx(5.0)
    assert pm.offset_pct(7.6e9) == pytest.approx(-5.0)
    assert pm.error_pct(7.6e9, 8.0e9) == pytest.approx(5.0)
    assert pm.error_pct(8.0e9, 7.6e9) == pytest.approx(100 * 0.4 / 7.6)


# ENVELOPE

RP = 1000.0
C = 200e-15
TAU = 2 * RP * C


def commutating(current):
    return -1.0  # small-signal rate far above the commutated bound


def test_commutated_step_relaxes_with_two_rp_c():
    time = np.arange(0, 3e-9, 1e-12)
    current = np.full_like(time, 1e-3)
    amplitude = pm.envelope(time, current, commutating, RP, C, 0.0, 0.1)
    final = 2 / np.pi * 1e-3 * RP
    expected = final + (0.1 - final) * np.exp(-time / TAU)
    assert np.max(np.abs(amplitude - expected)) < 1e-4


def test_two_step_staircase_follows_piecewise_exponentials():
    time = np.arange(0, 2e-9, 1e-12)
    current = np.where(time < 0.5e-9, 1e-3, 3e-3)
    amplitude = pm.envelope(time, current, commutating, RP, C, 0.0, 0.01)
    final = 2 / np.pi * 1e-3 * RP
    first = final + (0.01 - final) * np.exp(-0.5e-9 / TAU)
    second = 2 / np.pi * 3e-3 * RP
    expected = second + (first - second) * np.exp(-(1.5e-9 - 1e-12) / TAU)
    assert amplitude[-1] == pytest.approx(expected, rel=2e-3)
    assert amplitude[500] == pytest.approx(first, rel=5e-3)


def test_below_commutation_the_ring_grows_exponentially():
    time = np.arange(0, 1e-9, 1e-12)
    current = np.full_like(time, 1e-3)
    rate = 2e9
    amplitude = pm.envelope(time, current, lambda i: -rate * 2 * C, RP, C, 0.2e-9, 1e-3)
    assert amplitude[100] == 0
    assert amplitude[700] == pytest.approx(1e-3 * np.exp(rate * 0.5e-9), rel=1e-3)


def test_kick_after_the_record_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        pm.envelope(time, np.zeros_like(time), commutating, RP, C, 2e-9, 0.1)


def test_ideal_shape_matches_itself():
    step = 0.12e-9
    time = np.arange(0, 2e-9, 1e-12)
    ideal = pm.ideal_envelope(time, 1e-9, step)
    assert ideal.max() == 1.0
    assert ideal[np.searchsorted(time, 1e-9 - 2.5 * step)] == pytest.approx(3 / 15)
    error, _ = pm.envelope_error_pct(time, ideal, step)
    assert error < 2.0


def test_envelope_error_of_a_flat_top():
    step = 0.1e-9
    time = np.arange(0, 2e-9 + 0.5e-12, 1e-12)
    weights = np.array(pm.WEIGHTS) / 15
    flat = np.where(np.abs(time - 1e-9) < 0.35e-9, 1.0, 0.0)
    error, _ = pm.envelope_error_pct(time, flat, step)
    assert error == pytest.approx(100 * np.sqrt(np.mean((1 - weights) ** 2)), rel=0.02)


def test_envelope_that_never_rises_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ValueError):
        pm.envelope_error_pct(time, np.zeros_like(time), 0.1e-9)


def test_staircase_span_at_half_a_unit():
    time = np.arange(0, 1e-9, 1e-12)
    current = np.where((time > 0.2e-9) & (time < 0.6e-9), 160e-6, 50e-6)
    first, last = pm.staircase_span(time, current, 160e-6)
    assert first == pytest.approx(0.201e-9)
    assert last == pytest.approx(0.599e-9)
    with pytest.raises(ValueError):
        pm.staircase_span(time, np.zeros_like(time), 160e-6)


# POLARITY

@pytest.mark.parametrize("ratio", [0.5, 2.0, 5.0, 20.0])
def test_log_probability_matches_erfc(ratio):
    expected = math.log10(0.5 * erfc(ratio / math.sqrt(2)))
    assert pm.log10_polarity_error(ratio * 1e-4, 1e-4) == pytest.approx(expected, rel=1e-9)


def test_log_probability_stays_finite_where_erfc_underflows():
    assert erfc(400 / math.sqrt(2)) == 0.0
    value = pm.log10_polarity_error(0.4, 1e-3)
    assert value == pytest.approx(-(400**2 / 2 + math.log(400 * math.sqrt(2 * math.pi))) / math.log(10), rel=1e-4)
    with pytest.raises(ValueError):
        pm.log10_polarity_error(0.1, 0.0)


def test_flat_noise_integrates_to_density_times_root_bandwidth():
    frequency = np.logspace(9, 10, 2001)
    assert pm.rms_noise(frequency, np.full_like(frequency, 2e-9)) == pytest.approx(2e-9 * math.sqrt(9e9), rel=1e-9)


def test_garbled_noise_spectra_fail():
    frequency = np.linspace(1e9, 2e9, 11)
    with pytest.raises(ValueError):
        pm.rms_noise(frequency[::-1], np.ones(11))
    with pytest.raises(ValueError):
        pm.rms_noise(frequency, np.where(frequency > 1.5e9, np.nan, 1.0))


def test_thermal_noise_of_the_budget_tank():
    assert pm.thermal_noise(27, 198e-15) == pytest.approx(144.6e-6, rel=1e-3)


# POWER

def test_average_power_at_one_megapulse():
    power = pm.average_power(16e-12, 1e6, 2e-6, 1.2, 10e-6)
    assert power == pytest.approx(30.4e-6)
    assert pm.average_power(16e-12, 50e6, 2e-6, 1.2, 10e-6) == pytest.approx(814.4e-6)


# BENCH MEASUREMENTS

def test_ring_start_traces_a_decaying_ring_back_to_the_kick():
    t = np.arange(0, 3e-9, 1e-12)
    end, initial, decay = 0.5e-9, 0.12, 2.5e9
    ring = np.where(t >= end, initial * np.exp(-decay * (t - end)) * np.sin(2 * np.pi * 8e9 * (t - end)), 0.0)
    found, rate = bench.ring_start(t, ring, end, 125e-12)
    assert found == pytest.approx(initial, rel=0.02)
    assert rate == pytest.approx(decay, rel=0.02)


def test_ring_that_grows_fails():
    t = np.arange(0, 3e-9, 1e-12)
    ring = 1e-3 * np.exp(1e9 * t) * np.sin(2 * np.pi * 8e9 * t)
    with pytest.raises(ValueError):
        bench.ring_start(t, ring, 0.5e-9, 125e-12)


def noise_log():
    return (CASES / "model_noise_log.txt").read_text()


def test_noise_checks_take_the_larger_total():
    found = bench.noise_checks(noise_log(), CASES / "model_noise_spectrum.txt", 27.0)
    assert found["spectrum_v"] == pytest.approx(1e-8 * math.sqrt(1e9), rel=1e-6)
    assert found["sigma_v"] == found["spectrum_v"]
    assert found["resistor_4ktr_ratio"] == pytest.approx(1.0, rel=0.02)
    larger = noise_log().replace("onoise_total = 3.0000000e-04", "onoise_total = 4.0000000e-04")
    assert bench.noise_checks(larger, CASES / "model_noise_spectrum.txt", 27.0)["sigma_v"] == pytest.approx(4e-4)


@pytest.mark.parametrize("old, new", [
    ("Using SPARSE 1.3", "Using KLU"),
    ("x1.nsg13_lv_nmos_idid = 3.1000000e-05", "x1.nsg13_lv_nmos_idid = 0"),
    ("rcheck_density = 1.38993E-08", "rcheck_density = 0"),
    ("onoise_total = 3.0000000e-04", "onoise_total = nan"),
    ("rcheck_ohm = 11653.3\n", ""),
])
def test_noise_checks_fail_on_a_broken_log(old, new):
    text = noise_log()
    assert old in text
    with pytest.raises(ValueError):
        bench.noise_checks(text.replace(old, new), CASES / "model_noise_spectrum.txt", 27.0)


def test_noise_checks_fail_on_missing_or_garbled_spectra():
    with pytest.raises(WaveformError):
        bench.noise_checks(noise_log(), CASES / "model_no_such_file.txt", 27.0)
    with pytest.raises(WaveformError):
        bench.noise_checks(noise_log(), CASES / "model_noise_garbled.txt", 27.0)


def test_tank_frequencies_of_an_ideal_core():
    frequency = np.linspace(6e9, 10e9, 41)
    omega = 2 * np.pi * frequency
    core = {(code, bench.START_UNITS): 1j * omega * (180e-15 + 5e-15 * code) for code in pm.CODES}
    found = {"frequency": frequency, "tank": 10 + 1j * omega * 2e-9, "core": core}
    inductance, series, _, fc = bench.tank_frequencies(found)
    assert inductance == pytest.approx(2e-9)
    assert series == pytest.approx(10)
    assert fc[3] == pytest.approx(pm.resonance(2e-9, 10, 195e-15), rel=1e-6)
    assert fc[0] > fc[7]
