# Logic RTL reads and resets cleanly

import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/txclk_logic.sv", "rtl/accumulator.sv"]
BENCH = ROOT / "tests" / "logic" / "run_logic.py"


def test_icarus_compiles(tmp_path):
    print("compiling txclk_logic in Icarus", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "logic.vvp"), "-s", "txclk_logic",
                    *SOURCES], cwd=ROOT, check=True)


def test_yosys_reads_cleanly():
    print("reading txclk_logic in Yosys", flush=True)
    script = f"read_slang {' '.join(SOURCES)}; hierarchy -top txclk_logic; proc; check"
    result = subprocess.run(["yosys", "-p", script], cwd=ROOT, capture_output=True, text=True,
                            check=True)
    assert "Found and reported 0 problems." in result.stdout


def reset_case(tmp_path, sources):
    case = {"name": "reset", "kind": "reset_unknowns", "params": "tests/cases/logic_params_tt.json",
            "n": 18.25, "sources": sources}
    print(f"running the reset case on {sources}", flush=True)
    result = subprocess.run([sys.executable, str(BENCH), "--case", json.dumps(case), "--out",
                             str(tmp_path / "reset")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return json.loads((tmp_path / "reset" / "result.json").read_text())


def test_reset_leaves_no_unknown(tmp_path):
    result = reset_case(tmp_path, SOURCES)
    assert result["figures"]["reset_unknowns"] == 0
    assert result["failures"] == []


def test_reset_case_sees_an_unreset_register(tmp_path):
    # Drop the band register's reset, so band stays unknown until the sequencer sets it
    text = (ROOT / "rtl" / "txclk_logic.sv").read_text()
    line = "            band                 <= 4'd8;\n"
    assert text.count(line) == 1
    mutant = tmp_path / "txclk_logic.sv"
    mutant.write_text(text.replace(line, ""))
    result = reset_case(tmp_path, [str(mutant), "rtl/accumulator.sv"])
    assert result["figures"]["reset_unknowns"] > 0
    assert result["failures"]
