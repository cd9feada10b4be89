#!/usr/bin/env python3
"""Post-processing of the pulser decks: python3 benches/post.py BENCH."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.bursts import bursts, sort_pulses  # noqa: E402
from pulsemeas.envelope import crossing, envelope, highest, peak, settling_time  # noqa: E402
from pulsemeas.figures import emit  # noqa: E402
from pulsemeas.kit import operating_point_fell_back  # noqa: E402
from pulsemeas.polarity import judge_pattern  # noqa: E402
from pulsemeas.residual import residual_pct, ringdown_times  # noqa: E402
from pulsemeas.waveform import read_wrdata  # noqa: E402

CARRIER_PERIOD = 125e-12
WINDOW = 2.2e-9
WAKE_WAIT = 0.6e-6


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
    emit("ringdown_ns", 1e9 * max(ringdown_times(wave["time"], vtank, triggers)))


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
    emit("vpk_min_mv", 1e3 * min(result["peak_out"]))
    emit("tank_vmax_v", highest(t, [wave["v(xdut.tp)"], wave["v(xdut.tn)"]]))


def wakeup(folder, vdd):
    names = ["v(en)", "v(trig)", "v(pol)", "v(outp)", "v(outn)", "vtank", "v(iref)",
             "v(xdut.vb_tail)", "v(xdut.vb_buf)", "v(xdut.vb_dly)", "v(xdut.ready)"]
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
        sys.exit(f"post: the trigger comes {1e9 * wait:.1f} ns after en, not within the {1e9 * WAKE_WAIT:.0f} ns wait")

    # READY
    if np.interp(enable, t, wave["v(xdut.ready)"]) > vdd / 2:
        sys.exit("post: ready is already high as en rises")
    try:
        ready = ready_rise(t, wave["v(xdut.ready)"], vdd, enable)
    except ValueError:
        sys.exit("post: ready never rises after en")

    # FIRST PULSE
    vout = wave["v(outp)"] - wave["v(outn)"]
    result = judge_pattern(t, wave["vtank"], vout, triggers, bits, window=WINDOW)

    # BIAS LINES
    # Every line settles to the reference diode's voltage, which en does not move.
    settled = np.interp(enable - 1e-9, t, wave["v(iref)"])
    emit("wait_ns", 1e9 * wait)
    emit("ready_ns", 1e9 * (ready - enable))
    emit("vpk_mv", 1e3 * result["peak_out"][0])
    emit("polarity_errors", result["polarity_errors"], "{:d}")
    for line in ("tail", "buf", "dly"):
        value = np.interp(trigger - 1e-9, t, wave[f"v(xdut.vb_{line})"])
        emit(f"vb_{line}_error_mv", 1e3 * (value - settled))


POLSWEEP_SPAN = 4e-9
PIN_WINDOW = 0.3e-9


def level_crossings(t, v, level):
    """Times of every crossing of level, and whether each one rises."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    index = np.flatnonzero((v[:-1] < 0) != (v[1:] < 0))
    share = -v[index] / (v[index + 1] - v[index])
    return t[index] + share * (t[index + 1] - t[index]), v[index + 1] >= 0


def judge_polsweep(wave, vdd):
    """Kick gates, tank ring and output peak after each trigger of a pol sweep."""
    t = wave["time"]
    triggers, _ = triggers_and_bits(wave, vdd)
    edges, rising = level_crossings(t, wave["v(pol)"], vdd / 2)
    tu, env = envelope(t, wave["vtank"])
    vout = wave["v(outp)"] - wave["v(outn)"]
    rows = []
    for k, trigger in enumerate(triggers):
        stop = trigger + POLSWEEP_SPAN
        if k + 1 < len(triggers):
            stop = min(stop, triggers[k + 1])
        if stop > t[-1]:
            sys.exit(f"post: the record ends before the kick window of the trigger at {trigger:g} s")
        near = np.flatnonzero(np.abs(edges - trigger) < 1e-9)
        if near.size != 1:
            sys.exit(f"post: {near.size} pol edges within 1 ns of the trigger at {trigger:g} s, expected one")
        keep = (t >= trigger) & (t <= stop)
        peaks = {side: float(np.max(wave[f"v(xdut.{side})"][keep])) for side in ("kp", "kn")}
        fired = [side for side, value in peaks.items() if value > vdd / 2]
        row = {"trigger": trigger, "offset": float(edges[near[0]] - trigger), "rising": bool(rising[near[0]]),
               "kp": peaks["kp"], "kn": peaks["kn"], "fired": len(fired), "ring": None,
               "out": float(np.max(np.abs(vout[keep])))}

        # RING AFTER A SINGLE KICK
        if len(fired) == 1:
            gate = wave[f"v(xdut.{fired[0]})"]
            try:
                start = crossing(t, gate, vdd / 2, rising=True, after=trigger)
                end = crossing(t, gate, vdd / 2, rising=False, after=start)
            except ValueError as error:
                sys.exit(f"post: kick gate {fired[0]} after the trigger at {trigger:g} s: {error}")
            row["ring"] = float(np.interp(end + CARRIER_PERIOD, tu, env))
        rows.append(row)

    # PIN WINDOW
    # Outside the set-up and hold window the kick side must follow the pin
    # table, kn for a captured high.
    window_errors = 0
    for row in rows:
        if row["fired"] != 1 or abs(row["offset"]) < PIN_WINDOW:
            continue
        captured_high = row["rising"] if row["offset"] < 0 else not row["rising"]
        kicked_n = row["kn"] > row["kp"]
        window_errors += int(captured_high != kicked_n)

    rings = [row["ring"] for row in rows if row["ring"] is not None]
    return {
        "rows": rows,
        "kick_faults": sum(row["fired"] != 1 for row in rows),
        "window_errors": window_errors,
        "gate_min": min(max(row["kp"], row["kn"]) for row in rows),
        "gate_other_max": max(min(row["kp"], row["kn"]) for row in rows),
        "ring_min": min(rings) if rings else None,
        "out_min": min(row["out"] for row in rows),
    }


def polsweep(folder, vdd):
    names = ["v(trig)", "v(pol)", "v(outp)", "v(outn)", "v(xdut.kp)", "v(xdut.kn)", "vtank"]
    result = judge_polsweep(read_wrdata(Path(folder, "polsweep.txt"), names), vdd)
    lines = ["trigger_ns offset_ps pol kp_mv kn_mv gates ring_mv out_mv"]
    for row in result["rows"]:
        ring = "-" if row["ring"] is None else f"{1e3 * row['ring']:.1f}"
        lines.append(f"{1e9 * row['trigger']:.3f} {1e12 * row['offset']:.1f} {'rise' if row['rising'] else 'fall'} "
                     f"{1e3 * row['kp']:.1f} {1e3 * row['kn']:.1f} {row['fired']} {ring} {1e3 * row['out']:.1f}")
    Path(folder, "polsweep_table.txt").write_text("\n".join(lines) + "\n")
    emit("triggers", len(result["rows"]), "{:d}")
    emit("kick_faults", result["kick_faults"], "{:d}")
    emit("window_errors", result["window_errors"], "{:d}")
    emit("kick_gate_min_mv", 1e3 * result["gate_min"])
    emit("kick_gate_other_max_mv", 1e3 * result["gate_other_max"])
    emit("out_min_mv", 1e3 * result["out_min"])
    if result["ring_min"] is None:
        sys.exit("post: no trigger fired exactly one kick gate, so there is no ring to measure")
    emit("ring_min_mv", 1e3 * result["ring_min"])


NOIREF_WINDOW = 3e-9
PULSE_LEVEL = 0.015  # a tenth of the 150 mV pulse floor
PULSE_GAP = 1e-9
REFERENCE_OFF = 0.01
REFERENCE_ON = 0.99
LINES = ("tail", "buf", "dly")


def reference_return(t, current):
    """Last time iref is below 1% of its final value, and the first time after that it reaches 99%."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    final = current[-1]
    if not final > 0:
        raise ValueError(f"iref ends at {final:g} A, so it never returns")
    low = np.flatnonzero(current < REFERENCE_OFF * final)
    if low.size == 0:
        raise ValueError("iref never drops below 1% of its final value")
    off = float(t[low[-1]])
    on = crossing(t, current, REFERENCE_ON * final, rising=True, after=off)
    return off, on


def ready_rise(t, ready, vdd, after):
    """First rise of ready through vdd/2 at or after a time, or that time itself if ready is already high."""
    if np.interp(after, t, ready) > vdd / 2:
        return float(after)
    return crossing(t, ready, vdd / 2, rising=True, after=after)


def worst_line_error(wave, at, settled):
    """Signed error of the bias line that is farthest from its settled value at a time."""
    errors = [float(np.interp(at, wave["time"], wave[f"v(xdut.vb_{line})"])) - settled for line in LINES]
    return max(errors, key=abs)


def ready_figures(wave, vdd):
    """iref, the delay after iref is back at 99% and the worst line error at ready's first rise once iref was off."""
    t = wave["time"]
    try:
        off, on = reference_return(t, wave["iref_a"])
        rise = ready_rise(t, wave["v(xdut.ready)"], vdd, off)
    except ValueError as error:
        sys.exit(f"post: {error}")

    # Every line settles to the reference diode's voltage, which the pulses at the
    # end of the record move by under 0.2 mV.
    settled = float(wave["v(iref)"][-1])
    return {"iref": float(np.interp(rise, t, wave["iref_a"])), "delay": rise - on,
            "line_error": worst_line_error(wave, rise, settled)}


def noiref(folder, vdd):
    names = ["v(trig)", "v(pol)", "v(outp)", "v(outn)", "iref_a", "v(iref)", "v(xdut.ready)"]
    wave = read_wrdata(Path(folder, "noiref.txt"), names + [f"v(xdut.vb_{line})" for line in LINES])
    t = wave["time"]
    triggers, _ = triggers_and_bits(wave, vdd)
    if len(triggers) != 2:
        sys.exit(f"post: the record needs two triggers, one without iref and one after it returns, found {len(triggers)}")
    second = triggers[1]

    # Any burst outside the window after the second trigger is untriggered,
    # whether it followed the first trigger or iref's return.
    vout = wave["v(outp)"] - wave["v(outn)"]
    try:
        result = sort_pulses(t, vout, second, NOIREF_WINDOW, PULSE_LEVEL, PULSE_GAP)
    except ValueError as error:
        sys.exit(f"post: {error}")
    if result["triggered"]:
        vpk = max(burst["peak"] for burst in result["triggered"])
    else:
        vpk = peak(t, vout, second, second + NOIREF_WINDOW)
    ready = ready_figures(wave, vdd)
    emit("untriggered", len(result["untriggered"]), "{:d}")
    emit("triggered", len(result["triggered"]), "{:d}")
    emit("vpk_mv", 1e3 * vpk)
    emit("ready_delay_ns", 1e9 * ready["delay"])
    emit("line_error_mv", 1e3 * ready["line_error"])


IRAMP_WINDOW = 3e-9


def iramp(folder, vdd):
    names = ["v(trig)", "v(pol)", "v(outp)", "v(outn)", "vtank", "iref_a", "v(iref)", "v(xdut.ready)"]
    wave = read_wrdata(Path(folder, "iramp.txt"), names + [f"v(xdut.vb_{line})" for line in LINES])
    t = wave["time"]
    triggers, bits = triggers_and_bits(wave, vdd)

    # FIRED AND UNTRIGGERED
    vout = wave["v(outp)"] - wave["v(outn)"]
    try:
        found = bursts(t, vout, PULSE_LEVEL, PULSE_GAP)
    except ValueError as error:
        sys.exit(f"post: {error}")
    if triggers[-1] + IRAMP_WINDOW > t[-1]:
        sys.exit(f"post: the record ends before the window of the trigger at {triggers[-1]:g} s")
    windows = [(trigger, trigger + IRAMP_WINDOW) for trigger in triggers]
    fired = [k for k, (start, stop) in enumerate(windows)
             if any(start <= burst["start"] <= stop for burst in found)]
    untriggered = [burst for burst in found
                   if not any(start <= burst["start"] <= stop for start, stop in windows)]

    ready = ready_figures(wave, vdd)
    emit("fired", len(fired), "{:d}")
    emit("untriggered", len(untriggered), "{:d}")
    emit("ready_iref_ua", 1e6 * ready["iref"])
    emit("ready_delay_ns", 1e9 * ready["delay"])
    emit("line_error_mv", 1e3 * ready["line_error"])
    if not fired:
        sys.exit("post: no trigger fired a pulse, so the record has no first pulse")

    # FIRST PULSE AND POLARITY
    try:
        result = judge_pattern(t, wave["vtank"], vout, [triggers[k] for k in fired], [bits[k] for k in fired],
                               window=WINDOW)
    except ValueError as error:
        sys.exit(f"post: {error}")
    emit("first_vpk_mv", 1e3 * result["peak_out"][0])
    emit("polarity_errors", result["polarity_errors"], "{:d}")


RAIL_BAND = 10e-3
RAIL_HOLD = 10e-6


def rail_powerup(folder, vdd):
    wave = read_wrdata(Path(folder, "rail_powerup.txt"), ["v(vdd)", "v(en)", "v(ct)", "ct_level"])
    t = wave["time"]

    # SUPPLY RAMP AND ENABLE
    if wave["v(vdd)"][0] > 0.01 * vdd:
        sys.exit(f"post: vdd starts at {wave['v(vdd)'][0]:g} V, so the record does not start from power-up")
    try:
        ramped = crossing(t, wave["v(vdd)"], 0.999 * vdd, rising=True)
    except ValueError:
        sys.exit(f"post: vdd never reaches {vdd:g} V")
    if np.any(wave["v(en)"][t <= ramped] > vdd / 2):
        sys.exit("post: en is high before vdd has reached its range")
    level = wave["ct_level"]
    if np.ptp(level) > 1e-6:
        sys.exit("post: the rail's level column is not one value")

    # SETTLING
    try:
        settled = settling_time(t, wave["v(ct)"], float(level[0]), RAIL_BAND, ramped, RAIL_HOLD)
    except ValueError as error:
        sys.exit(f"post: {error}")
    emit("ct_level_v", float(level[0]))
    emit("settle_us", 1e6 * (settled - ramped))


MODES = {"pattern": pattern, "kick": kick, "wakeup": wakeup, "polsweep": polsweep, "noiref": noiref,
         "iramp": iramp, "rail_powerup": rail_powerup, "opcheck": None}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        sys.exit("usage: post.py " + "|".join(MODES))
    folder = os.environ.get("SIGNOFF_DIR") or "."
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    check_operating_point(folder)
    if sys.argv[1] == "opcheck":
        return
    if not np.isfinite(vdd):
        sys.exit("post: SIGNOFF_VDD is not set")
    MODES[sys.argv[1]](folder, vdd)


if __name__ == "__main__":
    main()
