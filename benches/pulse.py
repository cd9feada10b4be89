#!/usr/bin/env python3
"""Trim search at 1.2 V and 27 C, then one pulse at the corner with the chosen code."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas import bench  # noqa: E402
from pulsemeas.bench import TRIM_FROM_CODE, header, one_pulse_deck  # noqa: E402
from pulsemeas.envelope import crossing, highest, latency, lowest_during_pulse, peak, t90  # noqa: E402
from pulsemeas.figures import emit  # noqa: E402
from pulsemeas.hrp import GAUSS_SIGMA, fit_gaussian, mask_excess, reference_correlation  # noqa: E402
from pulsemeas.kit import write_spiceinit  # noqa: E402
from pulsemeas.residual import ringdown_times  # noqa: E402
from pulsemeas.spectrum import band_edges  # noqa: E402
from pulsemeas.steps import top_step  # noqa: E402
from pulsemeas.waveform import read_wrdata  # noqa: E402

TARGET_HZ = 8.0e9
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
CODES = range(8)
START_UNITS = 3
UNIT_A = 160e-6
RECORD = 10e-9
SINK_SHARE = 0.1

# TAIL PROBES
STEPS = (1, 2, 4, 8)
STEP_CURRENT = "@n.xdut.xenv.xs{}m.nsg13_lv_nmos[ids]"
TAIL_SUM = "let itail = " + " + ".join(STEP_CURRENT.format(n) for n in STEPS)
UNIT_DRAINS = [f"v(xdut.xenv.s{n}m)" for n in STEPS]


def environment():
    return bench.environment("pulse")


def run(folder, name, deck):
    return bench.run("pulse", folder, name, deck)


def check_conditions(text, name, vdd, temp):
    bench.check_conditions("pulse", text, name, vdd, temp)


AC_DECK = """* tank resonance for every trim code
{header}
.param code=0
vsup vdd 0 {{vdd}}
vrefsup refsup 0 {{vdd}}
iref_src refsup iref {{iref}}
ven en 0 {{vdd}}
xbias iref en ready vb_tail vb_buf vb_dly vdd 0 bias_gen
xcore tp tn cs 0 0 trim0 trim1 trim2 0 pulser_core
xind tp tn vdd 0 tank_ind
xbuf tp tn vdd vb_buf outp outn vdd 0 out_buf
cwire_tp tp 0 10f
cwire_tn tn 0 10f
rload outp outn 100
cload_p outp 0 50f
cload_n outn 0 50f
itail cs 0 {tail}
{trim}iac tp tn dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
foreach c {codes}
  alterparam code=$c
  reset
  ac lin 801 5g 11g
  let z = mag(v(tp)-v(tn))
  set wave = trim_ac_$c
  wrdata $wave z
end
op
let supply_v = v(vdd)
echo "supply_v = $&supply_v"
.endc
.end
"""


def estimate(env, folder):
    deck = AC_DECK.format(header=header(env, TRIM_VDD, TRIM_TEMP), tail=START_UNITS * UNIT_A,
                          trim=TRIM_FROM_CODE,
                          codes=" ".join(str(c) for c in CODES))
    text = run(folder, "trim_ac", deck)
    check_conditions(text, "trim_ac", TRIM_VDD, TRIM_TEMP)
    found = {}
    for code in CODES:
        data = read_wrdata(Path(folder, f"trim_ac_{code}"))
        frequency = data["time"]  # the first column, frequency in an AC record
        index = int(np.argmax(data["z"]))
        if index in (0, len(frequency) - 1):
            sys.exit(f"pulse: the AC resonance of code {code} lies outside the sweep")
        found[code] = frequency[index]
    return found


def fire(env, folder, code, vdd, temp, name):
    wave = Path(folder, name + ".txt")
    nodes = ["v(trig)", "v(outp)", "v(outn)", "v(xdut.tp)", "v(xdut.tn)", "v(xdut.win)"] + UNIT_DRAINS
    currents = [STEP_CURRENT.format(n) for n in STEPS]
    columns = nodes + [STEP_CURRENT.format(8), "itail"]
    deck = one_pulse_deck(env, code, vdd, temp, RECORD + 0.6e-9, wave.name, columns, nodes + currents + ["v(vdd)"],
                          lets=TAIL_SUM)
    text = run(folder, name, deck)
    check_conditions(text, name, vdd, temp)
    data = read_wrdata(wave)
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    vtank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    t_trig = crossing(t, data["v(trig)"], vdd / 2, rising=True)
    band = band_edges(t, vout, t_trig, record=RECORD)
    tank_top = highest(t, [data["v(xdut.tp)"], data["v(xdut.tn)"]])
    sink_bottom = lowest_during_pulse(t, [data["v(outp)"], data["v(outn)"]], vout, SINK_SHARE,
                                      data["v(xdut.win)"], vdd / 2)
    step = top_step(t, data[STEP_CURRENT.format(8)], data["itail"], vtank, [data[name] for name in UNIT_DRAINS])
    vpk = peak(t, vout, t_trig, t_trig + RECORD)
    return {"band": band, "vpk": vpk, "t90": t90(t, vout, t_trig), "latency": latency(t, vout, t_trig),
            "tank_top": tank_top, "sink_bottom": sink_bottom, "step": step,
            "gain": vpk / peak(t, vtank, t_trig, t_trig + RECORD), "record": (t, vout, vtank, t_trig)}


def shape(t, vout, vtank, t_trig):
    """Channel 11 figures of the output and the tank's ring-down from the trigger."""
    return {"correlation": reference_correlation(t, vout, t_trig, RECORD),
            "mask": mask_excess(t, vout, t_trig, RECORD),
            "gauss": fit_gaussian(t, vout, t_trig, RECORD, sigma=GAUSS_SIGMA),
            "sigma": fit_gaussian(t, vout, t_trig, RECORD).sigma,
            "ringdown": ringdown_times(t, vtank, [t_trig])[0]}


def search(env, folder, resonance):
    first = min(CODES, key=lambda c: abs(resonance[c] - TARGET_HZ))
    fired = {first: fire(env, folder, first, TRIM_VDD, TRIM_TEMP, f"trim_{first}")}
    step = 1 if fired[first]["band"].fc > TARGET_HZ else -1
    code = first
    while code + step in CODES:
        code += step
        fired[code] = fire(env, folder, code, TRIM_VDD, TRIM_TEMP, f"trim_{code}")
        if (fired[code]["band"].fc > TARGET_HZ) != (fired[code - step]["band"].fc > TARGET_HZ):
            break
    for tried, result in sorted(fired.items()):
        print(f"trim code {tried}: fc {result['band'].fc / 1e9:.4f} GHz at {TRIM_VDD} V, {TRIM_TEMP} C")
    return min(fired, key=lambda c: abs(fired[c]["band"].fc - TARGET_HZ))


def main():
    env = environment()
    folder = env["DIR"]
    write_spiceinit(folder)
    resonance = estimate(env, folder)
    for code in CODES:
        print(f"trim code {code}: AC resonance {resonance[code] / 1e9:.4f} GHz")
    code = search(env, folder, resonance)
    result = fire(env, folder, code, float(env["VDD"]), float(env["TEMP"]), "corner")
    band = result["band"]
    emit("trim_code", code, "{:d}")
    emit("fc_ghz", band.fc / 1e9)
    emit("f_low_ghz", band.f_low / 1e9)
    emit("f_high_ghz", band.f_high / 1e9)
    emit("bw_ghz", band.bw / 1e9)
    emit("vpk_mv", 1e3 * result["vpk"])
    emit("t90_ns", 1e9 * result["t90"])
    emit("tank_vmax_v", result["tank_top"])
    emit("latency_ns", 1e9 * result["latency"])
    emit("sink_vmin_v", result["sink_bottom"])
    emit("follower_gain", result["gain"])
    step = result["step"]
    emit("unit_ua", 1e6 * step["unit_current"])
    emit("t8_ps", 1e12 * step["length"])
    emit("q8_fc", 1e15 * step["charge"])
    emit("level_s8_mv", 1e3 * step["level"])
    emit("unit_drain_min_v", step["drain_min"])

    # CHANNEL 11 AND ENVELOPE SHAPE
    figures = shape(*result["record"])
    correlation = figures["correlation"]
    emit("corr_peak", correlation.peak)
    emit("corr_lobe_ns", 1e9 * correlation.lobe)
    emit("corr_side_max", correlation.side)
    emit("mask_excess_db", figures["mask"].excess_db)
    emit("mask_worst_ghz", figures["mask"].frequency / 1e9)
    emit("gauss_error_pct", figures["gauss"].error_pct)
    emit("gauss_sigma_ns", 1e9 * figures["sigma"])
    emit("ringdown_ns", 1e9 * figures["ringdown"])


if __name__ == "__main__":
    main()
