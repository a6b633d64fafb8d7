"""Regulator bench figures"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as handle:
        header = handle.readline().split()
        table_rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                table_rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
    if len(header) < 2 or len(table_rows) < rows:
        raise MeasureError(f"{path}: no data")
    table = np.array(table_rows)
    return {name: table[:, index] for index, name in enumerate(header)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float) - level
    if rising:
        index = np.nonzero((wave[:-1] < 0) & (wave[1:] >= 0))[0]
    else:
        index = np.nonzero((wave[:-1] > 0) & (wave[1:] <= 0))[0]
    fraction = wave[index] / (wave[index] - wave[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, wave, instant):
    time = np.asarray(time, dtype=float)
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    return float(np.interp(instant, time, wave))


def error_pct(time, wave, instant, final):
    """Distance of wave from final at instant, in percent of final."""
    return 100.0 * abs(value_at(time, wave, instant) - final) / abs(final)


def settling_time(time, wave, start, stop, final, tolerance=0.01):
    """Time after start at which wave last enters and stays within tolerance of final.

    The wave must be inside the band at stop, or the settling is not measured.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("settling window lies outside the waveform")
    inside = (time >= start) & (time <= stop)
    window_time = time[inside]
    outside = np.abs(wave[inside] - final) > tolerance * abs(final)
    if outside[-1] or abs(value_at(time, wave, stop) - final) > tolerance * abs(final):
        raise MeasureError(f"not within {100 * tolerance:g} % of {final:.4g} at {stop:.4g} s")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    # Interpolate the entry into the band between the last sample outside and the next.
    bound = final + math.copysign(tolerance * abs(final), wave[inside][last] - final)
    entry = window_time[last] + (bound - wave[inside][last]) / (
        wave[inside][last + 1] - wave[inside][last]) * (window_time[last + 1] - window_time[last])
    return float(entry - start)


def peak_to_peak(time, wave, start, stop):
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise MeasureError("too few samples for a peak-to-peak")
    segment = np.asarray(wave, dtype=float)[inside]
    return float(segment.max() - segment.min())


def rejection_db(supply_pp, output_pp):
    if supply_pp <= 0 or output_pp <= 0:
        raise MeasureError("rejection needs two positive swings")
    return 20.0 * math.log10(supply_pp / output_pp)


def spot_density(frequency, density, at):
    """Noise density at one frequency, interpolated on log axes."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(density))))


def worst_density(frequency, density, low, high):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 2:
        raise MeasureError("no noise points in the band")
    return max(float(density[inside].max()), spot_density(frequency, density, low),
               spot_density(frequency, density, high))


def integrated_rms(frequency, density, low, high):
    """RMS of a density in V/sqrt(Hz) from low to high, trapezoids on the power."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError("noise sweep does not cover the band")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([spot_density(frequency, density, low)], density[inside],
                             [spot_density(frequency, density, high)]))
    return float(math.sqrt(np.trapezoid(values ** 2, grid)))


def read_figures(path, names):
    """Figures the deck printed as 'name = number' in its log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path) as handle:
        for line in handle:
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in names:
                try:
                    found[parts[0].strip()] = float(parts[1])
                except ValueError:
                    raise MeasureError(f"{path}: {line.strip()} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def load_figures(columns):
    """Current that the ring's equivalent draws from vreg at the operating point."""
    parts = [name for name in columns if name.startswith("@")]
    if len(parts) != 3:
        raise MeasureError(f"expected three load currents, found {len(parts)}")
    total = sum(abs(float(columns[name][-1])) for name in parts)
    return {"ring_load_ua": 1e6 * total}


def start_figures(waves, final, prefix=""):
    """Errors at the end of each fast_start and settling times after each enable."""
    time = waves["time"]
    level = 0.5 * waves["v(enable)"].max()
    enables = crossings(time, waves["v(enable)"], level)
    disables = crossings(time, waves["v(enable)"], level, rising=False)
    releases = crossings(time, waves["v(fast_start)"], level, rising=False)
    if enables.size != 2 or disables.size != 1 or releases.size != 2:
        raise MeasureError("expected two enables, one disable and two fast_start releases")
    figures = {}
    ends = [disables[0], time[-1]]
    for label, enable, release, end in zip(("start", "reenable"), enables, releases, ends):
        figures[f"{prefix}{label}_error_pct"] = error_pct(time, waves["v(vreg)"], release, final)
        figures[f"{prefix}{label}_settle_us"] = 1e6 * settling_time(
            time, waves["v(vreg)"], enable, end, final)
    return figures


def step_figures(waves):
    """Largest excursion and final shift of vreg after the band step."""
    time = waves["time"]
    level = 0.5 * waves["v(band3)"].max()
    steps = crossings(time, waves["v(band3)"], level)
    if steps.size != 1:
        raise MeasureError("expected one band step")
    before = (time > steps[0] - 100e-9) & (time < steps[0])
    after = time > steps[0]
    if before.sum() < 5:
        raise MeasureError("too few samples before the band step")
    resting = float(waves["v(vreg)"][before].mean())
    excursion = np.abs(waves["v(vreg)"][after] - resting)
    shift = value_at(time, waves["v(vreg)"], time[-1]) - resting
    return {"load_step_mv": 1e3 * float(excursion.max()), "load_shift_mv": 1e3 * shift}


def ripple_figures(waves, periods=3, frequency=10e6):
    time = waves["time"]
    stop = time[-1]
    start = stop - periods / frequency
    supply = peak_to_peak(time, waves["v(vdd)"], start, stop)
    output = peak_to_peak(time, waves["v(vreg)"], start, stop)
    return {"psrr_10mhz_db": rejection_db(supply, output)}


def noise_figures(waves):
    frequency = waves["frequency"]
    density = waves["onoise_spectrum"]
    return {
        "noise_500khz_nv": 1e9 * spot_density(frequency, density, 0.5e6),
        "noise_1mhz_nv": 1e9 * spot_density(frequency, density, 1e6),
        "noise_10mhz_nv": 1e9 * spot_density(frequency, density, 10e6),
        "noise_worst_nv": 1e9 * worst_density(frequency, density, 0.5e6, 10e6),
        "noise_rms_uv": 1e6 * integrated_rms(frequency, density, 10e3, 25e6),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    point = read_figures(os.path.join(folder, "run.log"), ["vreg_v", "vref_reg_v"])
    if point["vref_reg_v"] < 0.5 or not 0.5 < point["vreg_v"] < 1.6:
        print(f"error: false operating point, vref_reg {point['vref_reg_v']:.3g} V, "
              f"vreg {point['vreg_v']:.3g} V", flush=True)
        return 1
    final = point["vreg_v"]
    steps = [
        ("regulator_load.txt", load_figures),
        ("regulator_start.txt", lambda waves: start_figures(waves, final)),
        ("regulator_step.txt", step_figures),
        ("regulator_ripple.txt", ripple_figures),
        ("regulator_noise.txt", noise_figures),
    ]
    failures = 0
    for name, measure in steps:
        print(f"reading {name}", flush=True)
        try:
            figures = measure(read_columns(os.path.join(folder, name), rows=1))
        except MeasureError as error:
            print(f"error: {error}", flush=True)
            failures += 1
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
