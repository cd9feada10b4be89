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


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("pattern", "kick", "opcheck"):
        sys.exit("usage: post.py pattern|kick|opcheck")
    folder = os.environ.get("SIGNOFF_DIR") or "."
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    check_operating_point(folder)
    if sys.argv[1] == "opcheck":
        return
    if not np.isfinite(vdd):
        sys.exit("post: SIGNOFF_VDD is not set")
    {"pattern": pattern, "kick": kick}[sys.argv[1]](folder, vdd)


if __name__ == "__main__":
    main()
