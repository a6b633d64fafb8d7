"""Bias bench figures"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from regulator_post import MeasureError, crossings, error_pct, read_columns, settling_time  # noqa: E402

OUTPUTS = {"icp": "icp_ua", "iring": "iring_ua", "ireg": "ireg_ua", "icmp": "icmp_ua",
           "vref": "vref_reg_v"}
SCALE = {"icp": 1e6, "iring": 1e6, "ireg": 1e6, "icmp": 1e6, "vref": 1.0}
SINKS = {"icp": 2, "iring": 5, "ireg": 1, "icmp": 1}


def outputs(columns):
    """Output currents as the sums of each output's sink drain currents, and vref_reg."""
    waves = {name: value for name, value in columns.items() if not name.startswith("@")}
    if "v(vref_reg)" not in columns:
        raise MeasureError("no v(vref_reg) column")
    waves["vref"] = columns["v(vref_reg)"]
    for name, count in SINKS.items():
        parts = [value for column, value in columns.items()
                 if column.startswith(f"@m.xbias.x{name}_") or column.startswith(f"@m.xbias.x{name}.")]
        if len(parts) != count:
            raise MeasureError(f"{name}: {len(parts)} sink currents, expected {count}")
        waves[name] = np.sum(parts, axis=0)
    return waves


def finals(waves):
    """Final values, the last point of the long run."""
    values = {name: float(np.asarray(waves[name])[-1]) for name in OUTPUTS}
    if values["vref"] < 0.5:
        raise MeasureError(f"vref_reg ends at {values['vref']:.3g} V, the bias is off")
    return values


def ramp_start(time, supply):
    """Time at which the supply first rises above 1 % of its final value."""
    edges = crossings(time, supply, 0.01 * supply[-1])
    if edges.size == 0:
        raise MeasureError("the supply does not ramp")
    return float(edges[0])


def enable_start(time, enable):
    edges = crossings(time, enable, 0.5 * enable[-1])
    if edges.size != 1:
        raise MeasureError(f"expected one enable edge, found {edges.size}")
    return float(edges[0])


def release(time, fast_start):
    edges = crossings(time, fast_start, 0.5 * fast_start.max(), rising=False)
    if edges.size != 1:
        raise MeasureError(f"expected one fast_start release, found {edges.size}")
    return float(edges[0])


def start_figures(waves, final, start, label):
    """Settling of every output before fast_start falls, and the largest error after it."""
    time = waves["time"]
    released = release(time, waves["v(fast_start)"])
    after = time > released
    figures = {}
    worst_settle = 0.0
    worst_error = 0.0
    worst_glitch = 0.0
    for name in OUTPUTS:
        settle = 1e6 * settling_time(time, waves[name], start, released, final[name])
        figures[f"{name}_{label}_settle_us"] = settle
        worst_settle = max(worst_settle, settle)
        worst_error = max(worst_error, error_pct(time, waves[name], released, final[name]))
        glitch = 100 * np.abs(waves[name][after] - final[name]).max() / abs(final[name])
        worst_glitch = max(worst_glitch, float(glitch))
    figures[f"bias_{label}_settle_us"] = worst_settle
    figures[f"bias_{label}_release_error_pct"] = worst_error
    figures[f"bias_{label}_release_glitch_pct"] = worst_glitch
    return figures


def end_values(waves):
    return {OUTPUTS[name]: SCALE[name] * float(waves[name][-1]) for name in OUTPUTS}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    failures = 0
    try:
        print("reading bias_final.txt", flush=True)
        final = finals(outputs(read_columns(os.path.join(folder, "bias_final.txt"))))
    except MeasureError as error:
        print(f"error: {error}", flush=True)
        return 1
    for name, label in (("bias_ramp.txt", "ramp"), ("bias_enable.txt", "enable")):
        print(f"reading {name}", flush=True)
        try:
            waves = outputs(read_columns(os.path.join(folder, name)))
            if label == "ramp":
                start = ramp_start(waves["time"], waves["v(vdd)"])
            else:
                start = enable_start(waves["time"], waves["v(enable)"])
            figures = start_figures(waves, final, start, label)
            if label == "enable":
                figures.update(end_values(waves))
        except (MeasureError, KeyError) as error:
            print(f"error: {error}", flush=True)
            failures += 1
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
