import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from pulsemeas.hrp import (CHANNEL_HZ, PULSE_DURATION, fit_gaussian, mask_excess, mask_limit_db,
                           reference_correlation, reference_pulse)

ROOT = Path(__file__).resolve().parent.parent
SIGMA = 0.33e-9
START = 0.2e-9
RECORD = 10e-9


def load_pulse():
    spec = importlib.util.spec_from_file_location("pulse", ROOT / "benches" / "pulse.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# SIGNALS

def time_grid(step=1e-12):
    return np.arange(0, START + RECORD + 0.4e-9, step)


def gaussian_pulse(t, centre=3e-9, sigma=SIGMA, frequency=CHANNEL_HZ, amplitude=0.2, phase=0.0):
    return amplitude * np.exp(-(t - centre) ** 2 / (2 * sigma**2)) * np.cos(2 * np.pi * frequency * t + phase)


def tailed_pulse(t, rise, tau, centre=3e-9, frequency=CHANNEL_HZ, amplitude=0.2):
    """Gaussian rise of sigma rise up to the peak at centre, then an exponential fall of time constant tau."""
    x = t - centre
    env = np.where(x < 0, np.exp(-x**2 / (2 * rise**2)), np.exp(-np.maximum(x, 0) / tau))
    return amplitude * env * np.cos(2 * np.pi * frequency * t)


def raised_cosine(x, roll_off=0.5):
    """Autocorrelation of the root-raised-cosine pulse, x in units of Tp."""
    return np.sinc(x) * np.cos(np.pi * roll_off * x) / (1 - (2 * roll_off * x) ** 2)


# REFERENCE PULSE

def test_reference_limits_join_their_neighbours():
    for point in (0.0, PULSE_DURATION / 2, -PULSE_DURATION / 2):
        near = reference_pulse(np.array([point - 1e-16, point + 1e-16]))
        at = reference_pulse(np.array([point]))[0]
        assert near == pytest.approx([at, at], rel=1e-5)
    assert reference_pulse(np.array([0.0]))[0] == pytest.approx((1 - 0.5 + 2 / math.pi) / math.sqrt(PULSE_DURATION))


def test_reference_autocorrelation_is_raised_cosine():
    step = 1e-12
    t = step * np.arange(-12000, 12001)
    r = reference_pulse(t)
    energy = np.sum(r**2)
    # At one Tp the raised cosine of roll-off 0.5 is 0/0, with limit 0
    for x in (0.25, 0.5, 1.0, 1.5, 2.0):
        shift = int(round(x * PULSE_DURATION / step))
        value = np.sum(r[shift:] * r[:-shift]) / energy
        expected = 0.0 if x == 1.0 else raised_cosine(x)
        assert value == pytest.approx(expected, abs=3e-3)


# CORRELATION

def test_reference_on_carrier_correlates_fully():
    t = time_grid()
    width = 2 * PULSE_DURATION * brentq(lambda x: raised_cosine(x) - 0.8, 0.01, 0.9)
    beyond = np.linspace(1.001, 8, 20001)
    side = np.max(np.abs(raised_cosine(beyond)))
    for phase in (0.0, 1.1, -2.5):
        v = 0.01 * reference_pulse(t - 4e-9) * np.cos(2 * np.pi * CHANNEL_HZ * t + phase)
        found = reference_correlation(t, v, START, RECORD)
        assert found.peak == pytest.approx(1.0, abs=2e-3)
        assert found.lobe == pytest.approx(width, abs=3e-12)
        assert found.side == pytest.approx(side, abs=3e-3)
        assert found.delay[np.argmax(found.magnitude)] == pytest.approx(4e-9, abs=2e-12)


def test_gaussian_passes_correlation_and_mask():
    t = time_grid()
    v = gaussian_pulse(t)
    found = reference_correlation(t, v, START, RECORD)
    assert found.peak > 0.95
    assert found.lobe >= 0.2e-9
    assert found.side <= 0.3
    mask = mask_excess(t, v, START, RECORD, bin_hz=1e6)
    assert mask.excess_db <= 0

    # Energy spectrum exp(-4 pi^2 sigma^2 df^2), worst at the -18 dBr edge
    edge = 0.8 / PULSE_DURATION
    expected = -10 * math.log10(math.e) * (2 * math.pi * SIGMA * edge) ** 2 + 18
    assert mask.excess_db == pytest.approx(expected, abs=0.05)


def test_carrier_offset_lowers_correlation():
    t = time_grid()
    centred = reference_correlation(t, gaussian_pulse(t), START, RECORD)
    shifted = reference_correlation(t, gaussian_pulse(t, frequency=CHANNEL_HZ + 300e6), START, RECORD)
    assert shifted.peak < centred.peak - 0.05
    assert shifted.lobe < centred.lobe


@pytest.mark.parametrize("early, late", [(0.5, 0.2), (0.2, 0.5)])
def test_largest_side_lobe_either_side(early, late):
    t = time_grid()
    alone = reference_correlation(t, gaussian_pulse(t, centre=5e-9), START, RECORD).peak
    v = (gaussian_pulse(t, centre=5e-9) + early * gaussian_pulse(t, centre=2.5e-9)
         + late * gaussian_pulse(t, centre=7.5e-9))
    found = reference_correlation(t, v, START, RECORD)
    norm = math.sqrt(1 + early**2 + late**2)
    assert found.peak == pytest.approx(alone / norm, abs=0.01)
    assert found.side == pytest.approx(max(early, late) * alone / norm, abs=0.01)
    assert found.delay[np.argmax(found.magnitude)] == pytest.approx(5e-9, abs=5e-12)


# TRANSMIT MASK

def test_mask_zones():
    offsets = np.array([0.0, 0.6, 0.7, 0.79, 0.81, 3.0]) / PULSE_DURATION
    expected = [0, 0, -10, -10, -18, -18]
    assert list(mask_limit_db(CHANNEL_HZ + offsets)) == expected
    assert list(mask_limit_db(CHANNEL_HZ - offsets)) == expected


def test_tank_decay_fails_mask():
    t = time_grid()
    mask = mask_excess(t, tailed_pulse(t, rise=0.2e-9, tau=0.45e-9), START, RECORD)
    assert mask.excess_db > 3


@pytest.mark.parametrize("offset", [300e6, -300e6])
def test_off_centre_fails_mask_on_its_own_side(offset):
    t = time_grid()
    mask = mask_excess(t, gaussian_pulse(t, frequency=CHANNEL_HZ + offset), START, RECORD)
    assert mask.excess_db > 5
    assert np.sign(mask.frequency - CHANNEL_HZ) == np.sign(offset)


def test_mask_refuses_band_without_centre():
    t = time_grid()
    with pytest.raises(ValueError):
        mask_excess(t, gaussian_pulse(t), START, RECORD, band=(3e9, 7e9))


# ENVELOPE SHAPE

def test_gaussian_fit_recovers_sigma_and_peak():
    t = time_grid()
    for sigma in (0.25e-9, 0.5e-9):
        fit = fit_gaussian(t, gaussian_pulse(t, centre=2.7e-9, sigma=sigma, amplitude=0.15), START, RECORD)
        assert fit.sigma == pytest.approx(sigma, rel=0.01)
        assert fit.peak == pytest.approx(0.15, rel=0.01)
        assert fit.centre == pytest.approx(2.7e-9, abs=2e-12)
        assert fit.error_pct < 0.5


def test_fixed_sigma_error_grows_with_mismatch():
    t = time_grid()
    exact = fit_gaussian(t, gaussian_pulse(t), START, RECORD, sigma=SIGMA)
    wide = fit_gaussian(t, gaussian_pulse(t, sigma=2 * SIGMA), START, RECORD, sigma=SIGMA)
    narrow = fit_gaussian(t, gaussian_pulse(t, sigma=SIGMA / 2), START, RECORD, sigma=SIGMA)
    assert exact.error_pct < 0.5
    assert exact.peak == pytest.approx(0.2, rel=0.01)
    assert wide.error_pct > 15 and narrow.error_pct > 15


# BENCH FIGURES

@pytest.mark.parametrize("taus", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_ringdown_from_trigger(taus):
    pulse = load_pulse()
    t = time_grid()
    trigger = 0.3e-9
    times = []
    for tau in taus:
        tank = tailed_pulse(t, rise=0.2e-9, tau=tau, centre=trigger + 0.8e-9)
        times.append(pulse.shape(t, 0.4 * tank, tank, trigger)["ringdown"])
    expected = [0.8e-9 + tau * math.log(10) for tau in taus]
    assert times == pytest.approx(expected, abs=1 / CHANNEL_HZ)


def test_bench_shape_of_gaussian():
    pulse = load_pulse()
    t = time_grid()
    figures = pulse.shape(t, gaussian_pulse(t), 2.5 * gaussian_pulse(t), START)
    assert figures["correlation"].lobe >= 0.2e-9
    assert figures["mask"].excess_db <= 0
    assert figures["gauss"].error_pct < 0.5
    assert figures["sigma"] == pytest.approx(SIGMA, rel=0.01)


def test_bench_shape_refuses_unfinished_ring():
    pulse = load_pulse()
    t = time_grid()
    tank = tailed_pulse(t, rise=0.2e-9, tau=20e-9)
    with pytest.raises(ValueError):
        pulse.shape(t, gaussian_pulse(t), tank, START)


# BROKEN RECORDS

def broken_records():
    t = time_grid(2e-12)
    v = gaussian_pulse(t)
    holed = v.copy()
    holed[1500] = np.nan
    backwards = t.copy()
    backwards[[100, 101]] = backwards[[101, 100]]
    return {
        "empty": (np.array([]), np.array([])),
        "zero": (t, np.zeros_like(t)),
        "not finite": (t, holed),
        "short": (t[:2000], v[:2000]),
        "unequal": (t, v[:-1]),
        "time backwards": (backwards, v),
    }


@pytest.mark.parametrize("name", list(broken_records()))
@pytest.mark.parametrize("measure", [reference_correlation, mask_excess, fit_gaussian])
def test_broken_record_fails(name, measure):
    t, v = broken_records()[name]
    with pytest.raises(ValueError):
        measure(t, v, START, RECORD)
