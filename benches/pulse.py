#!/usr/bin/env python3
"""Trim search at 1.2 V and 27 C, then one pulse at the corner with the chosen code."""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.envelope import crossing, highest, peak, t90  # noqa: E402
from pulsemeas.figures import emit  # noqa: E402
from pulsemeas.kit import operating_point_fell_back, pdk_root, write_spiceinit  # noqa: E402
from pulsemeas.spectrum import band_edges  # noqa: E402
from pulsemeas.waveform import read_wrdata  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TARGET_HZ = 8.0e9
TRIM_VDD = 1.2
TRIM_TEMP = 27.0
CODES = range(8)
START_UNITS = 3
UNIT_A = 160e-6
RECORD = 10e-9


def environment():
    try:
        return {key: os.environ["SIGNOFF_" + key] for key in ("HEADER", "NETLIST", "DIR", "VDD", "TEMP")}
    except KeyError as missing:
        sys.exit(f"pulse: {missing} is not set; run this bench through signoff")


def header(env, vdd, temp):
    # The corner header sets the corner's own supply and temperature, so the
    # search overrides both after it and checks the log for the override.
    return (f".include {env['HEADER']}\n.temp {temp}\n.param vdd={vdd}\n"
            f".include {env['NETLIST']}\n")


def run(folder, name, deck):
    path = Path(folder, name + ".sp")
    path.write_text(deck)
    log = Path(folder, name + ".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        sys.exit(f"pulse: ngspice failed in {name}, see {log}")
    if operating_point_fell_back(text):
        sys.exit(f"pulse: operating point fell back to a transient one in {name}")
    return text


def check_conditions(text, name, vdd, temp):
    temps = re.findall(r"TEMP\s*=\s*([-\d.]+)", text)
    supply = re.search(r"^supply_v\s*=\s*([-\d.eE+]+)", text, re.M)
    if not temps or any(abs(float(t) - temp) > 1e-6 for t in temps):
        sys.exit(f"pulse: {name} did not run at {temp} C")
    if not supply or abs(float(supply.group(1)) - vdd) > 1e-4:
        sys.exit(f"pulse: {name} did not run at {vdd} V")


def trim_bits(code):
    return [(code >> bit) & 1 for bit in range(3)]


AC_DECK = """* tank resonance for every trim code
{header}
.param code=0
vsup vdd 0 {{vdd}}
vrefsup refsup 0 {{vdd}}
iref_src refsup iref 10u
ven en 0 {{vdd}}
xbias iref en vb_tail vb_buf vb_dly vdd 0 bias_gen
xcore tp tn cs 0 0 trim0 trim1 trim2 0 pulser_core
xind tp tn vdd 0 tank_ind
xbuf tp tn 0 vb_buf outp outn vdd 0 out_buf
cwire_tp tp 0 10f
cwire_tn tn 0 10f
itail cs 0 {tail}
vtrim0 trim0 0 {{vdd*(code-2*floor(code/2))}}
vtrim1 trim1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vtrim2 trim2 0 {{vdd*floor(code/4)}}
iac tp tn dc 0 ac 1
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

PULSE_DECK = """* one pulse at code {code}
{header}
.include {stdcells}
.include {root}/circuits/pulser.spice
.include {root}/benches/fixture.inc
vtrig trig_src 0 pulse(0 {{vdd}} 0.2n 50p 50p 2n 100n)
vpol pol_src 0 {{vdd}}
ven en_src 0 {{vdd}}
vtrim2 trim2 0 {v2}
vtrim1 trim1 0 {v1}
vtrim0 trim0 0 {v0}
.control
save v(trig) v(outp) v(outn) v(vdd) v(xdut.tp) v(xdut.tn)
tran 1p {stop} 0 1p
meas tran supply_v avg v(vdd) from=0 to=0.2n
echo "supply_v = $&supply_v"
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {wave} v(trig) v(outp) v(outn) v(xdut.tp) v(xdut.tn)
.endc
.end
"""


def estimate(env, folder):
    deck = AC_DECK.format(header=header(env, TRIM_VDD, TRIM_TEMP), tail=START_UNITS * UNIT_A,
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
    bits = trim_bits(code)
    wave = Path(folder, name + ".txt")
    deck = PULSE_DECK.format(code=code, header=header(env, vdd, temp), root=ROOT,
                             stdcells=pdk_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                             v2=f"{{{bits[2]}*vdd}}", v1=f"{{{bits[1]}*vdd}}", v0=f"{{{bits[0]}*vdd}}",
                             stop=f"{RECORD + 0.6e-9:.4g}", wave=wave.name)
    text = run(folder, name, deck)
    check_conditions(text, name, vdd, temp)
    data = read_wrdata(wave)
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    t_trig = crossing(t, data["v(trig)"], vdd / 2, rising=True)
    band = band_edges(t, vout, t_trig, record=RECORD)
    tank_top = highest(t, [data["v(xdut.tp)"], data["v(xdut.tn)"]])
    return {"band": band, "vpk": peak(t, vout, t_trig, t_trig + RECORD), "t90": t90(t, vout, t_trig),
            "tank_top": tank_top}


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


if __name__ == "__main__":
    main()
