"""Post scripts of the vco, pushing and dtc benches against known answers"""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def load(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


vco_post = load("vco_post")
pushing_post = load("pushing_post")
dtc_post = load("dtc_post")


# Tuning figures

def test_frequency_of_five_periods():
    assert vco_post.frequency(1e-9, 6e-9) == pytest.approx(1e9, abs=1.0)


def test_frequency_rejects_edges_out_of_order():
    with pytest.raises(ValueError):
        vco_post.frequency(6e-9, 1e-9)


def test_overlap_of_known_bands():
    # Spans 0.2 GHz, and each pair shares 0.1 GHz except the last, which shares 0.05 GHz
    low = [0.80, 0.90, 1.00, 1.15]
    high = [1.00, 1.10, 1.20, 1.35]
    assert vco_post.smallest_overlap(low, high) == pytest.approx(25.0, abs=1e-9)


def test_overlap_uses_the_narrower_span():
    # Shared 0.05 GHz against spans of 0.2 and 0.1 GHz
    assert vco_post.smallest_overlap([0.80, 0.95], [1.00, 1.05]) == pytest.approx(50.0, abs=1e-9)
    assert vco_post.smallest_overlap([0.80, 0.90], [0.90, 1.10]) == pytest.approx(0.0, abs=1e-9)


def test_overlap_is_negative_for_a_gap():
    assert vco_post.smallest_overlap([0.80, 1.10], [1.00, 1.30]) == pytest.approx(-50.0, abs=1e-9)


def test_overlap_rejects_swapped_ends():
    with pytest.raises(ValueError):
        vco_post.smallest_overlap([1.00, 1.10], [0.80, 0.90])


def test_largest_step_at_either_end():
    low = [1.00, 1.05, 1.10]
    high = [2.00, 2.12, 2.20]
    assert vco_post.largest_step(low, high) == pytest.approx(6.0, abs=1e-9)
    assert vco_post.largest_step(high, low) == pytest.approx(6.0, abs=1e-9)


def test_kappa_sign_and_size():
    rising = vco_post.kappa(1.0e9, 0.5, 1.0e9 * math.exp(0.015), 0.6)
    assert rising == pytest.approx(0.15, abs=1e-9)
    assert vco_post.kappa(1.0e9 * math.exp(0.015), 0.6, 1.0e9, 0.5) == pytest.approx(0.15, abs=1e-9)


def test_read_table_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        vco_post.read_table(str(tmp_path / "vco_runs.txt"), 7)


def test_read_table_fails_on_a_garbled_line(tmp_path):
    path = tmp_path / "vco_runs.txt"
    path.write_text("0 0 0.466 1e-9 6e-9 -1e-4 -1e-4\n0 1 0.466 1e-9\n")
    with pytest.raises(ValueError):
        vco_post.read_table(str(path), 7)
    path.write_text("0 0 0.466 1e-9 6e-9 -1e-4 nonsense\n")
    with pytest.raises(ValueError):
        vco_post.read_table(str(path), 7)


def test_vco_main_on_synthetic_runs(tmp_path, monkeypatch, capsys):
    trip_low, trip_high = 0.45, 1.25
    read_low, read_high = trip_low + 0.02, trip_high - 0.02
    lines = []
    for code in range(16):
        for voltage, scale in ((read_low, 1.0), (read_high, 1.2)):
            value = 0.6e9 * 1.05 ** code * scale
            lines.append(f"0 {code} {voltage} 1e-9 {1e-9 + 5 / value} -5e-4 -1e-4")
    band7 = 0.6e9 * 1.05 ** 7
    lines.append(f"1 7 {read_low + 0.1} 1e-9 {1e-9 + 5 / (band7 * 1.02)} 0 0")
    lines.append(f"1 7 {read_high - 0.1} 1e-9 {1e-9 + 5 / (band7 * 1.18)} 0 0")
    (tmp_path / "vco_runs.txt").write_text("\n".join(lines) + "\n")
    (tmp_path / "vco_trips.txt").write_text(f"{trip_low} {trip_high} 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert vco_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["lowest_ghz"]) == pytest.approx(0.6, abs=1e-4)
    assert float(printed["highest_ghz"]) == pytest.approx(0.72 * 1.05 ** 15, abs=1e-4)
    assert float(printed["band_step_pct"]) == pytest.approx(5.0, abs=1e-3)
    assert float(printed["ring_ma"]) == pytest.approx(0.6, abs=1e-4)
    assert float(printed["trip_high_v"]) == pytest.approx(1.25, abs=1e-4)
    assert float(printed["kappa_low_per_v"]) == pytest.approx(math.log(1.02) / 0.1, abs=1e-3)


def test_vco_main_fails_on_a_run_off_the_window(tmp_path, monkeypatch):
    (tmp_path / "vco_trips.txt").write_text("0.45 1.25 1.8\n")
    (tmp_path / "vco_runs.txt").write_text("0 0 0.47 1e-9 6e-9 0 0\n0 0 0.85 1e-9 6e-9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        vco_post.main()


# Pushing figures

def ring_edges(mean, ripple_pct, drift_pct, stop=400e-9, ripple_frequency=10e6):
    """Rising edges of a ring whose frequency moves with a known ripple and drift."""
    time = np.linspace(0.0, stop, 400001)
    instant = mean * (1 + ripple_pct / 200 * np.sin(2 * np.pi * ripple_frequency * time)
                      + drift_pct / 100 * (time / stop - 0.5))
    phase = np.concatenate([[0.0], np.cumsum((instant[1:] + instant[:-1]) / 2 * np.diff(time))])
    whole = np.arange(1, int(phase[-1]))
    return np.interp(whole, phase, time)


def test_rising_edges_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    wave = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    edges = pushing_post.rising_edges(time, wave, 0.9, after=2.5e-9)
    assert edges[0] == pytest.approx(3e-9, abs=1e-14)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1e-9), abs=1e-14)


def test_pushing_without_drift():
    edges = ring_edges(0.9e9, 0.05, 0.0)
    removed, raw, drift, mean = pushing_post.pushing(edges[edges > 100e-9])
    # Eight-period averaging at 0.9 GHz keeps 98.7 % of a 10 MHz ripple
    assert removed == pytest.approx(0.0494, abs=0.001)
    assert raw == pytest.approx(0.0494, abs=0.001)
    assert drift == pytest.approx(0.0, abs=0.001)
    assert mean == pytest.approx(0.9e9, rel=1e-5)


def test_pushing_removes_a_drift_and_reports_it():
    edges = ring_edges(0.9e9, 0.05, 0.1)
    edges = edges[edges > 100e-9]
    removed, raw, drift, mean = pushing_post.pushing(edges)
    assert removed == pytest.approx(0.0494, abs=0.001)
    assert raw > removed + 0.03
    # The averages' centres span 292 of the 400 ns
    assert drift == pytest.approx(0.1 * 292 / 400, abs=0.002)


def test_pushing_drift_has_its_sign():
    edges = ring_edges(0.9e9, 0.0, -0.1)
    removed, raw, drift, mean = pushing_post.pushing(edges[edges > 100e-9])
    assert drift == pytest.approx(-0.1 * 292 / 400, abs=0.002)
    assert removed < 0.002


def test_pushing_rejects_too_few_edges():
    with pytest.raises(ValueError):
        pushing_post.pushing(np.arange(10) * 1e-9)


def test_worst_in_both_orders():
    assert pushing_post.worst({"low": 0.061, "high": 0.076}) == ("high", 0.076)
    assert pushing_post.worst({"low": 0.076, "high": 0.061}) == ("low", 0.076)


def test_read_wave_fails_on_a_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        pushing_post.read_wave(str(tmp_path / "pushing_low.txt"))


# DTC figures

def test_curve_of_a_straight_line():
    codes = np.array([0, 1, 2, 511, 512, 1022, 1023])
    delays = 1.3e-9 + codes * 2.5e-12
    figures = dtc_post.curve_figures(codes, delays)
    assert figures["range"] == pytest.approx(1023 * 2.5e-12, abs=1e-16)
    assert figures["lsb"] == pytest.approx(2.5e-12, abs=1e-17)
    assert figures["inl"] == pytest.approx(0.0, abs=1e-16)
    assert figures["largest_step"] == pytest.approx(2.5e-12, abs=1e-16)
    assert figures["d0"] == pytest.approx(1.3e-9, abs=1e-16)


def test_curve_with_a_bow_and_a_mid_step():
    codes = np.array([0, 511, 512, 1023])
    delays = 1.3e-9 + codes * 2.5e-12
    delays[1] += 4e-12
    figures = dtc_post.curve_figures(codes, delays)
    assert figures["inl"] == pytest.approx(4e-12, abs=1e-16)
    # The step from 511 to 512 shrinks to 2.5 - 4 = -1.5 ps and reads 1.5 ps
    assert figures["largest_step"] == pytest.approx(1.5e-12, abs=1e-16)
    delays[1] -= 8e-12
    figures = dtc_post.curve_figures(codes, delays)
    assert figures["largest_step"] == pytest.approx(6.5e-12, abs=1e-16)


def test_dnl_of_a_long_major_step():
    codes = np.array([0, 1, 511, 512, 1022, 1023])
    delays = 1.3e-9 + codes * 2.5e-12
    dnl, lower = dtc_post.step_dnl(codes, delays, 2.5e-12)
    assert dnl == pytest.approx(0.0, abs=1e-9)
    assert lower == [0, 511, 1022]
    # 512 late by half an LSB: the step from 511 reads 1.5 LSB
    delays[3] += 1.25e-12
    assert dtc_post.step_dnl(codes, delays, 2.5e-12)[0] == pytest.approx(0.5, abs=1e-9)


def test_dnl_takes_the_worst_repeat():
    codes = np.array([0, 1, 0, 1])
    delays = 1.3e-9 + codes * 2.5e-12
    # the second code 1 sits 0.4 LSB early, so its step from either code 0 reads 0.6 LSB
    delays[3] -= 1.0e-12
    assert dtc_post.step_dnl(codes, delays, 2.5e-12)[0] == pytest.approx(0.4, abs=1e-9)


def test_dnl_needs_adjacent_codes():
    with pytest.raises(ValueError):
        dtc_post.step_dnl([0, 511, 1023], [1e-9, 2e-9, 3e-9], 1e-12)
    with pytest.raises(ValueError):
        dtc_post.step_dnl([0, 1], [1e-9, 2e-9], 0.0)


def test_curve_takes_the_last_end_points():
    codes = np.array([0, 1023, 0, 1023])
    delays = np.array([1.0e-9, 3.0e-9, 1.1e-9, 3.2e-9])
    assert dtc_post.curve_figures(codes, delays)["range"] == pytest.approx(2.1e-9, abs=1e-16)


def test_curve_needs_both_ends():
    with pytest.raises(ValueError):
        dtc_post.curve_figures([1, 1023], [1e-9, 3e-9])


def test_history_shift_in_both_orders():
    assert dtc_post.history_shift(1.30e-9, 1.3025e-9, 2.5e-12) == pytest.approx(1.0, abs=1e-6)
    assert dtc_post.history_shift(1.3025e-9, 1.30e-9, 2.5e-12) == pytest.approx(1.0, abs=1e-6)
    with pytest.raises(ValueError):
        dtc_post.history_shift(1e-9, 1e-9, 0.0)


def test_power_from_the_source_current():
    assert dtc_post.power_mw(-0.5e-3, 1.8) == pytest.approx(0.9, abs=1e-9)


def test_code_from_its_bits():
    bits = [1.8 if (700 >> bit) & 1 else 0.0 for bit in range(10)]
    assert dtc_post.code_of(bits, 1.8) == 700
    with pytest.raises(ValueError):
        dtc_post.code_of([0.9] * 10, 1.8)


def source_waves(d0, slope):
    """Each PWL source of the deck as times and levels, for a given delay line."""
    lines = dtc_post.source_lines(vdd="1.8")
    waves = {}
    name = None
    for line in lines:
        if not line.startswith("+"):
            name = line.split()[0]
            waves[name] = []
            continue
        waves[name].extend(line[1:].rstrip(")").split())
    result = {}
    for name, values in waves.items():
        times = [eval(value.strip("{}"), {"d0": d0, "slope": slope}) for value in values[0::2]]
        result[name] = (np.array(times), np.array([float(value) for value in values[1::2]]))
    return result


@pytest.mark.parametrize("d0, slope", [(1.31e-9, 2.53e-12), (1.9e-9, 3.75e-12)])
def test_sources_change_the_code_after_each_delayed_edge(d0, slope):
    waves = source_waves(d0, slope)
    for edge, code in enumerate(dtc_post.SEQUENCE[:-1]):
        ref_dly = (dtc_post.FIRST_EDGE_NS + dtc_post.PERIOD_NS * edge) * 1e-9 + d0 + code * slope
        times, levels = waves["vdiv"]
        assert np.interp(ref_dly + 1.0e-9, times, levels) == pytest.approx(1.8, abs=1e-9)
        assert np.interp(ref_dly + 2.5e-9, times, levels) == pytest.approx(0.0, abs=1e-9)
        for bit in range(10):
            times, levels = waves[f"vcode{bit}"]
            now = 1.8 * ((code >> bit) & 1)
            after = 1.8 * ((dtc_post.SEQUENCE[edge + 1] >> bit) & 1)
            assert np.interp(ref_dly - 1e-9, times, levels) == pytest.approx(now, abs=1e-9)
            assert np.interp(ref_dly + 1.6e-9, times, levels) == pytest.approx(now, abs=1e-9)
            assert np.interp(ref_dly + 2.9e-9, times, levels) == pytest.approx(after, abs=1e-9)


def test_dtc_main_fails_on_a_wrong_code(tmp_path, monkeypatch):
    rows = []
    for edge, code in enumerate(dtc_post.SEQUENCE[1:], 1):
        if edge == 20:
            code ^= 1
        bits = " ".join("1.8" if (code >> bit) & 1 else "0" for bit in range(10))
        rows.append(f"{edge} {1.3e-9 + code * 2.5e-12} 2e-9 1.7 1.8 {bits}")
    (tmp_path / "dtc_edges.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "dtc_supply.txt").write_text("-5e-4 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ValueError):
        dtc_post.main()


def test_dtc_main_on_a_straight_line(tmp_path, monkeypatch, capsys):
    rows = []
    for edge, code in enumerate(dtc_post.SEQUENCE[1:], 1):
        bits = " ".join("1.8" if (code >> bit) & 1 else "0" for bit in range(10))
        delay = 1.3e-9 + code * 2.5e-12
        if edge == dtc_post.LONG_OFF:
            delay += 1e-12
        rows.append(f"{edge} {delay} 2e-9 1.7 1.8 {bits}")
    (tmp_path / "dtc_edges.txt").write_text("\n".join(rows) + "\n")
    (tmp_path / "dtc_supply.txt").write_text("-5e-4 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dtc_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["range_ns"]) == pytest.approx(1023 * 2.5e-3, abs=1e-4)
    assert float(printed["history_shift_lsb"]) == pytest.approx(0.4, abs=1e-3)
    assert float(printed["power_mw"]) == pytest.approx(0.9, abs=1e-4)
    assert float(printed["inl_ps"]) == pytest.approx(0.0, abs=1e-3)


def test_dtc_main_fails_without_the_supply_file(tmp_path, monkeypatch):
    (tmp_path / "dtc_edges.txt").write_text("1 1e-9 2e-9 1.7 1.8 0 0 0 0 0 0 0 0 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FileNotFoundError):
        dtc_post.main()
