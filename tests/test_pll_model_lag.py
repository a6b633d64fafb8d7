"""Ring lag in the sampled loop model against known answers"""

import json
import math

import numpy as np
import pytest
from scipy import signal

from model import pll_model as model
from tests.test_pll_model import frequency_step_edges
from tests.test_pll_model import make_params as base_params

F_REF = 50e6
KAPPA = 0.15
GRID = [0.40, 0.85, 1.30]
N = 18.25
STEP = 300e-12
LAG = 16e-9


def make_params(loop_gain=3700.0, linear=False, **changes):
    """One band centred on 912.5 MHz at 0.85 V, of constant κ or straight in vctrl."""
    if linear:
        bands = [None] * 16
        bands[8] = [N * F_REF * (1 + KAPPA * (v - 0.85)) for v in GRID]
        changes.setdefault("band_freq_hz", bands)
    return base_params(loop_gain, **changes)


def area_per_charge(params, t, lag):
    """Area under the ring's control voltage per coulomb put on C2 at time 0 (V·s/C)."""
    tau, total = params.tau_s, params.c_total_f
    sharing = params.c1_f * tau / (params.c2_f * total)
    if lag == 0:
        return t / total + sharing * (1 - math.exp(-t / tau))
    follow = 1 - math.exp(-t / lag)
    return t / total - lag * follow / total + sharing * (tau * (1 - math.exp(-t / tau)) - lag * follow) / (tau - lag)


# Parameters

def test_lag_round_trip_and_older_files(tmp_path):
    path = tmp_path / "params.json"
    make_params(ring_lag_s=LAG).to_json(path)
    assert model.Params.from_json(path).ring_lag_s == LAG

    # a parameter set written before the lag was measured reads as a ring without lag
    data = json.loads(path.read_text())
    del data["ring_lag_s"]
    path.write_text(json.dumps(data))
    assert model.Params.from_json(path).ring_lag_s == 0.0
    print("lag kept, older file read with no lag")


def test_lag_refuses_garbled_values():
    for value in (-1e-9, float("nan"), float("inf"), "16n"):
        with pytest.raises(model.ModelError):
            make_params(ring_lag_s=value)


def test_a_required_field_is_still_required(tmp_path):
    path = tmp_path / "params.json"
    make_params(ring_lag_s=LAG).to_json(path)
    data = json.loads(path.read_text())
    del data["c2_f"]
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.Params.from_json(path)


# Behavioural loop

@pytest.mark.parametrize("lag", [0.0, 8e-9, LAG, 26.602e-9, 40e-9])
def test_charge_moves_later_edges_by_the_lagged_area(lag):
    """100 fC on C2 with the pump off moves each divider edge by κ times the lagged area.

    26.602 ns lies within a part in 10^4 of the filter's τ, where the lag's formula is nearly 0/0.
    """
    params = make_params(linear=True, ring_lag_s=lag)
    target = 18 * F_REF
    vctrl = model.lock_voltage(params, 8, target)
    kappa = model.kappa_per_v(params, 8, vctrl)
    charge = 100e-15
    runs = []
    for injected in (0.0, charge):
        loop = model.Loop(params, 8, vctrl)
        loop.align(0.0, 18, 500)
        loop.inject(injected)
        times = []
        for _ in range(6):
            loop.edge(18, 500, pump_on=False)
            times.append(loop.time)
        runs.append(np.array(times))
    shift = runs[1] - runs[0]
    expected = np.array([-kappa * charge * area_per_charge(params, t, lag) for t in runs[0]])
    print(f"lag {lag * 1e9:.3f} ns: shifts {np.round(shift * 1e12, 3)} ps")
    assert shift == pytest.approx(expected, abs=0.02e-12)


def test_lag_delays_the_first_correction():
    """With 16 ns of lag the first edge after a 300 ps step corrects less and later edges more."""
    errors = {}
    for lag in (0.0, LAG):
        params = make_params(ring_lag_s=lag)
        vctrl = model.lock_voltage(params, 8, 18 * F_REF)
        errors[lag] = model.run_edges(params, [18] * 12, [500] * 12, [0.0] + [-STEP] * 11, 0.0, 8, vctrl)
    assert errors[LAG][2] > errors[0.0][2] + 5e-12
    assert min(errors[LAG]) < min(errors[0.0])


# Linear sampled loop

@pytest.mark.parametrize("lag", [LAG, 26.602e-9, 40e-9])
def test_open_loop_impulse_response_is_the_lagged_area(lag):
    params = make_params(ring_lag_s=lag)
    numerator, denominator = model.open_loop_polynomials(params, 1.0, icp_a=1.0)
    impulse = np.zeros(12)
    impulse[0] = 1.0
    found = signal.lfilter(numerator, denominator, impulse)
    expected = [area_per_charge(params, m / F_REF, lag) for m in range(12)]
    assert found[0] == 0.0
    assert found == pytest.approx(expected, rel=1e-6)


def test_tau_equal_lag_matches_its_neighbours():
    """A lag exactly equal to τ gives what lags a part in a thousand either side give."""
    params = make_params()
    middle = model.bandwidth_peaking(make_params(ring_lag_s=params.tau_s), N, KAPPA)
    for factor in (0.999, 1.001):
        near = model.bandwidth_peaking(make_params(ring_lag_s=params.tau_s * factor), N, KAPPA)
        assert near[0] == pytest.approx(middle[0], rel=2e-3)
        assert near[1] == pytest.approx(middle[1], abs=0.01)


@pytest.mark.parametrize("lag", [LAG, 26.602e-9])
def test_frequency_step_matches_the_lagged_linear_loop(lag):
    """N from 18.25 to 18.3125 at edge 1 on a ring straight in vctrl, both models with the lag."""
    params = make_params(linear=True, ring_lag_s=lag)
    errors, expected = frequency_step_edges(params)
    print(f"lag {lag * 1e9:.1f} ns: peak {errors.max() * 1e12:.1f} ps, "
          f"largest difference {np.max(np.abs(errors - expected)) * 1e12:.2f} ps")
    assert np.max(np.abs(errors - expected)) < 3e-12
    assert errors.max() > 340e-12


def test_lag_acts_as_one_pole_well_below_the_reference():
    """At 200 kHz the sampled open loop with the lag is the one without it times 1/(1 + jωλ)."""
    offset = [200e3]
    loops = []
    for lag in (0.0, LAG):
        numerator, denominator = model.open_loop_polynomials(make_params(ring_lag_s=lag), KAPPA)
        loops.append(model._evaluate(numerator, offset, F_REF)[0] / model._evaluate(denominator, offset, F_REF)[0])
    ratio = loops[1] / loops[0]
    pole = 1 / (1 + 2j * math.pi * offset[0] * LAG)
    print(f"ratio {abs(ratio):.5f} at {math.degrees(np.angle(ratio)):.3f}°, pole {abs(pole):.5f} at "
          f"{math.degrees(np.angle(pole)):.3f}°")
    assert abs(ratio) == pytest.approx(abs(pole), rel=1e-3)
    assert math.degrees(np.angle(ratio)) == pytest.approx(math.degrees(np.angle(pole)), abs=0.1)


def test_lag_lowers_the_phase_margin():
    plain = model.open_loop_margins(make_params(), KAPPA)
    lagged = model.open_loop_margins(make_params(ring_lag_s=LAG), KAPPA)
    print(f"margin {plain[1]:.1f}° without lag, {lagged[1]:.1f}° with 16 ns")
    assert 5.0 < plain[1] - lagged[1] < 10.0


def test_ring_lag_response_at_its_corner():
    params = make_params(ring_lag_s=LAG)
    corner = 1 / (2 * math.pi * LAG)
    response = model.ring_lag(params, [corner])[0]
    assert abs(response) == pytest.approx(2 ** -0.5, rel=1e-9)
    assert math.degrees(np.angle(response)) == pytest.approx(-45.0, abs=1e-9)
    assert model.ring_lag(make_params(), [corner])[0] == 1.0


# The comparison's measure still sees the loop gain with the lag

@pytest.mark.parametrize("scale", [1.5, 0.67])
def test_step_error_measure_sees_loop_gain_with_lag(scale):
    """At 16 ns of lag a model at another loop gain still reads about 30 % on the step measure."""
    def step(params, count=11):
        moduli, _, complements = model.accumulator(18, 1 << 14, count)
        gain = round(model.ideal_gain(params, N))
        codes = [model.dtc_code(gain, c) for c in complements]
        vctrl = model.lock_voltage(params, 8, N * F_REF)
        return model.run_edges(params, moduli, codes, [0.0] + [-STEP] * (count - 1), 0.0, 8, vctrl)

    nominal = step(make_params(ring_lag_s=LAG))
    other = step(make_params(3700.0 * scale, ring_lag_s=LAG))
    share = np.sqrt(np.mean((other[1:] - nominal[1:]) ** 2)) / np.sqrt(np.mean(nominal[1:] ** 2))
    print(f"×{scale} with 16 ns of lag: step error {share * 100:.1f} %")
    assert 0.22 < share < 0.40
