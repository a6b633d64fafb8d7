# Logic RTL reads and resets cleanly

import json
import re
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


def synthesised(tmp_path, sources):
    """The logic after Yosys synthesis, as its JSON netlist's top module."""
    netlist = tmp_path / "synth.json"
    print(f"synthesising {sources} in Yosys", flush=True)
    script = (f"read_slang {' '.join(sources)}; synth -top txclk_logic -flatten; "
              f"write_json {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], cwd=ROOT, check=True)
    return json.loads(netlist.read_text())["modules"]["txclk_logic"]


def pin_drivers(module, port):
    """Type of the cell that drives each bit of an output port, None where no cell does."""
    drivers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                for bit in bits:
                    drivers[bit] = cell["type"]
    return [drivers.get(bit) for bit in module["ports"][port]["bits"]]


def is_flop(cell_type):
    return cell_type is not None and re.fullmatch(r"\$_(S|AL)?DFF(E|SR|SRE|CE)?_\w+_", cell_type) is not None


def test_analog_controls_are_flop_outputs(tmp_path):
    module = synthesised(tmp_path, SOURCES)
    for port in ("bias_enable", "fast_start", "preset"):
        drivers = pin_drivers(module, port)
        print(f"{port} driven by {drivers}", flush=True)
        assert drivers and all(is_flop(driver) for driver in drivers), (port, drivers)


def test_pin_drivers_tell_a_gate_from_a_flop(tmp_path):
    # Read data is decoded from the address, so its pins must read as gates
    module = synthesised(tmp_path, SOURCES)
    assert not any(is_flop(driver) for driver in pin_drivers(module, "reg_read_data"))
    assert all(is_flop(driver) for driver in pin_drivers(module, "locked"))
    assert is_flop("$_DFF_PN0_") and is_flop("$_DFFE_PN0P_") and is_flop("$_SDFFE_PP0P_")
    assert not is_flop("$_NAND_") and not is_flop("$_DLATCH_P_") and not is_flop(None)
