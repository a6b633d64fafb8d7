"""Measurement functions against signals with known answers"""

import numpy as np
import pytest

from model import measure


def square(frequency, delay, stop, step=1e-12, swing=1.8):
    time = np.arange(0.0, stop, step)
    phase = (time - delay) * frequency
    return time, np.where((phase % 1.0) < 0.5, swing, 0.0)


def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * time - 0.3)
    edges = measure.crossings(time, wave, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(edges.size)) * 1e-9
    assert edges * 1e12 == pytest.approx(expected * 1e12, abs=0.01)


def test_falling_crossings_are_half_a_period_after_rising():
    time = np.linspace(0, 10e-9, 20001)
    wave = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rising = measure.crossings(time, wave, 0.0)
    falling = measure.crossings(time, wave, 0.0, rising=False)
    falling = falling[falling > rising[0]]
    count = min(rising.size, falling.size)
    assert (falling[:count] - rising[:count]) * 1e12 == pytest.approx(np.full(count, 500.0), abs=0.1)


def test_frequency_of_a_square_wave():
    time, wave = square(912.5e6, 0.1e-9, 50e-9)
    edges = measure.crossings(time, wave, 0.9)
    assert measure.frequency(edges) == pytest.approx(912.5e6, rel=1e-4)


def test_frequency_catches_a_factor_of_two():
    time, wave = square(456.25e6, 0.1e-9, 50e-9)
    edges = measure.crossings(time, wave, 0.9)
    assert abs(measure.frequency(edges) / 912.5e6 - 0.5) < 1e-3


def test_frequency_needs_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9, 2e-9])


def test_ppm_sign():
    assert measure.ppm(912.5e6 * (1 + 150e-6), 912.5e6) == pytest.approx(150, rel=1e-6)
    assert measure.ppm(912.5e6 * (1 - 150e-6), 912.5e6) == pytest.approx(-150, rel=1e-6)


def test_divider_lagging_gives_positive_error():
    reference = np.arange(10) * 20e-9 + 5e-9
    divider = reference + 30e-12
    errors = measure.pair_edges(reference, divider, 5e-9)
    assert errors * 1e12 == pytest.approx(np.full(10, 30.0), abs=0.01)


def test_divider_leading_gives_negative_error():
    reference = np.arange(10) * 20e-9 + 5e-9
    divider = reference - 45e-12
    errors = measure.pair_edges(reference, divider, 5e-9)
    assert errors * 1e12 == pytest.approx(np.full(10, -45.0), abs=0.01)


def test_a_missing_divider_edge_fails():
    reference = np.arange(10) * 20e-9 + 5e-9
    divider = np.delete(reference, 4)
    with pytest.raises(measure.MeasureError, match="no divider edge"):
        measure.pair_edges(reference, divider, 5e-9)


@pytest.mark.parametrize("values", [[10e-12, -80e-12, 20e-12], [-10e-12, 80e-12, -20e-12], [80e-12, -10e-12]])
def test_worst_magnitude_picks_the_largest_either_way(values):
    assert measure.worst_magnitude(values) == pytest.approx(80e-12)


def test_average_power_of_a_steady_draw():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, -10e-3)
    assert measure.average_power(time, current, 1.8, 10e-9, 90e-9) == pytest.approx(18e-3, rel=1e-9)


def test_average_power_of_a_pulsed_draw():
    time = np.linspace(0, 100e-9, 100001)
    current = np.where((time % 10e-9) < 2.5e-9, -20e-3, 0.0)
    assert measure.average_power(time, current, 1.8, 0.0, 100e-9) == pytest.approx(9e-3, rel=2e-3)


def test_average_power_window_outside_the_run_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.zeros_like(time), 1.8, 50e-9, 150e-9)


def test_time_average_weights_uneven_points_by_time():
    # 1.0 V for the first 3 ns on one coarse step, 0.2 V for the next 1 ns on many fine ones
    time = np.concatenate(([0.0, 3e-9], np.linspace(3.001e-9, 4e-9, 200)))
    values = np.where(time <= 3e-9, 1.0, 0.2)
    assert measure.time_average(time, values, 0.0, 4e-9) == pytest.approx(0.8, abs=2e-3)


def test_time_average_of_a_ramp_over_part_of_the_run():
    time = np.linspace(0, 10e-9, 11)
    values = 0.1e9 * time
    assert measure.time_average(time, values, 2e-9, 6e-9) == pytest.approx(0.4, abs=1e-9)
    assert measure.time_average(time, values, 2.5e-9, 3.5e-9) == pytest.approx(0.3, abs=1e-9)


def test_time_average_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.zeros_like(time), 5e-9, 12e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, np.zeros_like(time), 6e-9, 5e-9)


def test_line_fit_finds_slope_offset_and_bow():
    codes = np.arange(0, 1024, 32)
    delays = 300e-12 + 1.5e-12 * codes
    delays[10] += 7e-12
    offset, slope, deviation = measure.line_fit(codes, delays)
    assert slope == pytest.approx(1.5e-12, rel=1e-3)
    assert offset == pytest.approx(300e-12, rel=1e-2)
    assert deviation == pytest.approx(7e-12, rel=0.1)


def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0 0.0 2.0\n 1e-9 1.5 1e-9 2.5\n")
    time, signals = measure.read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1e-9]
    assert list(signals["b"]) == [2.0, 2.5]


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])


def test_read_wrdata_garbled_line_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0\n 1e-9 nan?x\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_wrong_width_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" 0.0 1.0\n 1e-9 2.0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.read_wrdata(path, ["a"])


def sampled_loop(gain, edges=11, step=300e-12):
    """Per-edge error of a type-II sampled loop with 0.176 a cycle of proportional gain."""
    errors = np.zeros(edges)
    drift = 0.0
    for k in range(1, edges):
        errors[k] = errors[k - 1] * (1 - 0.176 * gain) - drift + (step if k == 1 else 0.0)
        drift += 0.176 / 31 * gain * errors[k - 1]
    return errors


def test_step_error_of_an_exact_model_is_zero():
    trace = sampled_loop(1.0)[1:]
    assert measure.step_error_pct(trace, trace) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("gain", [1.5, 0.67])
def test_step_error_reads_a_wrong_loop_gain(gain):
    # the 300 ps step itself is in both traces, so a share of its peak would hide the gain
    measured = sampled_loop(1.0)[1:]
    percent = measure.step_error_pct(sampled_loop(gain)[1:], measured)
    print(f"model at x{gain} loop gain reads {percent:.1f} %")
    assert 20 < percent < 40


def test_step_error_of_a_small_gain_error_stays_small():
    measured = sampled_loop(1.0)[1:]
    assert measure.step_error_pct(sampled_loop(1.1)[1:], measured) < 10


def test_step_error_is_taken_over_the_transistor_trace():
    measured = sampled_loop(1.0)[1:]
    doubled = 2 * measured
    assert measure.step_error_pct(doubled, measured) == pytest.approx(100.0, abs=1e-6)
    assert measure.step_error_pct(measured, doubled) == pytest.approx(50.0, abs=1e-6)


def test_step_error_of_unequal_traces_fails():
    with pytest.raises(measure.MeasureError):
        measure.step_error_pct(np.zeros(9), np.ones(10))
