#!/usr/bin/env python3
"""Model and spur benches"""

import argparse
import math
import os
import subprocess
import sys
import time
import types
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import measure  # noqa: E402
import pll_model  # noqa: E402
from txclk_loop import BenchError, Corner  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
N_JITTER = 18.25
RIPPLE_VPP = 0.02
RIPPLE_HZ = 10e6
SPUR_N_INTS = (16, 17, 18, 19)
LOGIC_RUNNER = ROOT / "tests" / "logic" / "run_logic.py"


def say(text):
    print(f"model: {text}", flush=True)


def figure(name, value, digits=4):
    if not math.isfinite(value):
        raise BenchError(f"{name} is not a finite number ({value})")
    print(f"{name} = {value:.{digits}g}", flush=True)


# Loop response

def window_kappas(params, band):
    """κ of one band at the two comparator trips, the ends of the loop's control window."""
    return {"low": (params.vctrl_low_v, pll_model.kappa_per_v(params, band, params.vctrl_low_v)),
            "high": (params.vctrl_high_v, pll_model.kappa_per_v(params, band, params.vctrl_high_v))}


def loop_response(measurements, params):
    """Bandwidth and peaking for each N at both window ends, with the pump's gain near zero error."""
    results = []
    for n in blocks.TARGETS_N:
        band = measurements.band_for(n)
        if band not in measurements.ring["curves"]:
            raise BenchError(f"band {band} for N = {n} was not swept")
        for end, (vctrl, kappa) in window_kappas(params, band).items():
            bandwidth, peaking = pll_model.bandwidth_peaking(params, n, kappa)
            results.append({"n": n, "band": band, "end": end, "vctrl": vctrl, "kappa": kappa,
                            "bandwidth_hz": bandwidth, "peaking_db": peaking})
    return results


def print_response(results):
    for result in results:
        say(f"N {result['n']:g}, band {result['band']}, window {result['end']} end at {result['vctrl']:.3f} V, "
            f"kappa {result['kappa']:.4f} /V")
        figure("bandwidth_mhz", result["bandwidth_hz"] / 1e6)
        figure("peaking_db", result["peaking_db"])


# Jitter

def contributions(params, sources, n, kappa, reset_s, temperature_k):
    """Output phase PSD of each noise source through the loop's transfers."""
    offsets = np.asarray(sources["offsets_hz"], dtype=float)
    feed = sources["feed_current"]
    vreg = sources["vreg"]
    return {
        "ring": pll_model.ring_noise_to_phase(params, kappa, offsets, sources["ring_devices"]["psd_rad2_per_hz"]),
        "feed": pll_model.tuning_noise_to_phase(params, kappa, offsets, feed["psd_a2_per_hz"], feed["gain_hz_per_a"]),
        "vreg": pll_model.tuning_noise_to_phase(params, kappa, offsets, vreg["psd_v2_per_hz"], vreg["gain_hz_per_v"]),
        "pump": pll_model.pump_noise_to_phase(params, n, kappa, offsets, pump_conducting_psd(params, sources, reset_s)),
        "filter": pll_model.resistor_noise_to_phase(params, n, kappa, offsets, temperature_k),
        "dtc": pll_model.reference_noise_to_phase(params, n, kappa, offsets, sources["dtc"]["psd_s2_per_hz"]),
    }


def pump_conducting_psd(params, sources, reset_s):
    """Pump noise scaled by the share of the cycle in which both sources conduct, the detector's reset pulse."""
    share = reset_s * params.f_ref_hz
    if not 0 < share < 1:
        raise BenchError(f"the reset pulse of {reset_s * 1e12:.0f} ps is no share of a cycle")
    return np.asarray(sources["pump"]["psd_a2_per_hz"], dtype=float) * share


def jitter_point(ring, window):
    """Band, control voltage, κ and ring frequency at N = 18.25, from the ring and window alone.

    The noise runs start from this point before the other blocks are measured; the full
    parameter set must give the same point.
    """
    table = types.SimpleNamespace(source="ring and window measurements", f_ref_hz=blocks.F_REF,
                                  band_vctrl_v=list(blocks.GRID_V), band_freq_hz=ring["rows"],
                                  vctrl_low_v=window["vctrl_low_v"], vctrl_high_v=window["vctrl_high_v"])
    table.band_table = lambda band: pll_model.Params.band_table(table, band)
    band, vctrl, kappa = pll_model.operating_point(table, N_JITTER)
    return band, vctrl, kappa, pll_model.ring_frequency_hz(table, band, vctrl)


def start_noise(pool, corner, ring, window, dtc_future):
    """The noise estimate at the jitter point, queued beside the block decks that are still to run."""
    import noise

    noise.LIMIT = blocks.SLOTS
    band, vctrl, kappa, frequency = jitter_point(ring, window)
    say(f"jitter at N {N_JITTER}: band {band}, vctrl {vctrl:.3f} V, kappa {kappa:.4f} /V")
    known = {"ring_hz": frequency, "hz_per_vctrl": kappa * frequency, "filter_ohm": window["r_ohm"],
             "dtc_ramp_s": lambda: dtc_future.result()["ramp_to_threshold_s"]}
    return (band, vctrl), pool.submit(noise.noise_sources, corner.name, band=band, vctrl_v=round(vctrl, 4),
                                      sampler_noise_s=0.0, known=known)


def jitter(params, measurements, corner, point, sources):
    """Integrated random jitter at N = 18.25 from the noise estimates, total and by source."""
    import noise

    band, vctrl, kappa = pll_model.operating_point(params, N_JITTER)
    if (band, round(vctrl, 4)) != (point[0], round(point[1], 4)):
        raise BenchError(f"the noise ran at band {point[0]}, {point[1]:.4f} V, but the model locks N = {N_JITTER} "
                         f"at band {band}, {vctrl:.4f} V")
    offsets = np.asarray(sources["offsets_hz"], dtype=float)
    temperature_k = 273.15 + noise.temperature_c(corner.header.read_text())
    parts = contributions(params, sources, N_JITTER, kappa, measurements.pump["reset_s"], temperature_k)
    f_out = N_JITTER * params.f_ref_hz
    each = {name: pll_model.integrated_jitter_s(offsets, psd, f_out) for name, psd in parts.items()}
    total = pll_model.integrated_jitter_s(offsets, sum(parts.values()), f_out)
    return total, each, sources["source"]


# Ripple

def ripple_jitter(params, measurements):
    """Peak-to-peak jitter from 20 mVpp at 10 MHz on vdd, through the ring, the DTC and the pump."""
    band, vctrl, kappa = pll_model.operating_point(params, N_JITTER)
    pushing = measurements.ring["pushing_relative_per_v"] * N_JITTER * params.f_ref_hz
    dtc_per_v = max(abs(value) for value in measurements.dtc["dtc_s_per_v"].values())
    pump_per_v = measurements.pump["offset_current_a_per_v"]
    buffer_per_v = measurements.ring["buffer_s_per_v"]
    total = pll_model.ripple_jitter_pp_s(params, N_JITTER, pushing, dtc_per_v, pump_per_v,
                                         ripple_vpp=RIPPLE_VPP, f_ripple=RIPPLE_HZ, kappa_per_v=kappa,
                                         buffer_delay_s_per_v=buffer_per_v)
    return total, {"pushing_hz_per_v": pushing, "dtc_s_per_v": dtc_per_v, "pump_a_per_v": pump_per_v,
                   "buffer_s_per_v": buffer_per_v}


# Cold start

def cold_start(params, corner):
    """Lock and LMS times from the logic's cold start at N = 18.25 on this corner's parameters."""
    folder = corner.folder / "cold_start"
    folder.mkdir(exist_ok=True)
    path = corner.folder / f"params_{corner.name}.json"
    params.to_json(path)
    if not LOGIC_RUNNER.is_file():
        raise BenchError(f"missing {LOGIC_RUNNER}")
    result = subprocess.run([sys.executable, str(LOGIC_RUNNER), "--cold-start", str(path), "--n", str(N_JITTER),
                             "--out", str(folder)], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True)
    (folder / "runner.log").write_text(result.stdout)
    figures = parse_cold_start(result.stdout)
    misses = [line for line in result.stdout.splitlines() if line.startswith("failed: ")]
    if result.returncode != 0 and not misses:
        raise BenchError(f"the cold start failed (exit {result.returncode}); see {folder / 'runner.log'}")

    # A cold start that ran but missed lock is a design miss, not a failed simulation: it is
    # printed as such, and its times, which then only mark the run's limit, are left out.
    for miss in misses:
        say(f"cold start: {miss}")
    if misses:
        return {"cold_start_locked": 0}
    return {**figures, "cold_start_locked": 1}


def parse_cold_start(text):
    figures = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=" and fields[0] in ("lock_time_us", "lms_time_us"):
            try:
                figures[fields[0]] = float(fields[2])
            except ValueError:
                raise BenchError(f"unparsed cold-start line {line!r}") from None
    missing = [name for name in ("lock_time_us", "lms_time_us") if name not in figures]
    if missing:
        raise BenchError(f"the cold start printed no {' or '.join(missing)}")
    return figures


# Benches

def model_bench(corner):
    started = time.monotonic()
    failures = []
    with ThreadPoolExecutor(max_workers=len(blocks.JOBS) + 2) as pool:
        futures, seconds = blocks.start_all(corner, pool, chain_after_ring=True)

        # the noise runs continue the ring chain; the other decks may share both slots once they end
        noise_future = None
        try:
            point, noise_future = start_noise(pool, corner, futures["ring"].result(), futures["window"].result(),
                                              futures["dtc"])
            noise_future.add_done_callback(lambda _: blocks.SLOTS.limit_background(blocks.SLOTS.count))
        except Exception as error:  # noqa: BLE001
            blocks.SLOTS.limit_background(blocks.SLOTS.count)
            failures.append(f"jitter not estimated: {error}")
        measurements = blocks.collect(corner, futures, seconds)
        params = blocks.params_from(measurements, pll_model)
        logic = pool.submit(cold_start, params, corner)
        report_blocks(measurements, params)

        print_response(loop_response(measurements, params))

        total, parts = ripple_jitter(params, measurements)
        say(f"ripple: ring {parts['pushing_hz_per_v'] / 1e6:.2f} MHz/V, DTC {parts['dtc_s_per_v'] * 1e12 * 1e-3:.3f} ps/mV, "
            f"pump {parts['pump_a_per_v'] * 1e6:.3f} uA/V, output buffer {parts['buffer_s_per_v'] * 1e12 * 1e-3:.4f} ps/mV")
        figure("ripple_jitter_ps", total * 1e12)

        if noise_future is not None:
            try:
                total, each, source = jitter(params, measurements, corner, point, noise_future.result())
                say(f"jitter is an estimate: {source}")
                for name, value in each.items():
                    figure(f"jitter_{name}_ps", value * 1e12)
                figure("jitter_ps", total * 1e12)
            except Exception as error:  # noqa: BLE001
                failures.append(f"jitter not estimated: {error}")
        try:
            for name, value in logic.result().items():
                figure(name, value)
        except BenchError as error:
            failures.append(str(error))

    say(f"model bench took {time.monotonic() - started:.0f} s")
    if failures:
        raise BenchError("; ".join(failures))


def report_blocks(measurements, params):
    ring = measurements.ring
    say(f"bands at {blocks.STAIR_V} V: " + " ".join(f"{f / 1e6:.0f}" for f in ring["stair_hz"]) + " MHz")
    say(f"swept bands {sorted(ring['curves'])}")
    if ring["pushing_relative_per_v"] is not None:
        say(f"pushing {ring['pushing_relative_per_v'] * 100:.3f} %/V at 10 MHz")
    pump = measurements.pump
    say(f"pump {params.icp_a * 1e6:.1f} uA near zero error, {pump['icp_large_a'] * 1e6:.1f} uA at 100 ps; "
        f"preset {params.vctrl_preset_v:.3f} V, trips {params.vctrl_low_v:.3f} and {params.vctrl_high_v:.3f} V")
    say(f"filter R {params.r_ohm:.0f} ohm, C1 {params.c1_f * 1e12:.1f} pF, C2 {params.c2_f * 1e12:.2f} pF")
    inl = np.asarray(params.dtc_inl_s)
    say(f"DTC offset {params.dtc_offset_s * 1e9:.4f} ns, LSB {params.dtc_lsb_s * 1e12:.4f} ps, "
        f"INL {np.max(np.abs(inl)) * 1e12:.2f} ps, fit misfit {measurements.dtc['dtc_misfit_s'] * 1e12:.2f} ps, "
        f"ramp {measurements.dtc['ramp_time_s'] * 1e9:.3f} ns at mid code")
    say(f"sampler offset {params.sampler_offset_s * 1e12:.2f} ps, trim step {params.trim_lsb_s * 1e12:.3f} ps")


def spur_job(params, mode, n_int, frac):
    """One ratio's spur, calibrated as the logic calibrates; a calibration that fails comes back as its message."""
    try:
        return pll_model.spur(params, n_int, frac, pll_model.DEFAULT_PRESET_GAIN, mode == "trimmed",
                              **pll_model.LOGIC_CALIBRATION)
    except pll_model.ModelError as error:
        return str(error)


def spur_sweep(params, fractions, n_ints=SPUR_N_INTS, modes=("trimmed", "untrimmed")):
    """Worst spur with G trimmed by the LMS from the preset and with G held at the preset.

    Returns the worst result and the largest gain error of each mode, and the ratios whose
    calibration failed.
    """
    jobs = [(mode, n_int, frac) for mode in modes for n_int in n_ints for frac in fractions]
    with ProcessPoolExecutor(max_workers=2) as pool:
        futures = {job: pool.submit(spur_job, params, *job) for job in jobs}
        results = {job: future.result() for job, future in futures.items()}
    summary = {}
    for mode in modes:
        runs = [result for (kind, *_), result in results.items() if kind == mode]
        failed = [result for result in runs if isinstance(result, str)]
        good = [result for result in runs if not isinstance(result, str)]
        summary[mode] = {
            "failed": failed,
            "worst": max(good, key=lambda result: result.dbc) if good else None,
            "gain_error_pct": max((result.gain_error_pct for result in good), key=abs) if good else None,
            "settle_edges": max(result.settle_edges for result in good) if good else None,
        }
    return summary


def spur_bench(corner):
    started = time.monotonic()

    # The ratios from 16 to 20 lock on the bands that the staircase picks (5 to 10 at tt), each
    # read as the swept band's curve scaled to its own frequency, so one band is swept.
    measurements = blocks.measure_all(corner, targets=(N_JITTER,), supply=False)
    params = blocks.params_from(measurements, pll_model)
    report_blocks(measurements, params)
    fractions = pll_model.spur_fractions(f_ref_hz=params.f_ref_hz)
    say(f"{len(fractions)} fractions at N_int {SPUR_N_INTS[0]} to {SPUR_N_INTS[-1]}, "
        f"G preset and untrimmed code {pll_model.DEFAULT_PRESET_GAIN}")

    # Only the spur_mismatch row reads a mismatch sample, and it reads the trimmed spur, so a
    # sample leaves out the untrimmed sweep. Every block deck stays, because mismatch moves the
    # spur through the loop as well as through the DTC and sampler: with the corner's ring,
    # pump, filter and window around each sample's own DTC and sampler, the trimmed spurs of
    # the five samples at tt moved by -2.24 to +1.62 dB (d1964e9's schematic).
    sample = mismatch_sample()
    modes = ("trimmed",) if sample else ("trimmed", "untrimmed")
    if sample:
        say(f"mismatch sample {sample}: trimmed spur only")
    summary = spur_sweep(params, fractions, modes=modes)
    for mode, result in summary.items():
        for failure in result["failed"]:
            say(f"{mode}: {failure}")
        if result["worst"] is not None:
            worst = result["worst"]
            say(f"{mode}: worst at N_int {worst.n_int}, fraction {worst.frac}, {worst.frequency_hz / 1e6:.3f} MHz; "
                f"longest settling {result['settle_edges']} cycles")

    # print a mode's figures only where every ratio ran
    missing = []
    if "untrimmed" in summary:
        if summary["untrimmed"]["failed"]:
            missing.append("untrimmed_spur_dbc")
        else:
            figure("untrimmed_spur_dbc", summary["untrimmed"]["worst"].dbc)
    if summary["trimmed"]["failed"]:
        missing += ["spur_dbc", "g_error_pct"]
    else:
        figure("spur_dbc", summary["trimmed"]["worst"].dbc)
        figure("g_error_pct", summary["trimmed"]["gain_error_pct"])
    say(f"spur bench took {time.monotonic() - started:.0f} s")
    if missing:
        failed = sum(len(result["failed"]) for result in summary.values())
        raise BenchError(f"no {', '.join(missing)}: calibration failed at {failed} ratios")


def mismatch_sample():
    """The mismatch sample that signoff runs, or 0 at the corner itself."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return 0
    try:
        return int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED is no whole number: {text!r}") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "spur"])
    arguments = parser.parse_args()
    try:
        corner = Corner()
        say(f"{arguments.bench} bench at {corner.name}, {corner.vdd} V")
        (model_bench if arguments.bench == "model" else spur_bench)(corner)
    except (BenchError, measure.MeasureError, pll_model.ModelError) as error:
        print(f"model: failed: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
