import numpy as np
import pytest

from pulsemeas.envelope import settling_time
from post_helpers import assert_refuses_broken_records, load_post, printed_figures, run_post_command, write_record

VDD = 1.08
LEVEL = 1.05
RAMP = 1e-6
START = 5e-6
TAU = 2e-6
STOP = 70e-6
COLUMNS = ["time", "v(vdd)", "v(en)", "v(ct)", "ct_level"]


post = load_post()


# RECORDS

def time_grid(stop=STOP, step=20e-9):
    return np.arange(0, stop + step / 2, step)


def rising(t, start=START, tau=TAU, level=LEVEL):
    """ct at 0 V until start, then an exponential approach to level."""
    x = np.clip(t - start, 0, None)
    return np.where(t < start, 0.0, level * (1 - np.exp(-x / tau)))


def exact_settle(start=START, tau=TAU, level=LEVEL, band=10e-3):
    return start + tau * np.log(level / band)


def record(ramp=RAMP, en_at=RAMP, ct=None, level=LEVEL, vdd_start=0.0):
    t = time_grid()
    vdd = vdd_start + (VDD - vdd_start) * np.clip(t / ramp, 0, 1)
    en = np.where(t > en_at, VDD, 0.0)
    ct = rising(t) if ct is None else ct
    return np.column_stack([t, vdd, en, ct, np.full_like(t, level)])


def write(folder, data, columns=COLUMNS):
    write_record(folder, "rail_powerup.txt", data, columns, "%.9e")


def figures(capsys, folder):
    return printed_figures(capsys, lambda where: post.rail_powerup(where, VDD), folder)


# SETTLING TIME

def test_settling_of_an_exponential():
    t = time_grid()
    assert settling_time(t, rising(t), LEVEL, 10e-3, RAMP, 10e-6) == pytest.approx(exact_settle(), abs=30e-9)


@pytest.mark.parametrize("tau", [1e-6, 2e-6, 4e-6])
def test_settling_follows_the_time_constant(tau):
    t = time_grid()
    found = settling_time(t, rising(t, tau=tau), LEVEL, 10e-3, RAMP, 10e-6)
    assert found == pytest.approx(exact_settle(tau=tau), abs=30e-9)


def bump(t, centre, height):
    """Triangle of the given height, 4 us wide at its base."""
    return height * np.clip(1 - np.abs(t - centre) / 2e-6, 0, None)


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_counts_the_last_excursion_either_side(sign):
    # The bump leaves the 10 mV band at a third of its rise and re-enters at 23.333 us.
    t = time_grid()
    ct = rising(t, tau=0.5e-6) + bump(t, 22e-6, sign * 30e-3)
    assert settling_time(t, ct, LEVEL, 10e-3, RAMP, 10e-6) == pytest.approx(23.333e-6, abs=30e-9)


@pytest.mark.parametrize("first, second", [(30e-3, -20e-3), (-30e-3, 20e-3)])
def test_settling_takes_the_later_of_two_excursions(first, second):
    # The later, smaller bump re-enters the band at 32 us, whichever side each is on.
    t = time_grid()
    ct = rising(t, tau=0.5e-6) + bump(t, 22e-6, first) + bump(t, 31e-6, second)
    assert settling_time(t, ct, LEVEL, 10e-3, RAMP, 10e-6) == pytest.approx(32e-6, abs=30e-9)


def test_settling_refuses_a_signal_already_at_its_level():
    t = time_grid()
    with pytest.raises(ValueError):
        settling_time(t, np.full_like(t, LEVEL), LEVEL, 10e-3, RAMP, 10e-6)


def test_settling_refuses_a_signal_that_never_settles():
    t = time_grid()
    with pytest.raises(ValueError):
        settling_time(t, rising(t, tau=20e-6), LEVEL, 10e-3, RAMP, 10e-6)


@pytest.mark.parametrize("band, hold, after", [(0, 10e-6, RAMP), (10e-3, 0, RAMP), (10e-3, 10e-6, 65e-6)])
def test_settling_refuses_bad_arguments(band, hold, after):
    t = time_grid()
    with pytest.raises(ValueError):
        settling_time(t, rising(t), LEVEL, band, after, hold)


# POST

def test_settle_is_timed_from_the_end_of_the_ramp(tmp_path, capsys):
    write(tmp_path, record())
    result = figures(capsys, tmp_path)
    assert result["settle_us"] == pytest.approx(1e6 * (exact_settle() - 0.999 * RAMP), abs=0.03)
    assert result["ct_level_v"] == pytest.approx(LEVEL, abs=1e-6)


def test_a_slower_ramp_shortens_the_figure(tmp_path, capsys):
    write(tmp_path, record(ramp=3e-6, en_at=3e-6))
    result = figures(capsys, tmp_path)
    assert result["settle_us"] == pytest.approx(1e6 * (exact_settle() - 0.999 * 3e-6), abs=0.03)


def supply_short_of_its_value():
    data = record()
    data[:, COLUMNS.index("v(vdd)")] *= 0.9
    return data


def level_that_varies():
    data = record()
    data[100:, COLUMNS.index("ct_level")] += 0.01
    return data


BAD_SET_UPS = {
    "en high during the ramp": lambda: record(en_at=0.5e-6),
    "vdd starts high": lambda: record(vdd_start=0.6),
    "vdd short of its value": supply_short_of_its_value,
    "ct never settles": lambda: record(ct=rising(time_grid(), tau=20e-6)),
    # a core that never started leaves ct and its operating point both near 0 V
    "ct at its level from the start": lambda: record(ct=np.zeros_like(time_grid()), level=0.0),
    "level column not one value": level_that_varies,
}


@pytest.mark.parametrize("case", BAD_SET_UPS)
def test_bad_set_up_fails(tmp_path, case):
    write(tmp_path, BAD_SET_UPS[case]())
    with pytest.raises(SystemExit):
        post.rail_powerup(tmp_path, VDD)


def test_broken_records_fail(tmp_path):
    assert_refuses_broken_records(tmp_path, lambda folder: post.rail_powerup(folder, VDD), write, record(),
                                  COLUMNS, "v(ct)", "rail_powerup.txt")


def test_command_prints_the_figures(tmp_path):
    write(tmp_path, record())
    done = run_post_command("rail_powerup", tmp_path, VDD)
    assert done.returncode == 0, done.stderr
    assert any(line.startswith("settle_us = ") for line in done.stdout.splitlines())
