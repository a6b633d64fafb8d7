"""Sampled loop model against known answers"""

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from model import pll_model as model

F_REF = 50e6
KAPPA = 0.15
GRID = [0.40, 0.85, 1.30]
N = 18.25
STEP = 300e-12
F_OUT = N * F_REF
OFFSETS = np.array([1e3, 1e4, 1e5, 1e6, 5e6, 1e7, 2e7])


def icp_for(loop_gain):
    """Pump gain for a loop gain Icp·κ·f_ref in A/(V·s)."""
    return loop_gain / (KAPPA * F_REF)


def make_params(loop_gain=3700.0, **changes):
    """One band with constant κ, centred on 912.5 MHz at 0.85 V."""
    centre = N * F_REF
    bands = [None] * 16
    bands[8] = [centre * math.exp(KAPPA * (v - 0.85)) for v in GRID]
    values = dict(
        source="test set: one band of constant κ, stated values",
        vdd_v=1.8, f_ref_hz=F_REF, band_vctrl_v=GRID, band_freq_hz=bands,
        icp_a=icp_for(loop_gain), pump_curve=None,
        r_ohm=2.5e3, c1_f=250e-12, c2_f=11e-12,
        dtc_offset_s=1.285e-9, dtc_lsb_s=2.518e-12, dtc_inl_s=None,
        sampler_offset_s=0.0, sampler_noise_s=0.0, trim_lsb_s=1.9e-12,
        vctrl_low_v=0.45, vctrl_high_v=1.25, vctrl_preset_v=0.85,
    )
    values.update(changes)
    return model.Params(**values)


def banded_params(loop_gain=3700.0, **changes):
    """Sixteen bands 5.4 % apart of constant κ, band 8 at 912.5 MHz at 0.85 V."""
    bands = [[F_OUT * 1.054 ** (b - 8) * math.exp(KAPPA * (v - 0.85)) for v in GRID] for b in range(16)]
    return make_params(loop_gain, band_freq_hz=bands, **changes)


def lock_schedule(params, n_int, frac, count, gain=None):
    moduli, residues, complements = model.accumulator(n_int, frac, count)
    gain = round(model.ideal_gain(params, n_int + frac / 65536)) if gain is None else gain
    return moduli, residues, [model.dtc_code(gain, c) for c in complements]


def step_errors(params, count=11):
    """A 300 ps reference step at edge 1, started in lock at N = 18.25."""
    moduli, _, codes = lock_schedule(params, 18, 1 << 14, count)
    vctrl = model.lock_voltage(params, 8, N * F_REF)
    shifts = [0.0] + [-STEP] * (count - 1)
    return model.run_edges(params, moduli, codes, shifts, 0.0, 8, vctrl)


# Parameters

def test_params_round_trip(tmp_path):
    params = make_params(dtc_inl_s=[1e-12 * math.sin(k / 100) for k in range(1024)])
    path = tmp_path / "params.json"
    params.to_json(path)
    again = model.Params.from_json(path)
    assert again == params
    print("round trip kept every field")


def test_params_refuse_a_missing_field(tmp_path):
    path = tmp_path / "params.json"
    make_params().to_json(path)
    data = json.loads(path.read_text())
    del data["icp_a"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.from_json(path)


def test_params_refuse_garbled_values():
    with pytest.raises(model.ModelError):
        make_params(c1_f=-250e-12)
    with pytest.raises(model.ModelError):
        make_params(band_vctrl_v=[0.85, 0.40, 1.30])
    with pytest.raises(model.ModelError):
        make_params(dtc_inl_s=[0.0] * 1000)
    with pytest.raises(model.ModelError):
        make_params(band_freq_hz=[None] * 16)


def test_unmeasured_band_is_refused():
    with pytest.raises(model.ModelError):
        model.Loop(make_params(), 3, 0.85)


def test_json_takes_numpy_values(tmp_path):
    params = make_params(dtc_inl_s=np.zeros(1024), icp_a=np.float64(4.9e-4))
    path = tmp_path / "params.json"
    params.to_json(path)
    again = model.Params.from_json(path)
    assert again.dtc_inl_s == [0.0] * 1024
    assert again.icp_a == 4.9e-4


# Linear sampled loop

@pytest.mark.parametrize("loop_gain, bandwidth", [(3000.0, 1.687e6), (3700.0, 2.098e6)])
def test_sampled_bandwidth_known_answer(loop_gain, bandwidth):
    """Impulse-invariant loop with R 2.5 kΩ, C1 250 pF, C2 11 pF at 50 MHz."""
    found, peaking = model.bandwidth_peaking(make_params(loop_gain), N, KAPPA)
    print(f"gain {loop_gain:.0f} A/(V·s): {found / 1e6:.3f} MHz, {peaking:.2f} dB")
    assert found == pytest.approx(bandwidth, abs=0.02e6)
    assert 0.9 < peaking < 1.5


def test_bandwidth_follows_every_gain_term():
    """Doubling the pump, κ or halving C1 and C2 each moves the bandwidth far outside 2 %."""
    base, _ = model.bandwidth_peaking(make_params(), N, KAPPA)
    assert model.bandwidth_peaking(make_params(), N, 2 * KAPPA)[0] > 1.4 * base
    assert model.bandwidth_peaking(make_params(7400.0), N, KAPPA)[0] > 1.4 * base
    assert model.bandwidth_peaking(make_params(r_ohm=1.25e3), N, KAPPA)[0] < 0.8 * base


def test_bandwidth_refuses_nonsense():
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(make_params(), 25.0, KAPPA)
    with pytest.raises(model.ModelError):
        model.bandwidth_peaking(make_params(), N, -KAPPA)


def test_open_loop_margins():
    """At 3700 A/(V·s) the sampled loop crosses unity at about 1.40 MHz with about 66° margin."""
    unity, margin = model.open_loop_margins(make_params(), KAPPA)
    print(f"unity gain at {unity / 1e6:.3f} MHz, margin {margin:.1f}°")
    assert unity == pytest.approx(1.402e6, abs=0.01e6)
    assert margin == pytest.approx(66.1, abs=0.5)
    assert model.open_loop_margins(make_params(1850.0), KAPPA)[0] < 0.6 * unity


# Behavioural loop, one edge at a time

def test_pump_charge_goes_up_for_a_late_divider():
    params = make_params()
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    loop = model.Loop(params, 8, vctrl)
    loop.align(0.0, 18, 500)
    first = loop.edge(18, 500)
    second = loop.edge(18, 500, ref_shift_s=-STEP)

    # ref_dly 300 ps early: div late, early asserted, vctrl up by Icp·300 ps over C2
    # The up pulse speeds the ring before div arrives, by κ times the pulse's voltage area.
    expected = params.icp_a * STEP / params.c2_f * math.exp(-STEP / 2 / params.tau_s)
    kappa = model.kappa_per_v(params, 8, vctrl)
    print(f"error {second.phase_error_s * 1e12:.2f} ps, vctrl step {(second.vctrl_v - vctrl) * 1e3:.2f} mV")
    assert first.phase_error_s == pytest.approx(0.0, abs=0.01e-12)
    assert second.phase_error_s == pytest.approx(STEP - kappa * expected * STEP / 2, abs=0.02e-12)
    assert second.early
    assert second.vctrl_v - vctrl == pytest.approx(expected, rel=0.03)


def test_pump_charge_goes_down_for_an_early_divider():
    params = make_params()
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    loop = model.Loop(params, 8, vctrl)
    loop.align(0.0, 18, 500)
    loop.edge(18, 500)
    edge = loop.edge(18, 500, ref_shift_s=+STEP)
    assert edge.phase_error_s == pytest.approx(-STEP, abs=0.1e-12)
    assert not edge.early
    assert vctrl - edge.vctrl_v == pytest.approx(params.icp_a * STEP / params.c2_f, rel=0.03)


def test_slow_ring_makes_the_divider_late():
    """Pump off, ring 1000 ppm slow: each division cycle of 18 ends 18·T_vco·1e-3 later."""
    params = make_params()
    target = 18 * F_REF
    loop = model.Loop(params, 8, model.lock_voltage(params, 8, target * (1 - 1e-3)))
    loop.align(0.0, 18, 500)
    errors = [loop.edge(18, 500, pump_on=False).phase_error_s for _ in range(5)]
    per_cycle = 18 / (target * (1 - 1e-3)) - 1 / F_REF
    assert np.diff(errors) == pytest.approx([per_cycle] * 4, abs=1e-15)
    assert per_cycle > 0


def test_division_cycle_lasts_modulus_periods():
    params = make_params()
    loop = model.Loop(params, 8, 0.85)
    loop.edge(18, 500, pump_on=False)
    edge = loop.edge(17, 500, pump_on=False)
    assert edge.div_period_s == pytest.approx(17 / (N * F_REF), abs=1e-15)
    assert edge.vco_hz == pytest.approx(N * F_REF, rel=1e-9)


def test_dtc_code_delays_ref_dly():
    """One DTC code more makes the error one LSB smaller."""
    params = make_params()
    errors = []
    for code in (500, 600):
        loop = model.Loop(params, 8, model.lock_voltage(params, 8, 18 * F_REF))
        loop.align(0.0, 18, 500)
        errors.append(loop.edge(18, code, pump_on=False).phase_error_s)
    assert errors[0] - errors[1] == pytest.approx(100 * params.dtc_lsb_s, abs=1e-15)


def test_sampler_offset_and_trim():
    """An offset of +5 ps reports early at −4 ps; three trim codes (5.7 ps) cancel it."""
    params = make_params(sampler_offset_s=5e-12)
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    results = {}
    for trim in (32, 35):
        loop = model.Loop(params, 8, vctrl)
        loop.align(-4e-12, 18, 500)
        results[trim] = loop.edge(18, 500, trim=trim, pump_on=False).early
    assert results == {32: True, 35: False}


def test_sampler_noise_is_seeded():
    params = make_params(sampler_noise_s=2e-12)
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    runs = []
    for seed in (1, 1, 2):
        loop = model.Loop(params, 8, vctrl, seed=seed)
        loop.align(0.0, 18, 500)
        runs.append([loop.edge(18, 500, pump_on=False).early for _ in range(64)])
    assert runs[0] == runs[1]
    assert runs[0] != runs[2]
    assert 16 < sum(runs[0]) < 48


def test_comparators_and_preset():
    params = make_params()
    loop = model.Loop(params, 8, 0.85)
    loop.preset(0.30)
    edge = loop.edge(16, 0, pump_on=False)
    assert edge.vctrl_low and not edge.vctrl_high
    assert edge.vctrl_v == pytest.approx(0.30, abs=1e-9)
    loop.preset(1.40)
    edge = loop.edge(20, 0, pump_on=False)
    assert edge.vctrl_high and not edge.vctrl_low


def test_pump_curve_replaces_linear_gain():
    """A curve with half the slope for up pulses gives half the up charge."""
    params = make_params()
    curve = [[-1e-9, -params.icp_a * 1e-9], [0.0, 0.0], [1e-9, 0.5 * params.icp_a * 1e-9]]
    halved = make_params(pump_curve=curve)
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    steps = []
    for case in (params, halved):
        loop = model.Loop(case, 8, vctrl)
        loop.align(STEP, 18, 500)
        steps.append(loop.edge(18, 500).vctrl_v - vctrl)
    assert steps[1] == pytest.approx(0.5 * steps[0], rel=0.01)


def test_edge_refuses_bad_inputs():
    loop = model.Loop(make_params(), 8, 0.85)
    with pytest.raises(model.ModelError):
        loop.edge(21, 0)
    with pytest.raises(model.ModelError):
        loop.edge(18, 1024)
    with pytest.raises(model.ModelError):
        loop.edge(18, 0, trim=64)


def test_cycle_gives_what_edge_gives():
    """The calibration's short cycle and the full edge run the same loop, pump curve, lag and
    sampler noise included, to the last bit."""
    curve = [[-100e-12, -5.6e-14], [-10e-12, -5.2e-15], [0.0, 1e-17], [10e-12, 5.9e-15], [100e-12, 5.1e-14]]
    params = make_params(pump_curve=curve, ring_lag_s=18e-9, sampler_noise_s=0.5e-12)
    moduli, _, codes = lock_schedule(params, 18, 1 << 14, 200)
    vctrl = model.lock_voltage(params, 8, N * F_REF)
    loops = [model.Loop(params, 8, vctrl, seed=3) for _ in range(2)]
    for loop in loops:
        loop.align(40e-12, moduli[0], codes[0])
    for k, (modulus, code) in enumerate(zip(moduli, codes)):
        shift = 80e-12 if k == 5 else 0.0
        edge = loops[0].edge(int(modulus), code, trim=30 + k % 5, ref_shift_s=shift)
        assert loops[1].cycle(int(modulus), code, trim=30 + k % 5, ref_shift_s=shift) == (
            edge.phase_error_s, edge.early, edge.div_period_s)
    assert loops[0].vctrl_v == loops[1].vctrl_v


def test_start_charge_moves_vctrl_and_the_next_edges():
    """100 fC on C2 at the start raises vctrl by 100 fC / 11 pF and makes the divider early."""
    params = make_params()
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    loop = model.Loop(params, 8, vctrl)
    loop.inject(100e-15)
    assert loop.vctrl_v - vctrl == pytest.approx(100e-15 / 11e-12, rel=1e-9)
    errors = model.run_edges(params, [18] * 4, [500] * 4, 0.0, 0.0, 8, vctrl, start_charge_c=100e-15)
    assert errors[1] < -1e-12


# Step responses

def linear_step(params, kappa, count):
    """Error 1 − H(z) acting on a 300 ps reference step at edge 1."""
    numerator, denominator, total = model.closed_loop_polynomials(params, kappa)
    step = np.array([0.0] + [STEP] * (count - 1))
    return signal.lfilter(denominator, total, step)


def test_run_edges_matches_the_linear_step_response():
    params = make_params()
    count = 40
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    errors = model.run_edges(params, [18] * count, [500] * count, [0.0] + [-STEP] * (count - 1), 0.0, 8, vctrl)
    expected = linear_step(params, model.kappa_per_v(params, 8, vctrl), count)
    worst = np.max(np.abs(errors - expected))
    print(f"largest difference from the linear step {worst * 1e12:.3f} ps")
    assert worst < 0.5e-12

    # first correction K·(T/Ctot + A·(1 − p)) = 7.4e-5·(76.6 + 1220.2 Ω)
    assert errors[1] == pytest.approx(STEP, abs=0.5e-12)
    assert errors[2] == pytest.approx(STEP * (1 - 0.0960), abs=1e-12)


def test_fractional_lock_stays_within_quantisation():
    """At N = 18.25 with the ideal gain the DTC leaves only its own rounding, under one LSB."""
    params = make_params()
    moduli, _, codes = lock_schedule(params, 18, 1 << 14, 80)
    errors = model.run_edges(params, moduli, codes, 0.0, 0.0, 8, model.lock_voltage(params, 8, N * F_REF))
    assert np.max(np.abs(errors)) < params.dtc_lsb_s


@pytest.mark.parametrize("scale", [1.5, 0.67])
def test_step_error_measure_sees_loop_gain(scale):
    """The step error of a model at another loop gain reads about 30 %."""
    nominal = step_errors(make_params())
    other = step_errors(make_params(3700.0 * scale))
    share = np.sqrt(np.mean((other[1:] - nominal[1:]) ** 2)) / np.sqrt(np.mean(nominal[1:] ** 2))
    print(f"×{scale}: step error {share * 100:.1f} %")
    assert 0.22 < share < 0.40


def frequency_step_edges(params):
    """Per-edge error of the time-domain and the linear loop for N from 18.25 to 18.3125 at edge 1."""
    gain = round(model.ideal_gain(params, N))
    first, residues, first_complements = model.accumulator(18, 1 << 14, 1)
    later, _, later_complements = model.accumulator(18, 0x5000, 40, phase=int(residues[-1]))
    moduli = list(first) + list(later)
    codes = [model.dtc_code(gain, c) for c in list(first_complements) + list(later_complements)]
    vctrl = model.lock_voltage(params, 8, N * F_REF)
    errors = model.run_edges(params, moduli, codes, 0.0, 0.0, 8, vctrl)
    expected = model.linear_edges(params, model.kappa_per_v(params, 8, vctrl), moduli, codes, 0.0, 0.0, N * F_REF)
    return errors, expected


def test_frequency_step_matches_the_linear_loop():
    """N from 18.25 to 18.3125 at edge 1 with G set for 18.25, on a ring linear in vctrl.

    The linear loop holds the ring's period fixed in the quantisation residue, which leaves
    under 3 ps of a 327 ps response.
    """
    bands = [None] * 16
    bands[8] = [N * F_REF * (1 + KAPPA * (v - 0.85)) for v in GRID]
    params = make_params(band_freq_hz=bands)
    errors, expected = frequency_step_edges(params)
    print(f"peak {errors.max() * 1e12:.1f} ps, largest difference {np.max(np.abs(errors - expected)) * 1e12:.2f} ps")
    assert errors.max() == pytest.approx(327e-12, abs=3e-12)
    assert np.max(np.abs(errors - expected)) < 3e-12


def test_linear_edges_of_a_phase_step():
    params = make_params()
    count = 30
    shifts = [0.0] + [-STEP] * (count - 1)
    found = model.linear_edges(params, KAPPA, [18] * count, [500] * count, shifts, 0.0, 18 * F_REF)
    assert np.max(np.abs(found - linear_step(params, KAPPA, count))) < 1e-15


# Noise transfers and jitter

def test_flat_phase_noise_integrates_to_known_jitter():
    """1e-12 rad²/Hz from 10 kHz to 25 MHz at 912.5 MHz is 0.8719 ps rms."""
    offsets = np.array([1e3, 1e5, 1e8])
    jitter = model.integrated_jitter_s(offsets, np.full(3, 1e-12), F_OUT)
    print(f"flat: {jitter * 1e12:.4f} ps")
    assert jitter == pytest.approx(0.8719e-12, abs=0.0005e-12)


def test_sloped_phase_noise_integrates_exactly():
    """1e-2/f² rad²/Hz integrates to 1e-2·(1/10 kHz − 1/25 MHz) on a coarse grid."""
    offsets = np.array([1e3, 3e4, 1e6, 1e8])
    jitter = model.integrated_jitter_s(offsets, 1e-2 / offsets ** 2, F_OUT)
    expected = math.sqrt(1e-2 * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * F_OUT)
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.17438e-12, abs=0.0001e-12)


def test_jitter_refuses_short_or_garbled_spectra():
    offsets = np.array([1e4, 1e6, 2e7])
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(offsets, np.full(3, 1e-12), F_OUT)
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(offsets[::-1], np.full(3, 1e-12), F_OUT, lo=2e4, hi=1e7)
    with pytest.raises(model.ModelError):
        model.integrated_jitter_s(offsets, np.array([1e-12, np.nan, 1e-12]), F_OUT, lo=2e4, hi=1e7)


def test_dbc_to_phase_psd():
    assert model.phase_psd_from_dbc(-100.0) == pytest.approx(2e-10, rel=1e-12)


def test_white_edge_noise_psd_holds_its_variance():
    """2·σ²/f_ref over 0 to f_ref/2 integrates back to σ²."""
    psd = model.white_edge_psd(2e-12, F_REF)
    assert psd * F_REF / 2 == pytest.approx(4e-24, rel=1e-12)


def test_jitter_by_source_adds_powers():
    offsets = model.offset_grid()
    sources = {"flat": np.full(offsets.shape, 1e-12), "sloped": 1e-2 / offsets ** 2}
    jitter = model.jitter_by_source(offsets, sources, F_OUT)
    assert jitter["flat"] == pytest.approx(0.8719e-12, abs=0.0005e-12)
    assert jitter["sloped"] == pytest.approx(0.17438e-12, abs=0.0001e-12)
    assert jitter["total"] == pytest.approx(math.hypot(jitter["flat"], jitter["sloped"]), rel=1e-6)
    with pytest.raises(model.ModelError):
        model.jitter_by_source(offsets, {}, F_OUT)


def test_reference_and_ring_transfers_add_to_one():
    closed, error = model.loop_transfers(make_params(), KAPPA, OFFSETS)
    assert np.max(np.abs(closed + error - 1)) < 1e-12
    assert abs(closed[0]) == pytest.approx(1.0, abs=1e-4)
    assert abs(error[0]) < 1e-4
    assert abs(closed[-1]) < 0.1


def test_reference_noise_reaches_the_output_in_band():
    """Time noise of 1e-24 s²/Hz at 1 kHz gives (2π·912.5 MHz)²·1e-24 rad²/Hz."""
    psd = model.reference_noise_to_phase(make_params(), N, KAPPA, [1e3], [1e-24])
    assert psd[0] == pytest.approx((2 * math.pi * F_OUT) ** 2 * 1e-24, rel=1e-3)


def test_pump_noise_in_band_reads_as_a_time_error():
    """In band, a current noise i is a time error i/(Icp·f_ref) at the detector."""
    params = make_params()
    psd = model.pump_noise_to_phase(params, N, KAPPA, [1e3], [1e-22])
    expected = (2 * math.pi * F_OUT) ** 2 * 1e-22 / (params.icp_a * F_REF) ** 2
    assert psd[0] == pytest.approx(expected, rel=1e-3)


def test_ring_feed_noise_free_running_level():
    """9.8 pA/√Hz at 6.41e12 Hz/A gives 3.946e-9 rad²/Hz free-running at 1 MHz."""
    params = make_params()
    through = model.tuning_noise_to_phase(params, KAPPA, [1e6], [9.8e-12 ** 2], 6.41e12)
    _, error = model.loop_transfers(params, KAPPA, [1e6])
    assert through[0] / abs(error[0]) ** 2 == pytest.approx(3.946e-9, rel=1e-3)


def test_resistor_noise_above_its_corner_is_4kt_over_r():
    params = make_params()
    resistor = model.resistor_noise_to_phase(params, N, KAPPA, [2e7])
    current = model.pump_noise_to_phase(params, N, KAPPA, [2e7], [4 * 1.380649e-23 * 300 / params.r_ohm])
    assert resistor[0] == pytest.approx(current[0], rel=0.01)


def locked_output_rms(params, disturb, count=20000, seed=7):
    """RMS output time error of the behavioural loop at N = 18 under a per-cycle disturbance."""
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    loop = model.Loop(params, 8, vctrl)
    loop.align(0.0, 18, 500)
    random = np.random.default_rng(seed)
    periods = np.array([disturb(loop, random) for _ in range(count)])
    output = np.cumsum(periods[1:] - 1 / F_REF)[500:]
    return np.std(output), model.kappa_per_v(params, 8, vctrl)


def predicted_rms(params, phase_psd):
    offsets = np.logspace(math.log10(F_REF / 80000), math.log10(F_REF / 2), 400)
    return model.integrated_jitter_s(offsets, phase_psd(offsets), 18 * F_REF, lo=offsets[0], hi=F_REF / 2)


def test_reference_noise_transfer_agrees_with_the_loop():
    """1 ps rms white on every reference edge: the loop's output rms matches |H|²·2σ²/f_ref."""
    params = make_params()

    def disturb(loop, random):
        return loop.edge(18, 500, ref_shift_s=1e-12 * random.standard_normal()).div_period_s

    found, kappa = locked_output_rms(params, disturb)
    expected = predicted_rms(params, lambda f: model.reference_noise_to_phase(
        params, 18, kappa, f, np.full(f.shape, model.white_edge_psd(1e-12, F_REF))))
    print(f"reference noise: loop {found * 1e15:.1f} fs, transfer {expected * 1e15:.1f} fs")
    assert found == pytest.approx(expected, rel=0.06)


def test_pump_noise_transfer_agrees_with_the_loop():
    """A white 1e-22 A²/Hz current as a random charge each cycle, σ² = (S/2)·T."""
    params = make_params()
    charge = math.sqrt(1e-22 / 2 / F_REF)

    def disturb(loop, random):
        period = loop.edge(18, 500).div_period_s
        loop.inject(charge * random.standard_normal())
        return period

    found, kappa = locked_output_rms(params, disturb)
    expected = predicted_rms(params, lambda f: model.pump_noise_to_phase(params, 18, kappa, f, np.full(f.shape, 1e-22)))
    print(f"pump noise: loop {found * 1e15:.1f} fs, transfer {expected * 1e15:.1f} fs")
    assert found == pytest.approx(expected, rel=0.06)


# Ripple jitter

def test_ripple_through_the_ring():
    """0.05 % pp pushing for 20 mVpp at 912.5 MHz is 7.958 ps pp before the loop's 1 − H."""
    params = banded_params()
    pushing = 0.0005 * F_OUT / 0.02
    _, error = model.loop_transfers(params, KAPPA, [10e6])
    jitter = model.ripple_jitter_pp_s(params, N, pushing, 0.0, 0.0, kappa_per_v=KAPPA)
    assert jitter / abs(error[0]) == pytest.approx(7.958e-12, abs=0.005e-12)


def test_ripple_through_the_dtc():
    """1 ps/mV on the DTC is 20 ps pp at the reference, times |H(10 MHz)| at the output."""
    params = banded_params()
    closed, _ = model.loop_transfers(params, KAPPA, [10e6])
    jitter = model.ripple_jitter_pp_s(params, N, 0.0, -1e-9, 0.0, kappa_per_v=KAPPA)
    assert jitter == pytest.approx(20e-12 * abs(closed[0]), rel=1e-9)
    assert 0.06 < abs(closed[0]) < 0.10


def test_ripple_after_the_loop_is_unfiltered():
    """0.15 ps/mV in the output buffer is 3 ps pp for 20 mVpp whatever the loop does."""
    jitter = model.ripple_jitter_pp_s(banded_params(), N, 0.0, 0.0, 0.0, buffer_delay_s_per_v=0.15e-9)
    assert jitter == pytest.approx(3e-12, rel=1e-9)


def test_ripple_paths_add_in_magnitude():
    params = banded_params()
    parts = [model.ripple_jitter_pp_s(params, N, *gains) for gains in
             [(2e7, 0, 0), (0, 1e-9, 0), (0, 0, 1e-6)]]
    total = model.ripple_jitter_pp_s(params, N, -2e7, 1e-9, -1e-6)
    assert total == pytest.approx(sum(parts), rel=1e-9)
    assert min(parts) > 0


# Calibration

def test_error_filter_matches_the_loop():
    """The fixed-point filter's impulse response follows 1 − H(z) within its rounding."""
    params = make_params()
    _, denominator, total = model.closed_loop_polynomials(params, 1.0, icp_a=model.NOMINAL_LOOP_GAIN / F_REF)
    impulse = np.zeros(200)
    impulse[0] = 1 << 14
    expected = signal.lfilter(denominator, total, impulse)
    error_filter = model.ErrorFilter(params)
    found = np.array([error_filter.step(int(x)) for x in impulse])
    assert np.max(np.abs(found - expected)) < 4


def test_error_filter_rejects_a_constant():
    error_filter = model.ErrorFilter(make_params())
    outputs = [error_filter.step(12345) for _ in range(400)]
    assert outputs[0] == 12345
    assert outputs[-50:] == [0] * 50


def test_error_filter_keeps_the_design_values():
    """A corner with R 20 % high still gets the filter built from 2.5 kΩ, 250 pF and 11 pF."""
    nominal = model.ErrorFilter(make_params())
    corner = model.ErrorFilter(make_params(r_ohm=3.0e3, c1_f=230e-12))
    assert (corner.pole, corner.feedback) == (nominal.pole, nominal.feedback)


def test_logic_error_filter_rejects_a_constant():
    error_filter = model.LogicErrorFilter()
    outputs = [error_filter.step(20000) for _ in range(2000)]
    assert outputs[0] == 20000
    assert max(abs(x) for x in outputs[-100:]) <= 1


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_gain_loop_converges(scale):
    """From ±20 % at N = 18.25 G settles within 0.5 % of the best fit."""
    params = banded_params(sampler_noise_s=0.5e-12)
    best = model.best_gain(params, N)
    run = model.Calibration(params, 18, 1 << 14, round(scale * best))
    run.run(3000)
    print(f"×{scale}: G {run.gain:.2f} against {best:.2f}")
    assert run.gain_error_pct(500) == pytest.approx(0.0, abs=0.5)
    assert not run.gain_end


def test_gain_loop_converges_with_the_logic_filter():
    params = banded_params(sampler_noise_s=0.5e-12)
    best = model.best_gain(params, N)
    run = model.Calibration(params, 18, 1 << 14, round(0.8 * best), error_filter="logic")
    run.run(3000)
    assert run.gain_error_pct(500) == pytest.approx(0.0, abs=0.5)
    with pytest.raises(model.ModelError):
        model.Calibration(params, 18, 1 << 14, 1741, error_filter="plain")


@pytest.mark.parametrize("scale", [0.5, 1.8])
def test_gain_loop_reaches_the_corner_spread(scale):
    """From ×0.5 and ×1.8 of the best G at N = 18.25, with 1 ps of sampler noise."""
    params = banded_params(sampler_noise_s=1e-12)
    run = model.Calibration(params, 18, 1 << 14, round(scale * model.best_gain(params, N)))
    cycles = run.settle()
    print(f"×{scale}: settled after {cycles} cycles, G error {run.gain_error_pct(1024):.3f} %")
    assert cycles is not None and cycles < 20000
    assert abs(run.gain_error_pct(1024)) < 0.5


def test_gain_holds_at_an_integer_ratio():
    """At N = 20 with sampler noise and a 20 ps offset, G stays within one code."""
    params = banded_params(sampler_noise_s=1e-12, sampler_offset_s=20e-12)
    run = model.Calibration(params, 20, 0, 1741)
    run.run(4000)
    assert max(abs(g - 1741) for g in run.gains) <= 1
    assert run.trim >= 32 + 8


def test_offset_loop_cancels_the_sampler_offset():
    """A +10 ps offset needs about 10/1.9 ≈ 5 trim codes up."""
    params = banded_params(sampler_noise_s=0.5e-12, sampler_offset_s=10e-12)
    run = model.Calibration(params, 18, 1 << 14, 1741, gain_loop=False)
    run.run(2000)
    assert np.mean(run.trims[-500:]) == pytest.approx(32 + 10 / 1.9, abs=1.0)


def logic_params(corner):
    return model.Params.from_json(Path(__file__).resolve().parent / "cases" / f"logic_params_{corner}.json")


def geared(params, n_int, frac, gain, **changes):
    return model.Calibration(params, n_int, frac, gain, **{**model.LOGIC_CALIBRATION, **changes})


def test_gears_drop_on_a_balanced_window():
    """A window of 64 moves with a net of 16 drops a gear; a net of 18 keeps it."""
    run = geared(banded_params(), 18, 1 << 14, 1741)
    for ups in (41, 40):
        for k in range(64):
            run._count_move(k < ups, k)
    assert run.gear == 3
    for k in range(64):
        run._count_move(k < 32, k)
    assert run.gear == 2


def test_geared_step_is_capped_at_four_codes():
    """The gear lifts the step to at most 2^10 (four codes); a larger programmed step stays."""
    assert [model.geared_shift(6, gear) for gear in (4, 3, 0)] == [10, 9, 6]
    assert [model.geared_shift(8, gear) for gear in (4, 2, 1, 0)] == [10, 10, 9, 8]
    assert [model.geared_shift(11, gear) for gear in (4, 0)] == [11, 11]
    run = geared(banded_params(), 18, 1 << 14, 1741, step_shift=8)
    run.run(400)
    moves = np.abs(np.diff(run.gains))
    assert moves.max() == pytest.approx(4.0, abs=1e-9)


def test_one_window_rule_needs_a_small_net():
    """With one window, a net of 8 in 64 moves sets settled and a net of 10 clears it."""
    run = geared(banded_params(), 18, 1 << 14, 1741, gears=0, settle_net=8, settle_windows=1)
    for ups, expected in ((36, True), (37, False), (28, True), (27, False)):
        for k in range(64):
            run._count_move(k < ups, k)
        assert run.settled is expected, ups


def feed_windows(run, nets):
    for net in nets:
        ups = (64 + net) // 2
        for k in range(64):
            run._count_move(k < ups, k)


@pytest.mark.parametrize("nets, expected", [
    ([0] * 7, False),
    ([0] * 8, True),
    ([4] * 6 + [0, 0], True),
    ([4] * 6 + [2, 0], False),
    ([0, 2] + [4] * 6, False),
    ([-4] * 6 + [0, 0], True),
    ([-4] * 6 + [-2, 0], False),
    ([40, -40, 30, -30, 20, -20, 10, -10], True),
    ([20] + [0] * 7 + [26], False),
    ([26] + [0] * 7 + [-2], True),
])
def test_settled_rule_sums_the_last_eight_windows(nets, expected):
    """The logic's rule: |net| of the last 8 windows of 64 moves at most 24, judged once 8 are in."""
    run = geared(banded_params(), 18, 1 << 14, 1741, gears=0)
    feed_windows(run, nets)
    print(f"nets {nets}: kept {run.window_nets}, settled {run.settled}")
    assert run.settled is expected


def fit_params(corner):
    return model.Params.from_json(Path(__file__).resolve().parent / "cases" / f"logic_params_fit_{corner}.json")


ONE_WINDOW_UNDITHERED = {**model.LOGIC_CALIBRATION, "trim_dither": False, "settle_net": 8, "settle_windows": 1}


def test_dither_generator_steps():
    """x^23 + x^18 + 1 shifts left and feeds back bits 22 and 17."""
    assert model.dither_step((1 << 23) - 1) == (1 << 23) - 2
    assert model.dither_step(1 << 22) == 1
    assert model.dither_step(1 << 17) == (1 << 18) | 1
    assert model.dither_step(1) == 2
    assert model.dither_step((1 << 22) | (1 << 17)) == 1 << 18


def test_trim_dither_is_one_code_triangular():
    """Trim 32 reads 31, 32 and 33 a quarter, a half and a quarter of the time; the ends clip."""
    run = geared(banded_params(), 18, 1 << 14, 1741)
    values = [run._dithered_trim() for _ in range(8192)]
    shares = {code: values.count(code) / len(values) for code in (31, 32, 33)}
    print(f"shares {shares}")
    assert set(values) == {31, 32, 33}
    assert shares[31] == pytest.approx(0.25, abs=0.02)
    assert shares[32] == pytest.approx(0.50, abs=0.02)
    assert shares[33] == pytest.approx(0.25, abs=0.02)
    run.trim = 0
    assert {run._dithered_trim() for _ in range(64)} == {0, 1}
    run.trim = 63
    assert {run._dithered_trim() for _ in range(64)} == {62, 63}


def test_trim_dither_only_while_a_loop_runs():
    plain = geared(banded_params(), 18, 1 << 14, 1741, trim_dither=False)
    held = geared(banded_params(), 18, 1 << 14, 1741, gain_loop=False, offset_loop=False)
    assert {plain._dithered_trim() for _ in range(256)} == {32}
    assert {held._dithered_trim() for _ in range(256)} == {32}


def test_undithered_gain_stalls_on_the_tt_fit():
    """Without dither the sampler follows its trim steps and G rests 1.5 % low at N = 19 + 1/512."""
    params = fit_params("tt")
    stalled = model.spur(params, 19, 128, model.DEFAULT_PRESET_GAIN, lms=True, **ONE_WINDOW_UNDITHERED)
    dithered = model.spur(params, 19, 128, model.DEFAULT_PRESET_GAIN, lms=True, **model.LOGIC_CALIBRATION)
    print(f"undithered {stalled.gain_error_pct:+.3f} % ({stalled.dbc:.1f} dBc), "
          f"dithered {dithered.gain_error_pct:+.3f} % ({dithered.dbc:.1f} dBc)")
    assert stalled.gain_error_pct < -1.0
    assert abs(dithered.gain_error_pct) < 0.3
    assert dithered.dbc < stalled.dbc - 10.0


def test_one_window_rule_misses_a_limit_cycle_on_the_tt_fit():
    """At N = 16 + 592/65536 undithered windows never settle; the logic's settings settle."""
    params = fit_params("tt")
    with pytest.raises(model.ModelError, match="settle"):
        model.spur(params, 16, 592, model.DEFAULT_PRESET_GAIN, lms=True, longest=32768, **ONE_WINDOW_UNDITHERED)
    result = model.spur(params, 16, 592, model.DEFAULT_PRESET_GAIN, lms=True, **model.LOGIC_CALIBRATION)
    print(f"settled after {result.settle_edges} cycles, G error {result.gain_error_pct:+.3f} %")
    assert abs(result.gain_error_pct) < 0.3


@pytest.mark.parametrize("source, scale", [("banded", 1.036), ("banded", 0.964), ("tt", 1.036), ("tt", 0.964)])
def test_settled_rule_fails_a_slow_walk(source, scale):
    """From 3.6 % off at gear 0, N = 18 + 1023/1024: settled first comes within 1 %, where one
    dithered window of 64 moves would pass it 1.8 % or more off."""
    params = banded_params() if source == "banded" else fit_params(source)
    preset = round(scale * model.best_gain(params, 18 + 65472 / 65536))
    errors = {}
    for windows, net in ((8, 24), (1, 8)):
        run = geared(params, 18, 65472, preset, gears=0, settle_net=net, settle_windows=windows)
        while not run.settled and len(run.gains) < 40000:
            run.run(64)
        assert run.settled
        errors[windows] = run.gain_error_pct(1)
    print(f"first settled {errors[8]:+.2f} % off with 8 windows, {errors[1]:+.2f} % with one")
    assert abs(errors[8]) < 1.0
    assert abs(errors[1]) > 1.5


def test_gear_options_are_checked():
    for changes in ({"gears": 8}, {"gears": -1}, {"gear_window": 1}, {"settle_net": -1}, {"settle_windows": 0},
                    {"settle_windows": 17}):
        with pytest.raises(model.ModelError):
            geared(banded_params(), 18, 1 << 14, 1741, **changes)


def test_offset_loop_waits_while_gears_are_left():
    """With G held at gear 4 a +10 ps offset moves trim 16 times slower, except at N = 20."""
    params = banded_params(sampler_noise_s=0.5e-12, sampler_offset_s=10e-12)
    plain = model.Calibration(params, 18, 1 << 14, 1741, gain_loop=False).run(400)
    slow = geared(params, 18, 1 << 14, 1741, gain_loop=False).run(400)
    integer = geared(params, 20, 0, 1741, gain_loop=False).run(400)
    print(f"trim after 400 cycles: plain {plain.trim}, geared {slow.trim}, integer {integer.trim}")
    assert plain.trim >= 32 + 4 and integer.trim >= 32 + 4
    assert 32 <= slow.trim <= 33


@pytest.mark.parametrize("corner, n_int, frac", [("ss", 19, 62915), ("ss", 19, 65472), ("ff", 16, 64),
                                                 ("ff", 16, 65472)])
def test_gears_reach_the_corner_gain_from_the_tt_preset(corner, n_int, frac):
    """From 1741 to about 1069 at ss, N near 20, and 3205 at ff, N near 16, settled within 1 %."""
    params = logic_params(corner)
    run = geared(params, n_int, frac, model.DEFAULT_PRESET_GAIN)
    while not run.settled and len(run.gains) < 32768 and not (run.gain_end or run.trim_end):
        run.run(256)
    print(f"{corner} {n_int} + {frac}/65536: settled after {len(run.gains)} cycles, "
          f"G {run.gain:.1f} against {run.best_gain:.1f}, trim {run.trim}")
    assert run.settled and not run.gain_end and not run.trim_end
    assert abs(run.gain_error_pct(1)) < 1.0
    run.run(4096)
    assert abs(run.gain_error_pct(4096)) < 0.5


def test_settle_waits_for_gear_zero():
    """At ss and N = 19 + 1/1024, G stands still for 2048 cycles at gear 4, 16 % high; settle waits on."""
    run = geared(logic_params("ss"), 19, 64, model.DEFAULT_PRESET_GAIN, seed=2)
    run.run(1024)
    cycles = run.settle()
    print(f"settled after {cycles} cycles at gear {run.gear}, G error {run.gain_error_pct(1):.2f} %")
    assert cycles is not None and run.gear == 0 and run.settled
    assert abs(run.gain_error_pct(1)) < 1.0


def test_geared_settling_waits_for_a_slow_walk():
    """At N = 18 + 1023/1024 from the tt preset, settled is first set with G within 1 %."""
    run = geared(banded_params(), 18, 65472, model.DEFAULT_PRESET_GAIN)
    while not run.settled and len(run.gains) < 32768:
        run.run(64)
    print(f"settled after {len(run.gains)} cycles, G error {run.gain_error_pct(1):.2f} %")
    assert run.settled
    assert abs(run.gain_error_pct(1)) < 1.0


def test_settling_rule_waits_for_a_slow_walk():
    """At N = 18 + 1023/1024 the logic's rule (8 codes in 1024 cycles) passes with G 2.7 % off."""
    params = banded_params()
    loose = model.Calibration(params, 18, 65472, model.DEFAULT_PRESET_GAIN)
    loose.run(1024)
    loose.settle(window=1024, codes=8)
    strict = model.Calibration(params, 18, 65472, model.DEFAULT_PRESET_GAIN)
    strict.run(1024)
    cycles = strict.settle()
    print(f"loose rule: {loose.gain_error_pct(1) :.2f} %, strict rule: {strict.gain_error_pct(1):.2f} % after {cycles}")
    assert loose.gain_error_pct(1) > 2.0
    assert abs(strict.gain_error_pct(1)) < 0.2


# Spur

def test_spur_line_of_a_known_sinusoid():
    """1 ps peak at a line of a 1024-cycle period, 912.5 MHz out: 20·log10(π·f_out·1 ps) = −50.85 dBc."""
    k = np.arange(4096)
    output = 1e-12 * np.sin(2 * np.pi * 7 * k / 1024 + 0.4)
    frequencies, levels = model.spur_lines(output, F_REF, F_OUT, 1024, 2e6)
    worst = int(np.argmax(levels))
    print(f"line at {frequencies[worst] / 1e3:.2f} kHz, {levels[worst]:.3f} dBc")
    assert frequencies[worst] == pytest.approx(7 * F_REF / 1024, rel=1e-12)
    assert levels[worst] == pytest.approx(-50.85, abs=0.01)


@pytest.mark.parametrize("amplitudes", [(1e-12, 0.3e-12), (0.3e-12, 1e-12)])
def test_spur_lines_pick_the_largest(amplitudes):
    k = np.arange(2048)
    output = amplitudes[0] * np.sin(2 * np.pi * 3 * k / 512) + amplitudes[1] * np.sin(2 * np.pi * 10 * k / 512)
    frequencies, levels = model.spur_lines(output, F_REF, F_OUT, 512, 2e6)
    worst = int(np.argmax(levels))
    assert frequencies[worst] == pytest.approx((3 if amplitudes[0] > amplitudes[1] else 10) * F_REF / 512)
    assert levels[worst] == pytest.approx(-50.85, abs=0.01)


def test_spur_of_a_modulated_reference_through_the_loop():
    """A 2 ps sine on the reference at 390.6 kHz reads 20·log10(π·f_out·2 ps·|H|) at the output."""
    params = make_params()
    vctrl = model.lock_voltage(params, 8, 18 * F_REF)
    loop = model.Loop(params, 8, vctrl)
    loop.align(0.0, 18, 500)
    k = np.arange(1024 + 4096)
    shifts = 2e-12 * np.sin(2 * np.pi * 8 * k / 1024)
    periods = np.array([loop.edge(18, 500, ref_shift_s=shift).div_period_s for shift in shifts])
    output = np.cumsum(periods[1:] - 1 / F_REF)
    frequencies, levels = model.spur_lines(output[1023:], F_REF, 18 * F_REF, 1024, 2e6)
    closed, _ = model.loop_transfers(params, model.kappa_per_v(params, 8, vctrl), [8 * F_REF / 1024])
    expected = 20 * math.log10(math.pi * 18 * F_REF * 2e-12 * abs(closed[0]))
    worst = int(np.argmax(levels))
    print(f"{levels[worst]:.2f} dBc at {frequencies[worst] / 1e3:.1f} kHz against {expected:.2f}")
    assert frequencies[worst] == pytest.approx(8 * F_REF / 1024)
    assert levels[worst] == pytest.approx(expected, abs=0.1)


def test_spur_lines_refuse_a_short_record():
    with pytest.raises(model.ModelError):
        model.spur_lines(np.zeros(100), F_REF, F_OUT, 1024, 2e6)
    with pytest.raises(model.ModelError):
        model.spur_period(0)


def test_spur_fractions_follow_their_rule():
    fractions = model.spur_fractions()
    assert len(fractions) == 18
    assert 39 * 64 in fractions and 65536 - 39 * 64 in fractions and 1024 in fractions
    assert all(model.spur_frequency_hz(make_params(), f) < 2e6 for f in fractions)


def test_gain_error_spur_is_twenty_log_of_the_error():
    """A DTC gain 3 % low leaves a sawtooth of 3 % of T_vco, whose fundamental reads 20·log10(0.03)."""
    params = banded_params()
    n_int, frac = 18, 64
    gain = round(0.97 * model.best_gain(params, n_int + frac / 65536))
    result = model.spur(params, n_int, frac, gain)
    error = gain / model.best_gain(params, n_int + frac / 65536) - 1
    print(f"G error {error * 100:.2f} %: {result.dbc:.2f} dBc at {result.frequency_hz / 1e3:.1f} kHz")
    assert result.frequency_hz == pytest.approx(F_REF / 1024)
    assert result.dbc == pytest.approx(20 * math.log10(abs(error)), abs=0.3)
    assert result.gain_error_pct == pytest.approx(100 * error, abs=0.01)


def test_inl_bow_spur():
    """A 10 ps parabolic bow over the codes in use has a fundamental of 4·10/π² ps: −38.8 dBc at 900 MHz."""
    params = banded_params()
    n_int, frac = 18, 64
    n = n_int + frac / 65536
    gain = model.best_gain(params, n)
    top = model.dtc_code(round(gain), 65535)
    codes = np.arange(1024)
    bow = np.where(codes <= top, 4 * 10e-12 * (codes / top) * (1 - codes / top), 0.0)
    bowed = banded_params(dtc_inl_s=list(bow))
    result = model.spur(bowed, n_int, frac, round(model.best_gain(bowed, n)))
    expected = 20 * math.log10(math.pi * n * F_REF * 4 * 10e-12 / math.pi ** 2)
    print(f"bow: {result.dbc:.2f} dBc against {expected:.2f}")
    assert expected == pytest.approx(-38.8, abs=0.05)
    assert result.dbc == pytest.approx(expected, abs=0.5)


def test_gain_loop_near_an_integer():
    """Fraction 0.005 from ×1.4 at ×1.38 loop gain: G within 1 % and the spur under −30 dBc."""
    params = banded_params(3700.0 * 1.38, sampler_noise_s=1e-12)
    frac = 328
    start = round(1.4 * model.best_gain(params, 18 + frac / 65536))
    result = model.spur(params, 18, frac, start, lms=True)
    print(f"settled after {result.settle_edges} cycles, G error {result.gain_error_pct:.3f} %, {result.dbc:.1f} dBc")
    assert result.settle_edges is not None
    assert abs(result.gain_error_pct) < 1.0
    assert result.dbc < -30.0


def test_trimmed_spur_refuses_an_unsettled_gain():
    """A trimmed run cut off before G settles is a failure, never a figure."""
    with pytest.raises(model.ModelError):
        model.spur(banded_params(), 18, 65472, model.DEFAULT_PRESET_GAIN, lms=True, longest=3072)


def test_trimmed_spur_refuses_a_trim_at_its_end():
    """A 60 ps sampler offset lies beyond the ±40 ps trim, so calibration fails."""
    params = banded_params(sampler_offset_s=60e-12, trim_lsb_s=1.25e-12)
    with pytest.raises(model.ModelError, match="trim"):
        model.spur(params, 18, 2496, model.DEFAULT_PRESET_GAIN, lms=True)


def test_measured_preset_follows_the_ratio():
    """Held at the gain of the DTC line at each ratio, the untrimmed spur stays small at N = 16."""
    params = banded_params()
    fixed = model.worst_spur(params, [512], "untrimmed", (16,))
    measured = model.worst_spur(params, [512], "untrimmed", (16,), preset_gain="measured")
    print(f"fixed preset {fixed.dbc:.1f} dBc, measured preset {measured.dbc:.1f} dBc")
    assert fixed.dbc > -20.0
    assert measured.dbc < -45.0
    with pytest.raises(model.ModelError):
        model.worst_spur(params, [512], "untrimmed", (16,), preset_gain=5000)


def test_worst_spur_is_the_worst_in_either_order():
    params = banded_params()
    first = model.worst_spur(params, [64, 2496], "untrimmed", (18,))
    second = model.worst_spur(params, [2496, 64], "untrimmed", (18,))
    alone = [model.spur_dbc(params, 18, f, model.DEFAULT_PRESET_GAIN) for f in (64, 2496)]
    assert first.dbc == second.dbc == max(alone)
    assert alone[0] != alone[1]
    with pytest.raises(model.ModelError):
        model.worst_spur(params, [64], "held")


def test_settle_refuses_a_check_outside_its_window():
    run = geared(banded_params(), 18, 1 << 14, 1741)
    for check in (0, 4096):
        with pytest.raises(model.ModelError):
            run.settle(window=2048, check=check)
