import numpy as np
import pytest

from pulsemeas.envelope import lowest_during_pulse, lowest_while
from pulsemeas.steps import top_step
from post_helpers import ragged_time

F0 = 8e9


def trapezoid(t, rise_start, top, flat, edge=20e-12):
    """0 before rise_start, a linear edge to top, flat for flat, a linear edge back to 0."""
    corners = [rise_start, rise_start + edge, rise_start + edge + flat, rise_start + 2 * edge + flat]
    return np.interp(t, corners, [0, top, top, 0], left=0, right=0)


def ramp_tank(t, slope=0.15e9):
    """Carrier whose envelope grows by slope volts a second from t = 0."""
    return slope * t * np.sin(2 * np.pi * F0 * t)


# TOP STEP

def test_top_step_known_answer():
    t = ragged_time(3e-9)
    step = trapezoid(t, 1.0e-9, 1.2e-3, 0.18e-9)
    tail = 15 / 8 * step + trapezoid(t, 0.5e-9, 0.3e-3, 1.5e-9) * (step == 0)
    drain = 0.4 - trapezoid(t, 1.05e-9, 0.15, 0.05e-9)
    result = top_step(t, step, tail, ramp_tank(t), [drain])
    assert result["start"] == pytest.approx(1.01e-9, abs=1e-13)
    assert result["length"] == pytest.approx(0.2e-9, abs=2e-13)
    # 1.2 mA flat for 0.18 ns and two half edges at 0.9 mA for 10 ps, times 15/8
    assert result["charge"] == pytest.approx(15 / 8 * 0.234e-12, rel=5e-3)
    assert result["unit_current"] == pytest.approx(150e-6, rel=1e-6)
    assert result["level"] == pytest.approx(0.15e9 * 1.01e-9, rel=0.03)
    assert result["drain_min"] == pytest.approx(0.25, abs=1e-3)


def test_top_step_lowest_drain_either_order():
    t = ragged_time(3e-9)
    step = trapezoid(t, 1.0e-9, 1.2e-3, 0.18e-9)
    shallow = 0.4 - trapezoid(t, 1.05e-9, 0.1, 0.05e-9)
    deep = 0.4 - trapezoid(t, 1.1e-9, 0.2, 0.02e-9)
    outside = 0.4 - trapezoid(t, 2.0e-9, 0.39, 0.1e-9)
    tank = ramp_tank(t)
    for drains in ([shallow, deep, outside], [outside, deep, shallow]):
        assert top_step(t, step, 15 / 8 * step, tank, drains)["drain_min"] == pytest.approx(0.2, abs=1e-3)


def test_top_step_charge_follows_the_tail_not_the_step():
    t = ragged_time(3e-9)
    step = trapezoid(t, 1.0e-9, 1.2e-3, 0.18e-9)
    drain = np.full_like(t, 0.3)
    single = top_step(t, step, step, ramp_tank(t), [drain])["charge"]
    double = top_step(t, step, 2 * step, ramp_tank(t), [drain])["charge"]
    assert double == pytest.approx(2 * single, rel=1e-9)


def test_top_step_later_start_reads_a_higher_level():
    t = ragged_time(3e-9)
    drain = np.full_like(t, 0.3)
    early = top_step(t, trapezoid(t, 0.8e-9, 1e-3, 0.1e-9), trapezoid(t, 0.8e-9, 1e-3, 0.1e-9), ramp_tank(t), [drain])
    late = top_step(t, trapezoid(t, 1.6e-9, 1e-3, 0.1e-9), trapezoid(t, 1.6e-9, 1e-3, 0.1e-9), ramp_tank(t), [drain])
    assert late["level"] == pytest.approx(2 * early["level"], rel=0.05)


@pytest.mark.parametrize("case", ["silent", "at_end", "twice", "no_drains", "nan", "short"])
def test_top_step_refuses_bad_input(case):
    t = ragged_time(3e-9)
    step = trapezoid(t, 1.0e-9, 1.2e-3, 0.18e-9)
    tail = 15 / 8 * step
    drains = [np.full_like(t, 0.3)]
    if case == "silent":
        step = np.zeros_like(t)
    elif case == "at_end":
        step = trapezoid(t, 2.9e-9, 1.2e-3, 0.5e-9)
    elif case == "twice":
        step = step + trapezoid(t, 2.0e-9, 1.2e-3, 0.18e-9)
    elif case == "no_drains":
        drains = []
    elif case == "nan":
        tail = tail.copy()
        tail[100] = np.nan
    elif case == "short":
        tail = tail[:-1]
    with pytest.raises(ValueError):
        top_step(t, step, tail, ramp_tank(t), drains)


# SINK DRAIN DURING THE PULSE

def sink_record():
    """Output burst at 2 ns, sinks dipping to 0.22 V at its peak and to 0.3 mV as the window closes at 3.5 ns."""
    t = ragged_time(4e-9)
    env = np.exp(-((t - 2e-9) ** 2) / (2 * (0.3e-9) ** 2))
    vout = 0.2 * env * np.sin(2 * np.pi * F0 * t)
    gate = np.where((t > 0.5e-9) & (t < 3.6e-9), 1.2, 0.0)
    closing = trapezoid(t, 3.45e-9, 0.3497, 0.05e-9)
    sp = 0.35 - 0.13 * env - closing
    sn = 0.35 - 0.10 * env - closing
    return t, vout, gate, sp, sn


def test_sink_reading_skips_the_closing_edge():
    t, vout, gate, sp, sn = sink_record()
    # The old reading took the whole window and found the edge.
    assert lowest_while(t, [sp, sn], gate, 0.6) == pytest.approx(0.0003, abs=1e-4)
    assert lowest_during_pulse(t, [sp, sn], vout, 0.1, gate, 0.6) == pytest.approx(0.22, abs=2e-3)
    assert lowest_during_pulse(t, [sn, sp], vout, 0.1, gate, 0.6) == pytest.approx(0.22, abs=2e-3)


def test_sink_reading_stops_where_the_window_closes():
    t, vout, _, sp, sn = sink_record()
    early = np.where((t > 0.5e-9) & (t < 1.6e-9), 1.2, 0.0)
    # Envelope above 10% from about 1.36 ns, so the reading covers 1.36 to 1.6 ns only.
    expected = 0.35 - 0.13 * np.exp(-((1.6e-9 - 2e-9) ** 2) / (2 * (0.3e-9) ** 2))
    assert lowest_during_pulse(t, [sp, sn], vout, 0.1, early, 0.6) == pytest.approx(expected, abs=3e-3)


def test_sink_reading_refuses_bad_input():
    t, vout, gate, sp, sn = sink_record()
    with pytest.raises(ValueError):
        lowest_during_pulse(t, [], vout, 0.1, gate, 0.6)
    with pytest.raises(ValueError):
        lowest_during_pulse(t, [sp], vout, 0.1, np.zeros_like(t), 0.6)
    with pytest.raises(ValueError):
        lowest_during_pulse(t, [np.full_like(t, np.nan)], vout, 0.1, gate, 0.6)
    with pytest.raises(ValueError):
        lowest_during_pulse(t, [sp], vout, 1.5, gate, 0.6)


def test_top_step_drain_skips_the_turn_on_dip():
    t = ragged_time(3e-9)
    step = trapezoid(t, 1.0e-9, 1.2e-3, 0.18e-9)
    # A dip to 0.05 V at 1.011 ns, past the half-peak edge but before the plateau, then 0.22 V on it
    drain = 0.4 - trapezoid(t, 1.006e-9, 0.35, 0.0, edge=5e-12) - trapezoid(t, 1.08e-9, 0.18, 0.04e-9)
    assert top_step(t, step, step, ramp_tank(t), [drain])["drain_min"] == pytest.approx(0.22, abs=2e-3)
