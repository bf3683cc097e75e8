# Waveform files

import math
import os
from pathlib import Path

import numpy as np

from bamboo_tank import files

# Samples that one peak-to-peak window needs
LEAST_WINDOW_SAMPLES = 50


class WaveformError(Exception):
    """A waveform file that cannot be measured."""


class AnalysisError(WaveformError):
    """A waveform that holds no decided figure."""


# Files

def resolve(name):
    """A waveform path, relative to $SIGNOFF_DIR."""
    path = Path(name)
    return path if path.is_absolute() else Path(os.environ.get("SIGNOFF_DIR", ".")) / path


def wrdata_lines(path, error=WaveformError):
    """The header names, in lower case, and the other lines that hold anything of an ngspice wrdata file."""
    path = Path(path)
    lines = [line for line in files.read_text(path, error).split("\n") if line.strip()]
    if not lines:
        raise error(f"{path} is empty")
    return [name.lower() for name in lines[0].split()], lines[1:]


def wrdata_rows(path, names, lines, error=WaveformError):
    """The values of each line under the header names, which must be one finite number per name."""
    rows = []
    for number, line in enumerate(lines, start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise error(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path} line {number} is not numbers: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    return rows


def read_waveforms(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    names, lines = wrdata_lines(path)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path} names {', '.join(repeated)} more than once in its header")
    if "time" not in names:
        raise WaveformError(f"{path} has no time column in its header")
    columns = {name: [] for name in names}
    for values in wrdata_rows(path, names, lines):
        for name, value in zip(names, values):
            columns[name].append(value)
    # Refuse time that stands still or runs back, as in a file joined onto itself
    times = columns["time"]
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise WaveformError(f"{path} time does not rise at line {index + 2}")
    return columns


def column(columns, net):
    """One node voltage, by net name with or without v()."""
    for name in (f"v({net})", net):
        if name in columns:
            return columns[name]
    raise WaveformError(f"the waveforms lack v({net})")


# Waveform columns

def signal_arrays(columns, *nets):
    """Time and the named node voltages as arrays, with time checked to run forward."""
    time = np.asarray(columns["time"], dtype=float)
    if time.size < 2:
        raise AnalysisError(f"the waveforms hold {time.size} samples")
    backward = np.nonzero(np.diff(time) < 0)[0]
    if backward.size:
        raise AnalysisError(f"time runs backward after sample {backward[0] + 1}")
    return (time, *(np.asarray(column(columns, net), dtype=float) for net in nets))


def supply_current(columns, source):
    """Current of a voltage source, by i(source) or source#branch."""
    for name in (f"i({source})", f"{source}#branch"):
        if name in columns:
            return np.asarray(columns[name], dtype=float)
    raise AnalysisError(f"the waveforms lack i({source})")


def inside(time, start, stop):
    """Indices of the samples from start to stop."""
    return np.nonzero((time >= start) & (time <= stop))[0]


def reach(time, stop, what):
    """Fail when the waveform ends before stop."""
    if time[-1] < stop * (1 - 1e-9):
        raise AnalysisError(f"the waveform ends at {time[-1] * 1e9:g} ns, before {what} at {stop * 1e9:g} ns")


def nanoseconds(start, stop):
    return f"{start * 1e9:g} to {stop * 1e9:g} ns"


# Crossings and extremes

def rising_crossings(time, signal, start, stop):
    """Times where signal rises through zero from start to stop, linear between samples."""
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    share = -signal[index] / (signal[index + 1] - signal[index])
    times = time[index] + share * (time[index + 1] - time[index])
    return times[(times >= start) & (times <= stop)]


def vertex(time, signal, index):
    """Extreme values of the parabolas through samples index and their neighbours."""
    index = np.atleast_1d(np.asarray(index))
    values = signal[index].astype(float)
    times = time[index].astype(float)
    middle = (index > 0) & (index < time.size - 1)
    k = index[middle]
    before, after = time[k - 1] - time[k], time[k + 1] - time[k]
    usable = (before < 0) & (after > 0)
    k, before, after = k[usable], before[usable], after[usable]
    slope_before = (signal[k - 1] - signal[k]) / before
    slope_after = (signal[k + 1] - signal[k]) / after
    curve = (slope_after - slope_before) / (after - before)
    tilt = slope_before - curve * before

    # Keep each vertex between the neighbours
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = np.where(curve != 0, -tilt / (2 * curve), 0.0)
    offset = np.clip(offset, before, after)
    positions = np.nonzero(middle)[0][usable]
    values[positions] = signal[k] + tilt * offset + curve * offset ** 2
    times[positions] = time[k] + offset
    return times, values


def extremes(time, signal, start, stop, where="the waveform"):
    """Highest and lowest value from start to stop, each refined by a parabola."""
    window = inside(time, start, stop)
    if window.size < LEAST_WINDOW_SAMPLES:
        raise AnalysisError(f"{where} has only {window.size} samples from {nanoseconds(start, stop)}, "
                            f"at least {LEAST_WINDOW_SAMPLES} needed")
    high = window[np.argmax(signal[window])]
    low = window[np.argmin(signal[window])]
    return vertex(time, signal, high)[1][0], vertex(time, signal, low)[1][0]


def peak_to_peak(time, signal, start, stop, where="the waveform"):
    high, low = extremes(time, signal, start, stop, where)
    return high - low


def window_average(time, signal, start, stop):
    """Mean of a signal from start to stop, linear between samples."""
    window = inside(time, start, stop)
    grid = np.concatenate(([start], time[window], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)
