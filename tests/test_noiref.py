
import numpy as np
import pytest

from pulsemeas.bursts import bursts, sort_pulses
from pulsemeas.waveform import WaveformError
from post_helpers import grid, load_post, printed_figures, run_post_command, write_record

VDD = 1.08
F0 = 8e9
FIRST = 100e-9
SECOND = 400e-9
IREF = 10e-6
IREF_OFF = 20e-9
IREF_BACK = 200e-9
READY_BACK = 300e-9
SETTLED = 0.7
COLUMNS = ["time", "v(trig)", "v(pol)", "v(outp)", "v(outn)", "iref_a", "v(iref)", "v(xdut.ready)",
           "v(xdut.vb_tail)", "v(xdut.vb_buf)", "v(xdut.vb_dly)"]


post = load_post()


# SIGNALS

def burst(t, start, amplitude, negative=1.0, positive=1.0, length=2e-9):
    """Carrier under a flat-topped envelope, exactly amplitude at its crests, zero outside start to start + length."""
    x = t - start
    envelope = np.interp(x, [0, 0.3e-9, length - 0.3e-9, length], [0, 1, 1, 0], left=0, right=0)
    wave = amplitude * envelope * np.sin(2 * np.pi * F0 * x)
    return np.where(wave < 0, negative * wave, positive * wave)


def edge(t, at, width=50e-12):
    return np.clip((t - at) / width, 0, 1)


def record(pulses, triggers=(FIRST, SECOND), stop=SECOND + 12e-9, ready_back=READY_BACK, ready_falls=True,
           errors=(-3e-3, 2e-3, -4e-3)):
    """Noiref record with trig pulses at triggers and output bursts given as (start, amplitude).

    iref is off from 20 to 200 ns with 1 ns edges, ready is low while it is off and
    rises again at ready_back, and the lines hold their errors once ready is back.
    """
    fine = [start - 1e-9 for start, _ in pulses] + [at - 1e-9 for at in triggers] + [IREF_BACK - 1e-9]
    if ready_back is not None:
        fine.append(ready_back - 1e-9)
    t = grid(stop, fine)
    trig = sum(VDD * (edge(t, at) - edge(t, at + 2e-9)) for at in triggers) + 0 * t
    vout = sum(burst(t, start, amplitude) for start, amplitude in pulses) + 0 * t
    iref = IREF * (1 - edge(t, IREF_OFF, 1e-9) + edge(t, IREF_BACK, 1e-9))
    ready = VDD * (1 - (edge(t, IREF_OFF + 150e-9) if ready_falls else 0 * t))
    if ready_back is not None and ready_falls:
        ready = ready + VDD * edge(t, ready_back)
    lines = [np.where(t < ready_back if ready_back else t < stop, SETTLED - 0.05, SETTLED + error)
             for error in errors]
    return np.column_stack([t, trig, np.full_like(t, VDD), 0.9 + vout / 2, 0.9 - vout / 2, iref,
                            np.full_like(t, SETTLED), ready] + lines)


def write(folder, data, columns=COLUMNS):
    write_record(folder, "noiref.txt", data, columns, "%.9e")


def figures(capsys, folder):
    return printed_figures(capsys, lambda where: post.noiref(where, VDD), folder)


# BURSTS

def test_one_burst_with_its_edges_and_peak():
    t = grid(20e-9, [4e-9])
    found = bursts(t, burst(t, 5e-9, 0.2), 0.015, 1e-9)
    assert len(found) == 1
    # The first crest above 15 mV comes in the ramp's second half-wave, the last
    # one a carrier period before the ramp ends.
    assert found[0]["start"] == pytest.approx(5e-9 + 62.5e-12 * 0.2, abs=70e-12)
    assert found[0]["end"] == pytest.approx(7e-9, abs=70e-12)
    assert found[0]["start"] < found[0]["end"]
    assert found[0]["peak"] == pytest.approx(0.2, rel=1e-3)


def test_carrier_zeros_do_not_split_a_burst():
    t = grid(20e-9, [4e-9])
    assert len(bursts(t, burst(t, 5e-9, 0.2, length=5e-9), 0.015, 1e-9)) == 1


def test_gap_separates_and_joins():
    t = grid(30e-9, [4e-9, 9e-9])
    v = burst(t, 5e-9, 0.2) + burst(t, 10e-9, 0.2)
    assert len(bursts(t, v, 0.015, 1e-9)) == 2
    assert len(bursts(t, v, 0.015, 5e-9)) == 1


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_each_burst_keeps_its_own_peak(first, second):
    t = grid(30e-9, [4e-9, 14e-9])
    found = bursts(t, burst(t, 5e-9, first) + burst(t, 15e-9, second), 0.015, 1e-9)
    assert [b["peak"] for b in found] == pytest.approx([first, second], rel=1e-3)
    assert [b["start"] for b in found] == pytest.approx([5e-9, 15e-9], abs=0.1e-9)


@pytest.mark.parametrize("negative, positive", [(1.5, 1.0), (1.0, 1.5)])
def test_peak_takes_the_larger_half_wave(negative, positive):
    t = grid(20e-9, [4e-9])
    found = bursts(t, burst(t, 5e-9, 0.2, negative, positive), 0.015, 1e-9)
    assert found[0]["peak"] == pytest.approx(0.3, rel=1e-3)


def test_small_signal_is_no_burst():
    t = grid(20e-9, [4e-9])
    assert bursts(t, burst(t, 5e-9, 0.01), 0.015, 1e-9) == []


# SORTING

def test_pulses_sorted_by_their_start():
    t = grid(60e-9, [4e-9, 19e-9, 22e-9, 39e-9])
    v = burst(t, 5e-9, 0.1) + burst(t, 20.5e-9, 0.2) + burst(t, 40e-9, 0.05)
    result = sort_pulses(t, v, 20e-9, 3e-9, 0.015, 1e-9)
    assert [b["peak"] for b in result["triggered"]] == pytest.approx([0.2], rel=1e-3)
    assert [b["peak"] for b in result["untriggered"]] == pytest.approx([0.1, 0.05], rel=1e-3)


def test_pulse_running_into_the_window_is_untriggered():
    t = grid(60e-9, [18e-9])
    result = sort_pulses(t, burst(t, 19e-9, 0.2, length=4e-9), 20e-9, 3e-9, 0.015, 1e-9)
    assert len(result["triggered"]) == 0
    assert len(result["untriggered"]) == 1


def test_pulse_after_the_window_is_untriggered():
    t = grid(60e-9, [23e-9])
    result = sort_pulses(t, burst(t, 24e-9, 0.2), 20e-9, 3e-9, 0.015, 1e-9)
    assert len(result["triggered"]) == 0
    assert len(result["untriggered"]) == 1


def test_window_past_the_record_fails():
    t = grid(21e-9)
    with pytest.raises(ValueError):
        sort_pulses(t, 0 * t, 20e-9, 3e-9, 0.015, 1e-9)


# BAD INPUT

@pytest.mark.parametrize("case", ["nan", "length", "order", "level", "gap"])
def test_bad_input_fails(case):
    t = grid(20e-9, [4e-9])
    v = burst(t, 5e-9, 0.2)
    level, gap = 0.015, 1e-9
    if case == "nan":
        v[len(v) // 2] = np.nan
    elif case == "length":
        v = v[:-1]
    elif case == "order":
        t = t[::-1].copy()
    elif case == "level":
        level = 0
    else:
        gap = -1e-9
    with pytest.raises(ValueError):
        bursts(t, v, level, gap)


# POST MODE

def test_one_triggered_pulse(tmp_path, capsys):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)]))
    result = figures(capsys, tmp_path)
    assert result["untriggered"] == 0
    assert result["triggered"] == 1
    assert result["vpk_mv"] == pytest.approx(190, rel=1e-3)


# READY AFTER IREF RETURNS

@pytest.mark.parametrize("ready_back", [250e-9, 350e-9])
def test_ready_delay_from_iref_at_99_percent(tmp_path, capsys, ready_back):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)], ready_back=ready_back))
    # the 1 ns step of iref passes 99% at 200.99 ns, ready crosses vdd/2 25 ps into its edge
    expected = 1e9 * (ready_back + 25e-12 - (IREF_BACK + 0.99e-9))
    assert figures(capsys, tmp_path)["ready_delay_ns"] == pytest.approx(expected, abs=0.06)


@pytest.mark.parametrize("errors, worst", [((-3e-3, 2e-3, -4e-3), -4), ((5e-3, -1e-3, 2e-3), 5)])
def test_line_error_when_ready_rises(tmp_path, capsys, errors, worst):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)], errors=errors))
    assert figures(capsys, tmp_path)["line_error_mv"] == pytest.approx(worst, abs=0.01)


def test_ready_that_never_fell_reads_before_iref(tmp_path, capsys):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)], ready_falls=False))
    assert figures(capsys, tmp_path)["ready_delay_ns"] < 0


def test_ready_not_back_fails(tmp_path):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)], ready_back=None))
    with pytest.raises(SystemExit):
        post.noiref(tmp_path, VDD)


def test_pulse_when_iref_returns_is_untriggered(tmp_path, capsys):
    write(tmp_path, record([(250e-9, 0.2), (SECOND + 0.5e-9, 0.19)]))
    result = figures(capsys, tmp_path)
    assert result["untriggered"] == 1
    assert result["triggered"] == 1


def test_pulse_after_the_first_trigger_is_untriggered(tmp_path, capsys):
    write(tmp_path, record([(FIRST + 0.5e-9, 0.2)]))
    result = figures(capsys, tmp_path)
    assert result["untriggered"] == 1
    assert result["triggered"] == 0


def test_no_pulse_reads_the_window(tmp_path, capsys):
    write(tmp_path, record([]))
    result = figures(capsys, tmp_path)
    assert result["triggered"] == 0
    assert result["vpk_mv"] < 1


@pytest.mark.parametrize("triggers", [(SECOND,), (FIRST, 250e-9, SECOND)])
def test_wrong_trigger_count_fails(tmp_path, triggers):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)], triggers=triggers))
    with pytest.raises(SystemExit):
        post.noiref(tmp_path, VDD)


def test_record_ending_in_the_window_fails(tmp_path):
    write(tmp_path, record([], stop=SECOND + 2e-9))
    with pytest.raises(SystemExit):
        post.noiref(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.noiref(tmp_path, VDD)


@pytest.mark.parametrize("column", ["v(outn)", "iref_a", "v(xdut.ready)"])
def test_missing_column_fails(tmp_path, column):
    write(tmp_path, np.delete(record([]), COLUMNS.index(column), axis=1),
          [name for name in COLUMNS if name != column])
    with pytest.raises(WaveformError):
        post.noiref(tmp_path, VDD)


def test_garbled_row_fails(tmp_path):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)]))
    path = tmp_path / "noiref.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        post.noiref(tmp_path, VDD)


# COMMAND LINE

def test_command_prints_the_figures(tmp_path):
    write(tmp_path, record([(SECOND + 0.5e-9, 0.19)]))
    done = run_post_command("noiref", tmp_path, VDD)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[:3] == ["untriggered = 0", "triggered = 1", "vpk_mv = 190"]
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()[3:]] == ["ready_delay_ns", "line_error_mv"]
