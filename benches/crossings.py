#!/usr/bin/env python3
"""Pulse and kick benches at the crossings of the supply, temperature and passive ranges."""
import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.revision import run_stamp  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "crossings"
CONFIG = FOLDER / "crossings.toml"
TABLE = ROOT / "doc" / "crossings.md"

# Passives against transistors need corners of their own.
EXTRA_CORNERS = """include = "signoff/pulser.toml"
name = "crossings"

[[corner]]
name = "slow_bcs"
process = "ss"
vdd = 1.08
temp = -20
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "fast_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
"""

# Every crossing names its supply, temperature and iref, so that the rows that
# shift one of them collapse to a single run.
CROSSINGS = [
    # The three corners themselves, so that the peak ratio covers them.
    ("typ", "tt, 1.2 V, 27 C", ["--corner", "typ", "--at", "temp=27", "--at", "vdd=1.2", "--at", "iref=1e-5"]),
    ("slow", "ss, worst-case passives, 1.08 V, -20 C", ["--corner", "slow", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("fast", "ff, best-case passives, 1.32 V, 85 C", ["--corner", "fast", "--at", "temp=85", "--at", "vdd=1.32", "--at", "iref=1e-5"]),
    ("slow_hot", "ss, worst-case passives, 1.08 V, 85 C", ["--corner", "slow", "--at", "temp=85", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("fast_cold", "ff, best-case passives, 1.32 V, -20 C", ["--corner", "fast", "--at", "temp=-20", "--at", "vdd=1.32", "--at", "iref=1e-5"]),
    ("fast_low_hot", "ff, best-case passives, 1.08 V, 85 C", ["--corner", "fast", "--at", "temp=85", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("slow_bcs", "ss, best-case passives, 1.08 V, -20 C", ["--corner", "slow_bcs", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("fast_wcs", "ff, worst-case passives, 1.32 V, 85 C", ["--corner", "fast_wcs", "--at", "temp=85", "--at", "vdd=1.32", "--at", "iref=1e-5"]),
    # Beyond the specification's list: each process at both ends of the supply range.
    ("slow_high_cold", "ss, worst-case passives, 1.32 V, -20 C", ["--corner", "slow", "--at", "temp=-20", "--at", "vdd=1.32", "--at", "iref=1e-5"]),
    ("fast_low_cold", "ff, best-case passives, 1.08 V, -20 C", ["--corner", "fast", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("typ_low", "tt, 1.08 V, 27 C", ["--corner", "typ", "--at", "temp=27", "--at", "vdd=1.08", "--at", "iref=1e-5"]),
    ("typ_high", "tt, 1.32 V, 27 C", ["--corner", "typ", "--at", "temp=27", "--at", "vdd=1.32", "--at", "iref=1e-5"]),
    ("typ_cold", "tt, 1.2 V, -20 C", ["--corner", "typ", "--at", "temp=-20", "--at", "vdd=1.2", "--at", "iref=1e-5"]),
    ("typ_hot", "tt, 1.2 V, 85 C", ["--corner", "typ", "--at", "temp=85", "--at", "vdd=1.2", "--at", "iref=1e-5"]),
    # The bench reference at the ends of its operating range, 9 and 11 uA.
    ("slow_hot_iref_low", "ss, worst-case passives, 1.08 V, 85 C, iref 9 uA",
     ["--corner", "slow", "--at", "temp=85", "--at", "vdd=1.08", "--at", "iref=9e-6"]),
    ("slow_iref_low", "ss, worst-case passives, 1.08 V, -20 C, iref 9 uA",
     ["--corner", "slow", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "iref=9e-6"]),
    ("fast_low_cold_iref_low", "ff, best-case passives, 1.08 V, -20 C, iref 9 uA",
     ["--corner", "fast", "--at", "temp=-20", "--at", "vdd=1.08", "--at", "iref=9e-6"]),
    ("fast_iref_high", "ff, best-case passives, 1.32 V, 85 C, iref 11 uA",
     ["--corner", "fast", "--at", "temp=85", "--at", "vdd=1.32", "--at", "iref=11e-6"]),
    ("fast_cold_iref_high", "ff, best-case passives, 1.32 V, -20 C, iref 11 uA",
     ["--corner", "fast", "--at", "temp=-20", "--at", "vdd=1.32", "--at", "iref=11e-6"]),
    ("slow_high_cold_iref_high", "ss, worst-case passives, 1.32 V, -20 C, iref 11 uA",
     ["--corner", "slow", "--at", "temp=-20", "--at", "vdd=1.32", "--at", "iref=11e-6"]),
]

PULSE = ["trim_code", "fc_ghz", "f_low_ghz", "f_high_ghz", "bw_ghz", "vpk_mv", "t90_ns", "tank_vmax_v",
         "latency_ns", "sink_vmin_v", "follower_gain", "unit_ua", "q8_fc"]
KICK = ["polarity_errors", "kick_mv"]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def read_figures(path, names):
    """Figures printed as 'name = number' by a bench, in the order asked for."""
    if not Path(path).exists():
        raise ValueError(f"{path}: no such file")
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ValueError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return [found[name] for name in names]


def peak_ratio(peaks):
    """Largest over smallest of the output peaks."""
    values = [float(value) for value in peaks]
    if len(values) < 2:
        raise ValueError("a ratio needs at least two peaks")
    if min(values) <= 0:
        raise ValueError("a peak is not positive")
    return max(values) / min(values)


def run(crossing):
    name, _, options = crossing
    out = FOLDER / name
    command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), "pulse", "kick", "--samples", "0",
               "-j", "1", "--out", str(out.relative_to(ROOT))] + options
    with open(FOLDER / f"{name}.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    return done.returncode, " ".join(command)


def bench_log(name, bench, file):
    logs = sorted((FOLDER / name / "spec" / bench).glob(f"*/{file}"))
    if len(logs) != 1:
        raise ValueError(f"{name}: expected one {bench} run, found {len(logs)}")
    return logs[0]


def table(results, stamp):
    lines = [
        "# Crossing runs",
        "",
        f"Run on {stamp}.",
        "",
        "The pulse and kick benches at the crossings of the specification's supply, temperature and passive "
        "ranges, on the extracted core with the other blocks as schematics. Generated by `make crossings` "
        "(benches/crossings.py), which runs, for each crossing:",
        "",
        "    signoff sim build/crossings/crossings.toml pulse kick --samples 0 -j 1 --corner ... [--at ...]",
        "",
        "The trim code is chosen at the crossing's process, 1.2 V and 27 C, and then held at the crossing's "
        "supply and temperature. The kick bench runs without mismatch here. The latency runs from the trigger "
        "edge to the envelope's 50% point, and the sink drain is the lowest drain voltage of the output sinks "
        "while the output envelope is above 10% of its peak and the buffer window is open. The follower gain "
        "is the output peak over the tank peak, the unit current the s8 group's peak current over its eight "
        "units, and Q8 the whole tail current integrated while the s8 group is above half its peak.",
        "",
        "| Crossing | Conditions | Trim code | fc (GHz) | -10 dB band (GHz) | Bandwidth (GHz) | Peak (mV) "
        "| t90 (ns) | Tank node (V) | Latency (ns) | Sink drain (V) | Follower gain | Unit (uA) | Q8 (fC) "
        "| Kick polarity errors | Kick ring (mV) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    failed = []
    missed = []
    peaks = {}
    for name, conditions, _ in CROSSINGS:
        status, command = results[name]
        try:
            trim, fc, low, high, bw, vpk, t90, top, delay, sink, gain, unit, q8 = read_figures(
                bench_log(name, "pulse", "command.log"), PULSE)
            errors, ring = read_figures(bench_log(name, "kick", "post.log"), KICK)
        except ValueError as problem:
            failed.append(name)
            lines.append(f"| {name} | {conditions} | no figures from `{command}` (exit {status}): {problem} "
                         "||||||||||||||")
            continue
        if status != 0:
            missed.append(name)
        peaks[name] = vpk
        lines.append(f"| {name} | {conditions} | {trim:.0f} | {fc:.3f} | {low:.2f} to {high:.2f} | {bw:.2f} "
                     f"| {vpk:.1f} | {t90:.3f} | {top:.3f} | {delay:.3f} | {sink:.3f} | {gain:.3f} | {unit:.0f} "
                     f"| {q8:.0f} | {errors:.0f} | {ring:.0f} |")
    if len(peaks) > 1:
        low_name, high_name = min(peaks, key=peaks.get), max(peaks, key=peaks.get)
        lines += ["", f"The output peak spans {peaks[low_name]:.1f} mV ({low_name}) to {peaks[high_name]:.1f} mV "
                  f"({high_name}), a ratio of {peak_ratio(peaks.values()):.2f} against the goal of 1.3."]
    if missed:
        lines += ["", "signoff sim missed a row of signoff/pulser.toml at: " + ", ".join(missed) + ". "
                  "Its rows are judged there with the limits of every corner, so the peak is held to 150 mV "
                  "and the tank node to 1.6 V at each crossing."]
    return "\n".join(lines) + "\n", failed


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("-j", "--jobs", type=int, default=4, help="crossings run at once, one thread each")
    args = parser.parse_args()
    FOLDER.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text(EXTRA_CORNERS)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip((name for name, _, _ in CROSSINGS), pool.map(run, CROSSINGS)))
    text, failed = table(results, run_stamp())
    TABLE.write_text(text)
    print(text)
    if failed:
        sys.exit(f"crossings: no figures for {', '.join(failed)}; see build/crossings/")


if __name__ == "__main__":
    main()
