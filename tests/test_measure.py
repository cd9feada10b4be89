import math
from pathlib import Path

import numpy as np
import pytest

from pulsemeas.envelope import crossing, envelope, highest, latency, levels_before, lowest_while, peak, t90
from pulsemeas.figures import emit
from pulsemeas.polarity import correlation_sign, first_lobe_sign, judge_pattern
from pulsemeas.residual import residual_pct, residual_terms, ringdown_times
from pulsemeas.spectrum import band_edges
from pulsemeas.waveform import WaveformError, read_wrdata, to_uniform

CASES = Path(__file__).parent / "cases"
F0 = 8e9


# SIGNALS

def ragged_time(stop, seed=1, smallest=0.5e-12, largest=3e-12):
    """Non-uniform time grid like a transient's, from 0 to stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def gaussian_burst(t, centre, sigma, amplitude=1.0, frequency=F0):
    x = t - centre
    return amplitude * np.exp(-x**2 / (2 * sigma**2)) * np.cos(2 * np.pi * frequency * x)


def kicked_burst(t, start, amplitude=1.0, kick_share=0.15, sigma=0.2e-9, frequency=F0):
    """Tank-like pulse: a positive kick lobe at start, then a Gaussian swell in phase."""
    centre = start + 0.7e-9
    x = t - start
    swell = np.exp(-(t - centre) ** 2 / (2 * sigma**2))
    env = np.where(t < centre, np.maximum(swell, kick_share), swell)
    env = np.where(x < 0, 0.0, env)
    return amplitude * env * np.sin(2 * np.pi * frequency * x)


def half_width(sigma, level_db=-10.0):
    return math.sqrt(-level_db / 10 * math.log(10)) / (2 * math.pi * sigma)


# WAVEFORM FILES

def test_reads_ngspice_file():
    data = read_wrdata(CASES / "rc_wrdata.txt")
    assert list(data) == ["time", "v(a)", "v(b)", "v(c)"]
    assert data["time"].size == 71
    assert data["time"][-1] == pytest.approx(0.6e-9)
    assert np.max(data["v(a)"]) == pytest.approx(1.0)

    picked = read_wrdata(CASES / "rc_wrdata.txt", names=["v(c)"])
    assert list(picked) == ["time", "v(c)"]
    assert np.array_equal(picked["v(c)"], data["v(c)"])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text", ["", "\n  \n"], ids=["empty", "blank"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveformError):
        read_wrdata(path)


@pytest.mark.parametrize("case", ["garbled_row.txt", "missing_column.txt"])
def test_bad_rows(case):
    with pytest.raises(WaveformError, match=":7:"):
        read_wrdata(CASES / case)


@pytest.mark.parametrize("body", [
    " 0 1 2\n 1e-12 1 2\n",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-12 nan\n",
    " time v(a)\n 0 1\n 1e-12 -inf\n",
    " time v(a)\n 0 1\n 2e-12 1\n 2e-12 1\n",
    " time v(a)\n 0 1\n 2e-12 1\n 1e-12 1\n",
], ids=["no header", "no rows", "nan", "inf", "repeated time", "time backwards"])
def test_bad_content(tmp_path, body):
    path = tmp_path / "bad.txt"
    path.write_text(body)
    with pytest.raises(WaveformError):
        read_wrdata(path)


def test_absent_name():
    with pytest.raises(WaveformError, match="v\\(outp\\)"):
        read_wrdata(CASES / "rc_wrdata.txt", names=["v(a)", "v(outp)"])
    assert issubclass(WaveformError, ValueError)


def test_to_uniform_is_linear():
    t = ragged_time(1e-9)
    tu, vu = to_uniform(t, 3 * t + 0.5, 5e-12)
    assert tu[1] - tu[0] == pytest.approx(5e-12)
    assert tu[-1] <= t[-1]
    assert np.allclose(vu, 3 * tu + 0.5)


def test_round_trip_through_file(tmp_path):
    t = ragged_time(11e-9)
    out = gaussian_burst(t, 1.5e-9, 0.2e-9, 0.2)
    rows = np.column_stack((t, 0.6 + out / 2, 0.6 - out / 2))
    path = tmp_path / "pulse.txt"
    np.savetxt(path, rows, fmt=" %.8e", header=" time v(outp) v(outn)", comments="")
    data = read_wrdata(path, names=["v(outp)", "v(outn)"])
    band = band_edges(data["time"], data["v(outp)"] - data["v(outn)"], 0.5e-9)
    assert band.fc == pytest.approx(F0, rel=0.01)


# SPECTRUM

@pytest.mark.parametrize("sigma", [0.15e-9, 0.3e-9])
def test_band_of_gaussian(sigma):
    t = ragged_time(11e-9)
    band = band_edges(t, gaussian_burst(t, 3e-9, sigma), 0.5e-9)
    width = half_width(sigma)
    assert band.fc == pytest.approx(F0, rel=0.01)
    assert band.bw == pytest.approx(2 * width, rel=0.03)
    assert band.f_low == pytest.approx(F0 - width, rel=0.01)
    assert band.f_peak == pytest.approx(F0, abs=20e6)


def test_band_counts_baseband_step():
    t = ragged_time(11e-9)
    clean = gaussian_burst(t, 1.5e-9, 0.2e-9)
    stepped = clean + 0.02 * (t > 2.5e-9)
    reference = band_edges(t, clean, 0.5e-9)
    band = band_edges(t, stepped, 0.5e-9)
    assert band.f_low == 0.0
    assert band.f_high == pytest.approx(reference.f_high, rel=0.01)
    assert band.f_peak == pytest.approx(F0, abs=20e6)
    assert band.fc < 0.6 * F0


def test_band_refuses_bad_record():
    t = ragged_time(11e-9)
    with pytest.raises(ValueError):
        band_edges(t, gaussian_burst(t, 3e-9, 0.2e-9), 2e-9)
    with pytest.raises(ValueError):
        band_edges(t, np.zeros_like(t), 0.5e-9)


# ENVELOPE AND TIMING

def test_envelope_of_gaussian():
    t = ragged_time(4e-9)
    tu, env = envelope(t, gaussian_burst(t, 2e-9, 0.2e-9, 0.3))
    assert np.max(env) == pytest.approx(0.3, rel=0.01)
    assert tu[np.argmax(env)] == pytest.approx(2e-9, abs=5e-12)


def test_t90_known_rise():
    t = ragged_time(5e-9)
    trigger, sigma = 1.0e-9, 0.2e-9
    early = gaussian_burst(t, 0.4e-9, 0.1e-9, 2.0)
    v = early + gaussian_burst(t, trigger + 0.6e-9, sigma, 0.5)
    expected = 0.6e-9 - sigma * math.sqrt(-2 * math.log(0.9))
    assert t90(t, v, trigger) == pytest.approx(expected, abs=3e-12)


def test_latency_known_rise():
    t = ragged_time(5e-9)
    trigger, sigma = 1.0e-9, 0.2e-9
    v = gaussian_burst(t, trigger + 0.6e-9, sigma, 0.5)
    expected = 0.6e-9 - sigma * math.sqrt(2 * math.log(2))
    assert latency(t, v, trigger) == pytest.approx(expected, abs=3e-12)
    assert latency(t, v, trigger - 0.2e-9) == pytest.approx(expected + 0.2e-9, abs=3e-12)


def test_latency_refuses_silent_record():
    t = ragged_time(3e-9)
    with pytest.raises(ValueError):
        latency(t, np.zeros_like(t), 1e-9)
    with pytest.raises(ValueError):
        latency(t, gaussian_burst(t, 1e-9, 0.2e-9, 0.5), 4e-9)


def test_lowest_while_gate_either_order():
    t = ragged_time(4e-9)
    gate = np.where((t > 1e-9) & (t < 3e-9), 1.2, 0.0)
    deep_outside = 0.5 - gaussian_burst(t, 0.5e-9, 0.1e-9, 0.45)
    sp = 0.5 - gaussian_burst(t, 2e-9, 0.2e-9, 0.2)
    sn = 0.5 - gaussian_burst(t, 2.2e-9, 0.2e-9, 0.3)
    assert lowest_while(t, [sp, sn], gate, 0.6) == pytest.approx(0.2, abs=2e-3)
    assert lowest_while(t, [sn, sp], gate, 0.6) == pytest.approx(0.2, abs=2e-3)
    assert lowest_while(t, [deep_outside], gate, 0.6) == pytest.approx(0.5, abs=2e-3)


def test_lowest_while_refuses_bad_input():
    t = ragged_time(2e-9)
    gate = np.full_like(t, 1.2)
    with pytest.raises(ValueError):
        lowest_while(t, [], gate, 0.6)
    with pytest.raises(ValueError):
        lowest_while(t, [np.zeros_like(t)], np.zeros_like(t), 0.6)
    with pytest.raises(ValueError):
        lowest_while(t, [np.full_like(t, np.nan)], gate, 0.6)


def test_peak_uses_window():
    t = ragged_time(6e-9)
    v = gaussian_burst(t, 1e-9, 0.2e-9, 0.5) - gaussian_burst(t, 4e-9, 0.2e-9, 1.0)
    assert peak(t, v, 0, 2.5e-9) == pytest.approx(0.5, rel=0.01)
    assert peak(t, v, 2.5e-9, 6e-9) == pytest.approx(1.0, rel=0.01)
    assert peak(t, v) == pytest.approx(1.0, rel=0.01)
    with pytest.raises(ValueError):
        peak(t, v, 7e-9, 8e-9)


def test_highest_node_either_order():
    t = ragged_time(4e-9)
    common = 1.2
    tp = common + gaussian_burst(t, 2e-9, 0.2e-9, 0.3)
    tn = common - 0.5 * gaussian_burst(t, 2e-9, 0.2e-9, 0.3)
    assert highest(t, [tp, tn]) == pytest.approx(1.5, abs=2e-3)
    assert highest(t, [tn, tp]) == pytest.approx(1.5, abs=2e-3)
    assert highest(t, [tn]) == pytest.approx(1.35, abs=0.01)


def test_highest_is_signed_not_magnitude():
    t = ragged_time(2e-9)
    v = -2.0 + 0.1 * np.sin(2 * np.pi * 8e9 * t)
    assert highest(t, [v]) == pytest.approx(-1.9, abs=2e-3)


def test_highest_rejects_bad_input():
    t = ragged_time(2e-9)
    with pytest.raises(ValueError):
        highest(t, [])
    with pytest.raises(ValueError):
        highest(t, [np.full_like(t, np.nan)])
    with pytest.raises(ValueError):
        highest(t, [np.zeros_like(t)], 3e-9, 4e-9)


def test_crossing_direction():
    t = ragged_time(2e-9)
    v = 1 - np.abs(t - 1e-9) / 1e-9
    assert crossing(t, v, 0.25) == pytest.approx(0.25e-9, abs=1e-15)
    assert crossing(t, v, 0.25, rising=False) == pytest.approx(1.75e-9, abs=1e-15)
    assert crossing(t, v, 0.25, after=0.5e-9, rising=False) == pytest.approx(1.75e-9, abs=1e-15)
    with pytest.raises(ValueError):
        crossing(t, v, 0.25, rising=True, after=1.0e-9)
    with pytest.raises(ValueError):
        crossing(t, v, 1.5)


# POLARITY

def test_first_lobe_sign_flips():
    t = ragged_time(3e-9)
    v = kicked_burst(t, 0.5e-9)
    assert first_lobe_sign(t, v, 0, 3e-9) == 1
    assert first_lobe_sign(t, -v, 0, 3e-9) == -1


def test_first_lobe_not_largest():
    # Small positive kick lobe, larger negative lobes after it, as a near half-period kick leaves.
    t = ragged_time(3e-9)
    v = kicked_burst(t, 0.5e-9, kick_share=0.08)
    first = (t > 0.5e-9) & (t < 0.5e-9 + 1 / (2 * F0))
    second = (t > 0.5e-9 + 1 / (2 * F0)) & (t < 0.5e-9 + 1 / F0)
    v[second] *= 1.7
    assert np.max(v[first]) < np.max(-v[second])
    assert first_lobe_sign(t, v, 0, 3e-9) == 1


def test_first_lobe_skips_small_precursor():
    t = ragged_time(3e-9)
    precursor = -0.03 * np.sin(np.pi * (t - 0.2e-9) / 0.1e-9) * ((t > 0.2e-9) & (t < 0.3e-9))
    v = kicked_burst(t, 0.5e-9) + precursor
    assert first_lobe_sign(t, v, 0, 3e-9) == 1
    assert first_lobe_sign(t, v, 0, 3e-9, share=0.01) == -1


def test_correlation_sign_flips():
    t_ref = ragged_time(2.2e-9, seed=2)
    t = ragged_time(2.2e-9, seed=3)
    reference = kicked_burst(t_ref, 0.2e-9)
    pulse = 0.7 * kicked_burst(t, 0.2e-9 + 4e-12)
    assert correlation_sign(t_ref, reference, t, pulse) == 1
    assert correlation_sign(t_ref, reference, t, -pulse) == -1
    assert correlation_sign(t_ref, -reference, t, pulse) == -1


BITS = [0, 1, 1, 0, 1, 0, 0, 1]
PERIOD = 5e-9


def pattern(bits, flipped=(), weak=(), kick_sign=1):
    """Tank and output of a pulse train, one pulse per bit."""
    t = ragged_time(len(bits) * PERIOD + 1e-9)
    triggers = [0.5e-9 + index * PERIOD for index in range(len(bits))]
    tank = np.zeros_like(t)
    out = np.zeros_like(t)
    for index, (trigger, bit) in enumerate(zip(triggers, bits)):
        sign = kick_sign * (1 if bit else -1) * (-1 if index in flipped else 1)
        tank += sign * kicked_burst(t, trigger + 0.2e-9)
        level = 0.1 if index in weak else 0.4
        out += sign * level * kicked_burst(t, trigger + 0.23e-9)
    return t, tank, out, triggers


def test_pattern_all_right():
    t, tank, out, triggers = pattern(BITS)
    result = judge_pattern(t, tank, out, triggers, BITS)
    assert result["reference"] == 1
    assert result["reference_sign"] == 1
    assert result["polarity_errors"] == 0
    assert result["pulses_good"] == len(BITS)
    assert result["sign"] == [1 if bit else -1 for bit in BITS]


@pytest.mark.parametrize("flipped", [0, 4, 7])
def test_pattern_one_swapped_bit(flipped):
    t, tank, out, triggers = pattern(BITS, flipped=(flipped,))
    result = judge_pattern(t, tank, out, triggers, BITS)
    assert result["polarity_errors"] == 1
    assert result["right"].index(False) == flipped
    assert result["pulses_good"] == len(BITS) - 1


def test_pattern_negative_reference_fails_all():
    t, tank, out, triggers = pattern(BITS, kick_sign=-1)
    result = judge_pattern(t, tank, out, triggers, BITS)
    assert result["reference_sign"] == -1
    assert result["sign"] == [-1 if bit else 1 for bit in BITS]
    assert result["polarity_errors"] == len(BITS)
    assert result["pulses_good"] == 0


@pytest.mark.parametrize("weak", [0, len(BITS) - 1])
def test_pattern_weak_pulse_either_end(weak):
    t, tank, out, triggers = pattern(BITS, weak=(weak,))
    result = judge_pattern(t, tank, out, triggers, BITS)
    assert result["polarity_errors"] == 0
    assert result["pulses_good"] == len(BITS) - 1
    assert result["good"].index(False) == weak
    assert min(result["peak_out"]) == pytest.approx(0.1, rel=0.02)


def test_pattern_refuses_bad_input():
    t, tank, out, triggers = pattern(BITS)
    with pytest.raises(ValueError):
        judge_pattern(t, tank, out, triggers, BITS[:-1])
    with pytest.raises(ValueError):
        judge_pattern(t, tank, out, triggers, [0] * len(BITS))
    with pytest.raises(ValueError):
        judge_pattern(t, tank, out, triggers, BITS, window=5.5e-9)
    short = t < triggers[-1] + 2e-9
    with pytest.raises(ValueError):
        judge_pattern(t[short], tank[short], out[short], triggers, BITS)


# RESIDUAL

def ringing_train(amplitudes, rings, tau=1e-9):
    """Pulses one PERIOD apart, each followed by a ring of known size 1 ns before the next trigger."""
    t = ragged_time(len(amplitudes) * PERIOD)
    triggers = [0.5e-9 + index * PERIOD for index in range(len(amplitudes))]
    tank = np.zeros_like(t)
    for trigger, amplitude in zip(triggers, amplitudes):
        tank += gaussian_burst(t, trigger + 0.9e-9, 0.2e-9, amplitude)
    for trigger, ring in zip(triggers[1:], rings):
        quiet = trigger - 1e-9
        x = t - quiet
        tail = -ring * np.exp(-x / tau) * np.cos(2 * np.pi * F0 * x)
        tank += np.where(t > trigger - PERIOD + 2.5e-9, tail, 0.0)
    return t, tank, triggers


def test_known_residual():
    t, tank, triggers = ringing_train([1.0, 0.8], [0.04])
    assert residual_pct(t, tank, triggers) == pytest.approx(5.0, rel=0.02)
    assert residual_pct(t, tank, triggers, before=2e-9) > 10.0


def test_residual_worst_either_order():
    amplitudes, rings = [1.0, 0.9, 0.6], [0.02, 0.05]
    forward = ringing_train(amplitudes, rings)
    backward = ringing_train(amplitudes[::-1], rings[::-1])
    expected = 100 * 0.05 / 0.6
    assert residual_pct(*forward) == pytest.approx(expected, rel=0.02)
    assert residual_pct(*backward) == pytest.approx(expected, rel=0.02)
    _, peaks_forward = residual_terms(*forward)
    _, peaks_backward = residual_terms(*backward)
    assert np.argmin(peaks_forward) == 2
    assert np.argmin(peaks_backward) == 0


def test_residual_first_trigger_window():
    t, tank, triggers = ringing_train([1.0, 1.0], [0.01])
    lead = 0.03 * np.cos(2 * np.pi * F0 * t) * (t < 0.3e-9)
    assert residual_pct(t, tank + lead, triggers) == pytest.approx(3.0, rel=0.02)
    residuals, _ = residual_terms(t, tank, [t[0], triggers[1]])
    assert math.isnan(residuals[0])


def decaying_train(taus, period=20e-9, step=2e-12):
    """Rings of unit peak that decay with the given time constants from 1 ns after each trigger."""
    t = np.arange(0, len(taus) * period, step)
    triggers = [index * period for index in range(len(taus))]
    tank = np.zeros_like(t)
    for trigger, tau in zip(triggers, taus):
        x = t - trigger - 1e-9
        tank += np.where(x >= 0, np.exp(-x / tau) * np.sin(2 * np.pi * F0 * x + np.pi / 2), 0.0) * (t < trigger + period)
    return t, tank, triggers


def test_known_ringdown():
    t, tank, triggers = decaying_train([0.4e-9, 0.4e-9])
    times = ringdown_times(t, tank, triggers)
    expected = 1e-9 + 0.4e-9 * np.log(10)
    assert times == pytest.approx([expected, expected], abs=1.0 / F0)


def test_ringdown_slowest_either_order():
    forward = ringdown_times(*decaying_train([0.3e-9, 0.8e-9]))
    backward = ringdown_times(*decaying_train([0.8e-9, 0.3e-9]))
    slow = 1e-9 + 0.8e-9 * np.log(10)
    assert max(forward) == pytest.approx(slow, abs=1.0 / F0)
    assert max(backward) == pytest.approx(slow, abs=1.0 / F0)
    assert np.argmax(forward) == 1 and np.argmax(backward) == 0


def test_ringdown_refuses_unfinished_ring():
    t, tank, triggers = decaying_train([0.4e-9, 20e-9])
    with pytest.raises(ValueError):
        ringdown_times(t, tank, triggers)
    with pytest.raises(ValueError):
        ringdown_times(t, np.zeros_like(t), triggers)


# FIGURES

def test_emit_prints_figure(capsys):
    emit("fc_ghz", 7.98765)
    emit("polarity_errors", 0, fmt="{:d}")
    assert capsys.readouterr().out.splitlines() == ["fc_ghz = 7.988", "polarity_errors = 0"]


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -np.inf])
def test_emit_refuses_non_finite(value, capsys):
    with pytest.raises(ValueError):
        emit("bw_ghz", value)
    assert capsys.readouterr().out == ""


def test_emit_refuses_bad_name():
    with pytest.raises(ValueError):
        emit("bw ghz", 1.0)


# LEVELS BEFORE EVENTS

def test_levels_before_reads_a_ramp_one_lead_early():
    t = np.linspace(0, 100e-9, 10001)
    rail = 1.1 - 1e6 * t  # falls 10 mV every 10 ns
    values = levels_before(t, rail, [20e-9, 60e-9], 1e-9)
    assert values == pytest.approx([1.1 - 0.019, 1.1 - 0.059], abs=1e-6)
    later = levels_before(t, rail, [60e-9, 20e-9], 1e-9)
    assert min(later) == pytest.approx(1.1 - 0.059, abs=1e-6)
    assert max(later) == pytest.approx(1.1 - 0.019, abs=1e-6)


@pytest.mark.parametrize("events, lead", [([], 1e-9), ([0.5e-9], 1e-9), ([200e-9], 1e-9), ([20e-9], -1e-9)])
def test_levels_before_refuses_bad_requests(events, lead):
    t = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError):
        levels_before(t, np.ones_like(t), events, lead)


def test_levels_before_refuses_a_garbled_record():
    t = np.linspace(0, 100e-9, 101)
    v = np.ones_like(t)
    v[19] = np.nan
    with pytest.raises(ValueError):
        levels_before(t, v, [20e-9], 1e-9)
