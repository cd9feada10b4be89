import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.bench import header, iref, trim_bits  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load("post")


# OPERATING POINT CHECK

def test_operating_point_passes_clean_log(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.0\nNo. of Data Rows : 10\n")
    post.check_operating_point(tmp_path)


def test_operating_point_fallback_fails(tmp_path):
    (tmp_path / "run.log").write_text("Warning: singular matrix\nNote: Transient op started\n")
    with pytest.raises(SystemExit):
        post.check_operating_point(tmp_path)


def test_operating_point_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        post.check_operating_point(tmp_path)


# TRIGGERS AND BITS

def test_triggers_and_bits_from_pins():
    t = np.linspace(0, 60e-9, 60001)
    trig = np.where((t % 20e-9 > 1e-9) & (t % 20e-9 < 11e-9), 1.2, 0.0)
    pol = np.where(t < 25e-9, 1.2, 0.0)
    triggers, bits = post.triggers_and_bits({"time": t, "v(trig)": trig, "v(pol)": pol}, 1.2)
    assert triggers == pytest.approx([1e-9, 21e-9, 41e-9], abs=2e-12)
    assert bits == [1, 1, 0]


def test_no_trigger_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(SystemExit):
        post.triggers_and_bits({"time": t, "v(trig)": 0 * t, "v(pol)": 0 * t}, 1.2)


# TRIM SEARCH

pulse = load("pulse")


class FakeBand:
    def __init__(self, fc):
        self.fc = fc


def fake_fire(frequencies, calls):
    def fire(env, folder, code, vdd, temp, name):
        calls.append(code)
        return {"band": FakeBand(frequencies[code])}
    return fire


@pytest.mark.parametrize("frequencies, best", [
    ([8.6e9, 8.45e9, 8.3e9, 8.12e9, 7.97e9, 7.85e9, 7.7e9, 7.55e9], 4),
    ([8.6e9, 8.45e9, 8.3e9, 8.03e9, 7.88e9, 7.85e9, 7.7e9, 7.55e9], 3),
])
def test_search_brackets_the_target_from_either_side(monkeypatch, frequencies, best):
    for estimate_offset in (-2, 2):
        calls = []
        monkeypatch.setattr(pulse, "fire", fake_fire(frequencies, calls))
        resonance = {code: frequencies[min(7, max(0, code + estimate_offset))] for code in range(8)}
        assert pulse.search({}, ".", resonance) == best
        assert best in calls and len(calls) <= 4


def test_trim_bits_order():
    assert trim_bits(6) == [0, 1, 1]
    assert trim_bits(1) == [1, 0, 0]


def test_conditions_must_show_the_override():
    good = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nsupply_v = 1.2\n"
    pulse.check_conditions(good, "deck", 1.2, 27.0)
    with pytest.raises(SystemExit):
        pulse.check_conditions(good.replace("TEMP = 27", "TEMP = -20"), "deck", 1.2, 27.0)
    with pytest.raises(SystemExit):
        pulse.check_conditions(good.replace("1.2", "1.08"), "deck", 1.2, 27.0)
    with pytest.raises(SystemExit):
        pulse.check_conditions("Doing analysis at TEMP = 27.000000\n", "deck", 1.2, 27.0)


def test_iref_default_and_row_value():
    assert iref({}) == "1e-05"
    assert iref({"IREF": "9e-06"}) == "9e-06"
    text = header({"HEADER": "h.spice", "NETLIST": "n.spice", "IREF": "1.1e-05"}, 1.2, 27)
    assert ".param iref=1.1e-05" in text
    assert text.index(".param iref") < text.index("n.spice")


@pytest.mark.parametrize("value", ["9u", "", "-1e-5", "0", "1"])
def test_iref_garbled_or_absurd_fails(value):
    with pytest.raises(SystemExit):
        iref({"IREF": value})


# DECK TEMPLATES

class Captured(Exception):
    pass


def capture(module, monkeypatch):
    decks = []

    def fake_run(*args):
        decks.append(args[-1])
        raise Captured

    monkeypatch.setattr(module, "run", fake_run)
    return decks


ENV = {"HEADER": "h.spice", "NETLIST": "n.spice", "IREF": "9e-06"}


def test_pulse_decks_take_iref_from_the_header(monkeypatch):
    pulse = load("pulse")
    decks = capture(pulse, monkeypatch)
    with pytest.raises(Captured):
        pulse.estimate(ENV, "folder")
    with pytest.raises(Captured):
        pulse.fire(ENV, "folder", 3, 1.2, 27, "pulse")
    for deck in decks:
        assert ".param iref=9e-06" in deck
        assert "iref_src refsup iref {iref}" in deck or "fixture.inc" in deck


def test_model_decks_take_iref_from_the_header(monkeypatch):
    model = load("model")
    decks = capture(model, monkeypatch)
    calls = [lambda: model.admittances(ENV, "folder", "adm", 1.2, 27, [(3, 1)]),
             lambda: model.tail_staircase(ENV, "folder", 1.2, 27, 3),
             lambda: model.kick_ring(ENV, "folder", 1.2, 27, 3, 0.5, 125e-12),
             lambda: model.pulse(ENV, "folder", 1.2, 27, 3),
             lambda: model.tank_noise(ENV, "folder", 1.2, 27, 3)]
    for call in calls:
        with pytest.raises(Captured):
            call()
    assert len(decks) == len(calls)
    for deck in decks:
        assert ".param iref=9e-06" in deck
        assert "iref_src refsup iref {iref}" in deck or "fixture.inc" in deck
