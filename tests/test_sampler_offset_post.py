"""Sampler offset post script against bisections with known answers"""

import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import sampler_offset_post  # noqa: E402
from model.measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(ROOT, "benches", "sampler_offset_post.py")


def bisection(balance, driver_skew=0.8, probes=11, code=32):
    """Probe rows as the deck writes them, for a sampler that balances at a known pin skew."""
    low, high, rows = -100.0, 100.0, []
    for _ in range(probes):
        skew = (low + high) / 2
        pin_skew = skew + driver_skew
        early = pin_skew > balance
        rows.append((code, skew, pin_skew, int(early)))
        if early:
            high = skew
        else:
            low = skew
    return rows


def write_probes(folder, rows):
    with open(folder / "bang_bang_probes.txt", "w") as handle:
        handle.write("# code skew_ps pin_skew_ps early\n")
        for row in rows:
            handle.write(" ".join(f"{value:g}" for value in row) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


# Known answers

@pytest.mark.parametrize("balance", [7.3, -7.3, 0.04])
def test_offset_of_a_known_balance(tmp_path, balance):
    print(f"bisecting a sampler that balances at {balance} ps")
    write_probes(tmp_path, bisection(balance))
    offset = sampler_offset_post.analyse(str(tmp_path))["offset_ps"]
    assert offset == pytest.approx(balance, abs=0.1)


def test_offset_is_taken_at_the_pins(tmp_path):
    write_probes(tmp_path, bisection(5.0, driver_skew=-3.0))
    assert sampler_offset_post.analyse(str(tmp_path))["offset_ps"] == pytest.approx(5.0, abs=0.1)


def test_script_prints_the_figure(tmp_path):
    write_probes(tmp_path, bisection(12.6))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    figures = [line for line in done.stdout.splitlines() if line.startswith("offset_ps = ")]
    assert len(figures) == 1
    assert float(figures[0].split("=")[1]) == pytest.approx(12.6, abs=0.1)


# Refused inputs

def test_refuses_a_bisection_that_does_not_bracket(tmp_path):
    print("bisecting a sampler whose balance lies outside the probes")
    write_probes(tmp_path, bisection(150.0))
    with pytest.raises(MeasureError, match="bracket"):
        sampler_offset_post.analyse(str(tmp_path))


def test_refuses_a_short_bisection(tmp_path):
    write_probes(tmp_path, bisection(7.3, probes=10))
    with pytest.raises(MeasureError, match="11 probes"):
        sampler_offset_post.analyse(str(tmp_path))


def test_refuses_another_code(tmp_path):
    write_probes(tmp_path, bisection(7.3) + bisection(30.0, code=48))
    with pytest.raises(MeasureError, match="code 32"):
        sampler_offset_post.analyse(str(tmp_path))


def test_refuses_a_value_that_is_not_finite(tmp_path):
    rows = bisection(7.3)
    rows[4] = (32, rows[4][1], np.nan, rows[4][3])
    write_probes(tmp_path, rows)
    with pytest.raises(MeasureError, match="finite"):
        sampler_offset_post.analyse(str(tmp_path))


def test_script_fails_on_a_missing_or_garbled_file(tmp_path):
    print("running the script on no probes, then on a garbled line")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_ps" not in done.stdout
    write_probes(tmp_path, bisection(7.3))
    with open(tmp_path / "bang_bang_probes.txt", "a") as handle:
        handle.write("32 -0.1 early? 1\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_ps" not in done.stdout
    assert "unparsed" in done.stderr
