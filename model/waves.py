"""Waveform tables that the decks write with wrdata."""

import numpy as np


def read_waves(path, error=ValueError):
    """Columns by name from a table whose first column is a rising time."""
    with open(path) as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as problem:
            raise error(f"{path}: {problem}") from None
    if not names or names[0] != "time" or data.shape[1] != len(names) or len(data) < 2:
        raise error(f"{path}: not a waveform table with a time column")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: time does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


class Waves:
    """Node voltages of one run, interpolated in time."""

    error = ValueError

    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def at(self, node, time):
        key = f"v({node})"
        if key not in self.columns:
            raise self.error(f"no waveform of {node}")
        times = np.asarray(time, dtype=float)
        if np.any(times < self.time[0]) or np.any(times > self.time[-1]):
            raise self.error(f"{node} is asked for outside the run")
        values = np.interp(times, self.time, self.columns[key])
        return float(values) if np.ndim(values) == 0 else values
