# Logic testbench parameter sets

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import make_params  # noqa: E402
from model.pll_model import Params, ring_frequency_hz  # noqa: E402

CORNERS = ["tt", "ss", "ff"]


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_set_matches_generator(tmp_path, corner):
    fresh = tmp_path / "fresh.json"
    make_params.make(corner).to_json(fresh)
    committed = ROOT / "tests" / "cases" / f"logic_params_{corner}.json"
    assert json.loads(committed.read_text()) == json.loads(fresh.read_text())


@pytest.mark.parametrize("corner", CORNERS)
def test_end_bands_meet_vco_figures(corner):
    figures = make_params.CORNERS[corner]
    params = make_params.make(corner)
    low = ring_frequency_hz(params, 0, 0.47)
    high = ring_frequency_hz(params, 15, 1.23)
    assert abs(low - figures["band0"]) < 0.5e6
    assert abs(high - figures["band15"]) < 0.5e6


@pytest.mark.parametrize("corner", CORNERS)
def test_kappa_follows_band_7(corner):
    figures = make_params.CORNERS[corner]
    params = make_params.make(corner)
    grid = params.band_vctrl_v
    row = params.band_freq_hz[7]

    # Read kappa from the table's log slope at each end of the window
    low_index = grid.index(0.45)
    high_index = grid.index(1.2)
    kappa_low = math.log(row[low_index + 1] / row[low_index]) / (grid[low_index + 1] - grid[low_index])
    kappa_high = math.log(row[high_index + 1] / row[high_index]) / (grid[high_index + 1] - grid[high_index])
    assert abs(kappa_low - figures["kappa"][0]) < 0.002
    assert abs(kappa_high - figures["kappa"][1]) < 0.002


@pytest.mark.parametrize("corner", CORNERS)
def test_levels_follow_supply(corner):
    params = make_params.make(corner)
    vdd = make_params.CORNERS[corner]["vdd"]
    assert abs(params.vctrl_low_v - 0.248 * vdd) < 1e-3
    assert abs(params.vctrl_high_v - 0.694 * vdd) < 1e-3
    assert abs(params.vctrl_preset_v - 0.473 * vdd) < 1e-3


def test_unknown_corner_raises():
    with pytest.raises(KeyError):
        make_params.make("sf")


def test_garbled_set_raises(tmp_path):
    path = tmp_path / "garbled.json"
    data = json.loads((ROOT / "tests" / "cases" / "logic_params_tt.json").read_text())
    del data["dtc_lsb_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.from_json(path)
