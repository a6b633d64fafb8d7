#!/usr/bin/env python3
"""Ring tuning figures"""

import math
import os
import sys

import numpy as np

BANDS = 16
EDGES_TIMED = 5
READ_INSIDE = 0.02
KAPPA_INSET = 0.1


def read_table(path, columns):
    """Rows of numbers from a file the deck wrote, each with exactly `columns` fields."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path} was not written")
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: expected {columns} fields, got {line!r}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path} holds no data")
    return np.array(rows)


def frequency(first_edge, last_edge, periods=EDGES_TIMED):
    """Frequency in Hz from two rising edges `periods` apart."""
    if not last_edge > first_edge > 0:
        raise ValueError(f"edges out of order: {first_edge}, {last_edge}")
    return periods / (last_edge - first_edge)


def smallest_overlap(low, high):
    """Smallest overlap of adjacent bands, in % of the narrower band's span."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    if low.size != high.size or low.size < 2:
        raise ValueError("two or more bands with both ends are needed")
    if np.any(high <= low):
        raise ValueError("a band's top end is not above its bottom end")
    span = high - low
    shared = high[:-1] - low[1:]
    narrower = np.minimum(span[:-1], span[1:])
    return float(np.min(100 * shared / narrower))


def largest_step(low, high):
    """Largest relative step between adjacent bands at either window end, in %."""
    low = np.asarray(low, dtype=float)
    high = np.asarray(high, dtype=float)
    steps = np.concatenate([low[1:] / low[:-1], high[1:] / high[:-1]])
    return float(100 * (np.max(steps) - 1))


def kappa(frequency_a, voltage_a, frequency_b, voltage_b):
    """Relative gain d(ln f)/dV between two points of one band, per volt."""
    if voltage_a == voltage_b:
        raise ValueError("the two points must differ in voltage")
    return math.log(frequency_b / frequency_a) / (voltage_b - voltage_a)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the tuning runs in {folder}")
    trips = read_table(os.path.join(folder, "vco_trips.txt"), 3)
    runs = read_table(os.path.join(folder, "vco_runs.txt"), 7)
    trip_low, trip_high, supply = trips[0]
    if not 0 < trip_low < trip_high < supply:
        raise ValueError(f"comparator trips out of order: {trip_low}, {trip_high}")
    read_low = trip_low + READ_INSIDE
    read_high = trip_high - READ_INSIDE

    # Sort the runs into band ends and inner points
    low = np.full(BANDS, np.nan)
    high = np.full(BANDS, np.nan)
    inner = {}
    ring_ma = None
    for kind, code, voltage, first_edge, last_edge, regulator, ring in runs:
        code = int(code)
        value = frequency(first_edge, last_edge)
        if kind == 1:
            inner[voltage] = value
        elif abs(voltage - read_low) < 1e-4:
            low[code] = value
        elif abs(voltage - read_high) < 1e-4:
            high[code] = value
            if code == BANDS - 1:
                ring_ma = -(regulator + ring) * 1e3
        else:
            raise ValueError(f"band {code} was run at {voltage} V, off the window ends")
        print(f"band {code:2d} at {voltage:.4f} V: {value / 1e9:.4f} GHz")
    if np.any(np.isnan(low)) or np.any(np.isnan(high)) or len(inner) != 2:
        raise ValueError("some band ends or inner points are missing")

    inner_low, inner_high = sorted(inner)
    print(f"trip_low_v = {trip_low:.4f}")
    print(f"trip_high_v = {trip_high:.4f}")
    print(f"lowest_ghz = {low[0] / 1e9:.4f}")
    print(f"highest_ghz = {high[-1] / 1e9:.4f}")
    print(f"overlap_pct = {smallest_overlap(low, high):.2f}")
    print(f"band_step_pct = {largest_step(low, high):.3f}")
    print(f"kappa_low_per_v = {kappa(low[7], read_low, inner[inner_low], inner_low):.4f}")
    print(f"kappa_high_per_v = {kappa(inner[inner_high], inner_high, high[7], read_high):.4f}")
    print(f"ring_ma = {ring_ma:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
