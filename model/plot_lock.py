#!/usr/bin/env python3
"""Lock transient plot"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def main():
    if len(sys.argv) != 4:
        print("usage: plot_lock.py RUN_FOLDER CORNER OUTPUT.png", file=sys.stderr)
        return 2
    folder, corner, output = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])

    # read the run
    table = np.loadtxt(folder / "phase_error.csv", delimiter=",", skiprows=1, ndmin=2)
    saves = ["v(ref_dly)", "v(div)", "v(xcore.vctrl)", "v(xcore.xloop_filter.zero)"]
    saves += [f"v(code{bit})" for bit in range(9, -1, -1)] + ["v(vco)"]
    time, signals = measure.read_wrdata(folder / "run.txt", saves)
    print(f"plot: {len(table)} reference cycles from {folder}")

    # draw phase error and control voltage
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    upper.plot(table[:, 0] * 1e6, table[:, 1] * 1e12, ".-", markersize=3)
    upper.axhline(0, color="grey", linewidth=0.5)
    upper.set_ylabel("t(div) - t(ref_dly) (ps)")
    upper.set_title(f"Transistor loop at {corner}, N = 18.25, 300 ps reference step at edge 1 (schematic)")
    lower.plot(time * 1e6, signals["v(xcore.vctrl)"])
    lower.set_ylabel("vctrl (V)")
    lower.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plot: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
