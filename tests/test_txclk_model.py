"""Model bench arithmetic against known answers"""

import math
import types

import numpy as np
import pytest

from model import blocks, txclk_model

BenchError = blocks.BenchError
pll_model = txclk_model.pll_model


def straight_params(slopes=(0.15, 0.15), icp=490e-6):
    """Bands 5.4 % apart whose κ moves linearly across the window."""
    grid = list(blocks.GRID_V)
    rows = []
    for band in range(16):
        base = 600e6 * 1.054 ** band
        low_slope, high_slope = slopes
        row = []
        for v in grid:
            # κ is low_slope at 0.40 V and moves linearly to high_slope at 1.30 V
            row.append(base * math.exp(low_slope * (v - 0.40) + (high_slope - low_slope) * (v - 0.40) ** 2 / 1.8))
        rows.append(row)
    return pll_model.Params(source="test: straight tuning", vdd_v=1.8, f_ref_hz=50e6, band_vctrl_v=grid,
                            band_freq_hz=rows, icp_a=icp, pump_curve=None, r_ohm=2.5e3, c1_f=250e-12,
                            c2_f=11e-12, dtc_offset_s=1.285e-9, dtc_lsb_s=2.518e-12, dtc_inl_s=None,
                            sampler_offset_s=0.0, sampler_noise_s=0.0, trim_lsb_s=1.25e-12,
                            vctrl_low_v=0.446, vctrl_high_v=1.249, vctrl_preset_v=0.851)


def test_window_kappas_are_read_at_the_trips():
    params = straight_params(slopes=(0.16, 0.12))
    kappas = txclk_model.window_kappas(params, 8)
    assert kappas["low"][0] == pytest.approx(0.446, abs=1e-9)
    assert kappas["high"][0] == pytest.approx(1.249, abs=1e-9)
    # κ falls linearly from 0.16 /V at 0.40 V to 0.12 /V at 1.30 V; the grid's segments read it to 0.003 /V
    assert kappas["low"][1] == pytest.approx(0.16 - 0.04 * 0.046 / 0.9, abs=0.003)
    assert kappas["high"][1] == pytest.approx(0.16 - 0.04 * 0.849 / 0.9, abs=0.003)


def test_the_loop_gain_of_the_plan_gives_its_bandwidth():
    # 3000 A/(V s) gives 1.68 MHz in the sampled loop (first design review, R1)
    params = straight_params(icp=3000 / (0.15 * 50e6))
    bandwidth, peaking = pll_model.bandwidth_peaking(params, 18.25, 0.15)
    assert bandwidth == pytest.approx(1.68e6, abs=0.03e6)
    assert 0 < peaking < 2


def test_response_rows_come_for_every_n_and_end():
    params = straight_params()
    stair = np.array([params.band_freq_hz[band][blocks.GRID_V.index(blocks.STAIR_V)] for band in range(16)])
    bands = blocks.nearest_bands(stair, [n * 50e6 for n in blocks.TARGETS_N])
    measurements = blocks.Measurements(corner="tt", vdd_v=1.8, ring={"stair_hz": stair, "curves": {b: None for b in bands}},
                                       pump={}, dtc={}, sampler={})
    results = txclk_model.loop_response(measurements, params)
    assert [(r["n"], r["end"]) for r in results] == [(n, end) for n in blocks.TARGETS_N for end in ("low", "high")]
    assert all(1e6 < r["bandwidth_hz"] < 4e6 for r in results)


def test_an_unswept_band_fails_the_response():
    params = straight_params()
    stair = np.array([row[blocks.GRID_V.index(blocks.STAIR_V)] for row in params.band_freq_hz])
    measurements = blocks.Measurements(corner="tt", vdd_v=1.8, ring={"stair_hz": stair, "curves": {}},
                                       pump={}, dtc={}, sampler={})
    with pytest.raises(BenchError, match="was not swept"):
        txclk_model.loop_response(measurements, params)


def test_cold_start_figures_are_read():
    text = "logic: started\nlock_time_us = 41.20\nlms_time_us = 310.50\n"
    assert txclk_model.parse_cold_start(text) == {"lock_time_us": 41.2, "lms_time_us": 310.5}


@pytest.mark.parametrize("text, message", [
    ("lock_time_us = 41.20\n", "no lms_time_us"),
    ("cold start could not run\n", "no lock_time_us or lms_time_us"),
    ("lock_time_us = 4x.2\nlms_time_us = 1\n", "unparsed"),
])
def test_missing_or_garbled_cold_start_fails(text, message):
    with pytest.raises(BenchError, match=message):
        txclk_model.parse_cold_start(text)


def test_a_figure_that_is_no_number_fails(capsys):
    txclk_model.figure("peaking_db", 1.234567)
    assert capsys.readouterr().out == "peaking_db = 1.235\n"
    with pytest.raises(BenchError, match="not a finite"):
        txclk_model.figure("peaking_db", float("nan"))


def test_pump_noise_is_scaled_by_the_reset_share():
    params = straight_params()
    sources = {"pump": {"psd_a2_per_hz": [4e-22, 8e-22]}}
    # 250 ps of a 20 ns cycle is 1.25 %
    scaled = txclk_model.pump_conducting_psd(params, sources, 250e-12)
    assert scaled == pytest.approx([5e-24, 10e-24], rel=1e-9)
    with pytest.raises(BenchError, match="no share"):
        txclk_model.pump_conducting_psd(params, sources, 25e-9)


def fake_spur(params, n_int, frac, gain, lms, **options):
    """Known spurs: the trimmed loop fails at N_int 17 with fraction 64."""
    assert options == pll_model.LOGIC_CALIBRATION
    if lms and n_int == 17 and frac == 64:
        raise pll_model.ModelError("G did not settle within 65536 cycles at N = 17.00098")
    level = -40.0 - n_int - frac / 1000 + (10.0 if not lms else 0.0)
    return pll_model.Spur(dbc=level, frequency_hz=1e5, n_int=n_int, frac=frac,
                          gain_error_pct=(0.5 if frac == 64 else -0.8) * (1 if lms else 10), settle_edges=4096)


@pytest.mark.parametrize("fractions", [[64, 128], [128, 64]])
def test_spur_sweep_keeps_the_worst_and_lists_failures(monkeypatch, fractions):
    monkeypatch.setattr(txclk_model.pll_model, "spur", fake_spur)
    summary = txclk_model.spur_sweep(straight_params(), fractions, n_ints=(16, 17))
    trimmed, untrimmed = summary["trimmed"], summary["untrimmed"]
    assert trimmed["failed"] == ["G did not settle within 65536 cycles at N = 17.00098"]
    # -40 - 16 - 0.064 is the highest level left
    assert trimmed["worst"].dbc == pytest.approx(-56.064, abs=1e-9)
    assert trimmed["gain_error_pct"] == pytest.approx(-0.8, abs=1e-9)
    assert untrimmed["failed"] == []
    assert untrimmed["worst"].dbc == pytest.approx(-46.064, abs=1e-9)
    assert untrimmed["gain_error_pct"] == pytest.approx(-8.0, abs=1e-9)


def test_a_sample_sweeps_the_trimmed_spur_alone(monkeypatch):
    monkeypatch.setattr(txclk_model.pll_model, "spur", fake_spur)
    summary = txclk_model.spur_sweep(straight_params(), [128, 256], n_ints=(16, 18), modes=("trimmed",))
    assert list(summary) == ["trimmed"]
    # the untrimmed runs would have read 10 dB higher
    assert summary["trimmed"]["worst"].dbc == pytest.approx(-56.128, abs=1e-9)
    assert summary["trimmed"]["failed"] == []


@pytest.mark.parametrize("text, sample", [(None, 0), ("", 0), ("3", 3)])
def test_the_mismatch_sample_is_read_from_the_seed(monkeypatch, text, sample):
    if text is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", text)
    assert txclk_model.mismatch_sample() == sample


def test_a_garbled_seed_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "two")
    with pytest.raises(BenchError, match="no whole number"):
        txclk_model.mismatch_sample()


class StubParams:
    def to_json(self, path):
        path.write_text("{}\n")


@pytest.mark.parametrize("code, text, expected", [
    (0, "lock_time_us = 53.66\nlms_time_us = 4.08\n", {"lock_time_us": 53.66, "lms_time_us": 4.08, "cold_start_locked": 1}),
    (1, "failed: locked within the limit at N = 18.25\nlock_time_us = 1200.00\nlms_time_us = 9.64\n",
     {"cold_start_locked": 0}),
])
def test_a_cold_start_that_misses_lock_is_reported_as_a_miss(monkeypatch, tmp_path, code, text, expected):
    result = types.SimpleNamespace(returncode=code, stdout=text)
    monkeypatch.setattr(txclk_model.subprocess, "run", lambda *args, **kwargs: result)
    corner = types.SimpleNamespace(folder=tmp_path, name="ss")
    assert txclk_model.cold_start(StubParams(), corner) == expected


def test_a_cold_start_that_cannot_run_fails(monkeypatch, tmp_path):
    result = types.SimpleNamespace(returncode=1, stdout="cold start could not run; see log.txt\n")
    monkeypatch.setattr(txclk_model.subprocess, "run", lambda *args, **kwargs: result)
    corner = types.SimpleNamespace(folder=tmp_path, name="ss")
    with pytest.raises(txclk_model.BenchError, match="printed no lock_time_us"):
        txclk_model.cold_start(StubParams(), corner)


def test_the_jitter_point_from_ring_and_window_matches_the_full_model():
    params = straight_params(slopes=(0.16, 0.12))
    ring = {"rows": params.band_freq_hz}
    window = {"vctrl_low_v": params.vctrl_low_v, "vctrl_high_v": params.vctrl_high_v}
    band, vctrl, kappa, frequency = txclk_model.jitter_point(ring, window)
    assert (band, vctrl, kappa) == pll_model.operating_point(params, txclk_model.N_JITTER)
    # the point locks the ring at N times the reference
    assert frequency == pytest.approx(18.25 * 50e6, abs=1e3)


def test_a_noise_run_at_another_point_fails_the_jitter():
    params = straight_params()
    band, vctrl, _ = pll_model.operating_point(params, txclk_model.N_JITTER)
    measurements = types.SimpleNamespace(pump={"reset_s": 200e-12})
    with pytest.raises(BenchError, match="the noise ran at band"):
        txclk_model.jitter(params, measurements, None, (band + 1, vctrl), {})
