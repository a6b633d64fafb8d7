"""Loop bench helpers against known inputs"""

import pytest

from model import txclk_loop as loop


TUNING_LOG = """tune 8 0.55 8.5147E+08
tune 8 0.85 8.92018E+08
tune 8 1.15 9.31816E+08
"""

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


def test_tuning_lines_are_read():
    table = loop.parse_tuning(TUNING_LOG, 3)
    assert table[(8, 0.85)] == pytest.approx(892.018e6)


def test_a_missing_tuning_point_fails():
    with pytest.raises(loop.BenchError, match="2 of 3"):
        loop.parse_tuning(TUNING_LOG.replace("tune 8 1.15 9.31816E+08\n", ""), 3)


def test_a_garbled_tuning_line_fails():
    with pytest.raises(loop.BenchError, match="unparsed"):
        loop.parse_tuning(TUNING_LOG.replace("8.92018E+08", "8.92O18E+08"), 3)


def test_a_failed_measurement_leaves_the_point_out():
    with pytest.raises(loop.BenchError):
        loop.parse_tuning(TUNING_LOG.replace(" 8.92018E+08", ""), 3)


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


def test_aligned_edges_put_ref_dly_on_the_divider():
    offset, slope, code = 1.3e-9, 2.5e-12, 400
    edges = loop.aligned_edges([], 20e-9, code, offset, slope, 3, 0.0)
    assert edges[0] + offset + code * slope == pytest.approx(20e-9)
    assert edges[2] - edges[0] == pytest.approx(2 * loop.T_REF)


def test_the_phase_step_moves_the_reference_early():
    plain = loop.aligned_edges([], 20e-9, 400, 1.3e-9, 2.5e-12, 2, 0.0)
    stepped = loop.aligned_edges([], 20e-9, 400, 1.3e-9, 2.5e-12, 2, loop.PHASE_STEP)
    assert plain[0] - stepped[0] == pytest.approx(300e-12)


def test_an_opening_edge_stays_first_and_clears_room():
    edges = loop.aligned_edges([0.05e-9], 14e-9, 400, 1.3e-9, 2.5e-12, 4, 0.3e-9)
    assert edges[0] == 0.05e-9
    assert all(edge > 0.05e-9 + 0.6 * loop.T_REF for edge in edges[1:])
