#!/usr/bin/env python3
"""DTC bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from vco_post import read_table  # noqa: E402

# Code at each reference edge
# Edge 0 runs at code 0, which the deck's operating point holds. The MSB is then off for six
# cycles after the operating point, which stands for a long off-time, on for three, and off
# for one.
LONG_OFF = 6
MID_CODE_EDGES = (7, 9)
ONE_CYCLE_OFF = 10
SWEEP = [0, 1, 960, 1022, 1023, 64, 1, 2, 896, 1021, 1022, 128, 3, 4, 832, 1019, 1020, 192,
         7, 8, 768, 1015, 1016, 256, 15, 16, 704, 1007, 1008, 320, 31, 32, 682, 991, 992, 341,
         63, 64, 640, 959, 960, 384, 127, 128, 576, 895, 896, 448, 255, 256, 1023, 767, 768, 0,
         511, 512, 960]
SEQUENCE = [0] + [511] * LONG_OFF + [512] * 3 + [511] + SWEEP
SWEEP_START = len(SEQUENCE) - len(SWEEP)
PERIOD_NS = 20.0
FIRST_EDGE_NS = 2.0
DIV_HIGH = 2.0e-9
LOAD_DELAY = 0.3e-9
EDGE = 0.1e-9


def edge_time(edge, code, after):
    """Time expression `after` seconds past the estimated ref_dly edge of `edge` at `code`."""
    base = (FIRST_EDGE_NS + PERIOD_NS * edge) * 1e-9 + after
    return f"{{{base:.4e}+d0+{code}*slope}}"


def source_lines(vdd="{vdd}"):
    """PWL sources for the deck: div and the ten code bits.

    div rises with the estimated ref_dly edge and falls DIV_HIGH later. Each code changes
    LOAD_DELAY after div falls, as the register's output would, for the next edge.
    """
    lines = ["vdiv div_source 0 pwl(", "+ 0 0"]
    for edge, code in enumerate(SEQUENCE):
        rise = edge_time(edge, code, 0.0)
        fall = edge_time(edge, code, DIV_HIGH)
        lines.append(f"+ {edge_time(edge, code, -EDGE)} 0  {rise} {vdd}  "
                     f"{fall} {vdd}  {edge_time(edge, code, DIV_HIGH + EDGE)} 0")
    lines[-1] += ")"
    for bit in range(10):
        level = [vdd if (code >> bit) & 1 else 0 for code in SEQUENCE]
        lines.append(f"vcode{bit} code_source{bit} 0 pwl(")
        lines.append(f"+ 0 {level[0]}")
        for edge in range(len(SEQUENCE) - 1):
            if level[edge + 1] != level[edge]:
                code = SEQUENCE[edge]
                start = edge_time(edge, code, DIV_HIGH + LOAD_DELAY)
                end = edge_time(edge, code, DIV_HIGH + LOAD_DELAY + EDGE)
                lines.append(f"+ {start} {level[edge]}  {end} {level[edge + 1]}")
        lines[-1] += ")"
    return lines


def code_of(bits, vdd):
    """Code from its ten bit voltages, read against half the supply."""
    bits = np.asarray(bits, dtype=float)
    if bits.shape[-1] != 10:
        raise ValueError("ten bits expected")
    if np.any((bits > 0.2 * vdd) & (bits < 0.8 * vdd)):
        raise ValueError(f"a code bit is between levels: {bits}")
    high = bits > 0.5 * vdd
    return int(sum(int(level) << bit for bit, level in enumerate(high)))


def curve_figures(codes, delays):
    """Range, LSB, INL to the end-point line and the largest step between adjacent codes.

    Delays in seconds; repeated codes use their last measurement for the end points.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size == 0:
        raise ValueError("codes and delays must pair up")
    if 0 not in codes or 1023 not in codes:
        raise ValueError("both end codes are needed")
    first = delays[np.nonzero(codes == 0)[0][-1]]
    last = delays[np.nonzero(codes == 1023)[0][-1]]
    lsb = (last - first) / 1023
    inl = np.max(np.abs(delays - first - codes * lsb))
    largest = 0.0
    for index, code in enumerate(codes):
        neighbours = delays[codes == code + 1]
        if neighbours.size:
            largest = max(largest, np.max(np.abs(neighbours - delays[index])))
    return {"range": last - first, "lsb": lsb, "inl": inl, "largest_step": largest, "d0": first}


def step_dnl(codes, delays, lsb):
    """Worst |step / LSB - 1| over the measured pairs of adjacent codes, and each pair's lower code.

    In the bench's sweep the pairs are the major carries from 2^k - 1 to 2^k (k = 0 to 9), the
    carries into bits 3 to 8 with every bit above set (1015 to 1016, 1007 to 1008, 991 to 992,
    959 to 960, 895 to 896, 767 to 768), and every step from 1 to 4 and from 1019 to 1023. A
    code that is measured twice gives a step for each of its measurements.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if not lsb > 0:
        raise ValueError("the LSB must be positive")
    worst = 0.0
    lower = set()
    for index, code in enumerate(codes):
        neighbours = delays[codes == code + 1]
        if neighbours.size:
            worst = max(worst, np.max(np.abs((neighbours - delays[index]) / lsb - 1)))
            lower.add(int(code))
    if not lower:
        raise ValueError("no two adjacent codes were measured")
    return worst, sorted(lower)


def history_shift(long_off, one_cycle, lsb):
    """Delay after a long off-time against after one cycle, in LSB (unsigned)."""
    if lsb <= 0:
        raise ValueError("the LSB must be positive")
    return abs(long_off - one_cycle) / lsb


def power_mw(current, vdd):
    """Supply power in mW from the average source current, which flows out of the source."""
    return -current * vdd * 1e3


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "sources":
        print("\n".join(source_lines()))
        return 0

    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading the DTC edges in {folder}")
    edges = read_table(os.path.join(folder, "dtc_edges.txt"), 15)
    supply = read_table(os.path.join(folder, "dtc_supply.txt"), 2)

    # Check the loaded codes against the sequence
    index = edges[:, 0].astype(int)
    if list(index) != list(range(1, len(SEQUENCE))):
        raise ValueError(f"edges 1 to {len(SEQUENCE) - 1} expected, got {len(index)} rows")
    current, vdd = supply[0]
    codes = np.array([code_of(row[5:15], vdd) for row in edges])
    wrong = np.nonzero(codes != np.array(SEQUENCE[1:]))[0]
    if wrong.size:
        first = wrong[0]
        raise ValueError(f"edge {first + 1} ran code {codes[first]}, not {SEQUENCE[first + 1]}")
    delays = edges[:, 1]
    if np.any(delays <= 0):
        raise ValueError("an edge has no delay")

    # Curve over the sweep
    sweep = slice(SWEEP_START - 1, None)
    figures = curve_figures(codes[sweep], delays[sweep])
    dnl, lower = step_dnl(codes[sweep], delays[sweep], figures["lsb"])

    # History of the MSB plate
    long_off = delays[LONG_OFF - 1]
    one_cycle = delays[ONE_CYCLE_OFF - 1]
    shift = history_shift(long_off, one_cycle, figures["lsb"])
    for edge in range(1, LONG_OFF + 1):
        print(f"code 511, cycle {edge} after the operating point: {delays[edge - 1] * 1e9:.4f} ns, "
              f"MSB plate {(edges[edge - 1, 3] - edges[edge - 1, 4]) * 1e3:.1f} mV from the ramp")
    print(f"code 511, one cycle after code 512: {one_cycle * 1e9:.4f} ns, "
          f"MSB plate {(edges[ONE_CYCLE_OFF - 1, 3] - edges[ONE_CYCLE_OFF - 1, 4]) * 1e3:.1f} mV from the ramp")

    # Code register timing
    div_fall = edges[:, 2]
    print(f"div falls {div_fall.min() * 1e9:.2f} to {div_fall.max() * 1e9:.2f} ns after ref_dly rises")

    # Steps at the measured transitions
    for code in lower:
        before = delays[sweep][codes[sweep] == code]
        after = delays[sweep][codes[sweep] == code + 1]
        steps = ", ".join(f"{(late - early) * 1e12:.3f}" for early in before for late in after)
        print(f"step {code} to {code + 1}: {steps} ps")

    print(f"range_ns = {figures['range'] * 1e9:.4f}")
    print(f"inl_ps = {figures['inl'] * 1e12:.3f}")
    print(f"largest_step_ps = {figures['largest_step'] * 1e12:.3f}")
    print(f"lsb_ps = {figures['lsb'] * 1e12:.4f}")
    print(f"dnl_lsb = {dnl:.3f}")
    print(f"d0_ns = {figures['d0'] * 1e9:.4f}")
    print(f"history_shift_lsb = {shift:.3f}")
    print(f"power_mw = {power_mw(current, vdd):.4f}")
    print(f"div_fall_min_ns = {div_fall.min() * 1e9:.3f}")
    print(f"div_fall_max_ns = {div_fall.max() * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
