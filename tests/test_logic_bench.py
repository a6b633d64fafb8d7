# Logic bench runner

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "logic"))

import run_logic  # noqa: E402

CASES = {case["name"]: case for case in run_logic.CASES}


def names(groups):
    return [case["name"] for _, group in groups for case in group]


def test_every_case_is_dealt_once():
    for simulator in ("icarus", "verilator"):
        dealt = names(run_logic.deal(run_logic.CASES, 2, simulator))
        print(f"{simulator}: {len(dealt)} cases dealt")
        assert sorted(dealt) == sorted(CASES)


def test_reset_case_runs_first_in_icarus():
    for simulator in ("icarus", "verilator"):
        groups = run_logic.deal(run_logic.CASES, 2, simulator)
        holders = [(name, group) for name, group in groups
                   if any(case["kind"] == "reset_unknowns" for case in group)]
        assert len(holders) == 1
        name, group = holders[0]
        assert name == "icarus" and group[0]["kind"] == "reset_unknowns"


def test_case_runs_as_it_would_alone(tmp_path):
    # Run a case after another one in the same simulator, then on its own
    first, second = CASES["register_writes"], CASES["div_dead_tt"]
    together = [dict(first, result=str(tmp_path / "first.json")),
                dict(second, result=str(tmp_path / "second.json"))]
    print("running two cases in one simulator, then the second alone", flush=True)
    run_logic.build(tmp_path / "build", run_logic.SOURCES, "icarus")
    run_logic.run_group(together, tmp_path / "build", tmp_path / "together")
    run_logic.run_case(second, tmp_path / "alone")
    after = json.loads((tmp_path / "second.json").read_text())
    alone = json.loads((tmp_path / "alone" / "result.json").read_text())
    assert after == alone
    assert alone["failures"] == [] and alone["figures"]["fail_cycles"] > 0
