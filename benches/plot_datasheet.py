#!/usr/bin/env python3
"""Datasheet figures from a sign-off output folder: plot_datasheet.py build/signoff/pulser."""
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from crossings import read_figures  # noqa: E402
from pulsemeas.envelope import crossing, envelope, t90  # noqa: E402
from pulsemeas.spectrum import band_edges  # noqa: E402
from pulsemeas.waveform import WaveformError, read_wrdata, to_uniform  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
CODES = range(8)
RECORD = 10e-9
BIN_HZ = 5e6
DT = 1e-12
FC_MIN_GHZ, FC_MAX_GHZ = 7.6, 8.4
DPI = 100


# MEASUREMENT

def resonance(freq, z):
    """Frequency of the largest |Z| of an AC record, which must lie inside the sweep."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=float)
    if freq.shape != z.shape or freq.ndim != 1 or freq.size < 3:
        raise ValueError("need frequency and |Z| arrays of one shape, at least 3 points")
    if not (np.all(np.isfinite(z)) and np.all(np.isfinite(freq))):
        raise ValueError("the AC record holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency does not increase")
    index = int(np.argmax(z))
    if index in (0, freq.size - 1):
        raise ValueError(f"the largest |Z| is at the sweep edge ({freq[index]:g} Hz)")
    return float(freq[index])


def energy_spectrum(t, v, t_start, record=RECORD, bin_hz=BIN_HZ, dt=DT):
    """Energy spectrum in dB of its peak, on the grid that band_edges judges."""
    t = np.asarray(t, dtype=float)
    stop = t_start + record
    if t_start < t[0] or stop > t[-1] + 1e-6 * dt:
        raise ValueError(f"record {t_start:g} to {stop:g} s is not covered by data {t[0]:g} to {t[-1]:g} s")
    _, vu = to_uniform(t, v, dt, start=t_start, stop=min(stop, t[-1]))
    size = int(round(1.0 / (bin_hz * dt)))
    energy = np.abs(np.fft.rfft(vu, n=size)) ** 2
    if not np.any(energy):
        raise ValueError("signal is zero over the record")
    with np.errstate(divide="ignore"):
        level = 10 * np.log10(energy / np.max(energy))
    return np.fft.rfftfreq(size, dt), level


def read_model_envelope(path):
    """time_ns, model and ideal columns of the model bench's envelope record."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    first = path.read_text(errors="replace").split("\n", 1)[0].split()
    if not first or first[0] != "time_ns":
        raise WaveformError(f"{path}: the first column must be time_ns (header: {' '.join(first)})")
    data = read_wrdata(path, names=["model", "ideal"])
    for name in ("model", "ideal"):
        top = np.max(np.abs(data[name]))
        if abs(top - 1) > 0.01:
            raise WaveformError(f"{path}: {name} peaks at {top:g}, not normalised to 1")
    return data["time"], data["model"], data["ideal"]


def core_source(cells_text):
    """Whether the pulser_core that a bench simulated is the extracted or the schematic one."""
    lines = cells_text.splitlines()
    for number, line in enumerate(lines):
        if line.split()[:2] == [".subckt", "pulser_core"]:
            above = lines[number - 1] if number else ""
            return "extracted core" if "extracted" in above.lower() else "schematic core"
    raise ValueError("no pulser_core in the bench's cells")


def chosen_code(log):
    """Trim code that the pulse bench printed."""
    code = read_figures(log, ["trim_code"])[0]
    if code != int(code) or int(code) not in CODES:
        raise ValueError(f"{log}: trim_code = {code:g} is not a code of the bank")
    return int(code)


def trim_resonances(folder):
    """AC resonance of every trim code from the pulse bench's trim_ac records."""
    found = []
    for code in CODES:
        data = read_wrdata(Path(folder, f"trim_ac_{code}"), names=["z"])
        found.append(resonance(data["time"], data["z"]))
    return found


# RUN FOLDER

class Corner:
    def __init__(self, run, name):
        self.name = name
        self.folder = Path(run, "spec", "pulse", name)
        if not self.folder.is_dir():
            raise FileNotFoundError(f"{self.folder}: no pulse bench output at corner {name}")
        self.source = core_source(Path(self.folder, "cells.spice").read_text(errors="replace"))
        self.vdd = read_figures(self.folder / "corner.log", ["supply_v"])[0]
        self.code = chosen_code(self.folder / "command.log")
        wave = read_wrdata(self.folder / "corner.txt",
                           names=["v(trig)", "v(outp)", "v(outn)", "v(xdut.tp)", "v(xdut.tn)"])
        self.t = wave["time"]
        self.vout = wave["v(outp)"] - wave["v(outn)"]
        self.vtank = wave["v(xdut.tp)"] - wave["v(xdut.tn)"]
        self.t_trig = crossing(self.t, wave["v(trig)"], self.vdd / 2, rising=True)
        self.band = band_edges(self.t, self.vout, self.t_trig, record=RECORD, bin_hz=BIN_HZ)
        self.t90 = t90(self.t, self.vout, self.t_trig)


def sources(corners):
    found = sorted({corner.source for corner in corners})
    return " and ".join(found) + ", other blocks schematic"


# FIGURES

def plot_pulses(corners, run_label, path):
    figure = plt.figure(figsize=(7, 5))
    grid = figure.add_gridspec(len(corners), 2, width_ratios=(1, 1.1))
    for row, corner in enumerate(corners):
        axis = figure.add_subplot(grid[row, 0])
        keep = (corner.t >= corner.t_trig - 0.2e-9) & (corner.t <= corner.t_trig + 2.5e-9)
        axis.plot(1e9 * (corner.t[keep] - corner.t_trig), 1e3 * corner.vout[keep],
                  lw=0.6, color=COLOURS[corner.name])
        axis.set_ylabel(f"{corner.name} (mV)")
        axis.grid(alpha=0.3)
        if row < len(corners) - 1:
            axis.tick_params(labelbottom=False)
    axis.set_xlabel("time after trigger (ns)")

    axis = figure.add_subplot(grid[:, 1])
    for corner in corners:
        freq, level = energy_spectrum(corner.t, corner.vout, corner.t_trig)
        band = corner.band
        axis.plot(freq / 1e9, level, lw=0.9, color=COLOURS[corner.name],
                  label=f"{corner.name}, code {corner.code}: {band.f_low / 1e9:.2f} to {band.f_high / 1e9:.2f} GHz")
        for edge in (band.f_low, band.f_high):
            axis.axvline(edge / 1e9, color=COLOURS[corner.name], lw=0.6, ls=":")
    axis.axhline(-10, color="grey", lw=0.6, ls="--")
    axis.axvspan(6, 10, color="grey", alpha=0.08)
    axis.set_xlim(4, 12)
    axis.set_ylim(-30, 1)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("energy spectrum (dB)")
    axis.legend(fontsize=7, loc="lower center", title="-10 dB band", title_fontsize=7)
    axis.grid(alpha=0.3)

    figure.suptitle(f"v(outp) - v(outn), one pulse at each corner ({sources(corners)})\n{run_label}",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_startup(corners, run_label, path):
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in corners:
        tu, level = envelope(corner.t, corner.vtank)
        keep = (tu >= corner.t_trig) & (tu <= corner.t_trig + 2.5e-9)
        axis.semilogy(1e9 * (tu[keep] - corner.t_trig), 1e3 * level[keep], lw=1, color=COLOURS[corner.name],
                      label=f"{corner.name}, output t90 {1e9 * corner.t90:.3f} ns")
        axis.axvline(1e9 * corner.t90, color=COLOURS[corner.name], lw=0.6, ls=":")
    axis.axvline(1.0, color="grey", lw=0.8, ls="--")
    axis.set_ylim(1, 2e3)
    axis.set_xlabel("time after trigger (ns)")
    axis.set_ylabel("tank envelope |v(tp) - v(tn)| (mV)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, which="both")
    axis.set_title(f"Tank start-up from the kick ({sources(corners)})\n{run_label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_trim(corners, run_label, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for corner in corners:
        found = np.array(trim_resonances(corner.folder)) / 1e9
        axis.plot(list(CODES), found, marker="o", ms=3, lw=1, color=COLOURS[corner.name], label=f"{corner.name} process and passives")
        axis.plot(corner.code, found[corner.code], marker="o", ms=11, mfc="none", mew=1.4,
                  color=COLOURS[corner.name])
    axis.axhspan(FC_MIN_GHZ, FC_MAX_GHZ, color="grey", alpha=0.1)
    axis.axhline(8.0, color="grey", lw=0.6, ls="--")
    axis.set_xlabel("trim code")
    axis.set_ylabel("tank resonance (GHz)")
    axis.legend(fontsize=8, title="ring: code chosen by the pulse bench", title_fontsize=8)
    axis.grid(alpha=0.3)
    axis.set_title(f"AC estimate of the tank resonance at 1.2 V and 27 C, 3-unit tail\n"
                   f"({sources(corners)}), {run_label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_envelope(run, names, run_label, path):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    for name in names:
        time_ns, model, ideal = read_model_envelope(Path(run, "spec", "model", name, "model_envelope.txt"))
        axis.plot(time_ns, model, lw=1.2, color=COLOURS.get(name), label=f"model, {name}")
        axis.plot(time_ns, ideal, lw=0.8, ls="--", drawstyle="steps-post", color=COLOURS.get(name),
                  label=f"ideal 1-3-7-15 shape, {name}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("envelope, share of its peak")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    axis.set_title(f"Envelope against the ideal weighted shape (model)\n{run_label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off output folder.")
    parser.add_argument("run", help="sign-off output folder, e.g. build/signoff/pulser")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNGs (default doc/)")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--run-label", help="words naming the run in each title (default: the folder)")
    parser.add_argument("--without-model", action="store_true",
                        help="skip the envelope figure when the run has no model bench output")
    options = parser.parse_args()

    run = Path(options.run).resolve()
    if not Path(run, "spec").is_dir():
        sys.exit(f"plot_datasheet: {run} holds no spec/ folder of a sign-off run")
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    label = options.run_label or f"run folder {run}"
    print(f"plot_datasheet: reading {run}")

    if not options.without_model:
        absent = [name for name in options.corners if not Path(run, "spec", "model", name, "model_envelope.txt").is_file()]
        if absent:
            sys.exit(f"plot_datasheet: {run} has no model_envelope.txt of the model bench at {', '.join(absent)}; "
                     "give --without-model to draw the other figures only")

    try:
        corners = [Corner(run, name) for name in options.corners]
        written = [out / "pulse_corners.png", out / "startup_corners.png", out / "trim_fc.png"]
        plot_pulses(corners, label, written[0])
        plot_startup(corners, label, written[1])
        plot_trim(corners, label, written[2])
        if options.without_model:
            print("plot_datasheet: --without-model given, so the envelope figure (model) is not drawn")
        else:
            written.append(out / "envelope_model.png")
            plot_envelope(run, options.corners, label, written[-1])
    except (OSError, ValueError) as error:
        sys.exit(f"plot_datasheet: {error}")

    for corner in corners:
        print(f"{corner.name}: code {corner.code}, fc {corner.band.fc / 1e9:.3f} GHz, "
              f"t90 {1e9 * corner.t90:.3f} ns ({corner.source})")
    for path in written:
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
