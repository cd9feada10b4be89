
import numpy as np
import pytest

from post_helpers import assert_refuses_broken_records, load_post, printed_figures, run_post_command, write_record

VDD = 1.08
F0 = 8e9
EN_EDGE = 10e-9
TRIGGER = 510e-9
READY = 400e-9
SETTLED = 0.7
COLUMNS = ["time", "v(en)", "v(trig)", "v(pol)", "v(outp)", "v(outn)", "vtank",
           "v(iref)", "v(xdut.vb_tail)", "v(xdut.vb_buf)", "v(xdut.vb_dly)", "v(xdut.ready)"]


post = load_post()


# RECORDS

def edge(t, at, low, high, width=50e-12):
    return low + (high - low) * np.clip((t - at) / width, 0, 1)


def burst(t, start, amplitude, negative=1.0, positive=1.0):
    """Carrier that starts positive at start, ramps up, holds amplitude for 0.8 ns and decays.

    The flat top puts the largest |v| exactly at amplitude, times the scale of
    its half-waves.
    """
    x = t - start
    envelope = np.interp(x, [0, 0.5e-9, 1.3e-9, 2.0e-9], [0.15, 1.0, 1.0, 0.05], left=0, right=0.05)
    wave = amplitude * envelope * np.sin(2 * np.pi * F0 * x)
    return np.where(wave < 0, negative * wave, positive * wave)


def record(trigger=TRIGGER, en_edge=EN_EDGE, pol=VDD, en_start=0.0, tank_sign=1, out_sign=1,
           vpk=0.2, negative=1.0, positive=1.0, errors=(-3e-3, 2e-3, 7e-3), ready=READY, ready_start=0.0):
    # 1 ps around both edges, 0.25 ns elsewhere, on a 0.1 ps lattice, to 0.6 us after en
    t = np.concatenate((np.arange(0, en_edge + 610e-9, 0.25e-9), np.arange(en_edge, en_edge + 1e-9, 1e-12),
                        np.arange(trigger - 1e-9, trigger + 10e-9, 1e-12)))
    t = np.unique(np.round(t / 1e-13).astype(np.int64)) * 1e-13

    en = edge(t, en_edge, en_start, VDD)
    trig = edge(t, trigger, 0, VDD) - edge(t, trigger + 2e-9, 0, VDD)
    pulse_start = trigger + 0.15e-9
    vtank = tank_sign * burst(t, pulse_start, 0.55)
    vout = out_sign * burst(t, pulse_start, vpk, negative, positive)

    # Lines sit at vss (vdd for vb_dly) while en is low and at their errors after it.
    tail = np.where(t < en_edge, 0.0, SETTLED + errors[0])
    buf = np.where(t < en_edge, 0.0, SETTLED + errors[1])
    dly = np.where(t < en_edge, VDD, SETTLED + errors[2])
    # The reference sags while it charges the lines and is still 1.6 mV low at the trigger.
    iref = SETTLED - np.where(t < en_edge, 0.0, 0.02 * np.exp(-(t - en_edge) / 200e-9))
    ready = edge(t, ready, ready_start, VDD)
    columns = [t, en, trig, np.full_like(t, pol), 0.9 + vout / 2, 0.9 - vout / 2, vtank,
               iref, tail, buf, dly, ready]
    return np.column_stack(columns)


def write(folder, data, columns=COLUMNS):
    write_record(folder, "wakeup.txt", data, columns, "%.9e")


def figures(capsys, folder):
    return printed_figures(capsys, lambda where: post.wakeup(where, VDD), folder)


# PULSE AND POLARITY

def test_right_polarity(tmp_path, capsys):
    write(tmp_path, record())
    result = figures(capsys, tmp_path)
    assert result["polarity_errors"] == 0
    assert result["vpk_mv"] == pytest.approx(200, rel=0.01)
    assert result["wait_ns"] == pytest.approx(500, abs=0.05)


def test_wrong_polarity(tmp_path, capsys):
    write(tmp_path, record(tank_sign=-1, out_sign=-1))
    result = figures(capsys, tmp_path)
    assert result["polarity_errors"] == 1
    assert result["vpk_mv"] == pytest.approx(200, rel=0.01)


def test_polarity_is_read_on_the_tank(tmp_path, capsys):
    write(tmp_path, record(tank_sign=-1, out_sign=1))
    assert figures(capsys, tmp_path)["polarity_errors"] == 1


@pytest.mark.parametrize("vpk", [0.1, 0.2, 0.4])
def test_peak_follows_the_output(tmp_path, capsys, vpk):
    write(tmp_path, record(vpk=vpk))
    assert figures(capsys, tmp_path)["vpk_mv"] == pytest.approx(1e3 * vpk, rel=0.01)


@pytest.mark.parametrize("negative, positive", [(1.2, 1.0), (1.0, 1.2)])
def test_peak_takes_the_larger_half_wave(tmp_path, capsys, negative, positive):
    write(tmp_path, record(negative=negative, positive=positive))
    assert figures(capsys, tmp_path)["vpk_mv"] == pytest.approx(240, rel=0.01)


# BIAS LINES

def test_line_errors_against_the_reference(tmp_path, capsys):
    write(tmp_path, record(errors=(-3e-3, 2e-3, 7e-3)))
    result = figures(capsys, tmp_path)
    assert result["vb_tail_error_mv"] == pytest.approx(-3, abs=0.01)
    assert result["vb_buf_error_mv"] == pytest.approx(2, abs=0.01)
    assert result["vb_dly_error_mv"] == pytest.approx(7, abs=0.01)


# READY

@pytest.mark.parametrize("ready", [300e-9, 400e-9, 515e-9])
def test_ready_is_timed_from_en(tmp_path, capsys, ready):
    # ready's edge falls on the 0.25 ns steps of the record, so its crossing is read to 0.2 ns.
    write(tmp_path, record(ready=ready))
    assert figures(capsys, tmp_path)["ready_ns"] == pytest.approx(1e9 * (ready - EN_EDGE), abs=0.2)


def test_ready_high_at_en_fails(tmp_path):
    write(tmp_path, record(ready_start=VDD))
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


def test_ready_that_never_rises_fails(tmp_path):
    write(tmp_path, record(ready=700e-9))
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


# BENCH SET-UP

@pytest.mark.parametrize("trigger", [500e-9, 610e-9])
def test_trigger_within_the_wait_passes(tmp_path, capsys, trigger):
    write(tmp_path, record(trigger=trigger))
    assert figures(capsys, tmp_path)["wait_ns"] == pytest.approx(1e9 * (trigger - EN_EDGE), abs=0.05)


def test_late_trigger_fails(tmp_path):
    write(tmp_path, record(trigger=615e-9))
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


def test_enable_high_at_start_fails(tmp_path):
    write(tmp_path, record(en_start=VDD))
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


def test_pol_low_fails(tmp_path):
    write(tmp_path, record(pol=0.0))
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


def test_no_trigger_fails(tmp_path):
    data = record()
    data[:, COLUMNS.index("v(trig)")] = 0.0
    write(tmp_path, data)
    with pytest.raises(SystemExit):
        post.wakeup(tmp_path, VDD)


# BROKEN FILES

def test_broken_records_fail(tmp_path):
    assert_refuses_broken_records(tmp_path, lambda folder: post.wakeup(folder, VDD), write, record(),
                                  COLUMNS, "vtank", "wakeup.txt")


# COMMAND LINE

def run_post(folder):
    return run_post_command("wakeup", folder, VDD)


def test_command_prints_the_figures(tmp_path):
    write(tmp_path, record())
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "polarity_errors = 0" in done.stdout.splitlines()
    assert any(line.startswith("vpk_mv = ") for line in done.stdout.splitlines())


def test_command_fails_on_truncated_file(tmp_path):
    write(tmp_path, record())
    path = tmp_path / "wakeup.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2].rsplit(" ", 1)[0] + "\n")
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "vpk_mv" not in done.stdout
