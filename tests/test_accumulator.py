# Accumulator tests in Icarus

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "rtl" / "accumulator.sv"
TIMING_BENCH = ROOT / "tests" / "rtl" / "accumulator_tb.sv"
RESET_BENCH = ROOT / "tests" / "rtl" / "accumulator_reset_tb.sv"

RATIOS = {"18.25": (18, 16384), "18.02": (18, 1311)}

# Each slip replaces one line of the design and must be caught at the listed ratios. Where
# the last field is True, the residual phase error alone must exceed the tolerance.
MUTANTS = {
    "swapped_sign": ("assign complement = ~phase;", "assign complement = phase;",
                     ["18.25", "18.02"], True),
    "wrapped_complement": ("assign complement = ~phase;", "assign complement = -phase;",
                           ["18.25"], True),
    "code_one_cycle_early": ("assign complement = ~phase;",
                             "assign complement = ~sum[15:0];", ["18.25", "18.02"], True),
    "code_one_cycle_late": ("always_ff @(negedge div_clk", "always_ff @(posedge div_clk",
                            ["18.25", "18.02"], True),
    "widened_complement": ("assign product = gain * complement;",
                           "assign product = gain * ~phase;", ["18.25", "18.02"], False),
}
RESIDUAL_TOLERANCE_PS = 4.0

FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)$")


def simulate(folder, design, bench, top, plusargs=()):
    executable = folder / f"{top}.vvp"
    print(f"compiling {bench.name} against {design.name}", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), "-s", top,
                    str(design), str(bench)], check=True, cwd=folder)
    print(f"running {top} {' '.join(plusargs)}", flush=True)
    result = subprocess.run(["vvp", "-n", str(executable), *plusargs], cwd=folder,
                            capture_output=True, text=True, timeout=300, check=True)
    print(result.stdout, flush=True)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def ratio_plusargs(ratio):
    n_int, frac = RATIOS[ratio]
    return [f"+n_int={n_int}", f"+frac={frac}"]


@pytest.mark.parametrize("ratio", list(RATIOS))
def test_code_serves_its_division_cycle(tmp_path, ratio):
    figures = simulate(tmp_path, DESIGN, TIMING_BENCH, "accumulator_tb",
                       ratio_plusargs(ratio))
    assert figures["checked_edges"] >= 160
    assert figures["failures"] == 0
    assert figures["residual_max_ps"] < RESIDUAL_TOLERANCE_PS


@pytest.mark.parametrize("mutant, ratio", [(name, ratio) for name, (_, _, ratios, _)
                                           in MUTANTS.items() for ratio in ratios])
def test_slip_is_caught(tmp_path, mutant, ratio):
    original, replacement, _, phase_visible = MUTANTS[mutant]
    source = DESIGN.read_text()
    assert source.count(original) == 1, f"mutant {mutant} no longer matches the design"
    mutated = tmp_path / "accumulator.sv"
    mutated.write_text(source.replace(original, replacement))
    print(f"mutant {mutant}: {original} -> {replacement}", flush=True)

    figures = simulate(tmp_path, mutated, TIMING_BENCH, "accumulator_tb",
                       ratio_plusargs(ratio))
    assert figures["failures"] > 0
    if phase_visible:
        assert figures["residual_max_ps"] > RESIDUAL_TOLERANCE_PS


def test_reset_leaves_no_unknown_output(tmp_path):
    figures = simulate(tmp_path, DESIGN, RESET_BENCH, "accumulator_reset_tb")
    assert figures["reset_unknowns"] == 0
    assert figures["failures"] == 0


def test_reset_test_catches_a_missing_reset(tmp_path):
    source = DESIGN.read_text()
    original = "        if (!rst_n) begin\n"
    assert source.count(original) == 1, "the reset mutant no longer matches the design"
    mutated = tmp_path / "accumulator.sv"
    mutated.write_text(source.replace(original, "        if (1'b0) begin\n"))
    print("mutant: accumulator registers without reset", flush=True)

    figures = simulate(tmp_path, mutated, RESET_BENCH, "accumulator_reset_tb")
    assert figures["reset_unknowns"] > 0
