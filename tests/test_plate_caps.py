# DTC plate capacitances from an extracted netlist

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import plate_caps  # noqa: E402


def netlist(tmp_path, lines):
    path = tmp_path / "dtc.spice"
    path.write_text("\n".join(["* dtc, extracted by Magic", ".subckt dtc vdd vss ramp", *lines, ".ends dtc", ""]))
    return path


def binary_lines(extra_ff=None):
    """1 fF to the ramp and 0.25 fF to vss for every unit, one plate net per 32 units."""
    lines = []
    for bit in range(10):
        columns = max(1, (1 << bit) // 32)
        units = min(1 << bit, 32)
        for column in range(columns):
            ramp = units * 1.0 + (extra_ff or {}).get((bit, column), 0.0)
            lines.append(f"Cw{bit}_{column}a plate{bit}_{column} ramp {ramp * 1e-15:.6e}")
            lines.append(f"Cw{bit}_{column}b vss plate{bit}_{column} {units * 0.25e-15:.6e}")
    return lines


def test_binary_wiring_gives_no_carry_error(tmp_path):
    ramp, still = plate_caps.plate_loads(plate_caps.read_capacitors(netlist(tmp_path, binary_lines())))
    per_unit, excess, steps = plate_caps.carry_errors(ramp, still)
    assert per_unit == pytest.approx(0.75, abs=1e-9)
    assert ramp[9] == pytest.approx(512.0, abs=1e-9)
    assert still[3] == pytest.approx(2.0, abs=1e-9)
    assert max(abs(step) for step in steps) == pytest.approx(0.0, abs=1e-9)


def test_one_heavy_column_shows_at_its_carry(tmp_path):
    # 0.4 fF more to the ramp on bit 4's column only
    pairs = plate_caps.read_capacitors(netlist(tmp_path, binary_lines({(4, 0): 0.4})))
    _, excess, steps = plate_caps.carry_errors(*plate_caps.plate_loads(pairs))
    assert excess[4] == pytest.approx(0.4, abs=1e-9)
    assert steps[3] == pytest.approx(0.4, abs=1e-9)
    assert steps[4] == pytest.approx(-0.4, abs=1e-9)
    assert steps[8] == pytest.approx(-0.4, abs=1e-9)


def test_plates_of_one_bit_do_not_count_against_each_other(tmp_path):
    lines = binary_lines() + ["Cwx plate9_0 plate9_1 5e-15", "Cwy plate8_0 plate9_3 2e-15"]
    ramp, still = plate_caps.plate_loads(plate_caps.read_capacitors(netlist(tmp_path, lines)))
    assert still[9] == pytest.approx(128.0 + 1.0, abs=1e-9)
    assert still[8] == pytest.approx(64.0 + 1.0, abs=1e-9)
