"""Waveform measurements"""

import numpy as np


class MeasureError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with one vector a name, each beside its own time column."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read simulator output ({error.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")

    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times where the signal crosses level, found by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("crossings needs two equal arrays of at least two samples")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(edges):
    """Frequency from a straight-line fit of edge time against edge count."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError(f"frequency needs at least three edges, got {edges.size}")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if slope <= 0:
        raise MeasureError("edges are not increasing")
    return 1.0 / slope


def ppm(measured, target):
    """Relative error in parts per million."""
    if target == 0:
        raise MeasureError("target frequency is zero")
    return (measured - target) / target * 1e6


def pair_edges(reference, divider, window):
    """For each reference edge, the divider edge nearest to it, as t(div) - t(ref)."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size == 0 or divider.size == 0:
        raise MeasureError("no edges to pair")
    errors = []
    for edge in reference:
        nearest = divider[np.argmin(np.abs(divider - edge))]
        if abs(nearest - edge) > window:
            raise MeasureError(f"no divider edge within {window * 1e9:.1f} ns of the reference edge at {edge * 1e9:.2f} ns")
        errors.append(nearest - edge)
    return np.array(errors)


def worst_magnitude(values):
    """Largest magnitude, keeping no sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(np.max(np.abs(values)))


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a supply over [start, stop]; current is the source's branch current."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"power window {start} to {stop} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    # ngspice gives a source's current flowing into its positive node, so drawn power is negative
    return -supply * charge / (stop - start)


def time_average(time, values, start, stop):
    """Mean of a waveform over [start, stop], weighted by time, for unevenly spaced points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start} to {stop} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    points = np.interp(grid, time, values)
    return float(np.sum(0.5 * (points[1:] + points[:-1]) * np.diff(grid)) / (stop - start))


def line_fit(codes, delays):
    """Offset and slope of delay against code, and the largest deviation from that line."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.size < 2 or codes.size != delays.size:
        raise MeasureError("a delay curve needs at least two codes, each with a delay")
    slope, offset = np.polyfit(codes, delays, 1)
    deviation = worst_magnitude(delays - (offset + slope * codes))
    return offset, slope, deviation


def step_error_pct(model, measured):
    """rms difference of two per-edge error traces as a share of the measured trace's rms."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or measured.size == 0:
        raise MeasureError(f"traces of {model.size} and {measured.size} edges cannot be compared")
    scale = np.sqrt(np.mean(measured ** 2))
    if scale == 0:
        raise MeasureError("the measured trace is zero, so no share can be taken")
    return float(np.sqrt(np.mean((model - measured) ** 2)) / scale * 100)
