"""Parts shared by the tests of the bench posts and measurements: the post
module itself, the time grids of the synthetic records, and the broken
records that every post mode must refuse."""
import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pulsemeas.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent


def load_post():
    """benches/post.py as a module."""
    spec = importlib.util.spec_from_file_location("post", ROOT / "benches" / "post.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def grid(stop, fine=()):
    """0.25 ns steps, with 1 ps steps for 12 ns from each time in fine, on a 0.1 ps lattice."""
    parts = [np.arange(0, stop, 0.25e-9)] + [np.arange(start, start + 12e-9, 1e-12) for start in fine]
    t = np.unique(np.round(np.concatenate(parts) / 1e-13).astype(np.int64)) * 1e-13
    return t[t <= stop]


def ragged_time(stop, seed=1, smallest=0.5e-12, largest=3e-12):
    """Non-uniform time grid like a transient's, from 0 to stop."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(smallest, largest, int(stop / smallest) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def assert_refuses_broken_records(tmp_path, run, write, data, columns, drop, name):
    """run(folder) must raise WaveformError on a missing record, on the record data
    without the column drop, and on data with a garbled number in row 40 of the
    file name that write(folder, data, columns) makes."""
    missing = tmp_path / "missing"
    missing.mkdir()
    with pytest.raises(WaveformError):
        run(missing)
    short = tmp_path / "short"
    short.mkdir()
    write(short, np.delete(data, columns.index(drop), axis=1), [c for c in columns if c != drop])
    with pytest.raises(WaveformError):
        run(short)
    garbled = tmp_path / "garbled"
    garbled.mkdir()
    write(garbled, data, columns)
    path = garbled / name
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        run(garbled)


def write_record(folder, name, data, columns, fmt="%.12e"):
    """A wrdata record with its header, and the run log that the posts read beside it."""
    np.savetxt(Path(folder, name), data, fmt=fmt, header=" ".join(columns), comments="")
    Path(folder, "run.log").write_text("Initial Transient Solution\nNo. of Data Rows : 10\n")


def printed_figures(capsys, run, folder):
    """The name = value lines that run(folder) prints, as a dict of floats."""
    run(folder)
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def run_post_command(mode, folder, vdd):
    """benches/post.py run as signoff runs it, on the record in folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), mode],
                          env=env, capture_output=True, text=True)
