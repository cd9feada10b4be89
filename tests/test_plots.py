import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from pulsemeas.spectrum import band_edges
from pulsemeas.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plot_datasheet", ROOT / "benches" / "plot_datasheet.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


# SIGNALS

def tank_impedance(freq, f0, rp=1000.0, q=10.0):
    """|Z| of a parallel RLC tank resonant at f0."""
    x = q * (freq / f0 - f0 / freq)
    return rp / np.sqrt(1 + x**2)


def sweep():
    return np.linspace(5e9, 11e9, 801)


def write_ac(path, freq, z):
    lines = [" frequency       z"] + [f" {f:.8e}  {v:.8e}" for f, v in zip(freq, z)]
    path.write_text("\n".join(lines) + "\n")


def gaussian_burst(t, centre, sigma, frequency=8e9):
    x = t - centre
    return np.exp(-x**2 / (2 * sigma**2)) * np.cos(2 * np.pi * frequency * x)


# RESONANCE

def test_resonance_of_a_known_tank():
    freq = sweep()
    for f0 in (7.4e9, 8.0e9, 8.6e9):
        assert plots.resonance(freq, tank_impedance(freq, f0)) == pytest.approx(f0, abs=7.5e6)


def test_resonance_takes_the_higher_of_two_peaks_in_either_order():
    freq = sweep()
    low, high = tank_impedance(freq, 7e9, rp=500), tank_impedance(freq, 9e9, rp=1000)
    assert plots.resonance(freq, np.maximum(low, high)) == pytest.approx(9e9, abs=7.5e6)
    low, high = tank_impedance(freq, 7e9, rp=1000), tank_impedance(freq, 9e9, rp=500)
    assert plots.resonance(freq, np.maximum(low, high)) == pytest.approx(7e9, abs=7.5e6)


def test_resonance_outside_the_sweep_fails():
    freq = sweep()
    with pytest.raises(ValueError, match="sweep edge"):
        plots.resonance(freq, tank_impedance(freq, 12e9))


def test_garbled_ac_record_fails():
    freq = sweep()
    z = tank_impedance(freq, 8e9)
    z[100] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        plots.resonance(freq, z)
    with pytest.raises(ValueError, match="one shape"):
        plots.resonance(freq[:-1], tank_impedance(freq, 8e9))


def test_trim_resonances_read_in_code_order(tmp_path):
    freq = sweep()
    centres = [8.4e9 - 0.12e9 * code for code in range(8)]
    for code, f0 in enumerate(centres):
        write_ac(tmp_path / f"trim_ac_{code}", freq, tank_impedance(freq, f0))
    found = plots.trim_resonances(tmp_path)
    assert found == pytest.approx(centres, abs=7.5e6)


def test_missing_trim_record_fails(tmp_path):
    freq = sweep()
    for code in range(7):
        write_ac(tmp_path / f"trim_ac_{code}", freq, tank_impedance(freq, 8e9))
    with pytest.raises(WaveformError, match="trim_ac_7"):
        plots.trim_resonances(tmp_path)


# SPECTRUM

def test_spectrum_peaks_at_the_carrier_and_crosses_minus_10_db_at_the_band_edges():
    t = np.arange(0, 12e-9, 1e-12)
    sigma = 0.2e-9
    v = gaussian_burst(t, 2e-9, sigma)
    freq, level = plots.energy_spectrum(t, v, 0.5e-9)
    assert freq[np.argmax(level)] == pytest.approx(8e9, abs=10e6)

    # Energy of a Gaussian burst falls by 10 dB at this offset from the carrier.
    half = math.sqrt(math.log(10)) / (2 * math.pi * sigma)
    inside = freq[level >= -10]
    assert inside[0] == pytest.approx(8e9 - half, abs=10e6)
    assert inside[-1] == pytest.approx(8e9 + half, abs=10e6)

    band = band_edges(t, v, 0.5e-9)
    assert inside[0] == pytest.approx(band.f_low, abs=5e6)
    assert inside[-1] == pytest.approx(band.f_high, abs=5e6)


def test_spectrum_of_a_zero_or_short_record_fails():
    t = np.arange(0, 12e-9, 1e-12)
    with pytest.raises(ValueError, match="zero"):
        plots.energy_spectrum(t, np.zeros_like(t), 0.5e-9)
    with pytest.raises(ValueError, match="not covered"):
        plots.energy_spectrum(t, gaussian_burst(t, 2e-9, 0.2e-9), 3e-9)


# MODEL ENVELOPE

def test_reads_model_envelope():
    time_ns, model, ideal = plots.read_model_envelope(CASES / "model_envelope_typ.txt")
    assert time_ns.size == 101
    assert time_ns[-1] == pytest.approx(2.0)
    assert np.max(model) == pytest.approx(1.0)
    assert time_ns[np.argmax(ideal)] == pytest.approx(0.36)
    assert time_ns[np.argmax(model)] == pytest.approx(0.60)


def test_model_envelope_missing_or_garbled_fails(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        plots.read_model_envelope(tmp_path / "model_envelope.txt")

    text = (CASES / "model_envelope_typ.txt").read_text().splitlines()
    cases = {
        "garbled": [text[0]] + [text[1].replace("0.0000", "0.0O00")] + text[2:],
        "column": ["time_ns model"] + [" ".join(line.split()[:2]) for line in text[1:]],
        "seconds": ["time model ideal"] + text[1:],
        "scale": [text[0]] + [f"{line.split()[0]} {2 * float(line.split()[1])} {line.split()[2]}"
                              for line in text[1:]],
    }
    messages = {"garbled": "not a number", "column": "no column ideal", "seconds": "time_ns",
                "scale": "not normalised"}
    for name, lines in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(WaveformError, match=messages[name]):
            plots.read_model_envelope(path)


# RUN FOLDER

def test_core_source_from_the_bench_cells():
    extracted = "* The cells of bench pulse\n* pulser_core, extracted by Magic\n.subckt pulser_core tp tn\n.ends\n"
    schematic = "* The cells of bench pulse\n* pulser_core\n.subckt pulser_core tp tn\n.ends\n"
    assert plots.core_source(extracted) == "extracted core"
    assert plots.core_source(schematic) == "schematic core"
    with pytest.raises(ValueError, match="no pulser_core"):
        plots.core_source("* env_gen\n.subckt env_gen a b\n.ends\n")


def test_chosen_code_from_the_pulse_log(tmp_path):
    assert plots.chosen_code(CASES / "pulse_log.txt") == 2

    log = tmp_path / "command.log"
    log.write_text("trim_code = 2.5\n")
    with pytest.raises(ValueError, match="not a code"):
        plots.chosen_code(log)
    log.write_text("trim_code = 9\n")
    with pytest.raises(ValueError, match="not a code"):
        plots.chosen_code(log)
    log.write_text("trim code 3: AC resonance 7.9850 GHz\n")
    with pytest.raises(ValueError, match="no figure trim_code"):
        plots.chosen_code(log)


# ELECTRICAL TABLE

tables_spec = importlib.util.spec_from_file_location("datasheet_tables", ROOT / "benches" / "datasheet_tables.py")
tables = importlib.util.module_from_spec(tables_spec)
tables_spec.loader.exec_module(tables)

VALUES = """row,where,value,unit,netlist
t90,typ,0.6416,ns,schematic
t90,slow,0.9311,ns,schematic
t90,fast,0.5204,ns,schematic
polarity_mismatch,typ sample 1,0.0,,schematic
polarity_mismatch,typ sample 2,1.0,,schematic
t90_slow_hot,slow temp=85,0.9555,ns,schematic
"""


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = tables.read_values(path)
    assert values["t90"] == {"typ": 0.6416, "slow": 0.9311, "fast": 0.5204}
    assert tables.spread(values["t90"]) == (0.5204, 0.6416, 0.9311)
    assert tables.spread(values["polarity_mismatch"]) == (0.0, None, 1.0)
    assert tables.conditions(values["polarity_mismatch"]) == "typ, 2 mismatch samples"
    assert tables.conditions(values["t90_slow_hot"]) == "slow, 85 C"


def test_spread_in_either_order():
    assert tables.spread({"slow": 3.0, "typ": 2.0, "fast": 1.0}) == (1.0, 2.0, 3.0)
    assert tables.spread({"slow": 1.0, "typ": 2.0, "fast": 3.0}) == (1.0, 2.0, 3.0)
    with pytest.raises(ValueError, match="no values"):
        tables.spread({})


def test_values_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        tables.read_values(tmp_path / "values.csv")
    path = tmp_path / "garbled.csv"
    path.write_text(VALUES.replace("0.9311", "0.93l1"))
    with pytest.raises(ValueError, match="not a number"):
        tables.read_values(path)
    path.write_text(VALUES.replace("row,where,value", "row,value,where"))
    with pytest.raises(ValueError, match="columns"):
        tables.read_values(path)


def test_table_replaces_only_its_section():
    text = f"intro\n{tables.BEGIN}\nold\n{tables.END}\nrest\n"
    assert tables.replace_section(text, "new") == f"intro\n{tables.BEGIN}\nnew\n{tables.END}\nrest\n"
    with pytest.raises(ValueError, match="markers"):
        tables.replace_section("intro\n", "new")


def test_bench_without_the_core_is_schematic():
    rail = "* The cells of bench rail_loop\n* ct_rail\n.subckt ct_rail en drive sense ct vdd vss\n.ends\n"
    extracted = "* pulser_core, extracted by Magic\n.subckt pulser_core tp tn\n.ends\n"
    assert tables.cells_source(rail) == "schematic"
    assert tables.cells_source(extracted) == "extracted core"
