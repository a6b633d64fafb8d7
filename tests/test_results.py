# Results table writer

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results  # noqa: E402


def test_corner_cells():
    values = {"tt": [1.5], "ss": [2.0, 3.0]}
    assert results.summary_cell(values, "tt", None) == "1.5"
    assert results.summary_cell(values, "ss", None) == "2 to 3"
    assert results.summary_cell(values, "ff", None) == "no value"
    assert results.summary_cell(values, "ff", ["tt"]) == ""


def test_samples_and_statistics_go_under_their_corner():
    drawn = {"tt sample 1": [-46.0], "tt sample 2": [-48.4]}
    assert results.summary_cell(drawn, "tt", None) == "-48.4 to -46 (2 samples)"
    assert results.summary_cell(drawn, "ss", None) == ""
    sigma = {"tt, sigma of 10 samples": [4.66]}
    assert results.summary_cell(sigma, "tt", ["tt"]) == "4.66 (sigma of 10 samples)"


def test_sources():
    assert results.source("model.jitter_ps", {"schematic"}) == "model (schematic blocks)"
    assert results.source("logic.failures", {"configured"}) == "RTL"
    assert results.source("dtc.range_ns", {"extracted"}) == "extracted"


def test_readme_markers(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"head\n{results.README_START}\nold\n{results.README_END}\ntail\n")
    results.write_readme(readme, f"{results.README_START}\nnew\n{results.README_END}")
    assert readme.read_text() == f"head\n{results.README_START}\nnew\n{results.README_END}\ntail\n"


def test_drawn_cells_name_their_extraction():
    assert results.origin({"layout"}) == "extracted layout"
    assert results.origin({"schematic"}, {"dtc"}) == "schematic, dtc extracted"
    assert results.source("spur.spur_dbc", {"schematic"}, {"dtc"}) == "model (schematic blocks, dtc extracted)"
    assert results.source("vco.lowest_ghz", {"schematic"}, set()) == "schematic"


def test_benches_of_both_configurations_know_the_drawn_dtc():
    txclk = results.drawn_cells("txclk")
    assert txclk["loop"] == {"dtc"} and txclk["dtc"] == {"dtc"}
    assert txclk["vco"] == set()
    assert results.drawn_cells("dtc")["dtc"] == {"dtc"}
