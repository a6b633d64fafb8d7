"""Bias output noise figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from regulator_post import MeasureError, read_columns, spot_density  # noqa: E402

# the row reads 1 MHz, where the model bench splits the ring feed's noise by source
SPOTS_HZ = {"100khz": 1e5, "1mhz": 1e6, "10mhz": 1e7}


def check_bias(columns):
    """The bias must be on: vref_reg near its 0.7 V and iring near its 50 uA."""
    try:
        current, reference = float(columns["iring_ua"][0]), float(columns["vref_reg_v"][0])
    except KeyError as error:
        raise MeasureError(f"the operating point file holds no {error}") from None
    if not (reference > 0.5 and current > 20):
        raise MeasureError(f"the bias is off: vref_reg {reference:.3g} V, iring {current:.3g} uA")


def noise_figures(columns):
    """Current noise densities of iring in pA/rtHz."""
    if "frequency" not in columns or "onoise_spectrum" not in columns:
        raise MeasureError("the noise file holds no frequency or onoise_spectrum column")
    density = np.asarray(columns["onoise_spectrum"], dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasureError("the noise spectrum holds a value that is no positive number")
    return {f"iring_noise_{name}_pa": 1e12 * spot_density(columns["frequency"], density, at)
            for name, at in SPOTS_HZ.items()}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"reading {folder}", flush=True)
    try:
        check_bias(read_columns(os.path.join(folder, "bias_noise_op.txt"), rows=1))
        figures = noise_figures(read_columns(os.path.join(folder, "bias_noise.txt")))
    except MeasureError as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
