"""Waveform files written by ngspice."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that can't be measured."""


class Waveform:
    """Columns of one ngspice `wrdata` file that share one time axis."""

    def __init__(self, time, columns, source="waveform"):
        self.time = np.asarray(time, dtype=float)
        self.columns = {name: np.asarray(values, dtype=float) for name, values in columns.items()}
        self.source = source
        if self.time.size < 2:
            raise WaveformError(f"{source}: fewer than two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise WaveformError(f"{source}: time is not finite and non-decreasing")
        for name, values in self.columns.items():
            if values.shape != self.time.shape:
                raise WaveformError(f"{source}: column {name} has {values.size} points, time has {self.time.size}")
            if not np.all(np.isfinite(values)):
                raise WaveformError(f"{source}: column {name} holds a value that is not finite")

    def __getitem__(self, name):
        try:
            return self.columns[name.lower()]
        except KeyError:
            raise WaveformError(f"{self.source}: no column {name} (has {', '.join(self.columns)})") from None

    def covers(self, start, stop):
        """Raise unless the record spans start to stop."""
        if self.time[0] > start or self.time[-1] < stop:
            raise WaveformError(
                f"{self.source}: record spans {self.time[0] * 1e9:.3f} to {self.time[-1] * 1e9:.3f} ns, "
                f"needs {start * 1e9:.3f} to {stop * 1e9:.3f} ns")


def load(path, required=()):
    """Read a `wrdata` file written with `wr_singlescale` and `wr_vecnames`."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Read header
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column names in the header")

    # Read rows, refusing any that is short or unreadable
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: unreadable number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")
    data = np.array(rows)

    # Drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(data[:, 0]) > 0))
    data = data[keep]
    waveform = Waveform(data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}, str(path))
    for name in required:
        waveform[name]
    return waveform


def integral(time, values):
    """Cumulative trapezoidal integral, for slot means at any edge."""
    steps = np.diff(time) * 0.5 * (values[1:] + values[:-1])
    return np.concatenate(([0.0], np.cumsum(steps)))


def window_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise WaveformError("window of no length")
    if start < time[0] or stop > time[-1] or math.isnan(start) or math.isnan(stop):
        raise WaveformError(f"window {start:.4e} to {stop:.4e} s lies outside the record")
    cumulative = integral(time, values)
    ends = np.interp([start, stop], time, cumulative)
    return (ends[1] - ends[0]) / (stop - start)
