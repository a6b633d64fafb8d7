"""Sampled loop model against known answers"""

import json
import math

import numpy as np
import pytest
from scipy import signal

from model import pll_model as model

F_REF = 50e6
KAPPA = 0.15
GRID = [0.40, 0.85, 1.30]
N = 18.25
STEP = 300e-12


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
