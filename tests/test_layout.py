# DTC layout's column plan

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PITCH_X = 5.06
PITCH_Y = 3.6
ROWS = 32


@pytest.fixture(scope="module")
def columns():
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/dtc.tcl"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300, check=True)
    found = [(int(c), bit, int(units)) for c, bit, units in
             re.findall(r"^column (-?\d+) bit (\S+) units (\d+)$", run.stdout, re.M)]
    assert found, "the layout script printed no column plan"
    return found


def test_every_bit_has_its_units(columns):
    units = {}
    for _, bit, count in columns:
        units[bit] = units.get(bit, 0) + count
    for k in range(10):
        assert units[str(k)] == 2 ** k
    assert units["fixed"] == 64


def test_large_bits_cancel_a_linear_gradient(columns):
    # Whole columns centre every large bit on the array's middle row, so only x counts
    for k in range(5, 10):
        placed = [(c, count) for c, bit, count in columns if bit == str(k)]
        assert all(count == ROWS for _, count in placed)
        centroid_um = sum(c * count for c, count in placed) * PITCH_X / 2 ** k
        assert abs(centroid_um) < 1e-9


def test_small_bits_sit_next_to_the_centre(columns):
    # A piece starts at the bank, so its centroid lies below the array's middle row
    for k in range(5):
        (c, count), = [(c, count) for c, bit, count in columns if bit == str(k)]
        offset_x_um = abs(c) * PITCH_X
        offset_y_um = (ROWS - count) / 2 * PITCH_Y
        assert offset_x_um <= 3 * PITCH_X
        assert offset_y_um <= 15.5 * PITCH_Y
