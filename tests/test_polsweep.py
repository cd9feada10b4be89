import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pulsemeas.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.08
PERIOD = 8e-9
F0 = 8e9
NAMES = ["v(trig)", "v(pol)", "v(outp)", "v(outn)", "v(xdut.kp)", "v(xdut.kn)", "vtank"]


def load_post():
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


# SIGNALS

def ramp(t, start, width=50e-12):
    return np.clip((t - start) / width, 0.0, 1.0)


def bump(t, start, height, width=80e-12):
    """Kick gate pulse: a rise, a flat top and a fall, each edge 30 ps."""
    return height * (ramp(t, start, 30e-12) - ramp(t, start + width, 30e-12))


def sweep(kicks, offsets=None, first=1e-9, ring=0.3):
    """Wave of one trigger per entry of kicks, each entry (kp peak, kn peak).

    pol toggles near every trigger edge, rising first, at the given offsets.
    The tank rings at ring volts after every kick, with the sign of its side.
    """
    count = len(kicks)
    offsets = [-100e-12] * count if offsets is None else offsets
    t = np.arange(0.0, first + count * PERIOD, 1e-12)
    trig = np.zeros_like(t)
    pol = np.zeros_like(t)
    kp = np.zeros_like(t)
    kn = np.zeros_like(t)
    vtank = np.zeros_like(t)
    level = 0.0
    for k, ((peak_p, peak_n), offset) in enumerate(zip(kicks, offsets)):
        edge = first + k * PERIOD
        trig += VDD * (ramp(t, edge - 25e-12) - ramp(t, edge + 4e-9))
        step = ramp(t, edge + offset - 25e-12)
        pol += (VDD - level) * step if level == 0.0 else -level * step
        level = VDD - level
        kick = edge + 0.5e-9
        kp += bump(t, kick, peak_p)
        kn += bump(t, kick, peak_n)
        after = t >= kick + 80e-12
        sign = 1.0 if peak_n > peak_p else -1.0
        amplitude = ring * max(peak_p, peak_n) / VDD
        decay = np.exp(-(t - kick) / 1e-9)
        vtank += np.where(after, sign * amplitude * decay * np.sin(2 * math.pi * F0 * (t - kick)), 0.0)
    return {"time": t, "v(trig)": trig, "v(pol)": pol, "v(outp)": vtank / 4, "v(outn)": -vtank / 4,
            "v(xdut.kp)": kp, "v(xdut.kn)": kn, "vtank": vtank}


def write_wave(path, wave, names=NAMES):
    step = 4
    columns = [wave["time"][::step]] + [wave[name][::step] for name in names]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


# KICK COUNT

def test_one_kick_each_is_clean():
    result = post.judge_polsweep(sweep([(0.0, 1.0), (1.0, 0.0), (0.0, 1.0)]), VDD)
    assert result["kick_faults"] == 0
    assert [row["fired"] for row in result["rows"]] == [1, 1, 1]
    assert result["gate_min"] == pytest.approx(1.0, abs=1e-3)
    assert result["gate_other_max"] == pytest.approx(0.0, abs=1e-3)


def test_missing_kick_is_a_fault():
    result = post.judge_polsweep(sweep([(0.0, 1.0), (0.2, 0.3), (1.0, 0.0)]), VDD)
    assert result["kick_faults"] == 1
    assert result["rows"][1]["fired"] == 0
    assert result["gate_min"] == pytest.approx(0.3, abs=1e-3)


def test_both_kicks_is_a_fault():
    result = post.judge_polsweep(sweep([(0.0, 1.0), (0.9, 0.9), (1.0, 0.0)]), VDD)
    assert result["kick_faults"] == 1
    assert result["rows"][1]["fired"] == 2
    assert result["gate_other_max"] == pytest.approx(0.9, abs=1e-3)


def test_threshold_is_half_the_supply():
    just_below = VDD / 2 - 0.01
    just_above = VDD / 2 + 0.01
    assert post.judge_polsweep(sweep([(0.0, just_above)]), VDD)["kick_faults"] == 0
    assert post.judge_polsweep(sweep([(0.0, just_below)]), VDD)["kick_faults"] == 1


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("kicks", [[(0.0, 1.0), (0.7, 0.0)], [(0.7, 0.0), (0.0, 1.0)]])
def test_smallest_firing_gate_in_either_order(kicks):
    assert post.judge_polsweep(sweep(kicks), VDD)["gate_min"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("kicks", [[(0.0, 1.0), (0.25, 1.0)], [(1.0, 0.25), (0.0, 1.0)]])
def test_largest_silent_gate_in_either_order(kicks):
    assert post.judge_polsweep(sweep(kicks), VDD)["gate_other_max"] == pytest.approx(0.25, abs=1e-3)


@pytest.mark.parametrize("kicks", [[(0.0, 1.0), (0.6, 0.0)], [(0.6, 0.0), (0.0, 1.0)]])
def test_smallest_ring_in_either_order(kicks):
    result = post.judge_polsweep(sweep(kicks, ring=0.3), VDD)
    rings = [row["ring"] for row in result["rows"]]
    assert result["ring_min"] == pytest.approx(min(rings))
    assert min(rings) < 0.6 * max(rings)
    # One carrier period after a 0.3 V ring starts, decayed by exp(-t/1 ns).
    small = 0.3 * 0.6 / VDD * math.exp(-(80e-12 + 15e-12 + 125e-12) / 1e-9)
    assert result["ring_min"] == pytest.approx(small, rel=0.1)


# PIN OFFSETS AND THE SET-UP WINDOW

def test_offsets_and_directions_at_the_pins():
    offsets = [-400e-12, -150e-12, 50e-12, 350e-12]
    result = post.judge_polsweep(sweep([(0.0, 1.0)] * 4, offsets), VDD)
    assert [row["offset"] for row in result["rows"]] == pytest.approx(offsets, abs=2e-12)
    assert [row["rising"] for row in result["rows"]] == [True, False, True, False]


def test_kick_against_the_pin_table_is_counted():
    # pol rises 0.4 ns ahead, so a captured high (kn) is right and kp is wrong.
    # pol falls 0.35 ns after, so the old high holds (kn) and kp is wrong.
    good = post.judge_polsweep(sweep([(0.0, 1.0), (0.0, 1.0)], [-400e-12, 350e-12]), VDD)
    bad = post.judge_polsweep(sweep([(1.0, 0.0), (1.0, 0.0)], [-400e-12, 350e-12]), VDD)
    assert good["window_errors"] == 0
    assert bad["window_errors"] == 2


def test_either_side_inside_the_window():
    offsets = [-100e-12, -100e-12]
    assert post.judge_polsweep(sweep([(1.0, 0.0), (0.0, 1.0)], offsets), VDD)["window_errors"] == 0
    assert post.judge_polsweep(sweep([(0.0, 1.0), (1.0, 0.0)], offsets), VDD)["window_errors"] == 0


# BROKEN INPUT

def test_no_trigger_fails():
    wave = sweep([(0.0, 1.0)])
    wave["v(trig)"] = np.zeros_like(wave["time"])
    with pytest.raises(SystemExit):
        post.judge_polsweep(wave, VDD)


def test_trigger_without_pol_edge_fails():
    wave = sweep([(0.0, 1.0), (1.0, 0.0)])
    wave["v(pol)"] = np.full_like(wave["time"], VDD)
    with pytest.raises(SystemExit):
        post.judge_polsweep(wave, VDD)


def test_record_cut_inside_a_kick_window_fails():
    wave = sweep([(0.0, 1.0), (1.0, 0.0)])
    keep = wave["time"] < 1e-9 + PERIOD + 2e-9
    with pytest.raises(SystemExit):
        post.judge_polsweep({name: values[keep] for name, values in wave.items()}, VDD)


def test_reads_its_file_and_prints_figures(tmp_path, capsys):
    write_wave(tmp_path / "polsweep.txt", sweep([(0.0, 1.0), (0.9, 0.9)]))
    post.polsweep(tmp_path, VDD)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["triggers"] == "2"
    assert printed["kick_faults"] == "1"
    assert float(printed["kick_gate_other_max_mv"]) == pytest.approx(900, abs=2)
    assert (tmp_path / "polsweep_table.txt").read_text().count("\n") == 3


def test_no_single_kick_leaves_no_ring_and_fails(tmp_path):
    write_wave(tmp_path / "polsweep.txt", sweep([(0.9, 0.9)]))
    with pytest.raises(SystemExit):
        post.polsweep(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        post.polsweep(tmp_path, VDD)


def test_missing_column_fails(tmp_path):
    write_wave(tmp_path / "polsweep.txt", sweep([(0.0, 1.0)]), [name for name in NAMES if name != "v(xdut.kn)"])
    with pytest.raises(WaveformError):
        post.polsweep(tmp_path, VDD)


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "polsweep.txt"
    write_wave(path, sweep([(0.0, 1.0)]))
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        post.polsweep(tmp_path, VDD)
