#!/usr/bin/env python3
"""Ring pushing figures"""

import os
import sys

import numpy as np

SETTLE = 100e-9
AVERAGED_PERIODS = 8
RIPPLE_FREQUENCY = 10e6


def read_wave(path):
    """Time and voltage columns that wrdata wrote."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} was not written")
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected time and voltage, got {line!r}")
            rows.append([float(field) for field in fields])
    if len(rows) < 100:
        raise ValueError(f"{path} holds too few points")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def rising_edges(time, wave, level, after=0.0):
    """Rising crossings of `level`, linearly interpolated, later than `after`."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    below = wave[:-1] < level
    above = wave[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    edges = time[index] + fraction * (time[index + 1] - time[index])
    return edges[edges > after]


def pushing(edges, periods=AVERAGED_PERIODS, ripple_frequency=RIPPLE_FREQUENCY):
    """Peak-to-peak frequency movement in %, raw and after a straight-line drift is removed.

    Returns (pushing_pct, raw_pct, drift_pct, mean_frequency).
    """
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 10:
        raise ValueError(f"only {edges.size} edges")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges out of order")
    averages = periods / (edges[periods:] - edges[:-periods])
    centres = (edges[periods:] + edges[:-periods]) / 2
    mean = np.mean(averages)

    # Fit the line together with the ripple
    # A line fitted alone over a window that is not a whole number of ripple periods takes
    # part of the ripple into its slope, and the figure then reads up to 20 % high.
    offset = centres - np.mean(centres)
    phase = 2 * np.pi * ripple_frequency * centres
    basis = np.column_stack([np.ones_like(offset), offset, np.sin(phase), np.cos(phase)])
    weights, *_ = np.linalg.lstsq(basis, averages, rcond=None)
    residual = averages - weights[0] - weights[1] * offset
    removed = 100 * np.ptp(residual) / mean
    raw = 100 * np.ptp(averages) / mean
    drift = 100 * weights[1] * np.ptp(centres) / mean
    return removed, raw, drift, mean


def worst(figures):
    """The largest figure and its name, from a mapping of name to figure."""
    if not figures:
        raise ValueError("no figures")
    name = max(figures, key=lambda key: figures[key])
    return name, figures[name]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the ripple runs in {folder}")
    with open(os.path.join(folder, "pushing_trips.txt")) as table:
        fields = table.read().split()
    if len(fields) != 3:
        raise ValueError("pushing_trips.txt must hold both trips and the supply")
    trip_low, trip_high, supply = (float(field) for field in fields)
    print(f"window trips {trip_low:.4f} and {trip_high:.4f} V")

    removed = {}
    for end in ("low", "high"):
        time, wave = read_wave(os.path.join(folder, f"pushing_{end}.txt"))
        edges = rising_edges(time, wave, supply / 2, after=SETTLE)
        figure, raw, drift, mean = pushing(edges)
        removed[end] = figure
        print(f"{end} end: {mean / 1e9:.4f} GHz over {edges.size} edges, "
              f"drift {drift:.4f} % across the window")
        print(f"pushing_{end}_pct = {figure:.4f}")
        print(f"pushing_{end}_raw_pct = {raw:.4f}")
        print(f"drift_{end}_pct = {drift:.4f}")

    end, figure = worst(removed)
    print(f"worst at the {end} end")
    print(f"pushing_pct = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
