# Accumulator co-simulation in ngspice

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SOURCES = [ROOT / "rtl" / "accumulator_cosim.sv", ROOT / "rtl" / "accumulator.sv"]

VDD = 1.8
THRESHOLD = VDD / 2
N_INT = 18
FRAC = 16384
GAIN = 3372
STEP_TIME = 205e-9
STEP_FRAC = 20480
OUTPUTS = ["s2", "s1", "s0"] + [f"code{bit}" for bit in range(9, -1, -1)]


def build_cosim(folder):
    executable = folder / "accumulator_cosim.vvp"
    print("compiling accumulator_cosim.vvp", flush=True)
    subprocess.run(["iverilog", "-g2012", "-o", str(executable), "-s", "accumulator_cosim",
                    *map(str, SOURCES)], check=True, cwd=folder)
    return executable


def run_deck(folder):
    deck = folder / DECK.name
    shutil.copy(DECK, deck)
    print(f"running ngspice on {DECK.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout[-2000:], result.stderr[-2000:], flush=True)
    assert result.returncode == 0, "ngspice failed"
    return result.stdout


def read_waves(path):
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns


def crossings(times, values, rising):
    found = []
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if rising and before < THRESHOLD <= after or not rising and before >= THRESHOLD > after:
            fraction = (THRESHOLD - before) / (after - before)
            found.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
    return found


def word_at(columns, time, names):
    index = next(i for i, t in enumerate(columns["time"]) if t >= time)
    word = 0
    for name in names:
        level = columns[f"v({name})"][index]
        assert level < 0.1 * VDD or level > 0.9 * VDD, f"{name} at {level:.2f} V at {time:.3e} s"
        word = 2 * word + (level > THRESHOLD)
    return word


def expected_updates(edge_times):
    phase = 0
    updates = [(N_INT - 16, (GAIN * 65535) >> 18)]
    for time in edge_times:
        total = phase + (STEP_FRAC if time > STEP_TIME else FRAC)
        phase = total % 65536
        updates.append((N_INT - 16 + total // 65536, (GAIN * (65535 - phase)) >> 18))
    return updates


def test_cosim_follows_the_accumulator(tmp_path):
    build_cosim(tmp_path)
    log = run_deck(tmp_path)
    assert f"n_int = {N_INT}, frac = {FRAC}, gain = {GAIN}" in log
    assert f"n_int = {N_INT}, frac = {STEP_FRAC}" in log

    # Find the divider edges after reset release
    columns = read_waves(tmp_path / "cosim_smoke.txt")
    times = columns["time"]
    release = crossings(times, columns["v(rst_n)"], rising=True)[0]
    div_rises = [t for t in crossings(times, columns["v(div)"], rising=True) if t > release]
    div_falls = [t for t in crossings(times, columns["v(div)"], rising=False) if t > release]
    assert len(div_rises) >= 20
    print(f"reset released at {release * 1e9:.2f} ns, {len(div_rises)} divider edges", flush=True)

    # Check the reset values before the first edge
    assert word_at(columns, div_rises[0] - 1e-9, OUTPUTS[:3]) == N_INT - 16
    assert word_at(columns, div_rises[0] - 1e-9, OUTPUTS[3:]) == 0

    # Check s and code before every later edge
    # Edge m makes update m. Before edge m, s holds update m - 1 and the DTC holds the code of
    # update m - 2.
    updates = expected_updates(div_rises)
    for m in range(2, len(div_rises) + 1):
        before = div_rises[m - 1] - 1e-9
        s = word_at(columns, before, OUTPUTS[:3])
        code = word_at(columns, before, OUTPUTS[3:])
        print(f"before edge {m} at {before * 1e9:.1f} ns: s = {s}, code = {code}", flush=True)
        assert s == updates[m - 1][0]
        assert code == updates[m - 2][1]

    # Check when the outputs move after reset
    # s must follow div's rising edge and code its falling edge, each within a nanosecond.
    for name in OUTPUTS:
        wave = columns[f"v({name})"]
        changes = [t for t in crossings(times, wave, True) + crossings(times, wave, False)
                   if t > release]
        edges = div_rises if name.startswith("s") else div_falls
        for change in changes:
            lag = min(change - edge for edge in edges if edge < change)
            assert 0.2e-9 < lag < 1e-9, f"{name} moved {lag * 1e9:.2f} ns after its clock edge"
    print("every output moved 0.2 to 1 ns after its clock edge", flush=True)
