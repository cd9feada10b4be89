#!/usr/bin/env python3
"""Post-processing of the pulser decks: python3 benches/post.py BENCH."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.envelope import crossing, envelope  # noqa: E402
from pulsemeas.figures import emit  # noqa: E402
from pulsemeas.kit import operating_point_fell_back  # noqa: E402
from pulsemeas.polarity import judge_pattern  # noqa: E402
from pulsemeas.residual import residual_pct  # noqa: E402
from pulsemeas.waveform import read_wrdata  # noqa: E402

CARRIER_PERIOD = 125e-12
WINDOW = 2.2e-9
WAKE_WAIT = 0.5e-6


def check_operating_point(folder):
    log = Path(folder, "run.log")
    if not log.exists():
        sys.exit(f"post: no simulator log in {folder}")
    if operating_point_fell_back(log.read_text(errors="replace")):
        sys.exit("post: the operating point fell back to a transient one, so the flip-flops may be metastable")


def triggers_and_bits(wave, vdd):
    t = wave["time"]
    triggers = []
    after = None
    while True:
        try:
            edge = crossing(t, wave["v(trig)"], vdd / 2, rising=True, after=after)
        except ValueError:
            break
        triggers.append(edge)
        after = edge + 1e-9
    if not triggers:
        sys.exit("post: no trigger edge found")
    bits = [int(np.interp(edge, t, wave["v(pol)"]) > vdd / 2) for edge in triggers]
    return triggers, bits


def pulses(folder, name, vdd):
    wave = read_wrdata(Path(folder, name))
    triggers, bits = triggers_and_bits(wave, vdd)
    vtank = wave["vtank"]
    vout = wave["v(outp)"] - wave["v(outn)"]
    result = judge_pattern(wave["time"], vtank, vout, triggers, bits, window=WINDOW)
    return wave, triggers, bits, vtank, result


def pattern(folder, vdd):
    wave, triggers, bits, vtank, result = pulses(folder, "pattern.txt", vdd)
    emit("pulses", len(triggers), "{:d}")
    emit("polarity_errors", result["polarity_errors"], "{:d}")
    emit("pulses_good", result["pulses_good"], "{:d}")
    emit("vpk_min_mv", 1e3 * min(result["peak_out"]))
    emit("residual_pct", residual_pct(wave["time"], vtank, triggers))


def kick(folder, vdd):
    wave, triggers, bits, vtank, result = pulses(folder, "kick.txt", vdd)
    t = wave["time"]
    tu, env = envelope(t, vtank)
    rings = []
    for trigger, bit in zip(triggers, bits):
        gate = wave["v(xdut.kn)"] if bit else wave["v(xdut.kp)"]
        start = crossing(t, gate, vdd / 2, rising=True, after=trigger)
        end = crossing(t, gate, vdd / 2, rising=False, after=start)
        rings.append(float(np.interp(end + CARRIER_PERIOD, tu, env)))
    emit("polarity_errors", result["polarity_errors"], "{:d}")
    emit("kick_mv", 1e3 * min(rings))


def wakeup(folder, vdd):
    names = ["v(en)", "v(trig)", "v(pol)", "v(outp)", "v(outn)", "vtank", "v(iref)",
             "v(xdut.vb_tail)", "v(xdut.vb_buf)", "v(xdut.vb_dly)"]
    wave = read_wrdata(Path(folder, "wakeup.txt"), names)
    t = wave["time"]
    triggers, bits = triggers_and_bits(wave, vdd)
    if bits != [1]:
        sys.exit(f"post: the wake-up record needs one pol-high trigger, found bits {bits}")
    trigger = triggers[0]

    # ENABLE EDGE
    if wave["v(en)"][0] > vdd / 2:
        sys.exit("post: en is high at the start, so the record does not start from the off state")
    try:
        enable = crossing(t, wave["v(en)"], vdd / 2, rising=True)
    except ValueError:
        sys.exit("post: en never rises")
    wait = trigger - enable
    if not 0 < wait <= WAKE_WAIT + 1e-9:
        sys.exit(f"post: the trigger comes {1e9 * wait:.1f} ns after en, not within the 500 ns wait")

    # FIRST PULSE
    vout = wave["v(outp)"] - wave["v(outn)"]
    result = judge_pattern(t, wave["vtank"], vout, triggers, bits, window=WINDOW)

    # BIAS LINES
    # Every line settles to the reference diode's voltage, which en does not move.
    settled = np.interp(enable - 1e-9, t, wave["v(iref)"])
    emit("wait_ns", 1e9 * wait)
    emit("vpk_mv", 1e3 * result["peak_out"][0])
    emit("polarity_errors", result["polarity_errors"], "{:d}")
    for line in ("tail", "buf", "dly"):
        value = np.interp(trigger - 1e-9, t, wave[f"v(xdut.vb_{line})"])
        emit(f"vb_{line}_error_mv", 1e3 * (value - settled))


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("pattern", "kick", "wakeup", "opcheck"):
        sys.exit("usage: post.py pattern|kick|wakeup|opcheck")
    folder = os.environ.get("SIGNOFF_DIR") or "."
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    check_operating_point(folder)
    if sys.argv[1] == "opcheck":
        return
    if not np.isfinite(vdd):
        sys.exit("post: SIGNOFF_VDD is not set")
    {"pattern": pattern, "kick": kick, "wakeup": wakeup}[sys.argv[1]](folder, vdd)


if __name__ == "__main__":
    main()
