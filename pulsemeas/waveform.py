import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _number(token, path, line_number):
    try:
        value = float(token)
    except ValueError:
        raise WaveformError(f"{path}:{line_number}: '{token}' is not a number") from None
    if not math.isfinite(value):
        raise WaveformError(f"{path}:{line_number}: {token} in data")
    return value


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column is returned under the key 'time' whatever its header name.
    With names given, only those columns (and time) are returned.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()

    # HEADER
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty file")
    header_line, header = numbered[0]
    if all(_is_number(token) for token in header):
        raise WaveformError(f"{path}:{header_line}: no header line (set wr_vecnames)")
    if len(set(header)) != len(header):
        raise WaveformError(f"{path}:{header_line}: repeated name in header")
    if len(header) < 2:
        raise WaveformError(f"{path}:{header_line}: header names no data column")

    wanted = list(header[1:]) if names is None else [name for name in names if name != "time"]
    missing = [name for name in wanted if name not in header[1:]]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} (header: {' '.join(header)})")

    # ROWS
    rows = []
    for number, tokens in numbered[1:]:
        if len(tokens) != len(header):
            raise WaveformError(
                f"{path}:{number}: {len(tokens)} columns, header has {len(header)}")
        rows.append([_number(token, path, number) for token in tokens])
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")
    data = np.array(rows)

    time = data[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time does not increase at row {bad + 1} (t = {time[bad]:g})")

    result = {"time": time}
    for name in wanted:
        result[name] = data[:, header.index(name)]
    return result


def to_uniform(t, v, dt, start=None, stop=None):
    """Resample v(t) onto a grid of step dt by linear interpolation.

    The grid runs from start (default t[0]) and ends at or just before stop
    (default t[-1]). Returns (tu, vu).
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise ValueError("t and v must be 1-D arrays of the same length, at least 2 points")
    if dt <= 0:
        raise ValueError("dt must be positive")
    start = t[0] if start is None else start
    stop = t[-1] if stop is None else stop
    if start < t[0] or stop > t[-1] or stop <= start:
        raise ValueError(f"grid {start:g} to {stop:g} s is outside the data {t[0]:g} to {t[-1]:g} s")

    # A small slack keeps the last point when (stop - start) / dt is whole.
    count = int(math.floor((stop - start) / dt * (1 + 1e-12) + 1e-9)) + 1
    tu = start + dt * np.arange(count)
    tu = tu[tu <= stop + 1e-6 * dt]
    return tu, np.interp(tu, t, v)


def checked_record(t, v, least=2):
    """t and v as float arrays, refused unless 1-D, of one length, finite and with t increasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < least:
        raise ValueError(f"time and signal must be 1-D arrays of one length, at least {least} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v
