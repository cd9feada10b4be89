#!/usr/bin/env python3
"""Plot a pulse waveform and its energy spectrum: plot_pulse.py WAVE PNG."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pulsemeas.envelope import crossing  # noqa: E402
from pulsemeas.spectrum import band_edges  # noqa: E402
from pulsemeas.waveform import read_wrdata, to_uniform  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_pulse.py WAVE PNG")
    data = read_wrdata(sys.argv[1])
    t = data["time"]
    vout = data["v(outp)"] - data["v(outn)"]
    vdd = float(os.environ.get("PULSE_VDD", "1.2"))
    t_trig = crossing(t, data["v(trig)"], vdd / 2, rising=True)
    band = band_edges(t, vout, t_trig)

    tu, vu = to_uniform(t - t_trig, vout, 1e-12)
    keep = (tu >= -0.2e-9) & (tu <= 3e-9)
    record = (tu >= 0) & (tu <= 10e-9)
    samples = vu[record]
    count = int(round(1 / (5e6 * 1e-12)))
    spectrum = np.abs(np.fft.rfft(samples, count)) ** 2
    freq = np.fft.rfftfreq(count, 1e-12)
    db = 10 * np.log10(spectrum / spectrum.max() + 1e-30)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    top.plot(1e9 * tu[keep], 1e3 * vu[keep], lw=0.8)
    top.set_xlabel("time after trigger (ns)")
    top.set_ylabel("v(outp) - v(outn) (mV)")
    top.grid(alpha=0.3)
    bottom.plot(freq / 1e9, db, lw=0.8)
    bottom.axhline(-10, color="gray", lw=0.6, ls="--")
    for edge in (band.f_low, band.f_high):
        bottom.axvline(edge / 1e9, color="gray", lw=0.6)
    bottom.set_xlim(0, 16)
    bottom.set_ylim(-40, 2)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_ylabel("energy spectrum (dB)")
    bottom.set_title(f"fc {band.fc / 1e9:.3f} GHz, -10 dB band {band.f_low / 1e9:.2f} to {band.f_high / 1e9:.2f} GHz",
                     fontsize=9)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
