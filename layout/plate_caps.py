"""DTC plate capacitances from the extracted layout"""

import argparse
import collections
import re
import sys

UNIT_FF = 2 * 2 * 2.0 + 2 * (2 + 2) * 0.19   # 2x2 um MIM, kit's area and perimeter terms
UNITS = [1 << bit for bit in range(10)]


def read_capacitors(path):
    """Wire capacitance between each pair of nets, in fF."""
    pairs = collections.defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) == 4 and words[0].upper().startswith("C"):
                pairs[words[1], words[2]] += float(words[3]) * 1e15
    return pairs


def bit_of(net):
    found = re.fullmatch(r"plate(\d)_\d+", net)
    return int(found.group(1)) if found else None


def plate_loads(pairs):
    """Each bit's wire capacitance to the ramp and to every net that holds still.

    A plate of another bit counts half, since it follows the ramp only while its bit is off.
    """
    ramp = [0.0] * 10
    still = [0.0] * 10
    for (first, second), farads in pairs.items():
        for net, other in ((first, second), (second, first)):
            bit = bit_of(net)
            if bit is None or bit_of(other) == bit:
                continue
            if other == "ramp":
                ramp[bit] += farads
            else:
                still[bit] += farads * (0.5 if bit_of(other) is not None else 1.0)
    return ramp, still


def carry_errors(ramp, still):
    """Excess weight of each bit over the MSB's share per unit, and the step error at each carry.

    A plate's wiring to the ramp adds to its bit's weight while the bit is on, and its wiring to
    still nets loads the ramp while the bit is off, so the wiring adds ramp - still.
    """
    per_unit = (ramp[9] - still[9]) / UNITS[9]
    excess = [ramp[bit] - still[bit] - per_unit * UNITS[bit] for bit in range(10)]
    steps = [excess[bit] - sum(excess[:bit]) for bit in range(1, 10)]
    return per_unit, excess, steps


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted DTC netlist, as signoff extract writes it")
    args = parser.parse_args()

    print(f"reading {args.netlist}")
    ramp, still = plate_loads(read_capacitors(args.netlist))
    if not all(ramp):
        print("a bit's plate has no capacitance to the ramp: is this the extracted DTC?")
        return 1
    per_unit, excess, steps = carry_errors(ramp, still)
    lsb = UNIT_FF + per_unit

    print("| Bit | Units | To ramp, fF | To still nets, fF | Excess weight, fF |")
    print("|---|---|---|---|---|")
    for bit in range(10):
        print(f"| {bit} | {UNITS[bit]} | {ramp[bit]:.2f} | {still[bit]:.2f} | {excess[bit]:+.3f} |")
    print(f"wiring per unit {per_unit:.3f} fF, one unit with its wiring {lsb:.2f} fF")
    for bit, step in zip(range(1, 10), steps):
        print(f"step error at the carry into bit {bit}: {step:+.3f} fF, {step / lsb:+.3f} LSB")
    print(f"worst_carry_lsb = {max(abs(step) for step in steps) / lsb:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
