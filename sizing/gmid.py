#!/usr/bin/env python3
"""Generate gm/ID tables for sg13_lv_nmos and sg13_lv_pmos at the sign-off corners."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pulsemeas.kit import corner_header, write_spiceinit, CORNERS  # noqa: E402

LENGTHS_UM = [0.13, 0.2, 0.35, 0.5, 1.0]
WIDTH_UM = 10.0
FINGERS = 10

DECK = """* gm/ID sweep
{header}
vd d 0 {vds}
vg g 0 0
vb b 0 0
xm d g 0 b {device} w={w}u l={l}u ng={ng}
.control
set num_threads=1
save @n.xm.n{device}[ids] @n.xm.n{device}[gm] @n.xm.n{device}[cgg] @n.xm.n{device}[gds] @n.xm.n{device}[cgsol] @n.xm.n{device}[cgdol]
dc vg 0 {vmax} {step}
wrdata {out} @n.xm.n{device}[ids] @n.xm.n{device}[gm] @n.xm.n{device}[cgg] @n.xm.n{device}[gds] @n.xm.n{device}[cgsol] @n.xm.n{device}[cgdol]
alter vd {vfull}
op
wrdata {out}.off @n.xm.n{device}[ids]
.endc
.end
"""


def sweep(corner, device, length, workdir):
    sign = -1.0 if device.endswith("pmos") else 1.0
    vdd = CORNERS[corner]["vdd"]
    out = Path(workdir) / f"{corner}_{device}_{length}.dat"
    deck = DECK.format(header=corner_header(corner), device=device, w=WIDTH_UM, l=length,
                       ng=FINGERS, vds=sign * vdd / 2, vmax=sign * vdd, step=sign * 0.01, vfull=sign * vdd, out=out)
    path = Path(workdir) / "sweep.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=workdir)
    if run.returncode != 0 or not out.exists():
        sys.exit(f"gmid: ngspice failed for {corner} {device} L={length}\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    data = np.loadtxt(out)
    vgs = np.abs(data[:, 0])
    ids = np.abs(data[:, 1])
    gm = np.abs(data[:, 3])
    # overlap capacitance is reported apart from cgg, so it is added for ft
    cgg = np.abs(data[:, 5]) + np.abs(data[:, 9]) + np.abs(data[:, 11])
    gds = np.abs(data[:, 7])
    ioff = abs(float(np.loadtxt(str(out) + ".off", ndmin=2)[0, 1]))
    return vgs, ids, gm, cgg, gds, ioff


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "gmid"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    summary = []
    with tempfile.TemporaryDirectory() as workdir:
        write_spiceinit(workdir)
        for corner in CORNERS:
            for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
                rows = []
                for length in LENGTHS_UM:
                    vgs, ids, gm, cgg, gds, ioff = sweep(corner, device, length, workdir)
                    for v, i, g, c, o in zip(vgs, ids, gm, cgg, gds):
                        gm_id = g / i if i > 0 else 0.0
                        ft = g / (2 * np.pi * c) / 1e9 if c > 0 else 0.0
                        rows.append([length, round(v, 3), gm_id, i / WIDTH_UM, ft, g / o if o > 0 else 0.0])
                    summary.append([corner, device, length, ioff / WIDTH_UM])
                with open(out / f"{corner}_{device}.csv", "w", newline="") as handle:
                    writer = csv.writer(handle)
                    writer.writerow(["l_um", "vgs_v", "gm_id_per_v", "id_per_um_a", "ft_ghz", "gm_gds"])
                    writer.writerows(rows)
    with open(out / "ioff.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "device", "l_um", "ioff_per_um_a_at_full_vds"])
        writer.writerows(summary)
    print(f"gm/ID tables written to {out}")


if __name__ == "__main__":
    main()
