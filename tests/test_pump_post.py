"""Pump, detector and sampler post scripts against signals with known answers"""

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import bang_bang_post  # noqa: E402
import charge_pump_post  # noqa: E402
import pfd_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402


def pulse_train(starts, widths, amplitudes, stop, step=1e-12):
    """Rectangular current pulses with 1 ps edges on a fine grid."""
    time = np.arange(0.0, stop, step)
    current = np.zeros_like(time)
    for start, width, amplitude in zip(starts, widths, amplitudes):
        current[(time >= start) & (time < start + width)] += amplitude
    return time, current


def write_table(path, scale, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join([scale] + names) + "\n")
        for row in zip(*([columns[name][0]] + [columns[name][1] for name in names])):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# Charge pump

def test_cycle_charges_of_known_pulses():
    print("integrating three pulses of known charge")
    reference = np.array([10e-9, 30e-9, 50e-9])
    divider = reference + np.array([2e-9, 0.0, -1e-9])
    starts = np.minimum(reference, divider)
    widths = np.abs(divider - reference)
    amplitudes = np.sign(divider - reference) * 500e-6
    time, current = pulse_train(starts, widths, amplitudes, 70e-9)
    charges = charge_pump_post.cycle_charges(time, current, reference, divider)
    assert charges * 1e15 == pytest.approx([1000.0, 0.0, -500.0], abs=1.0)


def test_cycle_charges_keeps_each_pulse_in_its_own_cycle():
    reference = np.array([10e-9, 30e-9])
    divider = np.array([20e-9, 30e-9])
    time, current = pulse_train([10e-9, 29e-9], [10e-9, 2e-9], [400e-6, 100e-6], 45e-9)
    charges = charge_pump_post.cycle_charges(time, current, reference, divider)
    assert charges * 1e15 == pytest.approx([4000.0, 200.0], abs=1.0)


def test_cycle_charges_refuses_overlapping_or_uncovered_cycles():
    time = np.linspace(0, 40e-9, 4001)
    current = np.zeros_like(time)
    with pytest.raises(MeasureError):
        charge_pump_post.cycle_charges(time, current, np.array([10e-9, 20e-9]), np.array([25e-9, 21e-9]))
    with pytest.raises(MeasureError):
        charge_pump_post.cycle_charges(time, current, np.array([10e-9, 39e-9]), np.array([10e-9, 39e-9]))


def test_gain_of_a_line_with_an_offset():
    errors = np.array([2, -2, 5, -5, 10, -10, 20, -20, 100, -100], dtype=float)
    charges = 0.55 * errors - 4.0
    charges[np.abs(errors) > 20] = 0.48 * errors[np.abs(errors) > 20]
    assert charge_pump_post.gain(errors, charges, 2, 20) == pytest.approx(0.55, abs=1e-9)
    assert charge_pump_post.gain(errors, charges, 100, 200) == pytest.approx(0.48, abs=1e-9)


def test_gain_needs_both_signs():
    with pytest.raises(MeasureError):
        charge_pump_post.gain([2, 5, 10], [1, 2, 4], 2, 20)


def test_window_currents_pick_the_sweep_points():
    levels = np.array([0.4, 0.7, 1.0, 1.3])
    currents = np.array([489e-6, 480e-6, 475e-6, 466e-6])
    result = charge_pump_post.window_currents(levels, currents, [1.3, 0.4])
    assert result * 1e6 == pytest.approx([466.0, 489.0], abs=1e-6)


def test_window_currents_refuse_a_missing_level():
    with pytest.raises(MeasureError):
        charge_pump_post.window_currents([0.4, 0.7, 1.0], [1.0, 1.0, 1.0], [0.4, 1.3])


def test_trip_level_of_a_step():
    time = np.linspace(0, 100e-9, 10001)
    level = 0.3 + 0.01 * time / 1e-9
    output = np.where(level > 0.45, 1.8, 0.0)
    assert charge_pump_post.trip_level(time, level, output, 0.9, 0, 100e-9, True) == pytest.approx(0.45, abs=2e-4)
    with pytest.raises(MeasureError):
        charge_pump_post.trip_level(time, level, output, 0.9, 0, 100e-9, False)


def test_match_keeps_the_sign_of_the_worst_point():
    up = np.array([490.0, 480.0, 470.0])
    down = np.array([480.0, 480.0, 490.0])
    assert charge_pump_post.match_pct(up, down) == pytest.approx(-20 / 480 * 100, abs=1e-9)
    assert charge_pump_post.match_pct(down, up) == pytest.approx(20 / 480 * 100, abs=1e-9)


def test_spread_picks_the_largest_deviation():
    assert charge_pump_post.spread_pct([100.0, 96.0, 104.0, 110.0]) == pytest.approx(7.5 / 102.5 * 100, abs=1e-9)
    assert charge_pump_post.spread_pct([110.0, 104.0, 96.0, 100.0]) == pytest.approx(7.5 / 102.5 * 100, abs=1e-9)


def test_spot_noise_of_a_flicker_slope():
    frequency = np.logspace(3, 7, 41)
    density = 10e-12 * np.sqrt(1e6 / frequency)
    assert charge_pump_post.spot_noise(frequency, density, 1e6) == pytest.approx(10e-12, rel=1e-6)
    assert charge_pump_post.spot_noise(frequency, density, 1e4) == pytest.approx(100e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        charge_pump_post.spot_noise(frequency, density, 1e8)


def test_labels_of_the_sweep():
    assert charge_pump_post.label(2) == "plus_2ps"
    assert charge_pump_post.label(-500) == "minus_500ps"
    assert charge_pump_post.label(5000) == "plus_5ns"
    assert charge_pump_post.label(0) == "zero"


def test_schedule_alternates_signs_with_a_zero_between():
    errors = charge_pump_post.schedule()
    signed = [error for error in errors if error != 0]
    assert signed[:4] == [2, -2, 5, -5]
    assert signed[-2:] == [10000, -10000]
    assert all(errors[index + 1] == 0 for index, error in enumerate(errors) if error != 0)


@pytest.mark.parametrize("module, deck", [(charge_pump_post, "charge_pump.sp"), (pfd_post, "pfd.sp")])
def test_deck_carries_the_generated_stimulus(module, deck):
    print(f"comparing {deck} with its generator")
    with open(os.path.join(ROOT, "benches", deck)) as handle:
        text = handle.read()
    assert module.stimulus() in text


def test_charge_pump_deck_runs_to_the_end_of_the_schedule():
    with open(os.path.join(ROOT, "benches", "charge_pump.sp")) as handle:
        text = handle.read()
    assert f" {charge_pump_post.stop_ns():g}n " in text


def test_read_table_refuses_bad_files(tmp_path):
    with pytest.raises(MeasureError):
        charge_pump_post.read_table(str(tmp_path / "missing.txt"), {"v(a)": "a"})
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        charge_pump_post.read_table(str(garbled), {"v(a)": "a"})
    wrong = tmp_path / "wrong.txt"
    wrong.write_text("time v(b)\n0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        charge_pump_post.read_table(str(wrong), {"v(a)": "a"})
    short = tmp_path / "short.txt"
    short.write_text("time v(a)\n0 1\n1e-9\n")
    with pytest.raises(MeasureError):
        charge_pump_post.read_table(str(short), {"v(a)": "a"})


def test_read_table_reads_columns_by_name(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(b) v(a)\n0 1 2\n1e-9 3 4\n")
    time, waves = charge_pump_post.read_table(str(path), {"v(a)": "a", "v(b)": "b"})
    assert list(waves["a"]) == [2.0, 4.0]
    assert list(waves["b"]) == [1.0, 3.0]


# Phase detector

def square(time, starts, width, swing=1.8):
    signal = np.zeros_like(time)
    for start in starts:
        signal[(time >= start) & (time < start + width)] = swing
    return signal


def test_pulses_and_overlap():
    time = np.arange(0, 40e-9, 1e-12)
    up = square(time, [10e-9, 30e-9], 250e-12)
    starts, ends = pfd_post.pulses(time, up, 0.9, 2)
    assert (ends - starts) * 1e12 == pytest.approx([250.0, 250.0], abs=1.5)
    assert pfd_post.overlap((0.0, 3.0), (1.0, 5.0)) == pytest.approx(2.0)
    assert pfd_post.overlap((1.0, 5.0), (0.0, 3.0)) == pytest.approx(2.0)
    assert pfd_post.overlap((0.0, 1.0), (2.0, 3.0)) == 0.0
    with pytest.raises(MeasureError):
        pfd_post.pulses(time, up, 0.9, 3)


def test_dead_zone_finds_the_widest_dead_error():
    errors = np.array([1, -1, 2, -2, 5, -5, 10, -10], dtype=float)
    differences = errors.copy()
    assert pfd_post.dead_zone(errors, differences) == 0.0
    differences[[0, 1, 3]] = 0.0
    assert pfd_post.dead_zone(errors, differences) == pytest.approx(2.0)
    assert pfd_post.dead_zone(errors[::-1], differences[::-1]) == pytest.approx(2.0)
    differences[6] = -10.0
    assert pfd_post.dead_zone(errors, differences) == pytest.approx(10.0)


def test_width_gain_of_a_compressed_line():
    errors = np.array([1, -1, 2, -2, 5, -5, 50, -50, 100, -100], dtype=float)
    differences = np.where(np.abs(errors) <= 5, 0.9, 1.0) * errors
    assert pfd_post.width_gain(errors, differences, 1, 5) == pytest.approx(0.9, abs=1e-9)
    assert pfd_post.width_gain(errors, differences, 50, 100) == pytest.approx(1.0, abs=1e-9)


# Bang-bang sampler

def test_balance_between_the_closest_probes():
    skews = np.array([0.0, 50.0, 25.0, 12.5, 6.25, 9.375])
    decisions = skews > 8.0
    assert bang_bang_post.balance(skews, decisions) == pytest.approx((6.25 + 9.375) / 2)
    assert bang_bang_post.balance(skews[::-1], decisions[::-1]) == pytest.approx((6.25 + 9.375) / 2)


def test_balance_refuses_unbracketed_or_crossed_probes():
    with pytest.raises(MeasureError):
        bang_bang_post.balance([1.0, 2.0], [1, 1])
    with pytest.raises(MeasureError):
        bang_bang_post.balance([1.0, 2.0, 3.0], [0, 1, 0])


def test_offsets_per_code():
    probes = np.array([
        [0, 0.0, -0.2, 0], [0, -50.0, -50.1, 0], [0, 50.0, 49.8, 1], [0, 25.0, 24.9, 1],
        [63, 0.0, 0.1, 0], [63, 50.0, 50.2, 1], [63, 25.0, 25.1, 0],
    ])
    result = bang_bang_post.offsets(probes)
    assert result[0] == pytest.approx((-0.2 + 24.9) / 2)
    assert result[63] == pytest.approx((25.1 + 50.2) / 2)


def two_events(second_skew, first_skew, rising, delay=300e-12):
    time = np.arange(0, 16e-9, 1e-12)
    reference = square(time, [2e-9, 12e-9], 3e-9)
    divider = square(time, [2e-9 + first_skew, 12e-9 + second_skew], 3e-9)
    later = 12e-9 + max(0.0, second_skew)
    early = np.where(time < 2.5e-9, 0.0 if rising else 1.8, 0.0 if rising else 1.8)
    early = np.where(time >= later + delay, 1.8 if rising else 0.0, early)
    return time, {"vdd": np.full_like(time, 1.8), "ref_dly": reference, "div": divider, "early": early}


def test_resolution_time_from_the_later_edge():
    time, waves = two_events(5e-12, -100e-12, True, delay=300e-12)
    assert bang_bang_post.resolution_time(time, waves, True) * 1e12 == pytest.approx(300.0, abs=2.0)
    time, waves = two_events(-5e-12, 100e-12, False, delay=450e-12)
    assert bang_bang_post.resolution_time(time, waves, False) * 1e12 == pytest.approx(450.0, abs=2.0)


def test_resolution_time_refuses_a_missing_switch():
    time, waves = two_events(5e-12, -100e-12, True)
    waves["early"] = np.zeros_like(time)
    with pytest.raises(MeasureError):
        bang_bang_post.resolution_time(time, waves, True)


def test_read_rows_refuses_garbled_lines(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("# code skew pin early\n32 0 0.1 1\n32 x 0 0\n")
    with pytest.raises(MeasureError):
        bang_bang_post.read_rows(str(path), 4)
    with pytest.raises(MeasureError):
        bang_bang_post.read_rows(str(tmp_path / "missing.txt"), 4)


def test_margin_labels():
    assert bang_bang_post.margin_label(0.5) == "0p5ps"
    assert bang_bang_post.margin_label(20.0) == "20ps"
