"""Bias and regulator bench figures against signals with known answers"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"


def load(name):
    spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


regulator = load("regulator_post")


def write_columns(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def sequence_waves(final=1.4, tau=0.5e-6):
    """Enable at 1 us, disable at 11 us for 200 ns, fast_start held 4 us after each enable."""
    time = np.arange(0.0, 22e-6, 1e-9)
    enable = np.where(((time >= 1e-6) & (time < 11e-6)) | (time >= 11.2e-6), 1.8, 0.0)
    fast = np.where(((time >= 1e-6) & (time < 5e-6)) | ((time >= 11.2e-6) & (time < 15.2e-6)),
                    1.8, 0.0)
    vreg = np.zeros_like(time)
    for start, stop in ((1e-6, 11.2e-6), (11.2e-6, 22e-6)):
        inside = (time >= start) & (time < stop)
        vreg[inside] = final * (1 - np.exp(-(time[inside] - start) / tau))
    return {"time": time, "v(enable)": enable, "v(fast_start)": fast, "v(vreg)": vreg,
            "v(vref_reg)": np.full_like(time, 0.7)}


# Edges

def test_rising_and_falling_crossings_of_a_sine():
    time = np.linspace(0, 1e-6, 100001)
    wave = np.sin(2 * np.pi * 10e6 * time)
    rising = regulator.crossings(time, wave, 0.5)
    falling = regulator.crossings(time, wave, 0.5, rising=False)
    first = math.asin(0.5) / (2 * np.pi * 10e6)
    assert rising[0] == pytest.approx(first, abs=1e-12)
    assert falling[0] == pytest.approx(50e-9 - first, abs=1e-12)
    assert rising.size == 10 and falling.size == 10


# Settling

def test_settling_of_a_rising_exponential():
    time = np.arange(0, 20e-6, 1e-9)
    wave = 1.4 * (1 - np.exp(-time / 1e-6))
    settle = regulator.settling_time(time, wave, 0.0, time[-1], 1.4)
    assert settle == pytest.approx(math.log(100) * 1e-6, abs=2e-9)


def test_settling_of_an_overshoot_counts_the_last_exit():
    time = np.arange(0, 20e-6, 1e-9)
    wave = 1.4 * (1 + 0.05 * np.exp(-time / 1e-6))
    settle = regulator.settling_time(time, wave, 0.0, time[-1], 1.4)
    assert settle == pytest.approx(math.log(5) * 1e-6, abs=2e-9)


def test_settling_is_timed_from_its_start():
    time = np.arange(0, 20e-6, 1e-9)
    wave = np.where(time < 3e-6, 0.0, 1.4 * (1 - np.exp(-(time - 3e-6) / 1e-6)))
    settle = regulator.settling_time(time, wave, 3e-6, time[-1], 1.4)
    assert settle == pytest.approx(math.log(100) * 1e-6, abs=2e-9)


def test_settling_that_never_arrives_raises():
    time = np.arange(0, 5e-6, 1e-9)
    wave = 1.4 * (1 - np.exp(-time / 2e-6))
    with pytest.raises(regulator.MeasureError):
        regulator.settling_time(time, wave, 0.0, time[-1], 1.4)


def test_settling_window_outside_the_wave_raises():
    time = np.arange(0, 5e-6, 1e-9)
    with pytest.raises(regulator.MeasureError):
        regulator.settling_time(time, np.ones_like(time), 0.0, 6e-6, 1.0)


def test_error_in_percent_of_final():
    time = np.array([0.0, 1e-6, 2e-6])
    wave = np.array([1.0, 1.386, 1.4])
    assert regulator.error_pct(time, wave, 1e-6, 1.4) == pytest.approx(1.0, abs=1e-9)
    assert regulator.error_pct(time, wave, 0.5e-6, 1.4) == pytest.approx(
        100 * (1.4 - 1.193) / 1.4, abs=1e-9)


def test_start_figures_of_two_equal_starts():
    figures = regulator.start_figures(sequence_waves(), 1.4)
    expected_settle = 0.5 * math.log(100)
    assert figures["start_settle_us"] == pytest.approx(expected_settle, abs=2e-3)
    assert figures["reenable_settle_us"] == pytest.approx(expected_settle, abs=2e-3)
    expected_error = 100 * math.exp(-4e-6 / 0.5e-6)
    assert figures["start_error_pct"] == pytest.approx(expected_error, abs=1e-4)
    assert figures["reenable_error_pct"] == pytest.approx(expected_error, abs=1e-4)


def test_start_figures_tell_the_two_starts_apart():
    waves = sequence_waves()
    second = waves["time"] >= 11.2e-6
    age = waves["time"][second] - 11.2e-6
    waves["v(vreg)"][second] = 1.4 * (1 - np.exp(-age / 1e-6))
    figures = regulator.start_figures(waves, 1.4)
    assert figures["start_settle_us"] == pytest.approx(0.5 * math.log(100), abs=2e-3)
    assert figures["reenable_settle_us"] == pytest.approx(math.log(100), abs=2e-3)
    assert figures["reenable_error_pct"] > figures["start_error_pct"]


def test_start_figures_need_the_whole_sequence():
    waves = sequence_waves()
    waves["v(enable)"] = np.where(waves["time"] >= 1e-6, 1.8, 0.0)
    with pytest.raises(regulator.MeasureError):
        regulator.start_figures(waves, 1.4)


# Load step and ripple

def test_load_step_dip_and_shift():
    time = np.arange(0, 3e-6, 1e-9)
    band = np.where(time >= 0.5e-6, 1.8, 0.0)
    age = np.clip(time - 0.5e-6, 0, None)
    vreg = np.where(time < 0.5e-6, 1.4, 1.398 - 0.006 * np.exp(-age / 50e-9))
    figures = regulator.step_figures({"time": time, "v(band3)": band, "v(vreg)": vreg})
    assert figures["load_step_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["load_shift_mv"] == pytest.approx(-2.0, abs=0.01)


def test_rejection_of_a_known_ripple():
    time = np.arange(0, 800e-9, 0.5e-9)
    vdd = 1.8 + 10e-3 * np.sin(2 * np.pi * 10e6 * time)
    vreg = 1.4 + 0.1e-3 * np.sin(2 * np.pi * 10e6 * time + 1.0)
    figures = regulator.ripple_figures({"time": time, "v(vdd)": vdd, "v(vreg)": vreg})
    assert figures["psrr_10mhz_db"] == pytest.approx(40.0, abs=0.01)


def test_rejection_order_matters():
    assert regulator.rejection_db(20e-3, 0.2e-3) == pytest.approx(40.0, abs=1e-9)
    assert regulator.rejection_db(0.2e-3, 20e-3) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(regulator.MeasureError):
        regulator.rejection_db(20e-3, 0.0)


# Noise

def test_spot_density_on_a_power_law():
    frequency = np.logspace(4, np.log10(30e6), 140)
    density = 10e-9 * np.sqrt(1e6 / frequency)
    assert regulator.spot_density(frequency, density, 0.5e6) == pytest.approx(
        10e-9 * math.sqrt(2), rel=1e-3)
    with pytest.raises(regulator.MeasureError):
        regulator.spot_density(frequency, density, 50e6)


def test_worst_density_in_both_orders():
    frequency = np.logspace(4, np.log10(30e6), 140)
    falling = 10e-9 * np.sqrt(1e6 / frequency)
    rising = 10e-9 * np.sqrt(frequency / 1e6)
    assert regulator.worst_density(frequency, falling, 0.5e6, 10e6) == pytest.approx(
        10e-9 * math.sqrt(2), rel=1e-3)
    assert regulator.worst_density(frequency, rising, 0.5e6, 10e6) == pytest.approx(
        10e-9 * math.sqrt(10), rel=1e-3)


def test_integrated_rms_of_flat_and_flicker_densities():
    frequency = np.logspace(4, np.log10(30e6), 400)
    flat = np.full_like(frequency, 10e-9)
    assert regulator.integrated_rms(frequency, flat, 10e3, 25e6) == pytest.approx(
        10e-9 * math.sqrt(25e6 - 10e3), rel=1e-6)
    flicker = 100e-9 * np.sqrt(1e4 / frequency)
    expected = 100e-9 * math.sqrt(1e4 * math.log(25e6 / 10e3))
    assert regulator.integrated_rms(frequency, flicker, 10e3, 25e6) == pytest.approx(
        expected, rel=2e-3)


def test_integrated_rms_needs_the_whole_band():
    frequency = np.logspace(4, np.log10(20e6), 100)
    with pytest.raises(regulator.MeasureError):
        regulator.integrated_rms(frequency, np.full_like(frequency, 1e-9), 10e3, 25e6)


# Files

def test_columns_round_trip(tmp_path):
    path = tmp_path / "wave.txt"
    write_columns(path, ["time", "v(vreg)"], [[0.0, 1e-9, 2e-9], [0.0, 0.5, 1.0]])
    waves = regulator.read_columns(str(path))
    assert waves["v(vreg)"][2] == pytest.approx(1.0, abs=1e-12)
    assert waves["time"][1] == pytest.approx(1e-9, abs=1e-21)


def test_garbled_or_missing_columns_raise(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vreg)\n0 0\n1e-9 nan?\n")
    with pytest.raises(regulator.MeasureError):
        regulator.read_columns(str(path))
    path.write_text("time v(vreg)\n0 0\n1e-9\n")
    with pytest.raises(regulator.MeasureError):
        regulator.read_columns(str(path))
    with pytest.raises(regulator.MeasureError):
        regulator.read_columns(str(tmp_path / "absent.txt"))


def test_figures_from_the_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Circuit: x\nvreg_v = 1.40568\nvref_reg_v = 0.701463\n")
    assert regulator.read_figures(str(path), ["vreg_v"])["vreg_v"] == pytest.approx(1.40568)
    with pytest.raises(regulator.MeasureError):
        regulator.read_figures(str(path), ["vreg_v", "icp_ua"])


def test_main_fails_without_waveforms(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vreg_v = 1.4\nvref_reg_v = 0.7\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert regulator.main() == 1


# Bias bench

bias = load("bias_post")

SINK_COLUMNS = {
    "icp": ["@m.xbias.xicp_0.msky130_fd_pr__nfet_01v8[id]", "@m.xbias.xicp_1.msky130_fd_pr__nfet_01v8[id]"],
    "iring": [f"@m.xbias.xiring_{index}.msky130_fd_pr__nfet_01v8[id]" for index in range(5)],
    "ireg": ["@m.xbias.xireg.msky130_fd_pr__nfet_01v8[id]"],
    "icmp": ["@m.xbias.xicmp.msky130_fd_pr__nfet_01v8[id]"],
}
UNIT = {"icp": 10e-6, "iring": 10e-6, "ireg": 10e-6, "icmp": 10e-6}


def bias_columns(time, shape, vref=0.7):
    """Columns as the deck writes them, every sink carrying 10 uA times shape."""
    columns = {"time": time, "v(vref_reg)": vref * shape}
    for name, names in SINK_COLUMNS.items():
        for column in names:
            columns[column] = UNIT[name] * shape
    return columns


def test_outputs_sum_each_outputs_sinks():
    waves = bias.outputs(bias_columns(np.array([0.0, 1e-6]), np.array([0.5, 1.0])))
    assert waves["icp"][1] == pytest.approx(20e-6, abs=1e-12)
    assert waves["iring"][1] == pytest.approx(50e-6, abs=1e-12)
    assert waves["ireg"][1] == pytest.approx(10e-6, abs=1e-12)
    assert waves["icmp"][0] == pytest.approx(5e-6, abs=1e-12)
    assert waves["vref"][1] == pytest.approx(0.7, abs=1e-12)


def test_outputs_need_every_sink():
    columns = bias_columns(np.array([0.0, 1e-6]), np.array([0.5, 1.0]))
    del columns[SINK_COLUMNS["iring"][3]]
    with pytest.raises(bias.MeasureError):
        bias.outputs(columns)


def test_finals_refuse_a_run_that_ends_with_the_bias_off():
    on = bias.outputs(bias_columns(np.array([0.0]), np.array([1.0])))
    assert bias.finals(on)["iring"] == pytest.approx(50e-6, abs=1e-12)
    off = bias.outputs(bias_columns(np.array([0.0]), np.array([1.0]), vref=0.15))
    with pytest.raises(bias.MeasureError):
        bias.finals(off)


def enable_run(tau=0.4e-6, glitch=0.0):
    """Enable at 1 us, fast_start released at 6 us, a glitch on every output 10 ns later."""
    time = np.arange(0.0, 12e-6, 1e-9)
    age = np.clip(time - 1e-6, 0, None)
    shape = np.where(time < 1e-6, 0.0, 1 - np.exp(-age / tau))
    after = time >= 6.01e-6
    shape[after] -= glitch * np.exp(-(time[after] - 6.01e-6) / 50e-9)
    columns = bias_columns(time, shape)
    columns["v(vdd)"] = np.full_like(time, 1.8)
    columns["v(enable)"] = np.where(time >= 1e-6, 1.8, 0.0)
    columns["v(fast_start)"] = np.where((time >= 1e-6) & (time < 6e-6), 1.8, 0.0)
    return bias.outputs(columns)


def test_enable_settling_and_release_glitch():
    waves = enable_run(glitch=0.12)
    final = {"icp": 20e-6, "iring": 50e-6, "ireg": 10e-6, "icmp": 10e-6, "vref": 0.7}
    start = bias.enable_start(waves["time"], waves["v(enable)"])
    assert start == pytest.approx(1e-6, abs=1e-9)
    figures = bias.start_figures(waves, final, start, "enable")
    assert figures["iring_enable_settle_us"] == pytest.approx(0.4 * math.log(100), abs=3e-3)
    assert figures["bias_enable_settle_us"] == pytest.approx(0.4 * math.log(100), abs=3e-3)
    assert figures["bias_enable_release_error_pct"] == pytest.approx(
        100 * math.exp(-5e-6 / 0.4e-6), abs=1e-4)
    assert figures["bias_enable_release_glitch_pct"] == pytest.approx(12.0, abs=0.1)


def test_slowest_output_sets_the_bias_settling():
    waves = enable_run()
    age = np.clip(waves["time"] - 1e-6, 0, None)
    waves["vref"] = np.where(waves["time"] < 1e-6, 0.0, 0.7 * (1 - np.exp(-age / 0.8e-6)))
    final = {"icp": 20e-6, "iring": 50e-6, "ireg": 10e-6, "icmp": 10e-6, "vref": 0.7}
    figures = bias.start_figures(waves, final, 1e-6, "enable")
    assert figures["vref_enable_settle_us"] == pytest.approx(0.8 * math.log(100), abs=3e-3)
    assert figures["bias_enable_settle_us"] == pytest.approx(0.8 * math.log(100), abs=3e-3)
    assert figures["icp_enable_settle_us"] == pytest.approx(0.4 * math.log(100), abs=3e-3)


def test_ramp_start_is_where_the_supply_leaves_zero():
    time = np.arange(0.0, 5e-6, 1e-9)
    supply = np.clip((time - 0.5e-6) / 3e-6, 0, 1) * 1.8
    assert bias.ramp_start(time, supply) == pytest.approx(0.5e-6 + 0.03e-6, abs=2e-9)
    with pytest.raises(bias.MeasureError):
        bias.ramp_start(time, np.full_like(time, 1.8))


def test_main_refuses_a_false_operating_point(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("vreg_v = 0.345\nvref_reg_v = 0.105\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert regulator.main() == 1


def test_ring_load_sums_its_three_branches():
    columns = {"v(vdd)": np.array([1.8]), "@rtaps[i]": np.array([18.7e-6]),
               "@rstages[i]": np.array([99.5e-6]),
               "@m.xreference.msky130_fd_pr__pfet_01v8_lvt[id]": np.array([-60.2e-6])}
    assert regulator.load_figures(columns)["ring_load_ua"] == pytest.approx(178.4, abs=1e-6)
    del columns["@rtaps[i]"]
    with pytest.raises(regulator.MeasureError):
        regulator.load_figures(columns)
