#!/usr/bin/env python3
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# Run as a script, the benches folder leads the path, and this file's name
# would hide the model package.
sys.path = [str(ROOT)] + [entry for entry in sys.path if Path(entry or ".").resolve() != ROOT / "benches"]
from model import pulser_model as pm  # noqa: E402
from pulsemeas.bench import TRIM_FROM_CODE, check_conditions, environment, header, one_pulse_deck, run  # noqa: E402
from pulsemeas.envelope import crossing, envelope  # noqa: E402
from pulsemeas.figures import emit  # noqa: E402
from pulsemeas.kit import pdk_root, write_spiceinit  # noqa: E402
from pulsemeas.spectrum import band_edges  # noqa: E402
from pulsemeas.waveform import read_wrdata  # noqa: E402

BENCH = "model"
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
UNIT_A = 160e-6
START_UNITS = 3
TAIL_UNITS = (0, 1, 3, 7, 15)
REFERENCE_A = 10e-6
RATE_HZ = 1e6
RECORD = 10e-9
TAIL_RECORD = 4e-9
NOISE_SPAN = ("10meg", "100g")


def stdcells():
    return pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


# The core sees the next stage as in a pulse: window open, sinks on and the
# antenna load on the followers.
LOADED_CORE = """vsup vdd 0 {{vdd}}
vrefsup refsup 0 {{vdd}}
iref_src refsup iref {{iref}}
ven en 0 {{vdd}}
vwin win 0 {{vdd}}
xbias iref en ready vb_tail vb_buf vb_dly vdd 0 bias_gen
xcore tp tn cs 0 0 trim0 trim1 trim2 0 pulser_core
xbuf tp tn win vb_buf outp outn vdd 0 out_buf
cwire_tp tp 0 10f
cwire_tn tn 0 10f
cwire_cs cs 0 10f
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f
itail cs 0 {{max(units, 0.001)*{unit}}}
"""

ADMITTANCE_DECK = """* tank inductor and loaded core admittance, every trim code and tail step
{header}
.param code=0 units={start}
{core}{trim}vtp tp 0 dc {{vdd}} ac 0.5
vtn tn 0 dc {{vdd}} ac 0.5 180
xind ltp ltn vdd 0 tank_ind
vltp ltp 0 dc {{vdd}} ac 0.5
vltn ltn 0 dc {{vdd}} ac 0.5 180
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
ac lin 91 3g 12g
let zd = 2/(i(vltn)-i(vltp))
let r = real(zd)
let x = imag(zd)
wrdata {tag}_tank r x
{sweeps}alterparam code=3
alterparam units={start}
reset
op
let supply_v = v(vdd)
let cs_v = v(cs)
echo "supply_v = $&supply_v"
echo "cs_v = $&cs_v"
.endc
.end
"""

NOISE_DECK = """* tank noise at the start-up bias, code {code}
{header}
.param code={code} units={start}
{core}{trim}xind tp tn vdd 0 tank_ind
iin tp tn dc 0 ac 1
xrcheck ra 0 0 rhigh w=0.5u l=3.5u
ircheck 0 ra dc 1u ac 1
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
let rcheck = v(ra)/1u
echo "rcheck_ohm = $&rcheck"
noise v(tp,tn) iin dec 1000 {low} {high} 1
setplot noise1
wrdata noise_tank onoise_spectrum
setplot noise2
print all
noise v(ra) ircheck lin 3 10meg 30meg
setplot noise3
let density = onoise_spectrum[1]
echo "rcheck_density = $&density"
.endc
.end
"""

# The blocks as pulser.spice wires them, with the tank and the tail path left
# to each deck.
BLOCKS = """.include {stdcells}
vsup vdd 0 {{vdd}}
vdrv drv 0 {{vdd}}
vrefsup refsup 0 {{vdd}}
iref_src refsup iref {{iref}}
xdrv_trig trig trig_src drv 0 sg13g2_buf_1
xdrv_pol pol pol_src drv 0 sg13g2_buf_1
xdrv_en en en_src drv 0 sg13g2_buf_1
vtrig trig_src 0 pulse(0 {{vdd}} 0.2n 50p 50p 2n 100n)
vpol pol_src 0 {{vdd}}
ven en_src 0 {{vdd}}
xbias iref en ready vb_tail vb_buf vb_dly vdd 0 bias_gen
xenv trig ready cs win d2 vb_tail vb_dly vdd 0 env_gen
xkick trig pol ready d2 vb_dly kp kn vdd 0 kick_drv
xcore tp tn csc kp kn trim0 trim1 trim2 0 pulser_core
xbuf tp tn win vb_buf outp outn vdd 0 out_buf
cwire_tp tp 0 10f
cwire_tn tn 0 10f
cwire_cs cs 0 10f
cwire_kp kp 0 3f
cwire_kn kn 0 3f
cwire_tail vb_tail 0 10f
cwire_buf vb_buf 0 10f
cwire_dly vb_dly 0 10f
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f
.param code={code}
{trim}.ic v(xenv.run)=0 v(xenv.slave)={{vdd}}
"""

TAIL_DECK = """* tail staircase of env_gen into the core held at the tank's common mode
{header}
{blocks}vtp tp 0 {{vdd}}
vtn tn 0 {{vdd}}
vmeas csc cs 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(trig) i(vmeas) v(vdd)
tran 1p {stop} 0 1p
meas tran supply_v avg v(vdd) from=0 to=0.2n
echo "supply_v = $&supply_v"
let tail = i(vmeas)
wrdata tail.txt v(trig) tail
.endc
.end
"""

# The pair is held off with its source at vdd, so the ring that the kick
# leaves decays at the passive tank rate and can be traced back to its start.
KICK_DECK = """* kick ring on the passive tank
{header}
{blocks}xind tp tn vdd 0 tank_ind
vpairoff csc 0 {{vdd}}
vcs cs 0 {cs_v}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(trig) v(kn) v(tp) v(tn) v(vdd)
tran 1p {stop} 0 1p
meas tran supply_v avg v(vdd) from=0 to=0.2n
echo "supply_v = $&supply_v"
let vtank = v(tp)-v(tn)
wrdata kick.txt v(trig) v(kn) vtank
.endc
.end
"""


# ADMITTANCES

SWEEP = """alterparam code={code}
alterparam units={units}
reset
ac lin 91 3g 12g
let yd = (i(vtn)-i(vtp))/2
let g = real(yd)
let b = imag(yd)
wrdata {tag}_core_{code}_{units} g b
"""


def admittances(env, folder, tag, vdd, temp, pairs):
    sweeps = "".join(SWEEP.format(code=code, units=units, tag=tag) for code, units in pairs)
    deck = ADMITTANCE_DECK.format(header=header(env, vdd, temp), start=START_UNITS, tag=tag,
                                  core=LOADED_CORE.format(unit=UNIT_A), trim=TRIM_FROM_CODE, sweeps=sweeps)
    text = run(BENCH, folder, tag, deck)
    check_conditions(BENCH, text, tag, vdd, temp)
    tank = read_wrdata(Path(folder, f"{tag}_tank"))
    core = {}
    for code, units in pairs:
        data = read_wrdata(Path(folder, f"{tag}_core_{code}_{units}"))
        core[code, units] = data["g"] + 1j * data["b"]
    cs = re.search(r"^cs_v\s*=\s*([-\d.eE+]+)", text, re.M)
    if not cs:
        sys.exit(f"{BENCH}: no cs_v in {tag}")
    return {"frequency": data["time"], "tank": tank["r"] + 1j * tank["x"], "core": core,
            "cs_v": float(cs.group(1))}


def tank_frequencies(found):
    frequency = found["frequency"]
    impedance = complex(np.interp(pm.TARGET_HZ, frequency, found["tank"].real),
                        np.interp(pm.TARGET_HZ, frequency, found["tank"].imag))
    inductance, series = pm.inductor_from_impedance(pm.TARGET_HZ, impedance)
    capacitance = {code: pm.capacitance_from_admittance(frequency, found["core"][code, START_UNITS])
                   for code in pm.CODES}
    fc = {code: pm.centre_frequency(inductance, series, frequency, capacitance[code]) for code in pm.CODES}
    return inductance, series, capacitance, fc


# TRANSIENTS

def tail_staircase(env, folder, vdd, temp, code):
    blocks = BLOCKS.format(stdcells=stdcells(), code=code, trim=TRIM_FROM_CODE)
    deck = TAIL_DECK.format(header=header(env, vdd, temp), blocks=blocks, stop=f"{TAIL_RECORD + 0.2e-9:.4g}")
    text = run(BENCH, folder, "tail", deck)
    check_conditions(BENCH, text, "tail", vdd, temp)
    data = read_wrdata(Path(folder, "tail.txt"))
    t_trig = crossing(data["time"], data["v(trig)"], vdd / 2, rising=True)
    return data["time"] - t_trig, data["tail"]


def kick_ring(env, folder, vdd, temp, code, cs_v, period):
    blocks = BLOCKS.format(stdcells=stdcells(), code=code, trim=TRIM_FROM_CODE)
    deck = KICK_DECK.format(header=header(env, vdd, temp), blocks=blocks, cs_v=f"{cs_v:.6g}",
                            stop=f"{TAIL_RECORD + 0.2e-9:.4g}")
    text = run(BENCH, folder, "kick", deck)
    check_conditions(BENCH, text, "kick", vdd, temp)
    data = read_wrdata(Path(folder, "kick.txt"))
    t = data["time"]
    t_trig = crossing(t, data["v(trig)"], vdd / 2, rising=True)
    start = crossing(t, data["v(kn)"], vdd / 2, rising=True, after=t_trig)
    end = crossing(t, data["v(kn)"], vdd / 2, rising=False, after=start)
    initial, decay = ring_start(t, data["vtank"], end, period)
    return {"kick_end_s": end - t_trig, "kick_width_s": end - start, "kick_v": initial, "kick_decay_per_s": decay}


def ring_start(t, vtank, end, period, first=1, last=5):
    """Ring amplitude at the end of the kick, from a log-linear fit of the decaying envelope."""
    tu, ring = envelope(t, vtank)
    fit = (tu >= end + first * period) & (tu <= end + last * period)
    if np.count_nonzero(fit) < 10 or np.any(ring[fit] <= 0):
        raise ValueError("no decaying ring to fit after the kick")
    slope, intercept = np.polyfit(tu[fit] - end, np.log(ring[fit]), 1)
    if slope >= 0:
        raise ValueError("the ring after the kick does not decay")
    return float(np.exp(intercept)), float(-slope)


def pulse(env, folder, vdd, temp, code):
    deck = one_pulse_deck(env, code, vdd, temp, RECORD + 0.6e-9, "pulse.txt",
                          ["v(trig)", "v(outp)", "v(outn)", "isup"],
                          ["v(trig)", "v(outp)", "v(outn)", "v(vdd)", "i(vsup)"], lets="let isup = -i(vsup)")
    text = run(BENCH, folder, "pulse", deck)
    check_conditions(BENCH, text, "pulse", vdd, temp)
    data = read_wrdata(Path(folder, "pulse.txt"))
    t = data["time"]
    t_trig = crossing(t, data["v(trig)"], vdd / 2, rising=True)
    band = band_edges(t, data["v(outp)"] - data["v(outn)"], t_trig, record=RECORD)
    idle = float(np.mean(data["isup"][t < 0.2e-9]))
    after = t >= t_trig
    energy = vdd * float(np.trapezoid(data["isup"][after] - idle, t[after]))
    return {"band": band, "idle_a": idle, "energy_j": energy}


# NOISE

def tank_noise(env, folder, vdd, temp, code):
    deck = NOISE_DECK.format(header=header(env, vdd, temp), code=code, start=START_UNITS,
                             core=LOADED_CORE.format(unit=UNIT_A), trim=TRIM_FROM_CODE,
                             low=NOISE_SPAN[0], high=NOISE_SPAN[1])
    text = run(BENCH, folder, "noise", deck)
    check_conditions(BENCH, text, "noise", vdd, temp)
    return noise_checks(text, Path(folder, "noise_tank"), temp)


def log_number(text, name):
    found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ValueError(f"no {name} in the noise log")
    return float(found.group(1))


def noise_checks(text, spectrum_path, temp):
    """RMS tank noise, with the checks that the solver and the kit's devices make it real.

    KLU returns wrong noise, so the log must name the Sparse solver. The kit
    resistor must show 4kTR within a factor of two, and the pair's drain
    current noise must reach the tank.
    """
    if "KLU" in text or "Using SPARSE" not in text:
        raise ValueError("the noise run did not use the Sparse solver")
    data = read_wrdata(spectrum_path)
    spectrum = pm.rms_noise(data["time"], data["onoise_spectrum"])
    devices = log_number(text, "onoise_total")
    if not devices > 0:
        raise ValueError(f"ngspice's total tank noise is {devices:g} V")
    pair = np.sqrt(sum(float(value) ** 2 for value in
                       re.findall(r"^onoise_total_\S*xcore\S*_idid\s*=\s*(\S+)", text, re.M)))
    if not pair > 0:
        raise ValueError("the core's drain noise does not reach the tank")
    resistance = log_number(text, "rcheck_ohm")
    density = log_number(text, "rcheck_density")
    ratio = density**2 / (4 * pm.BOLTZMANN * (temp + 273.15) * resistance)
    if not 0.5 < ratio < 2:
        raise ValueError(f"the kit resistor makes {ratio:.3g} times 4kTR")

    # The integrated output spectrum reads up to a fifth above the sum of
    # ngspice's per-device totals with the PSP devices, so the larger is kept.
    return {"sigma_v": max(spectrum, devices), "spectrum_v": spectrum, "devices_v": devices,
            "pair_noise_v": pair, "resistor_4ktr_ratio": ratio}


# MODEL

def envelope_model(found, inductance, series, code, fc, tail_t, tail_i, kick):
    frequency = found["frequency"]
    capacitance = float(np.interp(fc, frequency, pm.capacitance_from_admittance(frequency, found["core"][code, START_UNITS])))
    tank_g = pm.inductor_conductance(fc, inductance, series)
    currents = np.array(TAIL_UNITS) * UNIT_A
    core_g = np.array([np.interp(fc, frequency, found["core"][code, units].real) for units in TAIL_UNITS])
    parallel = 1 / (core_g[0] + tank_g)

    def net_conductance(current):
        return np.interp(current, currents, core_g) + tank_g

    time = np.arange(0, TAIL_RECORD, 1e-12)
    current = np.interp(time, tail_t, tail_i, left=0.0, right=0.0)
    amplitude = pm.envelope(time, current, net_conductance, parallel, capacitance, kick["kick_end_s"], kick["kick_v"])
    first, last = pm.staircase_span(time, current, UNIT_A)
    step = (last - first) / len(pm.WEIGHTS)
    error, ideal = pm.envelope_error_pct(time, amplitude, step)
    return {"time": time, "amplitude": amplitude, "ideal": ideal, "error_pct": error, "step_s": step,
            "capacitance_f": capacitance, "parallel_ohm": parallel, "tank_g_s": tank_g,
            "core_g_s": core_g.tolist(), "tail_currents_a": currents.tolist()}


def write_envelope(folder, shape):
    time, amplitude = shape["time"], shape["amplitude"]
    keep = slice(None, None, 5)
    rows = np.column_stack([1e9 * time[keep], amplitude[keep] / amplitude.max(), shape["ideal"][keep]])
    np.savetxt(Path(folder, "model_envelope.txt"), rows, fmt="%.5g", header="time_ns model ideal", comments="")


def main():
    env = environment(BENCH)
    folder = env["DIR"]
    vdd, temp = float(env["VDD"]), float(env["TEMP"])
    write_spiceinit(folder)

    # TRIM AT 1.2 V AND 27 C
    starts = [(c, START_UNITS) for c in pm.CODES]
    trim_found = admittances(env, folder, "trim", TRIM_VDD, TRIM_TEMP, starts)
    _, _, _, trim_fc = tank_frequencies(trim_found)
    code = pm.choose_trim(trim_fc)

    # CENTRE FREQUENCY AT THE CORNER
    steps = [(code, units) for units in TAIL_UNITS if units != START_UNITS]
    found = admittances(env, folder, "corner", vdd, temp, starts + steps)
    inductance, series, capacitance, fc = tank_frequencies(found)

    # BLOCK TRANSIENTS AND NOISE
    tail_t, tail_i = tail_staircase(env, folder, vdd, temp, code)
    kick = kick_ring(env, folder, vdd, temp, code, found["cs_v"], 1 / fc[code])
    try:
        noise = tank_noise(env, folder, vdd, temp, code)
    except ValueError as problem:
        sys.exit(f"{BENCH}: {problem}")
    shape = envelope_model(found, inductance, series, code, fc[code], tail_t, tail_i, kick)

    # TRANSISTOR PULSE
    transistor = pulse(env, folder, vdd, temp, code)
    fc_transistor = transistor["band"].fc

    # FIGURES
    log10_p = pm.log10_polarity_error(kick["kick_v"], noise["sigma_v"])
    power = pm.average_power(transistor["energy_j"], RATE_HZ, transistor["idle_a"], vdd, REFERENCE_A)
    params = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": temp, "trim_code": code,
        "inductance_h": inductance, "series_resistance_ohm": series,
        "fc_trim_hz": [trim_fc[c] for c in pm.CODES], "fc_corner_hz": [fc[c] for c in pm.CODES],
        "capacitance_start_f": [float(np.interp(fc[c], found["frequency"], capacitance[c])) for c in pm.CODES],
        "cs_v": found["cs_v"], "tail_time_s": tail_t[::2].tolist(), "tail_current_a": tail_i[::2].tolist(),
        **{"noise_" + key: value for key, value in noise.items()},
        "energy_j": transistor["energy_j"], "idle_current_a": transistor["idle_a"],
        "reference_current_a": REFERENCE_A, "fc_transistor_hz": fc_transistor,
        "log10_p_polarity": log10_p, "envelope_error_pct": shape["error_pct"],
        **kick, **{key: value for key, value in shape.items() if key not in ("time", "amplitude", "ideal", "error_pct")},
    }
    Path(folder, "model_params.json").write_text(json.dumps(params, indent=1) + "\n")
    write_envelope(folder, shape)

    print("polarity error probability is an estimate: kick ring against .noise of the tank at the start-up bias")
    emit("trim_code", code, "{:d}")
    emit("fc_model_ghz", fc[code] / 1e9)
    emit("fc_transistor_ghz", fc_transistor / 1e9)
    emit("fc_error_pct", pm.error_pct(fc[code], fc_transistor))
    emit("fc_offset_untrimmed_pct", pm.offset_pct(fc[pm.MIDDLE_CODE]))
    emit("fc_offset_trimmed_pct", pm.offset_pct(fc[code]))
    emit("envelope_error_pct", shape["error_pct"])
    emit("log10_p_polarity", log10_p)
    emit("avg_power_uw", 1e6 * power)
    emit("l_nh", 1e9 * inductance)
    emit("kick_mv", 1e3 * kick["kick_v"])
    emit("noise_uv", 1e6 * noise["sigma_v"])


if __name__ == "__main__":
    main()
