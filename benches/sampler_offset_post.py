"""Sampler offset bench figure"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bang_bang_post import MIDDLE_CODE, PROBE_FILE, offsets, read_rows  # noqa: E402
from charge_pump_post import report  # noqa: E402
from model.measure import MeasureError  # noqa: E402

PROBES = 11


def middle_offset(probes):
    """Balance skew at the middle code from one full bisection."""
    if not np.all(np.isfinite(probes)):
        raise MeasureError("a probe holds a value that is not finite")
    codes = set(probes[:, 0])
    if codes != {MIDDLE_CODE}:
        raise MeasureError(f"expected probes at code {MIDDLE_CODE} alone, found codes {sorted(codes)}")
    if len(probes) != PROBES:
        raise MeasureError(f"expected {PROBES} probes, found {len(probes)}")
    return offsets(probes)[MIDDLE_CODE]


def analyse(directory):
    print("reading the offset probes", flush=True)
    probes = read_rows(os.path.join(directory, PROBE_FILE), 4)
    offset = middle_offset(probes)
    print(f"  code {MIDDLE_CODE}: {offset:.3f} ps from {len(probes)} probes")
    return {"offset_ps": offset}


if __name__ == "__main__":
    try:
        sys.exit(report(analyse, sys.argv[1:]))
    except MeasureError as error:
        sys.exit(f"error: {error}")
