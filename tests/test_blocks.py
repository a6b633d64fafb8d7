"""Block measurement arithmetic against known answers"""

import math

import numpy as np
import pytest

from model import blocks
BenchError = blocks.BenchError


# Deck text

def test_one_line_is_replaced():
    text = "* title\nvdd vdd 0 1.8\nr1 a b 1k\n"
    assert blocks.replace_line(text, r"vdd vdd 0 \S+", "vdd vdd 0 1.9") == "* title\nvdd vdd 0 1.9\nr1 a b 1k\n"


@pytest.mark.parametrize("text", ["* title\nr1 a b 1k\n", "vdd vdd 0 1.8\nvdd vdd 0 1.7\n"])
def test_a_missing_or_doubled_line_fails(text):
    with pytest.raises(BenchError, match="expected one deck line"):
        blocks.replace_line(text, r"vdd vdd 0 \S+", "vdd vdd 0 1.9")


def test_steps_hold_each_level_with_an_edge():
    points = blocks.steps([0.0, 1.8, 0.0], [0.0, 10e-9, 20e-9], edge=100e-12)
    assert points == [(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8), (20e-9, 1.8), (20.1e-9, 0.0)]


# Ring

def test_window_frequency_counts_periods():
    edges = np.arange(40) * 1.25e-9
    assert blocks.window_frequency(edges, 10e-9, 30e-9) == pytest.approx(800e6, abs=1e3)


def test_too_few_ring_edges_fail():
    with pytest.raises(BenchError, match="ring edges"):
        blocks.window_frequency(np.array([1e-9, 2e-9]), 0.0, 3e-9)


def test_sine_fit_reads_the_amplitude_over_a_drift():
    times = np.arange(0, 200e-9, 1.1e-9)
    values = 900e6 + 1e15 * times + 0.25e6 * np.sin(2 * math.pi * 10e6 * times + 0.7)
    assert blocks.sine_fit(times, values, 10e6) == pytest.approx(0.25e6, abs=2e3)


def ring_curve(v):
    return 800e6 + 140e6 * v - 20e6 * v ** 2


def lagged_readings(tau, delay):
    """Per-cycle readings of a ring that follows the sweep through a delay and one pole."""
    points, switches, stop = blocks.ramp_schedule([8])
    time = np.array([t for t, _ in points])
    vctrl = np.array([v for _, v in points])
    grid, followed = blocks.lagged(time, vctrl, tau, delay)
    samples = np.arange(blocks.RAMP_HOLD, stop, 1.1e-9)
    return samples, ring_curve(np.interp(samples, grid, followed)), time, vctrl


def test_lag_fit_recovers_the_curve_behind_the_lag():
    samples, frequencies, time, vctrl = lagged_readings(8e-9, 3e-9)
    fit, tau, delay, misfit = blocks.lag_fit(samples, frequencies, time, vctrl)
    grid = np.array([0.40, 0.45, 0.85, 1.25, 1.30])
    assert np.polyval(fit, grid) == pytest.approx(ring_curve(grid), abs=0.3e6)
    assert tau == pytest.approx(8e-9, abs=0.1e-9) and delay == pytest.approx(3e-9, abs=0.1e-9)
    # read without the lag, the same sweep is several MHz off at the window ends
    plain = np.polyfit(np.interp(samples, time, vctrl), frequencies, 3)
    assert abs(np.polyval(plain, 0.45) - ring_curve(0.45)) > 2e6


def test_lag_fit_finds_a_delay_past_eight_nanoseconds():
    samples, frequencies, time, vctrl = lagged_readings(6e-9, 12e-9)
    _, tau, delay, _ = blocks.lag_fit(samples, frequencies, time, vctrl)
    assert tau == pytest.approx(6e-9, abs=0.1e-9) and delay == pytest.approx(12e-9, abs=0.1e-9)


def test_ring_lag_is_the_mean_of_each_band_s_delay_and_pole():
    lags = {5: (8e-9, 8e-9, 1e5), 8: (6e-9, 4e-9, 2e5)}
    assert blocks.ring_lag_s(lags) == pytest.approx(13e-9, abs=1e-12)


def test_ring_lag_needs_a_swept_band():
    with pytest.raises(BenchError, match="lag"):
        blocks.ring_lag_s({})


def test_a_sweep_that_is_no_lagged_cubic_fails():
    samples, frequencies, time, vctrl = lagged_readings(8e-9, 3e-9)
    frequencies = frequencies + 30e6 * np.sign(np.sin(samples / 7e-9))
    with pytest.raises(BenchError, match="lagged cubic"):
        blocks.lag_fit(samples, frequencies, time, vctrl)


def test_cycles_across_a_band_switch_are_left_out():
    edges = np.array([10.0, 11.0, 12.0, 13.0, 14.5, 16.0]) * 1e-9
    middle, frequency = blocks.cycles_between(edges, 10.5e-9, 14e-9)
    assert middle * 1e9 == pytest.approx([11.5, 12.5], abs=1e-6)
    assert frequency / 1e9 == pytest.approx([1.0, 1.0], abs=1e-9)
    middle, _ = blocks.cycles_between(edges, 10.5e-9, 13.8e-9)
    assert middle * 1e9 == pytest.approx([11.5, 12.5], abs=1e-6)


def test_a_short_sweep_fails():
    with pytest.raises(BenchError, match="ring cycles"):
        blocks.lag_fit(np.arange(5) * 1e-9, np.ones(5) * 1e9, np.array([0.0, 1e-8]), np.array([0.3, 1.4]))


def test_nearest_band_is_chosen_for_each_target():
    stair = 600e6 * 1.05 ** np.arange(16)
    assert blocks.nearest_bands(stair, [800e6, 912.5e6, 1000e6]) == [6, 9, 10]


def test_unswept_bands_take_the_nearest_shape():
    stair = np.array([500e6 + 50e6 * band for band in range(16)])
    middle = blocks.GRID_V.index(blocks.STAIR_V)
    shape = np.linspace(0.9, 1.1, len(blocks.GRID_V))
    shape = shape / shape[middle]
    curves = {4: stair[4] * shape, 12: stair[12] * 1.5 * shape / 1.5}
    rows = blocks.fill_bands(stair, curves)
    assert rows[4] == pytest.approx(list(stair[4] * shape), abs=1.0)
    assert rows[7] == pytest.approx(list(stair[7] * shape), abs=1.0)
    assert rows[7][middle] == pytest.approx(stair[7], abs=1.0)
    assert len(rows) == 16


def test_no_swept_band_fails():
    with pytest.raises(BenchError, match="no band"):
        blocks.fill_bands(np.ones(16) * 1e9, {})


# Pump

def pulse_current(references, charges, width=50e-12, step=5e-12):
    """A current that delivers a known charge as a triangle at each reference edge."""
    time = np.arange(0, references[-1] + 20e-9, step)
    corners_t, corners_i = [0.0], [0.0]
    for edge, charge in zip(references, charges):
        corners_t += [edge, edge + width / 2, edge + width]
        corners_i += [0.0, 2 * charge / width, 0.0]
    grid = np.union1d(time, corners_t)
    return grid, np.interp(grid, corners_t, corners_i)


def running_charge(references, charges, width=50e-12, step=5e-12, offset=1e-15):
    """The probe's record: the pump current integrated from the start, on a coarse output grid."""
    time, current = pulse_current(references, charges, width, step)
    integral = np.concatenate(([offset], offset + np.cumsum(0.5 * (current[1:] + current[:-1]) * np.diff(time))))
    coarse = np.union1d(np.arange(0, time[-1], 400e-12), time[-1])
    return coarse, np.interp(coarse, time, integral)


def test_cycle_charges_read_each_cycle_from_the_running_charge():
    references = [10e-9 + 20e-9 * k for k in range(4)]
    charges = [10e-15, -5e-15, 0.0, 100e-15]
    time, charge = running_charge(references, charges)
    assert blocks.cycle_charges(time, charge, references) == pytest.approx(charges, abs=0.05e-15)


def test_a_cycle_outside_the_run_fails():
    time = np.linspace(0, 30e-9, 100)
    with pytest.raises(BenchError, match="does not cover"):
        blocks.cycle_charges(time, np.zeros_like(time), [20e-9])


def test_a_garbled_charge_record_fails():
    time = np.linspace(0, 60e-9, 100)
    charge = np.zeros_like(time)
    charge[50] = np.nan
    with pytest.raises(BenchError, match="garbled"):
        blocks.cycle_charges(time, charge, [20e-9])
    with pytest.raises(BenchError, match="garbled"):
        blocks.cycle_charges(time, charge[:-1], [20e-9])


@pytest.mark.parametrize("order", [1, -1])
def test_small_signal_gain_is_the_slope_near_zero(order):
    errors = np.array(blocks.PUMP_ERRORS_S)[::order]
    # 560 uA near zero, falling to about 490 uA at large errors
    charges = 560e-6 * errors - 0.07 * 560e-6 * errors * np.clip(np.abs(errors) / 100e-12, 0, 2) - 6e-15
    gain = blocks.small_signal_gain(errors, charges)
    assert gain == pytest.approx(560e-6, abs=10e-6)


def test_a_reversed_pump_fails():
    errors = np.array(blocks.PUMP_ERRORS_S)
    with pytest.raises(BenchError, match="sign"):
        blocks.small_signal_gain(errors, -500e-6 * errors)


def test_a_one_sided_sweep_fails():
    errors = np.array([0.0, 5e-12, 10e-12, 20e-12])
    with pytest.raises(BenchError, match="each side"):
        blocks.small_signal_gain(errors, 500e-6 * errors)


def test_pump_figures_read_gain_and_supply_steps():
    errors, _ = blocks.pump_schedule()
    references = [blocks.FIRST_EDGE + 20e-9 * k for k in range(len(errors))]
    step_index = blocks.PUMP_WARMUP + len(blocks.PUMP_ERRORS_S)
    charges = []
    for index, error in enumerate(errors):
        gain, offset = (500e-6, -6e-15) if index < step_index else (510e-6, -5e-15)
        charges.append(gain * error + offset)
    time, charge = running_charge(references, charges, step=2e-12)
    figures = blocks.pump_figures(time, charge, references, errors)
    assert figures["icp_a"] == pytest.approx(500e-6, abs=3e-6)
    # 1 fC a cycle more for 20 mV at 50 MHz is 2.5 uA/V
    assert figures["offset_current_a_per_v"] == pytest.approx(2.5e-6, abs=0.3e-6)
    assert figures["icp_large_a"] == pytest.approx(500e-6, abs=3e-6)


def test_pump_figures_without_the_supply_step():
    errors, step_at = blocks.pump_schedule(supply=False)
    assert step_at is None and len(errors) == blocks.PUMP_WARMUP + len(blocks.PUMP_ERRORS_S)
    references = [blocks.FIRST_EDGE + 20e-9 * k for k in range(len(errors))]
    # the charge bends away from zero, so the gain near zero exceeds the gain at 100 ps
    charges = [500e-6 * error - 2e4 * error * abs(error) for error in errors]
    time, charge = running_charge(references, charges, step=2e-12)
    figures = blocks.pump_figures(time, charge, references, errors)
    assert figures["offset_current_a_per_v"] is None
    assert figures["icp_a"] == pytest.approx(500e-6, abs=3e-6)
    assert figures["icp_large_a"] == pytest.approx(498e-6, abs=0.5e-6)


def test_comparator_trip_is_interpolated():
    vctrl = np.linspace(1.20, 1.30, 201)
    assert blocks.trip(vctrl, np.where(vctrl > 1.2517, 1.8, 0.0), 0.9) == pytest.approx(1.2517, abs=0.001)
    down = vctrl[::-1]
    assert blocks.trip(down, np.where(down > 1.2401, 1.8, 0.0), 0.9) == pytest.approx(1.2401, abs=0.001)


def test_a_chattering_comparator_fails():
    vctrl = np.linspace(0.25, 1.45, 601)
    output = np.where((vctrl > 0.8) & (vctrl < 1.0), 1.8, 0.0)
    with pytest.raises(BenchError, match="crosses 2 times"):
        blocks.trip(vctrl, output, 0.9)


@pytest.mark.parametrize("lag", [0.017, 0.033])
def test_comparator_trips_cancel_the_delay(lag):
    points, marks = blocks.comparator_schedule(1.8)
    time = np.arange(0, points[-1][0], 50e-12)
    vctrl = np.interp(time, [t for t, _ in points], [v for _, v in points])
    falling = np.gradient(vctrl) < 0
    # a late output reads the trip lower on the way down and higher on the way up
    low_trip = np.where(falling, 0.446 - lag, 0.446 + lag)
    high_trip = np.where(falling, 1.249 - lag, 1.249 + lag)
    low_output = np.where(vctrl < low_trip, 1.8, 0.0)
    high_output = np.where(vctrl > high_trip, 1.8, 0.0)
    low, high = blocks.comparator_trips(time, vctrl, low_output, high_output, marks, 0.9)
    assert low == pytest.approx(0.446, abs=0.001)
    assert high == pytest.approx(1.249, abs=0.001)


def filter_impedance(frequencies, r, c1, c2):
    s = 2j * np.pi * frequencies
    return 1 / (s * c2 + s * c1 / (1 + s * r * c1))


def test_filter_fit_recovers_its_parts():
    frequencies = np.logspace(3, 9, 121)
    r, c1, c2 = blocks.filter_fit(frequencies, filter_impedance(frequencies, 2.5e3, 250e-12, 11e-12))
    assert r == pytest.approx(2.5e3, abs=10)
    assert c1 == pytest.approx(250e-12, abs=1e-12)
    assert c2 == pytest.approx(11e-12, abs=0.05e-12)


def test_a_garbled_filter_sweep_fails():
    frequencies = np.logspace(3, 9, 121)
    impedance = filter_impedance(frequencies, 2.5e3, 250e-12, 11e-12)
    impedance[40] = np.nan
    with pytest.raises(BenchError, match="garbled"):
        blocks.filter_fit(frequencies, impedance)


def test_a_filter_of_another_shape_fails():
    frequencies = np.logspace(3, 9, 121)
    with pytest.raises(BenchError, match="does not fit"):
        blocks.filter_fit(frequencies, 1 / (2j * np.pi * frequencies * 260e-12) + 2j * np.pi * frequencies * 1e-6)


# DTC

def dtc_delays(codes, weights, bow):
    codes = np.asarray(codes)
    linear = sum(weight * ((codes >> bit) & 1) for bit, weight in enumerate(weights))
    return 1.3e-9 + linear + bow * (codes / 1023) ** 2 * (1 - codes / 1023)


def test_dtc_fit_finds_a_bit_weight_error():
    weights = [2.5e-12 * (1 << bit) for bit in range(10)]
    weights[9] += 4e-12
    codes = blocks.dtc_codes()
    offset, lsb, inl, misfit = blocks.dtc_fit(codes, dtc_delays(codes, weights, 0.0))
    every = np.arange(1024)
    truth = dtc_delays(every, weights, 0.0)
    slope, intercept = np.polyfit(every, truth, 1)
    assert lsb == pytest.approx(slope, abs=0.005e-12)
    assert offset == pytest.approx(intercept, abs=0.05e-12)
    assert inl == pytest.approx(truth - (intercept + slope * every), abs=0.05e-12)
    # the MSB error shows as a 4 ps step at mid code, about 2 ps each side of the line
    assert np.max(inl) - np.min(inl) == pytest.approx(4e-12, abs=0.3e-12)
    assert misfit < 0.01e-12


def test_dtc_fit_finds_a_bow():
    weights = [2.5e-12 * (1 << bit) for bit in range(10)]
    codes = blocks.dtc_codes()
    _, _, inl, _ = blocks.dtc_fit(codes, dtc_delays(codes, weights, 20e-12))
    every = np.arange(1024)
    truth = dtc_delays(every, weights, 20e-12)
    slope, intercept = np.polyfit(every, truth, 1)
    assert inl == pytest.approx(truth - (intercept + slope * every), abs=0.05e-12)


def test_a_short_dtc_curve_fails():
    with pytest.raises(BenchError, match="at least 16"):
        blocks.dtc_fit([0, 512, 1023], [1e-9, 2e-9, 3e-9])


def test_dtc_codes_change_every_cycle():
    codes, curve, step_cycle = blocks.dtc_schedule()
    assert all(a != b for a, b in zip(codes, codes[1:]))
    assert len(set(curve)) == len(curve) and {0, 1023, 1, 512, 1022, 511} <= set(curve)
    assert codes[step_cycle:step_cycle + 3] == [0, 0, 1023] or codes[step_cycle - 2:step_cycle] == [0, 1023]


def ramp_waves(references, delays, vdd=1.8, step=5e-12, rise=80e-12):
    stop = references[-1] + 20e-9
    time = np.arange(0, stop, step)

    def wave(edges):
        signal = np.zeros_like(time)
        for edge in edges:
            signal += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - 10e-9) / rise + 0.5, 0, 1)
        return vdd * signal

    return time, wave(references), wave([edge + delay for edge, delay in zip(references, delays)])


def test_edge_delays_pair_each_reference_edge():
    references = [10e-9 + 20e-9 * k for k in range(3)]
    delays = [1.3e-9, 2.1e-9, 3.7e-9]
    time, reference, delayed = ramp_waves(references, delays)
    assert blocks.edge_delays(time, reference, delayed, references, 0.9) == pytest.approx(delays, abs=1e-12)


def test_a_missing_delayed_edge_fails():
    references = [10e-9, 30e-9]
    time, reference, delayed = ramp_waves(references, [1.3e-9, 1.3e-9])
    delayed[time > 29e-9] = 0.0
    with pytest.raises(BenchError, match="did not rise"):
        blocks.edge_delays(time, reference, delayed, references, 0.9)


def test_ramp_time_is_read_between_the_levels():
    time = np.arange(0, 10e-9, 1e-12)
    ramp = np.clip(1.8 - (time - 2e-9) * 0.5e9, 0.0, 1.8)
    # from 1.75 V to 0.7 V at 0.5 V/ns is 2.1 ns
    assert blocks.fall_time(time, ramp, 1.75, 0.7, 1e-9, 9e-9) == pytest.approx(2.1e-9, abs=2e-12)


def drive_and_ramp():
    """Drive rising at 1.05 ns and 21.05 ns; the ramp after the first falls at 0.9 V/ns from 1.2 ns."""
    time = np.arange(0, 30e-9, 1e-12)
    drive = 1.8 * (np.clip((time - 1.0e-9) / 0.1e-9, 0, 1) - np.clip((time - 11e-9) / 0.1e-9, 0, 1)
                   + np.clip((time - 21.0e-9) / 0.1e-9, 0, 1))
    ramp = np.where(time < 12e-9, np.clip(1.8 - (time - 1.2e-9) * 0.9e9, 0.0, 1.8), 1.8)
    return time, drive, ramp


def test_ramp_to_threshold_runs_from_the_drive_to_the_crossing():
    time, drive, ramp = drive_and_ramp()
    # 1.05 V below 1.8 V at 0.9 V/ns is 1.1667 ns after 1.2 ns, so 1.3167 ns after the drive
    assert blocks.ramp_to_threshold(time, drive, ramp, 1.8, 0.75, 0.0, 10e-9) == pytest.approx(1.3167e-9, abs=1e-12)


def test_ramp_to_threshold_needs_both_events_in_its_window():
    time, drive, ramp = drive_and_ramp()
    with pytest.raises(BenchError, match="drive does not rise"):
        blocks.ramp_to_threshold(time, drive, ramp, 1.8, 0.75, 2e-9, 10e-9)
    with pytest.raises(BenchError, match="does not fall"):
        blocks.ramp_to_threshold(time, drive, ramp, 1.8, 0.75, 20e-9, 29e-9)


def test_a_ramp_that_never_falls_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(BenchError, match="ramp"):
        blocks.fall_time(time, np.full_like(time, 1.8), 1.75, 0.7, 1e-9, 9e-9)


# Sampler

@pytest.mark.parametrize("order", [1, -1])
def test_flip_point_lies_between_the_two_readings(order):
    differences = np.arange(-8, 8.5, 0.5)[::order] * 1e-12
    decisions = differences > 1.2e-12
    assert blocks.flip_point(differences, decisions) == pytest.approx(1.25e-12, abs=0.01e-12)


def test_a_sweep_without_a_turn_fails():
    differences = np.arange(-8, 8.5, 0.5) * 1e-12
    with pytest.raises(BenchError, match="late to early"):
        blocks.flip_point(differences, np.ones(differences.size, dtype=bool))


def test_a_chattering_sampler_fails():
    differences = np.arange(-8, 8.5, 0.5) * 1e-12
    decisions = (differences > 0) ^ (np.abs(differences - 3e-12) < 0.1e-12)
    with pytest.raises(BenchError, match="turn 3 times"):
        blocks.flip_point(differences, decisions)


def test_following_delays_pair_each_edge():
    edges = np.array([1e-9, 2e-9, 3e-9])
    outputs = np.array([0.5e-9, 1.12e-9, 1.6e-9, 2.13e-9, 3.11e-9, 3.5e-9])
    assert blocks.following_delays(edges, outputs) == pytest.approx([120e-12, 130e-12, 110e-12], abs=0.01e-12)


def test_a_missing_output_edge_fails():
    with pytest.raises(BenchError, match="no output edge"):
        blocks.following_delays(np.array([1e-9, 2e-9]), np.array([1.1e-9]))


# Deck slots

def test_slots_serve_the_lowest_priority_number_first():
    import threading
    import time as clock

    slots = blocks.Slots(1)
    served = []

    def waiter(priority):
        with slots.hold(priority):
            served.append(priority)

    # queue four waiters behind a held slot, in an order that is not their priority
    with slots.hold(0):
        threads = [threading.Thread(target=waiter, args=(priority,)) for priority in (2, 0, 1, 0)]
        for thread in threads:
            thread.start()
            clock.sleep(0.05)
    for thread in threads:
        thread.join(timeout=5)
    assert served == [0, 0, 1, 2]
    assert slots.free == 1


def test_background_decks_leave_a_slot_to_the_chain():
    import threading
    import time as clock

    slots = blocks.Slots(2)
    served = []
    release = threading.Event()

    def background():
        with slots.hold(blocks.BACKGROUND):
            served.append("background")
            release.wait(5)

    def waiter(priority, name):
        with slots.hold(priority):
            served.append(name)

    # one background deck runs; a second waits although a slot is free, and a chain deck takes it
    first = threading.Thread(target=background)
    first.start()
    clock.sleep(0.05)
    second = threading.Thread(target=waiter, args=(blocks.BACKGROUND, "second background"))
    second.start()
    clock.sleep(0.05)
    assert served == ["background"]
    chain = threading.Thread(target=waiter, args=(0, "chain"))
    chain.start()
    chain.join(timeout=5)
    assert served == ["background", "chain"]

    # once the limit is lifted the second background deck runs beside the first
    slots.limit_background(2)
    second.join(timeout=5)
    assert served == ["background", "chain", "second background"]
    release.set()
    first.join(timeout=5)
    assert slots.free == 2 and slots.running_background == 0


# Sampler sweeps

def test_the_coarse_sampler_sweep_spans_48_ps_each_way_at_mid_trim():
    differences, trims = blocks.sampler_schedule()
    assert differences[:2] == [0.0, 0.0]
    assert min(differences) == pytest.approx(-48e-12, abs=1e-15)
    assert max(differences) == pytest.approx(48e-12, abs=1e-15)
    assert np.diff(differences[2:]) == pytest.approx([4e-12] * 24, abs=1e-15)
    assert set(trims) == {32}


@pytest.mark.parametrize("coarse", [-2.0e-12, -1.9e-12, 14.0e-12, -30.0e-12])
def test_the_fine_sampler_sweep_brackets_the_coarse_flip_on_fixed_lattices(coarse):
    differences, trims = blocks.sampler_schedule(coarse)
    differences, trims = np.array(differences[2:]), np.array(trims[2:])
    centre, moved = differences[trims == 32], differences[trims == blocks.SAMPLER_TRIM]
    # the 4 ps coarse interval around the flip lies inside the 0.5 ps grid
    assert centre.min() <= coarse - 2e-12 and centre.max() >= coarse + 2e-12
    assert np.round(centre / 0.5e-12) == pytest.approx(centre / 0.5e-12, abs=1e-6)
    # at trim 40 the grid runs 4 to 36 ps beyond the flip in 1 ps steps
    assert moved.min() == pytest.approx(round(coarse / 1e-12) * 1e-12 + 4e-12, abs=1e-15)
    assert moved.max() == pytest.approx(round(coarse / 1e-12) * 1e-12 + 36e-12, abs=1e-15)
    assert np.round(moved / 1e-12) == pytest.approx(moved / 1e-12, abs=1e-6)


def test_a_nearby_coarse_flip_keeps_the_same_fine_grid():
    assert blocks.sampler_schedule(-2.0e-12) == blocks.sampler_schedule(-1.9e-12)


# Pump start

def test_a_pump_deck_that_starts_with_a_detector_output_high_fails():
    assert blocks.check_pump_start({"up": 1e-7, "dn": 2e-7}, 1.8)
    with pytest.raises(BenchError, match="dn at 1.8"):
        blocks.check_pump_start({"up": 1e-7, "dn": 1.8}, 1.8)
    with pytest.raises(BenchError, match="up at None"):
        blocks.check_pump_start({"dn": 0.0}, 1.8)
