#!/usr/bin/env python3
# Logic command bench

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
SOURCES = [ROOT / "rtl" / "txclk_logic.sv", ROOT / "rtl" / "accumulator.sv"]
TESTBENCH = HERE / "logic_testbench.sv"
PARALLEL = 2
BUILD_ARGUMENTS = {"icarus": ["-g2012"], "verilator": ["--timing"]}


def params_path(corner):
    return f"tests/cases/logic_params_{corner}.json"


def fit_path(corner):
    """The model bench's fit at a corner, with the DTC's INL and the pump's curve near zero."""
    return f"tests/cases/logic_params_fit_{corner}.json"


def fit_offset(corner):
    return json.loads((ROOT / fit_path(corner)).read_text())["sampler_offset_s"]


# Sampler offset sigma at trim 32 under mismatch, 30 samples a corner (make sampler-offset)
SAMPLER_SIGMA = {"tt": 5.602e-12, "ss": 8.445e-12, "ff": 3.782e-12}

CASES = [
    dict(name="cold_start_16_ff", kind="cold_start", params=params_path("ff"), n=16.0),
    dict(name="cold_start_18.25_tt", kind="cold_start", params=params_path("tt"), n=18.25),
    dict(name="cold_start_20_ss", kind="cold_start", params=params_path("ss"), n=20.0),
    dict(name="fraction_0.005_tt", kind="cold_start", params=params_path("tt"), n=18.005),
    dict(name="fraction_0.5_ss", kind="cold_start", params=params_path("ss"), n=17.5),
    dict(name="fraction_0.995_ff", kind="cold_start", params=params_path("ff"), n=18.995),
    dict(name="fraction_0.005_loop_gain_x0.78_tt", kind="cold_start", params=params_path("tt"),
         n=18.005, gain_preset=1054, overrides={"icp_a": 0.78 * 490e-6}),
    dict(name="fraction_0.005_loop_gain_x1.38_tt", kind="cold_start", params=params_path("tt"),
         n=18.005, gain_preset=2458, overrides={"icp_a": 1.38 * 490e-6}),
    dict(name="gain_preset_x0.5_tt", kind="cold_start", params=params_path("tt"), n=18.25,
         gain_preset=870),
    dict(name="gain_preset_x1.8_tt", kind="cold_start", params=params_path("tt"), n=18.25,
         gain_preset=3134),
    dict(name="integer_offset_+20ps_tt", kind="integer_hold", params=params_path("tt"), n=20.0,
         overrides={"sampler_offset_s": 20e-12, "sampler_noise_s": 2e-12},
         hold_cycles=100000),
    dict(name="integer_offset_-20ps_tt", kind="integer_hold", params=params_path("tt"), n=20.0,
         overrides={"sampler_offset_s": -20e-12, "sampler_noise_s": 2e-12},
         hold_cycles=100000, seed=2),
    dict(name="frequency_jump_tt", kind="frequency_jump", params=params_path("tt"), n=18.25,
         jump_n=19.5),
    dict(name="long_noise_tt", kind="long_noise", params=params_path("tt"), n=18.25,
         overrides={"sampler_noise_s": 3e-12}, hold_cycles=200000, seed=3),
    dict(name="pinned_-0.5%_tt", kind="pinned", params=params_path("tt"), n=18.25,
         ceiling=-0.005),
    dict(name="pinned_-1.2%_tt", kind="pinned", params=params_path("tt"), n=18.25,
         ceiling=-0.012),
    dict(name="short_dtc_ff", kind="short_dtc", params=params_path("ff"), n=16.5,
         overrides={"dtc_lsb_s": 0.95e-12}, limit_cycles=120000),
    dict(name="preset_tt_19.96_ss", kind="cold_start", params=params_path("ss"), n=19.96),
    dict(name="preset_tt_19.005_ss", kind="cold_start", params=params_path("ss"), n=19.005),
    dict(name="preset_tt_19.00098_ss", kind="cold_start", params=params_path("ss"),
         n=19 + 1 / 1024),
    dict(name="preset_tt_19.99902_ss", kind="cold_start", params=params_path("ss"),
         n=19 + 1023 / 1024),
    dict(name="preset_tt_16.005_ff", kind="cold_start", params=params_path("ff"), n=16.005),
    dict(name="preset_tt_16.00098_ff", kind="cold_start", params=params_path("ff"),
         n=16 + 1 / 1024),
    dict(name="preset_tt_16.99902_ff", kind="cold_start", params=params_path("ff"),
         n=16 + 1023 / 1024),
    dict(name="settled_rule_18.99902_tt", kind="cold_start", params=params_path("tt"),
         n=18 + 1023 / 1024),
    dict(name="fit_cold_start_18.25_ss", kind="cold_start", params=fit_path("ss"), n=18.25),
    dict(name="fit_trim_steps_18.00391_tt", kind="cold_start", params=fit_path("tt"),
         n=18 + 256 / 65536),
    dict(name="fit_window_cycle_16.03906_tt", kind="cold_start", params=fit_path("tt"),
         n=16 + 2560 / 65536),
    *[dict(name=f"band_sweep_{corner}", kind="band_sweep", params=fit_path(corner), n=16.0,
           ratios=[16 + k / 4 for k in range(17)]) for corner in ("tt", "ss", "ff")],
    *[dict(name=f"near_integer_{frac}_mu6_tt", kind="near_integer", params=params_path("tt"),
           n=18 + frac / 65536, step_shift=6, calibrate_cycles=150000) for frac in (8, 65528)],
    *[dict(name=f"near_integer_{frac}_mu11_tt", kind="near_integer", params=params_path("tt"),
           n=18 + frac / 65536, step_shift=11, hold_cycles=16384) for frac in (8, 65528)],
    dict(name="near_integer_short_dtc_8_ff", kind="near_integer_short_dtc", params=params_path("ff"),
         n=16 + 8 / 65536, overrides={"dtc_lsb_s": 0.95e-12}, limit_cycles=150000),
    dict(name="ratio_write_choose_tt", kind="ratio_write", params=params_path("tt"), n=16.5,
         jump_n=19.5, write_state=5),
    dict(name="ratio_write_acquire_tt", kind="ratio_write", params=params_path("tt"), n=16.5,
         jump_n=19.5, write_state=7),
    dict(name="div_dead_tt", kind="div_dead", params=params_path("tt"), n=18.25,
         limit_cycles=1024),
    dict(name="gain_end_in_lock_tt", kind="gain_end_in_lock", params=params_path("tt"), n=18.25,
         short_lsb_s=1.0e-12, recovered_lsb_s=1.2e-12, drift_cycles=16384, end_cycles=60000),
    dict(name="timeout_band_0_ff", kind="timeout_end_band", params=params_path("ff"), n=16.0,
         step_shift=11, first_band=0, limit_cycles=20000),
    dict(name="mode_changes_tt", kind="mode_changes", params=params_path("tt"), n=18.25,
         override_band=0),
    *[dict(name=f"offset_3sigma_{corner}_{sign}_{n:.5f}", kind="cold_start", params=fit_path(corner),
           n=n, overrides={"sampler_offset_s": fit_offset(corner) + (1 if sign == "+" else -1) * 3 * sigma},
           target="best", limit_cycles=80000, hold_cycles=1024)
      for corner, sigma in SAMPLER_SIGMA.items() for sign in "+-"
      for n in (16 + 1 / 1024, 18.25, 19 + 1023 / 1024)],
    dict(name="register_writes", kind="register_writes", params=params_path("tt"), n=18.25),
    dict(name="reset_unknowns", kind="reset_unknowns", params=params_path("tt"), n=18.25),
]


# Cases of more than about 200000 reference cycles, run by make logic-long
LONG_CASES = [
    *[dict(name=f"near_integer_{frac}_mu6_tt", kind="near_integer", params=params_path("tt"),
           n=18 + frac / 65536, step_shift=6, calibrate_cycles=1500000) for frac in (1, 65535)],
    dict(name="near_integer_short_dtc_1_ff", kind="near_integer_short_dtc", params=params_path("ff"),
         n=16 + 1 / 65536, overrides={"dtc_lsb_s": 0.95e-12}, limit_cycles=1500000),
]


def sources_of(cases):
    return [Path(source) for source in cases[0].get("sources", [])] or SOURCES


def build(folder, sources, simulator, always=True):
    """Compile the logic and its testbench top; the simulators of a run share one build."""
    import cocotb_tools.runner

    # Hold Verilator's C++ compile to the bench's own share of the cores
    cocotb_tools.runner.MAX_PARALLEL_BUILD_JOBS = PARALLEL
    runner = cocotb_tools.runner.get_runner(simulator)
    runner.build(sources=[*sources, TESTBENCH], hdl_toplevel="logic_testbench",
                 build_dir=folder, build_args=BUILD_ARGUMENTS[simulator], always=always)
    return runner


def run_group(cases, build_dir, folder, simulator="icarus"):
    """Run cases one after another in one simulator; each writes the result file it names.

    Each case resets the logic and starts its own clocks, so it runs as it would alone. The
    reset case checks the outputs before anything has driven them, so it must come first.
    The logic is compiled here only where the build folder holds no current build.
    """
    folder.mkdir(parents=True, exist_ok=True)
    for case in cases:
        Path(case["result"]).unlink(missing_ok=True)
    environment = {
        "LOGIC_CASES": json.dumps(cases),
        "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")]),
    }
    runner = build(build_dir, sources_of(cases), simulator, always=False)

    # Under pytest the runner raises on a failed test; the failure is then in the result
    # file, and only a missing result means that a case could not run.
    try:
        runner.test(test_module="logic_cases", hdl_toplevel="logic_testbench",
                    build_dir=build_dir, test_dir=folder, extra_env=environment,
                    results_xml=str(folder / "results.xml"))
    except (Exception, SystemExit) as error:
        print(f"the simulator stopped: {error}", flush=True)
    missing = [case["name"] for case in cases if not Path(case["result"]).exists()]
    if missing:
        raise SystemExit(f"no result from {', '.join(missing)}")


def run_case(case, folder):
    """Build the logic and run one case in its own folder; write result.json there."""
    folder = folder.resolve()
    build(folder / "build", sources_of([case]), "icarus")
    run_group([dict(case, result=str(folder / "result.json"))], folder / "build", folder)


def ordered(cases):
    # Put the reset case first, ahead of anything that drives the outputs
    return sorted(cases, key=lambda case: case["kind"] != "reset_unknowns")


def start_group(cases, build_dir, folder, simulator):
    folder.mkdir(parents=True, exist_ok=True)
    listing = folder / "cases.json"
    listing.write_text(json.dumps(cases, indent=1))
    log = open(folder / "log.txt", "w")
    process = subprocess.Popen([sys.executable, str(Path(__file__).resolve()), "--group",
                                str(listing), "--build", str(build_dir), "--simulator", simulator,
                                "--out", str(folder)],
                               stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    return process, log


def read_result(path):
    path = Path(path)
    if not path.exists():
        return None
    return json.loads(path.read_text())


def expected_cycles(case):
    """A rough length of a case in reference cycles, only to balance the simulators."""
    search = 2500 * len(case.get("ratios", [])) or case.get("limit_cycles", 20000) // 2
    return case.get("hold_cycles", 4096) + case.get("calibrate_cycles", 0) + search


def deal(cases, jobs, simulator):
    """Split the cases into simulator runs of about equal length, as (simulator, cases) pairs.

    Verilator holds no unknown values, so the reset case always runs in Icarus.
    """
    groups = []
    if simulator != "icarus":
        four_state = [case for case in cases if case["kind"] == "reset_unknowns"]
        cases = [case for case in cases if case["kind"] != "reset_unknowns"]
        if four_state:
            groups.append(("icarus", four_state))
    shares = [[] for _ in range(max(1, min(jobs, len(cases))))]
    loads = [0] * len(shares)
    for case in sorted(cases, key=expected_cycles, reverse=True):
        index = loads.index(min(loads))
        shares[index].append(case)
        loads[index] += expected_cycles(case)
    return groups + [(simulator, ordered(share)) for share in shares if share]


def run_all(out, cases, jobs=PARALLEL, simulator="icarus"):
    """Run the cases in at most jobs simulators, compiled once, and collect the results."""
    started = time.time()
    cases = [dict(case, result=str(out / case["name"] / "result.json")) for case in cases]
    for case in cases:
        (out / case["name"]).mkdir(parents=True, exist_ok=True)
        Path(case["result"]).unlink(missing_ok=True)
    groups = deal(cases, jobs, simulator)
    for name in sorted({name for name, _ in groups}):
        print(f"logic: compiling for {name}", flush=True)
        build(out / f"build_{name}", sources_of(cases), name)

    pending = list(enumerate(groups))
    running = []
    outcomes = {}
    broken = []
    while pending or running:
        # Start simulators up to the parallel limit
        while pending and len(running) < jobs:
            index, (name, group) = pending.pop(0)
            folder = out / f"simulator_{index}"
            process, log = start_group(group, out / f"build_{name}", folder, name)
            running.append((group, process, log, folder))
            print(f"logic: {name} simulator {index} runs {len(group)} cases", flush=True)

        # Report each case as its result appears
        time.sleep(1.0)
        for entry in list(running):
            group, process, log, folder = entry
            done = process.poll() is not None
            for case in group:
                if case["name"] in outcomes:
                    continue
                result = read_result(case["result"])
                if result is None and not done:
                    continue
                outcomes[case["name"]] = result
                if result is None:
                    broken.append(case["name"])
                    print(f"logic: {case['name']} could not run; see {folder / 'log.txt'}",
                          flush=True)
                    continue
                verdict = ("pass" if not result["failures"]
                           else "FAIL: " + "; ".join(result["failures"]))
                print(f"logic: {case['name']} {verdict} ({time.time() - started:.0f} s)",
                      flush=True)
            if done:
                running.remove(entry)
                log.close()
                if process.returncode != 0 and not any(case["name"] in broken for case in group):
                    print(f"logic: simulator in {folder} ended with exit {process.returncode}",
                          flush=True)
    return outcomes, broken


def cold_start(params, n, out):
    """Cold start and LMS at one parameter set, for the model bench."""
    case = dict(name=f"cold_start_{n}", kind="cold_start", params=str(Path(params).resolve()),
                n=n)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "log.txt", "w") as log:
        process = subprocess.run([sys.executable, str(Path(__file__).resolve()), "--case",
                                  json.dumps(case), "--out", str(out)],
                                 stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    result = read_result(out / "result.json")
    if process.returncode != 0 or result is None:
        print(f"cold start could not run; see {out / 'log.txt'}", flush=True)
        return 1
    for failure in result["failures"]:
        print(f"failed: {failure}")
    figures = result["figures"]
    if "lock_time_us" not in figures or "lms_time_us" not in figures:
        print("cold start gave no lock or LMS time", flush=True)
        return 1
    print(f"lock_time_us = {figures['lock_time_us']:.2f}")
    print(f"lms_time_us = {figures['lms_time_us']:.2f}")
    return 0 if not result["failures"] else 1


def main():
    parser = argparse.ArgumentParser(description="txclk_logic testbench closed around the loop model")
    parser.add_argument("--case", help="run one case given as JSON")
    parser.add_argument("--group", help="run the cases listed in this JSON file in one simulator "
                        "(used by the bench itself)")
    parser.add_argument("--build", help="compiled logic for --group")
    parser.add_argument("--simulator", choices=sorted(BUILD_ARGUMENTS), default="icarus",
                        help="the simulator that runs the cases")
    parser.add_argument("--cold-start", metavar="PARAMS", help="parameter set for a cold start")
    parser.add_argument("--n", type=float, default=18.25)
    parser.add_argument("--long", action="store_true", help="run the long cases instead")
    parser.add_argument("--only", help="run only the cases whose names contain this text")
    parser.add_argument("--sources", nargs="+", help="other RTL files to run the cases on")
    parser.add_argument("--jobs", type=int, default=PARALLEL, help="simulators run at once")
    parser.add_argument("--out", help="output folder")
    arguments = parser.parse_args()

    default_out = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out = (Path(arguments.out) if arguments.out else default_out).resolve()

    if arguments.case:
        run_case(json.loads(arguments.case), out)
        return 0
    if arguments.group:
        run_group(json.loads(Path(arguments.group).read_text()), Path(arguments.build), out,
                  arguments.simulator)
        return 0
    if arguments.cold_start:
        return cold_start(arguments.cold_start, arguments.n, out)

    # Run every case
    cases = LONG_CASES if arguments.long else CASES
    if arguments.only:
        cases = [case for case in cases if arguments.only in case["name"]]
        if not cases:
            print(f"no case matches {arguments.only!r}", flush=True)
            return 1
    if arguments.sources:
        cases = [dict(case, sources=[str(Path(s).resolve()) for s in arguments.sources])
                 for case in cases]
    outcomes, broken = run_all(out, cases, arguments.jobs, arguments.simulator)
    failing = [name for name, result in outcomes.items() if result is None or result["failures"]]
    for name in failing:
        print(f"failing case: {name}")
    print(f"failures = {len(failing)}")

    # Report the reset case, which only a run of the whole bench holds
    if arguments.long or arguments.only:
        if broken:
            print(f"cases that could not run: {', '.join(broken)}", flush=True)
        return 1 if broken else 0
    reset = outcomes.get("reset_unknowns")
    if reset is not None:
        print(f"reset_unknowns = {reset['figures'].get('reset_unknowns', 0)}")
    if broken or reset is None or "reset_unknowns" not in reset["figures"]:
        print(f"cases that could not run: {', '.join(broken) or 'none'}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
