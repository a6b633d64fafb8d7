"""Loop bench helpers against known inputs"""

import numpy as np
import pytest

from model import txclk_loop as loop


TUNING_LOG = """tune 8 0.55 tune_0.txt
tune 8 0.85 tune_1.txt
tune 8 1.15 tune_2.txt
"""


def ring_waveform(frequency, stop=60e-9, early=None, vdd=1.8):
    """A ring's output as wrdata writes it: 80 ps edges, and a different frequency before 35 ns if given."""
    time = np.arange(0.0, stop, 5e-12)
    phase = frequency * time
    if early is not None:
        phase = np.where(time < 35e-9, early * time, early * 35e-9 + frequency * (time - 35e-9))
    wave = vdd * np.clip(0.5 + 12 * (0.25 - np.abs((phase % 1.0) - 0.5)), 0.0, 1.0)
    return time, wave


def write_waveform(path, time, wave):
    np.savetxt(path, np.column_stack([time, wave]))


def tuning_files(folder, frequencies=(850e6, 890e6, 930e6)):
    for index, frequency in enumerate(frequencies):
        write_waveform(folder / f"tune_{index}.txt", *ring_waveform(frequency))


OPERATING_POINT = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
xbias.na                              0.717804
vref_reg                              0.701466
xregulator.feedback                   0.703096
vreg                                   1.40619
vctrl#branch                                 0
xring_vco.ring1                              0

 Reference value :  0.00000e+00
"""


def test_tuning_lines_read_the_ring_from_its_waveform(tmp_path):
    tuning_files(tmp_path)
    table = loop.parse_tuning(TUNING_LOG, 3, tmp_path, 1.8)
    assert table[(8, 0.55)] == pytest.approx(850e6, abs=0.01e6)
    assert table[(8, 0.85)] == pytest.approx(890e6, abs=0.01e6)
    assert table[(8, 1.15)] == pytest.approx(930e6, abs=0.01e6)


def test_ring_frequency_leaves_out_the_edges_before_settling():
    # 4 % fast for the first 35 ns, as a ring that has just started
    time, wave = ring_waveform(900e6, early=936e6)
    assert loop.ring_frequency(time, wave, 1.8) == pytest.approx(900e6, abs=0.02e6)
    assert loop.ring_frequency(time, wave, 1.8, settled=0.0) > 910e6


def test_ring_frequency_needs_eight_edges():
    time, wave = ring_waveform(200e6)
    with pytest.raises(loop.BenchError, match="only 5 ring edges"):
        loop.ring_frequency(time, wave, 1.8)


def test_a_missing_tuning_point_fails(tmp_path):
    tuning_files(tmp_path)
    with pytest.raises(loop.BenchError, match="2 of 3"):
        loop.parse_tuning(TUNING_LOG.replace("tune 8 1.15 tune_2.txt\n", ""), 3, tmp_path, 1.8)


def test_a_garbled_tuning_line_fails(tmp_path):
    tuning_files(tmp_path)
    with pytest.raises(loop.BenchError, match="unparsed"):
        loop.parse_tuning(TUNING_LOG.replace("8 0.85", "8 O.85"), 3, tmp_path, 1.8)


def test_a_missing_waveform_fails(tmp_path):
    tuning_files(tmp_path)
    (tmp_path / "tune_1.txt").unlink()
    with pytest.raises(Exception, match="tune_1.txt"):
        loop.parse_tuning(TUNING_LOG, 3, tmp_path, 1.8)


def test_supply_state_keeps_bias_and_regulator_nodes_only():
    state = loop.supply_state(OPERATING_POINT)
    assert state == {"xbias.na": 0.717804, "vref_reg": 0.701466,
                     "xregulator.feedback": 0.703096, "vreg": 1.40619}


def test_supply_state_refuses_a_dead_regulator():
    with pytest.raises(loop.BenchError, match="regulator"):
        loop.supply_state(OPERATING_POINT.replace("1.40619", "0.38"))


def test_supply_state_needs_an_operating_point():
    with pytest.raises(loop.BenchError, match="no operating point"):
        loop.supply_state("tune 8 0.85 8.9E+08\n")


def test_operating_point_stops_at_the_blank_line_after_the_table():
    # signoff's norefvalue drops the "Reference value" line, and a later run's table follows
    second = OPERATING_POINT.replace(" Reference value :  0.00000e+00\n", "").replace("1.40619", "0.345061")
    text = OPERATING_POINT.replace(" Reference value :  0.00000e+00\n", "") + "tran output\n" + second
    state = loop.operating_point(text)
    assert state["vreg"] == pytest.approx(1.40619, abs=1e-6)
    assert "vctrl#branch" not in state
    assert state["xring_vco.ring1"] == 0


def test_supply_state_reads_the_first_operating_point_without_reference_lines():
    second = OPERATING_POINT.replace("0.701466", "0.10475").replace("1.40619", "0.345061")
    text = (OPERATING_POINT + second).replace(" Reference value :  0.00000e+00\n", "")
    assert loop.supply_state(text)["vref_reg"] == pytest.approx(0.701466, abs=1e-6)


def test_initial_lines_cover_every_node_but_the_skipped():
    lines = loop.initial_lines({"a": 1.0, "b": 0.5, "xring_vco.ring1": 0.0}, skip=loop.KICKED)
    assert lines == [".ic v(a)=1 v(b)=0.5"]


def test_first_code_follows_the_residue_two_updates_back():
    # G = 1741, N = 18.25: the codes step down by a quarter period, then wrap
    codes = [loop.first_code(1741, 1 << 14, 1 << 14, updates) for updates in range(5)]
    assert codes == [435, 326, 217, 108, 435]


def test_first_code_of_an_integer_ratio_is_a_full_period():
    assert loop.first_code(1741, 0, 0, 3) == (1741 * 65535) >> 18


def test_lock_moduli_swallow_once_in_four_at_a_quarter():
    assert loop.lock_moduli(18, 1 << 14, 1 << 14, 8) == [18, 18, 18, 19, 18, 18, 18, 19]
    assert loop.lock_moduli(20, 0, 0, 3) == [20, 20, 20]


def test_dtc_gain_spans_one_period():
    # 1 / 912.5 MHz over 2.518 ps a code: (G * 65535) >> 18 is the code of one period
    gain = loop.dtc_gain(1 / 912.5e6, 2.518e-12)
    assert gain == 1741
    assert ((gain * 65535) >> 18) * 2.518e-12 == pytest.approx(1 / 912.5e6, abs=3e-12)


def test_target_is_n_times_the_reference():
    assert loop.target_hz(18.25) == pytest.approx(912.5e6, abs=1.0)
    assert loop.target_hz(20) == pytest.approx(1.0e9, abs=1.0)


def test_dtc_gain_out_of_range_fails():
    with pytest.raises(loop.BenchError, match="12 bits"):
        loop.dtc_gain(1 / 912.5e6, 0.5e-12)


def test_preset_lands_on_the_target_not_twice_it():
    voltages = loop.CURVE_V
    frequencies = [851.47e6, 892.018e6, 931.816e6]
    vctrl, kappa = loop.preset_on_curve(voltages, frequencies, 912.5e6, 8)
    fit = np.polyfit(voltages, frequencies, 2)
    assert np.polyval(fit, vctrl) == pytest.approx(912.5e6, abs=10e3)
    assert vctrl == pytest.approx(1.0053, abs=0.002)
    # slope at mid-window over the frequency there, in 1/V
    assert kappa == pytest.approx((931.816 - 851.47) / 0.6 / 892.018, abs=1e-4)
    with pytest.raises(loop.BenchError, match="outside"):
        loop.preset_on_curve(voltages, frequencies, 2 * 912.5e6, 8)


def test_guess_band_from_the_end_bands():
    # geometric steps of 5 % from 0.5 GHz put 0.9125 GHz at band 12
    f_low = 0.5e9
    f_high = f_low * 1.05 ** 15
    assert loop.guess_band(f_low, f_high, 0.9125e9) == 12
    assert loop.guess_band(f_low, f_high, 0.9125e9 / 1.05) == 11


def test_step_edges_put_edge_zero_on_the_divider_and_move_the_rest_early():
    offset, slope, code = 1.3e-9, 2.5e-12, 400
    edges = loop.step_edges([], 20e-9, code, offset, slope, 4, loop.PHASE_STEP)
    assert (edges[0] + offset + code * slope - 20e-9) * 1e12 == pytest.approx(0, abs=0.01)
    assert (edges[0] + loop.T_REF - edges[1]) * 1e12 == pytest.approx(300, abs=0.01)
    assert (edges[3] - edges[1]) * 1e12 == pytest.approx(2 * loop.T_REF * 1e12, abs=0.01)


def test_an_opening_edge_stays_first_and_clears_room():
    edges = loop.step_edges([0.05e-9], 14e-9, 400, 1.3e-9, 2.5e-12, 4, 0.3e-9)
    assert edges[0] == 0.05e-9
    assert all(edge > 0.05e-9 + 0.6 * loop.T_REF for edge in edges[1:])


def test_built_step_reads_the_step_from_the_stimulus():
    # ref_dly on the divider at edge 0, then 300 ps early; codes as in lock
    t_vco = 1 / 912.5e6
    offset, slope = 1.285e-9, t_vco / 436
    codes = [435, 326, 217, 108]
    moduli = [18, 18, 19]
    divider = 30e-9 + t_vco * np.concatenate(([0], np.cumsum(moduli)))
    references = [divider[k] - offset - slope * codes[k] - (300e-12 if k else 0) for k in range(4)]
    record = {"divider": divider, "moduli": moduli, "codes": codes}
    built = loop.built_step(record, references, (offset, slope), t_vco) * 1e12
    assert built == pytest.approx([0, 300, 300, 300], abs=0.01)


def test_check_step_catches_swapped_up_and_dn():
    # with up and dn swapped the pump pulls C1 down when div is late
    time = np.linspace(0, 230e-9, 2301)
    falling = 0.9 - 1e-3 * np.clip(time - 40e-9, 0, None) / 20e-9
    errors = np.array([0, 300, 320, 340, 360, 380, 400, 420, 440, 460, 480]) * 1e-12
    record = {"moduli": [18] * 10, "time": time, "signals": {"v(xcore.xloop_filter.zero)": falling},
              "divider": 20e-9 + np.arange(11) * loop.T_REF, "errors": errors}
    assert loop.check_step("step", record, [18] * 10, 1.8, "step") == (1, 0)
    rising = 0.9 + 1e-3 * np.clip(time - 40e-9, 0, None) / 20e-9
    record["signals"] = {"v(xcore.xloop_filter.zero)": rising}
    record["errors"] = np.array([0, 300, 250, 180, 120, 70, 30, 5, -10, -15, -12]) * 1e-12
    assert loop.check_step("step", record, [18] * 10, 1.8, "step") == (1, 1)
    assert loop.check_step("step", record, [18] * 9 + [19], 1.8, "step") == (0, 1)


def test_check_step_reads_c1_not_the_kicked_vctrl():
    # vctrl ends below its start after an overshoot, while C1 has risen
    time = np.linspace(0, 230e-9, 2301)
    integral = 0.8288 + 2.7e-3 * np.clip(time - 40e-9, 0, 160e-9) / 160e-9
    kicked = integral + 4.2e-3 * np.exp(-np.clip(time - 20e-9, 0, None) / 26e-9) - 1e-3 * (time > 200e-9)
    errors = np.array([3.0, 297.2, 270.0, 217.4, 163.6, 118.2, 74.7, 34.1, 6.6, -14.1, -28.8]) * 1e-12
    record = {"moduli": [18] * 10, "time": time, "errors": errors,
              "signals": {"v(xcore.xloop_filter.zero)": integral, "v(xcore.vctrl)": kicked},
              "divider": 22e-9 + np.arange(11) * loop.T_REF}
    assert loop.check_step("step", record, [18] * 10, 1.8, "step") == (1, 1)


def test_filter_charge_counts_both_capacitors():
    time = np.array([0.0, 1e-9, 2e-9])
    signals = {"v(xcore.xloop_filter.zero)": np.array([0.8, 0.8, 0.8001]),
               "v(xcore.vctrl)": np.array([0.8, 0.8, 0.8010])}
    charge = loop.filter_charge(time, signals, 0.0, 2e-9)
    assert charge * 1e15 == pytest.approx(250e-12 * 1e-4 * 1e15 + 11e-12 * 1e-3 * 1e15, abs=0.01)

    # the measured capacitors where the model has them: 280 pF and 12 pF give 28 + 12 fC
    charge = loop.filter_charge(time, signals, 0.0, 2e-9, 280e-12, 12e-12)
    assert charge * 1e15 == pytest.approx(40.0, abs=0.01)


def test_oscillator_table_follows_the_curve():
    voltages, frequencies = loop.oscillator_table([851.47e6, 892.018e6, 931.816e6])
    assert frequencies[0] == pytest.approx(851.47e6, abs=1e3)
    assert frequencies[6] == pytest.approx(892.018e6, abs=1e3)
    assert frequencies[-1] == pytest.approx(931.816e6, abs=1e3)


def write_raw(path, names, rows, flags="real"):
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(rows, dtype="<f8").tobytes())


RAW_NAMES = ["time", "v(vco)", "v(xf.a_27_47#)", "v(m.xf.x0.msky130_fd_pr__pfet_01v8#body)", "i(vdd)",
             "v(xring_vco.ring1)"]


def test_raw_file_reads_points_in_order(tmp_path):
    write_raw(tmp_path / "run.raw", RAW_NAMES, [[0.0, 0.1, 1.7, 1.8, -1e-3, 0.2], [1e-12, 0.3, 1.6, 1.8, -2e-3, 0.4]])
    names, data = loop.read_raw(tmp_path / "run.raw")
    assert names == RAW_NAMES
    assert data.shape == (2, 6)
    assert data[1, 0] == pytest.approx(1e-12, abs=1e-18)
    assert data[1, 5] == pytest.approx(0.4, abs=1e-12)


def test_a_cut_raw_file_fails(tmp_path):
    write_raw(tmp_path / "run.raw", RAW_NAMES, [[0.0] * 6, [1.0] * 6])
    (tmp_path / "cut.raw").write_bytes((tmp_path / "run.raw").read_bytes()[:-8])
    with pytest.raises(loop.BenchError, match="bytes"):
        loop.read_raw(tmp_path / "cut.raw")


def test_a_complex_or_missing_raw_file_fails(tmp_path):
    write_raw(tmp_path / "ac.raw", RAW_NAMES, [[0.0] * 6], flags="complex")
    with pytest.raises(loop.BenchError, match="real"):
        loop.read_raw(tmp_path / "ac.raw")
    with pytest.raises(loop.BenchError, match="cannot read"):
        loop.read_raw(tmp_path / "none.raw")


def test_raw_state_keeps_kit_nodes_and_drops_body_nodes_and_currents():
    state = loop.raw_state(RAW_NAMES, [5e-9, 0.1, 1.7, 1.8, -1e-3, 0.2])
    assert state == {"vco": 0.1, "xf.a_27_47#": 1.7, "xring_vco.ring1": 0.2}


def test_core_nodes_move_the_tuning_deck_into_the_core():
    snapshot = {"xring_vco.ring1": 0.2, "pout": 1.8, "vreg": 1.4, "vco": 0.1, "xserializer.a_27_47#": 1.7,
                "vctrl": 0.76, "band0": 1.8, "xprescaler.q2": 0.3}
    assert loop.core_nodes(snapshot) == {"xcore.xring_vco.ring1": 0.2, "xcore.pout": 1.8, "xcore.vreg": 1.4,
                                         "vco": 0.1, "xserializer.a_27_47#": 1.7, "xcore.xprescaler.q2": 0.3}


def test_simulators_serve_the_lowest_rank_first():
    import threading
    import time

    simulators = loop.Simulators(1)
    served = []

    def run(rank):
        def take():
            with simulators:
                served.append(rank)
        simulators.ranked(rank, take)

    simulators.__enter__()
    threads = [threading.Thread(target=run, args=(rank,)) for rank in (2, 0, loop.LAST_RANK, 1)]
    for thread in threads:
        thread.start()
    for _ in range(200):
        if len(simulators.waiting) == 4:
            break
        time.sleep(0.01)
    assert len(simulators.waiting) == 4
    simulators.__exit__(None, None, None)
    for thread in threads:
        thread.join(5)
    assert served == [0, 1, 2, loop.LAST_RANK]


def test_simulators_count_the_first_rank_asks():
    import threading

    simulators = loop.Simulators(1)
    simulators.__enter__()
    asks = simulators.first_rank_asks

    def take():
        with simulators:
            pass

    threads = [threading.Thread(target=simulators.ranked, args=(rank, take)) for rank in (1, 0, 0)]
    for thread in threads:
        thread.start()
    simulators.wait_for_asks(asks + 2, timeout=5)
    assert simulators.first_rank_asks == asks + 2
    simulators.__exit__(None, None, None)
    for thread in threads:
        thread.join(5)
    assert not any(thread.is_alive() for thread in threads)


def start_charge_record(charge, errors):
    """A run whose filter took the given charge around edge 0, read by filter_charge."""
    time = np.array([0.0, 20e-9, 29e-9, 250e-9])
    zero = np.array([0.8, 0.8, 0.8 + charge / (loop.FILTER_C1 + loop.FILTER_C2)] * 1 + [0.81])
    signals = {"v(xcore.xloop_filter.zero)": zero, "v(xcore.vctrl)": zero.copy()}
    return {"time": time, "signals": signals, "errors": np.asarray(errors), "divider": 21e-9 + np.arange(11) * loop.T_REF}


def test_model_error_feeds_the_model_the_measured_start_charge():
    from model import pll_model
    from tests.test_pll_model import N, lock_schedule, make_params

    params = make_params()
    moduli, _, codes = lock_schedule(params, 18, 1 << 14, 11)
    vctrl = pll_model.lock_voltage(params, 8, N * 50e6)
    shifts = [0.0] + [-300e-12] * 10
    setup = {"band": 8, "n": N, "n_int": 18}

    # transistors that put 100 fC beyond the pump curve into the filter at edge 0
    measured = loop.model_edges(pll_model, params, moduli, codes, shifts, 0.0, 8, vctrl, 100e-15)
    assert measured[0] == pytest.approx(0.0, abs=1e-15)
    without = loop.model_edges(pll_model, params, moduli, codes, shifts, 0.0, 8, vctrl, 0.0)
    assert np.allclose(without, pll_model.run_edges(params, moduli, codes, shifts, 0.0, 8, vctrl), rtol=0, atol=1e-15)
    assert measured[1] < without[1] - 2e-12
    record = start_charge_record(100e-15 + params.pump_charge_c(0.0), measured)
    record.update(moduli=list(moduli[1:]), codes=list(codes))
    assert loop.model_error(params, setup, record, shifts, 0.0) == pytest.approx(0.0, abs=0.1)

    # the same run read as if no charge had gone in misses by far more
    record = start_charge_record(params.pump_charge_c(0.0), measured)
    record.update(moduli=list(moduli[1:]), codes=list(codes))
    assert loop.model_error(params, setup, record, shifts, 0.0) > 3


def test_model_error_starts_the_model_at_the_transistors_start_frequency():
    from model import pll_model
    from tests.test_pll_model import N, lock_schedule, make_params

    params = make_params()
    moduli, _, codes = lock_schedule(params, 18, 1 << 14, 11)
    shifts = [0.0] + [-300e-12] * 10
    setup = {"band": 8, "n": N, "n_int": 18}

    # transistors whose ring starts 300 ppm fast
    fast = pll_model.lock_voltage(params, 8, N * 50e6 * (1 + 300e-6))
    measured = loop.model_edges(pll_model, params, moduli, codes, shifts, 0.0, 8, fast, 0.0)
    record = start_charge_record(params.pump_charge_c(float(measured[0])), measured)
    record.update(moduli=list(moduli[1:]), codes=list(codes))
    assert loop.model_error(params, setup, record, shifts, 300.0) == pytest.approx(0.0, abs=0.1)
    assert loop.model_error(params, setup, record, shifts, 0.0) > 1
    assert loop.model_error(params, setup, record, shifts, -300.0) > loop.model_error(params, setup, record, shifts, 0.0)


def test_free_frequency_reads_four_edges_and_refuses_three():
    vco = 0.3e-9 + 1.1e-9 * np.arange(8)
    assert loop.free_frequency(vco, 1.0e-9, 4.9e-9) == pytest.approx(1 / 1.1e-9, rel=1e-9)
    with pytest.raises(loop.BenchError, match="only 3"):
        loop.free_frequency(vco, 1.0e-9, 3.8e-9)


def test_edge_zero_after_an_opening_edge_keeps_its_own_reference_edge():
    dtc = (1.864e-9, 3.57e-12)
    floor = loop.opening_floor([0.05e-9], dtc)
    assert floor == pytest.approx(0.05e-9 + 12e-9 + 1.864e-9 + 1023 * 3.57e-12 + 1e-9, abs=1e-15)
    assert loop.opening_floor([], dtc) == pytest.approx(4e-9, abs=1e-15)

    # the first divider edge past the floor, at the largest code, keeps edge 0 after the opening
    first = floor + 0.1e-9
    edges = loop.step_edges([0.05e-9], first, 1023, dtc[0], dtc[1], 4, 300e-12)
    assert len(edges) == 5
    assert edges[1] == pytest.approx(first - dtc[0] - 1023 * dtc[1], abs=1e-15)

    # a divider edge 3.8 ns in, as the ss run took, loses edge 0 to the opening
    edges = loop.step_edges([0.05e-9], 3.8e-9, 306, dtc[0], dtc[1], 4, 300e-12)
    assert len(edges) == 4


class ComparisonCorner:
    name = "tt"
    vdd = 1.8


def comparison_setup():
    # a band whose curve is 900, 930 and 954 MHz at 0.55, 0.85 and 1.15 V
    return {"band": 8, "curve": [900e6, 930e6, 954e6], "dtc": (1.3155e-9, 2.2681e-12), "n": 18.25}


PUMP = {"icp_a": 630e-6, "pump_curve": [[-100e-12, -50e-15], [0.0, 1e-15], [100e-12, 52e-15]], "vctrl_preset_v": 0.851}


def test_band_row_follows_the_quadratic_through_the_three_points():
    voltages, row = loop.band_row([900e6, 930e6, 954e6])
    assert voltages[0] == pytest.approx(0.55, abs=1e-9) and voltages[-1] == pytest.approx(1.15, abs=1e-9)
    assert row[voltages.index(min(voltages, key=lambda v: abs(v - 0.85)))] == pytest.approx(930e6, abs=1.0)
    assert row[0] == pytest.approx(900e6, abs=1.0) and row[-1] == pytest.approx(954e6, abs=1.0)

    # slope at 0.85 V is the mean of the two chords: 90 MHz/V, not the 80 or 100 of either half
    middle = len(row) // 2
    slope = (row[middle + 1] - row[middle - 1]) / (voltages[middle + 1] - voltages[middle - 1])
    assert slope == pytest.approx(90e6, abs=0.1e6)


def test_comparison_params_take_the_bench_own_band_and_dtc_line():
    from model import pll_model

    params = loop.comparison_params(ComparisonCorner(), comparison_setup(), PUMP, (2.5e3, 250e-12, 11e-12),
                                    (0.4464, 1.2492), pll_model)
    assert [band for band, row in enumerate(params.band_freq_hz) if row is not None] == [8]
    assert pll_model.lock_voltage(params, 8, 930e6) == pytest.approx(0.85, abs=1e-4)
    # the table's segment from 0.85 to 0.90 V carries the quadratic's slope at 0.875 V, 88.3 MHz/V
    slope = pll_model.kappa_per_v(params, 8, 0.86) * pll_model.ring_frequency_hz(params, 8, 0.86)
    assert slope == pytest.approx(88.33e6, abs=0.05e6)
    assert params.dtc_delay_s(512) == pytest.approx(1.3155e-9 + 512 * 2.2681e-12, abs=1e-16)
    assert params.dtc_inl_s is None and params.sampler_offset_s == 0.0
    assert params.pump_charge_c(100e-12) == pytest.approx(52e-15, abs=1e-18)
    assert params.pump_charge_c(-100e-12) == pytest.approx(-50e-15, abs=1e-18)
    assert (params.r_ohm, params.c1_f, params.c2_f) == (2.5e3, 250e-12, 11e-12)
    assert params.ring_lag_s == 0.0

    lagged = loop.comparison_params(ComparisonCorner(), comparison_setup(), PUMP, (2.5e3, 250e-12, 11e-12),
                                    (0.4464, 1.2492), pll_model, 16e-9)
    assert lagged.ring_lag_s == pytest.approx(16e-9, abs=1e-15)


def test_comparison_params_refuse_a_missing_pump_figure_and_a_turning_curve():
    from model import pll_model

    with pytest.raises(KeyError):
        loop.comparison_params(ComparisonCorner(), comparison_setup(), {"icp_a": 630e-6}, (2.5e3, 250e-12, 11e-12),
                               (0.4464, 1.2492), pll_model)
    turning = {**comparison_setup(), "curve": [900e6, 960e6, 940e6]}
    with pytest.raises(loop.BenchError, match="turns over"):
        loop.comparison_params(ComparisonCorner(), turning, PUMP, (2.5e3, 250e-12, 11e-12), (0.4464, 1.2492), pll_model)


def test_curve_kappa_is_read_at_the_voltage_asked():
    # 900, 930 and 954 MHz at 0.55, 0.85 and 1.15 V: 100 MHz/V at 0.70 V, 80 MHz/V at 1.00 V
    curve = [900e6, 930e6, 954e6]
    assert loop.curve_kappa(curve, 0.70) == pytest.approx(100e6 / 915.75e6, rel=1e-6)
    assert loop.curve_kappa(curve, 1.00) == pytest.approx(80e6 / 942.75e6, rel=1e-6)


def divider_run(rise):
    time = np.arange(0.0, 28e-9, 10e-12)
    div = np.where((time >= rise) & (time < rise + 2.2e-9), 1.71, 0.0)
    count = np.clip((time - 1e-9) / 1e-9, 0.0, 1.0) * 1.71
    return time, {"v(div)": div, "v(xcore.xswallow_counter.count_x)": count}


def test_counter_seat_takes_the_counter_just_after_an_early_divider_edge():
    time, signals = divider_run(1.505e-9)
    moment, nodes = loop.counter_seat(time, signals, ["div", "xcore.xswallow_counter.count_x"], 1.71)
    assert moment == pytest.approx(1.705e-9, abs=6e-12)
    assert nodes["div"] == pytest.approx(1.71, abs=1e-9)
    assert nodes["xcore.xswallow_counter.count_x"] == pytest.approx(0.705 * 1.71, abs=1e-3)


def test_counter_seat_leaves_a_late_divider_edge_alone():
    time, signals = divider_run(19.5e-9)
    assert loop.counter_seat(time, signals, ["div"], 1.71) is None
    time, signals = divider_run(40e-9)
    assert loop.counter_seat(time, signals, ["div"], 1.71) is None


def test_counter_seat_needs_every_counter_node():
    time, signals = divider_run(1.5e-9)
    with pytest.raises(KeyError):
        loop.counter_seat(time, signals, ["xcore.xswallow_counter.count_y"], 1.71)


def test_cosim_path_names_the_module_from_the_run_folder(tmp_path):
    bench = tmp_path / "Run" / "tt"
    bench.mkdir(parents=True)
    corner = ComparisonCorner()
    corner.folder = bench
    assert loop.cosim_path(corner, bench / "divider_cosim.vvp") == "../divider_cosim.vvp"
    with pytest.raises(loop.BenchError, match="not in the bench"):
        loop.cosim_path(corner, tmp_path / "divider_cosim.vvp")
    with pytest.raises(loop.BenchError, match="capital"):
        loop.cosim_path(corner, bench / "Divider.vvp")


def drifting_edges(frequency, ppm_per_100ns, stop=110e-9):
    """Ring edges whose frequency rises linearly in time by the given ppm per 100 ns."""
    rate = frequency * ppm_per_100ns * 1e-6 / 100e-9
    time = np.linspace(0.0, stop, 200001)
    phase = frequency * time + rate * time ** 2 / 2
    return np.interp(np.arange(np.ceil(phase[-1])), phase, time)


def test_start_drift_reads_a_linear_drift_in_ppm_per_100ns():
    edges = drifting_edges(912.5e6, 30.0)
    drift, middle = loop.start_drift(edges, 110e-9)
    assert drift == pytest.approx(30.0, abs=0.5)
    assert middle == pytest.approx(912.5e6 * (1 + 30e-6 * 0.6), abs=2e3)


def test_start_drift_of_a_steady_ring_is_zero():
    drift, middle = loop.start_drift(drifting_edges(1e9, 0.0), 110e-9)
    assert drift == pytest.approx(0.0, abs=0.5)
    assert middle == pytest.approx(1e9, abs=1e2)


def test_start_drift_leaves_out_a_step_pattern_of_twelve_periods():
    edges = drifting_edges(912.5e6, 0.0)
    pattern = 2e-12 * np.sin(2 * np.pi * np.arange(edges.size) / 12 + 0.7)
    drift, _ = loop.start_drift(edges + pattern, 110e-9)
    assert drift == pytest.approx(0.0, abs=5.0)


def test_start_drift_needs_thirty_two_edges():
    with pytest.raises(loop.BenchError, match="only 20 ring edges"):
        loop.start_drift(drifting_edges(1e9, 0.0, stop=20e-9), 20e-9, span=20e-9)


class TuningCorner:
    vdd = 1.89

    def preamble(self, title):
        return f"* {title}\n"


def settled_run(monkeypatch, ppm_per_100ns):
    """running_state on a running ring given as settled, with the deck it wrote and a ring that drifts as asked."""
    decks = []
    edges = drifting_edges(912.5e6, ppm_per_100ns)
    time = np.linspace(0.0, 110e-9, 1101)

    def fake_run(corner, name, deck):
        decks.append(deck)
        names = ["time", "v(vco)", "v(vreg)"]
        data = np.column_stack([time, np.zeros_like(time), np.full_like(time, 1.4)])
        return names, data, {name: index for index, name in enumerate(names)}, time, edges

    monkeypatch.setattr(loop, "running_run", fake_run)
    supply = loop.running_state(TuningCorner(), "running_lock", 2, 0.897, {"vreg": 1.4}, {"vreg": 1.4})
    return decks, supply


def test_settled_run_takes_the_transistor_decks_step(monkeypatch):
    decks, supply = settled_run(monkeypatch, 3.0)
    assert len(decks) == 1
    assert f"tran 10p 1.9e-07 0 {loop.CORE_STEP * 1e12:.4g}p uic" in decks[0]
    assert "40p" not in decks[0]
    assert supply["drift_ppm_per_100ns"] == pytest.approx(3.0, abs=0.5)


def test_settled_run_refuses_a_ring_drifting_over_the_bound(monkeypatch):
    with pytest.raises(loop.BenchError, match=r"drifts \+60\.\d ppm per 100 ns, more than 50"):
        settled_run(monkeypatch, 60.0)


def test_tuning_decks_keep_their_own_step():
    deck = loop.tuning_deck(TuningCorner(), [(2, 0.85)], loop.ring_kick(""), {"vreg": 1.4})
    assert "tran 10p 6e-08 0 40p uic" in deck


def test_settled_level_finds_the_final_level_of_a_first_order_settling():
    middles = np.arange(20e-9, 200e-9, 4.4e-9)
    averages = 1.6884 - 2.4e-3 * np.exp(-(middles - 60e-9) / 94e-9)
    level, tau = loop.settled_level(middles, averages)
    assert level == pytest.approx(1.6884, abs=5e-6)
    assert tau == pytest.approx(94e-9, abs=2e-9)


def test_cycle_averages_take_whole_prescaler_cycles():
    time = np.linspace(0.0, 40e-9, 40001)
    values = 1.0 + 0.1 * np.sin(2 * np.pi * time / 1e-9) + 1e6 * time
    edges = np.arange(0.0, 40e-9, 1e-9)
    middles, averages = loop.cycle_averages(time, values, edges, 10e-9)
    assert middles[0] == pytest.approx(12e-9, abs=1e-15)
    assert averages[0] == pytest.approx(1.0 + 1e6 * 12e-9, abs=1e-6)
    assert averages.size == 7


def test_level_plates_moves_only_the_off_plates_that_swing_too_low():
    time = np.linspace(0.0, 20e-9, 2001)
    edges = np.arange(1e-9, 20e-9, 1e-9)
    swing = np.sin(2 * np.pi * time / 1e-9)
    names = ["time", "v(xring_vco.plate1_2)", "v(xring_vco.plate2_1)", "v(xring_vco.plate1_0)"]
    data = np.column_stack([time, 0.2 + 0.45 * swing, 0.4 + 0.45 * swing, 0.0 * swing])
    column = {name: index for index, name in enumerate(names)}
    state = {"xring_vco.plate1_2": 0.3, "xring_vco.plate2_1": 0.5, "xring_vco.plate1_0": 0.0}
    leveled, moved = loop.level_plates(state, time, data, column, 0b0110, edges)
    assert set(moved) == {"xring_vco.plate1_2"}
    assert moved["xring_vco.plate1_2"] == pytest.approx(loop.PLATE_BOTTOM + 0.25, abs=1e-4)
    assert leveled["xring_vco.plate1_2"] == pytest.approx(0.3 + loop.PLATE_BOTTOM + 0.25, abs=1e-4)
    assert leveled["xring_vco.plate2_1"] == 0.5
    assert leveled["xring_vco.plate1_0"] == 0.0


def test_near_points_take_the_guess_and_its_neighbour_toward_the_target():
    known = {(0, loop.MIDDLE_V): 700e6, (15, loop.MIDDLE_V): 1100e6}
    position = loop.band_position(700e6, 1100e6, 912.5e6)
    guess = loop.guess_band(700e6, 1100e6, 912.5e6)
    assert position == pytest.approx(15 * np.log(912.5 / 700) / np.log(1100 / 700), abs=1e-9)
    predicted = guess + 1 if position > guess else guess - 1
    assert loop.near_points(known, 912.5e6) == [(guess, loop.MIDDLE_V), (predicted, loop.MIDDLE_V)]

    # a measured guess on the other side of the target asks for the other neighbour
    known[(guess, loop.MIDDLE_V)] = 905e6 if predicted < guess else 920e6
    known[(predicted, loop.MIDDLE_V)] = 890e6 if predicted < guess else 940e6
    other = 2 * guess - predicted
    assert loop.near_points(known, 912.5e6) == [(other, loop.MIDDLE_V)]
    known[(other, loop.MIDDLE_V)] = 915e6
    assert loop.near_points(known, 912.5e6) == []
