
import numpy as np
import pytest

from post_helpers import (assert_refuses_broken_records, grid, load_post, printed_figures, run_post_command,
                          write_record)

VDD = 1.08
F0 = 8e9
IREF = 10e-6
RAMP_START = 20e-9
RAMP_END = 520e-9
READY_AT = 700e-9
SETTLED = 0.7
TRIGGERS = tuple(50e-9 + 100e-9 * k for k in range(10))
FIRED = (750e-9, 850e-9, 950e-9)
STOP = 960e-9
COLUMNS = ["time", "v(trig)", "v(pol)", "v(outp)", "v(outn)", "vtank", "iref_a", "v(iref)",
           "v(xdut.ready)", "v(xdut.vb_tail)", "v(xdut.vb_buf)", "v(xdut.vb_dly)"]


post = load_post()


# RECORDS

def edge(t, at, width=50e-12):
    return np.clip((t - at) / width, 0, 1)


def burst(t, start, amplitude, length=2e-9):
    """Carrier that starts positive under a flat-topped envelope, exactly amplitude at its crests."""
    x = t - start
    envelope = np.interp(x, [0, 0.3e-9, length - 0.3e-9, length], [0, 1, 1, 0], left=0, right=0)
    return amplitude * envelope * np.sin(2 * np.pi * F0 * x)


def record(pulses=((FIRED[0] + 0.5e-9, 0.19), (FIRED[1] + 0.5e-9, 0.2), (FIRED[2] + 0.5e-9, 0.21)),
           tank_sign=1, out_signs=None, ready_at=READY_AT, ready_start=0.0, errors=(-3e-3, 2e-3, -4e-3),
           stop=STOP, iref_end=IREF):
    t = grid(stop, [start - 1e-9 for start, _ in pulses] + ([ready_at - 1e-9] if ready_at else []))
    trig = sum(VDD * (edge(t, at) - edge(t, at + 2e-9)) for at in TRIGGERS if at < stop) + 0 * t
    signs = out_signs or [1] * len(pulses)
    vout = sum(sign * burst(t, start, amplitude) for (start, amplitude), sign in zip(pulses, signs)) + 0 * t
    vtank = sum(tank_sign * burst(t, start, 0.5) for start, _ in pulses) + 0 * t
    iref = np.interp(t, [RAMP_START, RAMP_END], [0, iref_end])
    ready = ready_start + (VDD - ready_start) * edge(t, ready_at) if ready_at is not None else np.full_like(t, ready_start)

    # The lines follow the reference up to the ramp's end and then hold their own errors.
    ramp = np.interp(t, [RAMP_START, RAMP_END], [0.1, SETTLED])
    lines = [np.where(t < RAMP_END, ramp, SETTLED + error) for error in errors]
    return np.column_stack([t, trig, np.full_like(t, VDD), 0.9 + vout / 2, 0.9 - vout / 2, vtank,
                            iref, ramp, ready] + lines)


def write(folder, data, columns=COLUMNS):
    write_record(folder, "iramp.txt", data, columns, "%.12e")


def figures(capsys, folder):
    return printed_figures(capsys, lambda where: post.iramp(where, VDD), folder)


# READY

def test_ready_against_iref(tmp_path, capsys):
    write(tmp_path, record())
    result = figures(capsys, tmp_path)
    assert result["ready_iref_ua"] == pytest.approx(10, rel=1e-3)
    # iref reaches 99% of 10 uA 495 ns into its 500 ns ramp
    assert result["ready_delay_ns"] == pytest.approx(1e9 * (READY_AT - (RAMP_START + 0.99 * 500e-9)), abs=0.1)


def test_ready_during_the_ramp(tmp_path, capsys):
    write(tmp_path, record(ready_at=320e-9))
    result = figures(capsys, tmp_path)
    assert result["ready_iref_ua"] == pytest.approx(6, rel=1e-2)
    assert result["ready_delay_ns"] == pytest.approx(-195, abs=0.1)


def test_ready_high_from_the_start_reads_no_iref(tmp_path, capsys):
    write(tmp_path, record(ready_start=VDD))
    result = figures(capsys, tmp_path)
    assert result["ready_iref_ua"] < 0.11
    assert result["ready_delay_ns"] < -450


@pytest.mark.parametrize("errors, worst", [((-3e-3, 2e-3, -4e-3), -4), ((5e-3, -1e-3, 2e-3), 5)])
def test_line_error_takes_the_farthest_line(tmp_path, capsys, errors, worst):
    write(tmp_path, record(errors=errors))
    assert figures(capsys, tmp_path)["line_error_mv"] == pytest.approx(worst, abs=0.01)


def test_line_error_while_the_lines_still_move(tmp_path, capsys):
    write(tmp_path, record(ready_at=320e-9))
    # the lines follow the ramp from 0.1 V at 20 ns to 0.7 V at 520 ns
    assert figures(capsys, tmp_path)["line_error_mv"] == pytest.approx(-240, abs=0.5)


def test_ready_never_rising_fails(tmp_path):
    write(tmp_path, record(ready_at=None))
    with pytest.raises(SystemExit):
        post.iramp(tmp_path, VDD)


def test_iref_ending_at_zero_fails(tmp_path):
    write(tmp_path, record(iref_end=0.0))
    with pytest.raises(SystemExit):
        post.iramp(tmp_path, VDD)


# PULSES

def test_fired_and_first_peak(tmp_path, capsys):
    write(tmp_path, record())
    result = figures(capsys, tmp_path)
    assert result["fired"] == 3
    assert result["untriggered"] == 0
    assert result["first_vpk_mv"] == pytest.approx(190, rel=1e-3)
    assert result["polarity_errors"] == 0


@pytest.mark.parametrize("amplitudes", [(0.12, 0.2, 0.25), (0.25, 0.2, 0.12)])
def test_first_pulse_whatever_the_later_ones(tmp_path, capsys, amplitudes):
    pulses = tuple((at + 0.5e-9, amplitude) for at, amplitude in zip(FIRED, amplitudes))
    write(tmp_path, record(pulses=pulses))
    assert figures(capsys, tmp_path)["first_vpk_mv"] == pytest.approx(1e3 * amplitudes[0], rel=1e-3)


def test_burst_away_from_triggers_is_untriggered(tmp_path, capsys):
    pulses = ((600e-9, 0.1), (FIRED[0] + 0.5e-9, 0.19), (FIRED[1] + 0.5e-9, 0.2))
    write(tmp_path, record(pulses=pulses))
    result = figures(capsys, tmp_path)
    assert result["untriggered"] == 1
    assert result["fired"] == 2
    assert result["first_vpk_mv"] == pytest.approx(190, rel=1e-3)


def test_inverted_pulse_is_a_polarity_error(tmp_path, capsys):
    write(tmp_path, record(out_signs=[1, -1, 1]))
    assert figures(capsys, tmp_path)["polarity_errors"] == 1


def test_wrong_tank_sign_fails_every_pulse(tmp_path, capsys):
    write(tmp_path, record(tank_sign=-1))
    assert figures(capsys, tmp_path)["polarity_errors"] == 3


def test_no_pulse_fails(tmp_path, capsys):
    write(tmp_path, record(pulses=()))
    with pytest.raises(SystemExit):
        post.iramp(tmp_path, VDD)
    out = capsys.readouterr().out
    assert "fired = 0" in out.splitlines()


def test_record_ending_in_a_window_fails(tmp_path):
    write(tmp_path, record(stop=FIRED[-1] + 1e-9))
    with pytest.raises(SystemExit):
        post.iramp(tmp_path, VDD)


# BROKEN FILES

def test_broken_records_fail(tmp_path):
    assert_refuses_broken_records(tmp_path, lambda folder: post.iramp(folder, VDD), write, record(),
                                  COLUMNS, "iref_a", "iramp.txt")


# COMMAND LINE

def test_command_prints_the_figures(tmp_path):
    write(tmp_path, record())
    done = run_post_command("iramp", tmp_path, VDD)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names == ["fired", "untriggered", "ready_iref_ua", "ready_delay_ns", "line_error_mv",
                     "first_vpk_mv", "polarity_errors"]
