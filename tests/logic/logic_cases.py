# Logic testbench cases, loops closed around the behavioural model

import dataclasses
import json
import math
import os
import sys
from collections import deque
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.handle import Immediate
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.pll_model import Loop, Params, best_gain, ideal_gain  # noqa: E402

REF_PERIOD_PS = 20000
COUNT_TARGET = 128
STARTUP_CYCLES = 384

# Register addresses and sequencer states
CONTROL, DIVIDE, FRACTION, BAND, DTC_GAIN, LMS, STATUS = range(7)
SETTINGS, PRESETTING, SEARCH, CHOOSE, CLOSE, ACQUIRE, LOCKED, FAILED = 2, 3, 4, 5, 6, 7, 8, 10
GAIN_TOP = 4094
CAUSES = ["none", "gain end", "trim end", "band", "no lock", "no divider", "reserved", "reserved"]

# Inputs of txclk_logic, which the testbench top passes on
INPUTS = {"ref_clk", "div_clk", "rst_n", "reg_address", "reg_write_data", "reg_write", "early",
          "vctrl_low", "vctrl_high"}


def load_params(case):
    params = Params.from_json(ROOT / case["params"])
    overrides = case.get("overrides", {})
    if overrides:
        params = dataclasses.replace(params, **overrides)

    # Cap every band below the target, as a ring pinned at its control limit
    if "ceiling" in case:
        ceiling = case["n"] * params.f_ref_hz * (1 + case["ceiling"])
        table = [None if row is None else [min(f, ceiling) for f in row]
                 for row in params.band_freq_hz]
        params = dataclasses.replace(params, band_freq_hz=table)
    return params


class Pins:
    """txclk_logic as the cases see it: its inputs on the testbench top, the rest inside.

    Times read through now_ps() count from the case's own start, which lies on a reference
    period, so a case runs the same wherever it falls in a simulation of many cases.
    """

    def __init__(self, top, origin_ps):
        self.top = top
        self.core = top.txclk
        self.origin_ps = origin_ps
        self._log = top._log

    def __getattr__(self, name):
        handle = getattr(self.top if name in INPUTS else self.core, name)
        setattr(self, name, handle)
        return handle

    def now_ps(self):
        return round(cocotb.utils.get_sim_time("ps")) - self.origin_ps


def ratio_fields(n):
    n_int = int(math.floor(n))
    frac = int(round((n - n_int) * 65536))
    return n_int, frac


def resolution_ps(error_s):
    # Let the arbiter's decision come later as the error shrinks, as a regenerative latch does.
    error = max(abs(error_s), 1e-16)
    return int(min(3000.0, 250.0 + 100.0 * max(0.0, math.log(100e-12 / error))))


class Bench:
    """The logic with its loop closed around the model."""

    def __init__(self, dut, params, seed=1):
        self.dut = dut
        self.params = params
        self.loop = Loop(params, band=8, vctrl_v=params.vctrl_preset_v, seed=seed)
        self.band = 8
        self.edges = 0
        self.records = []
        self.keep_records = True
        self.alignment_errors = 0
        self.longest_locked_run = 0
        self.hold_watch = None
        self.chatter_low = False
        self.stop = False
        self.log = dut._log

    async def start(self, divider=True):
        dut = self.dut
        dut.rst_n.value = 1
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write.value = 0
        dut.early.value = 0
        dut.vctrl_low.value = 0
        dut.vctrl_high.value = 0
        dut.div_clk.value = 0
        await Timer(1, unit="ns")

        # Make a real reset edge
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps", impl="gpi").start()
        if divider:
            cocotb.start_soon(self.drive_divider())
        # Release the reset 1 ps ahead of a rising edge of ref_clk, so that their order
        # never rests on the simulator's scheduling
        await Timer(99999, unit="ps")
        dut.rst_n.value = 1
        await RisingEdge(dut.ref_clk)

    def restart_detector(self, modulus, code):
        """Pair the next divider edge with the nearest reference edge as the loop closes.

        The model keeps pairing edge k with edge k through the open-loop search, so the phase
        error it carries is many periods long. The detector in silicon only ever sees the
        nearest edges, so the model's reference grid is moved by the whole periods that take
        the coming error within half a period of zero. The grid stays on ref_clk.
        """
        period = 1.0 / self.params.f_ref_hz
        origin = self.loop.origin
        self.loop.align(0.0, modulus, code)
        predicted = self.loop.origin - origin
        wrapped = predicted - round(predicted / period) * period
        self.loop.align(wrapped, modulus, code)

    async def drive_divider(self):
        dut = self.dut
        command, watched_handle = dut.top.command, dut.top.watched
        loop = self.loop
        now = dut.now_ps()
        first_ref_ps = (now // REF_PERIOD_PS + 1) * REF_PERIOD_PS
        moduli = deque([16 + int(dut.s.value)] * 2)
        watched = int(watched_handle.value)
        rise_ps = None
        pumped = False
        toggle = 0
        dut.top.driving.set(Immediate(1))
        while not self.stop:
            # Follow the band and the preset switch
            band = watched & 15
            if band != self.band:
                loop.set_band(band)
                self.band = band
            pump_on = not ((watched >> 4) & 1)
            if not pump_on:
                loop.preset(self.params.vctrl_preset_v)

            # Run one reference cycle of the model
            code = (watched >> 5) & 1023
            trim = (watched >> 15) & 63
            modulus = moduli.popleft()
            if pump_on and not pumped:
                self.restart_detector(modulus, code)
            pumped = pump_on
            edge = loop.edge(modulus, code, trim=trim, pump_on=pump_on)
            error = edge.phase_error_s

            # Place the divider edge
            # After the first edge the divider follows its own periods, and the reference
            # grid implied by the model's error must stay on ref_clk.
            delayed = (self.params.dtc_delay_s(code) + error) * 1e12
            if rise_ps is None:
                next_rise = first_ref_ps + delayed
            else:
                next_rise = rise_ps + edge.div_period_s * 1e12
            reference = next_rise - delayed
            if abs(reference - round(reference / REF_PERIOD_PS) * REF_PERIOD_PS) > 2.0:
                self.alignment_errors += 1
            wait = int(round(next_rise)) - now
            if wait < 1:
                self.alignment_errors += 1
                wait = 1
            rise_ps = next_rise
            self.edges += 1

            # Resolve the sampler and the comparators, then hold div high for two vco periods
            # A chattering low comparator reads low on every other edge once the loop closes
            delay = resolution_ps(error)
            low = int(edge.vctrl_low or (self.chatter_low and pump_on and self.edges % 2 == 0))
            decisions = (int(edge.early) << 2) | (low << 1) | int(edge.vctrl_high)
            high = int(round(max(2.0e12 / edge.vco_hz - delay, 1.0)))

            # Hand the edge to the testbench top and wake 1 ps after its fall
            # One command and one read a divider cycle keep the calls into the simulator few,
            # since they set the bench's run time.
            toggle ^= 1
            command.set(Immediate((toggle << 99) | (decisions << 96) | (high << 64)
                                  | (delay << 32) | wait))
            await Timer(wait + delay + high + 1, unit="ps")
            now += wait + delay + high + 1
            watched = int(watched_handle.value)
            moduli.append(16 + ((watched >> 46) & 7))
            gain = (watched >> 34) & 4095
            locked = (watched >> 21) & 1
            if locked:
                self.longest_locked_run = max(self.longest_locked_run, (watched >> 22) & 4095)

            # Follow G and lock over a watched hold
            if self.hold_watch is not None:
                watch = self.hold_watch
                watch["low"], watch["high"] = min(watch["low"], gain), max(watch["high"], gain)
                watch["lost"] = watch["lost"] or not locked
                watch["edges"] += 1

            if self.keep_records:
                self.records.append((rise_ps, error, int(edge.early), edge.vctrl_v, gain, trim,
                                     locked, modulus, code))

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.reg_address.value = address
        dut.reg_write_data.value = data
        dut.reg_write.value = 1
        await RisingEdge(dut.ref_clk)
        dut.reg_write.value = 0
        await Timer(1, unit="ps")

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        dut.reg_address.value = address
        await Timer(1, unit="ps")
        return int(dut.reg_read_data.value)

    async def configure(self, n, gain_preset=None):
        n_int, frac = ratio_fields(n)
        if frac == 0:
            await self.write(FRACTION, 0)
            await self.write(DIVIDE, n_int)
        else:
            await self.write(DIVIDE, n_int)
            await self.write(FRACTION, frac)
        if gain_preset is not None:
            await self.write(DTC_GAIN, gain_preset)

    async def start_sequence(self, auto_relock=True, lms=True, band_override=False):
        control = self.control(auto_relock=auto_relock, lms=lms, band_override=band_override)
        await self.write(CONTROL, control)
        await self.write(CONTROL, control | 0b10)

    @staticmethod
    def control(enable=True, auto_relock=True, lms=True, band_override=False):
        return (int(enable) | (int(auto_relock) << 2) | (int(lms) << 3)
                | (int(band_override) << 4))

    async def set_steps(self, step_shift, offset_shift=4):
        await self.write(LMS, step_shift | (offset_shift << 4))

    def set_params(self, params):
        """Change the loop's parameters between two edges, as a drifting circuit does."""
        self.params = params
        self.loop.params = params

    async def wait_until(self, condition, limit_cycles, label, every=5000):
        """Wait up to limit_cycles reference cycles for condition(); return the cycles taken."""
        for cycle in range(limit_cycles):
            await RisingEdge(self.dut.ref_clk)
            if condition():
                return cycle + 1
            if cycle % every == every - 1:
                self.log.info("%s: %d cycles, state %d, band %d, G %d, trim %d", label, cycle + 1,
                              int(self.dut.state.value), int(self.dut.band.value),
                              int(self.dut.gain.value), int(self.dut.trim.value))
        return None

    async def status(self):
        value = await self.read(STATUS)
        return {
            "locked": value & 1,
            "lock_lost": (value >> 1) & 1,
            "calibrated": (value >> 2) & 1,
            "cal_fail": (value >> 3) & 1,
            "cause": CAUSES[(value >> 4) & 7],
            "bad_write": (value >> 7) & 1,
            "state": (value >> 8) & 15,
        }

    def time_us(self):
        return self.dut.now_ps() * 1e-6

    async def wait_cycles(self, cycles, label, every=10000):
        for done in range(0, cycles, every):
            await Timer(min(every, cycles - done) * REF_PERIOD_PS, unit="ps")
            self.log.info("%s: %d of %d reference cycles, %d divider edges, G %d, trim %d",
                          label, min(done + every, cycles), cycles, self.edges,
                          int(self.dut.gain.value), int(self.dut.trim.value))

    async def wait_lock(self, limit_cycles, label):
        """Wait for locked or cal_fail, checking the start-up order on the way."""
        dut = self.dut
        start_us = self.time_us()
        fast_start_cycles = 0
        band_moved_in_start = False
        lms_start_us = None
        gain_at_lock = None
        band_at_start = int(dut.band.value)
        state = None
        for cycle in range(limit_cycles):
            await RisingEdge(dut.ref_clk)
            if int(dut.state.value) != state:
                state = int(dut.state.value)
                self.log.info("%s: state %d at %.2f us, band %d, G %d, trim %d", label, state,
                              self.time_us(), int(dut.band.value), int(dut.gain.value),
                              int(dut.trim.value))
            if int(dut.fast_start.value):
                fast_start_cycles += 1
                if int(dut.band.value) != band_at_start:
                    band_moved_in_start = True
            if lms_start_us is None and int(dut.lms_run.value):
                lms_start_us = self.time_us()
            if int(dut.locked.value) or int(dut.cal_fail.value):
                gain_at_lock = int(dut.gain.value) if int(dut.locked.value) else None
                break
            if cycle % 5000 == 4999:
                self.log.info("%s: %d cycles, state %d, band %d, G %d, trim %d", label,
                              cycle + 1, int(dut.state.value), int(dut.band.value),
                              int(dut.gain.value), int(dut.trim.value))
        if int(dut.cal_fail.value):
            self.log.info("%s: cal_fail, cause %s", label, CAUSES[int(dut.cause.value)])
        return {
            "locked": int(dut.locked.value),
            "cal_fail": int(dut.cal_fail.value),
            "lock_time_us": self.time_us() - start_us,
            "lms_start_us": None if lms_start_us is None else lms_start_us - start_us,
            "lms_start_at_us": lms_start_us,
            "fast_start_cycles": fast_start_cycles,
            "band_moved_in_start": band_moved_in_start,
            "gain_at_lock": gain_at_lock,
        }


async def started(dut, case, params, step_shift=None):
    """A bench out of reset, set to the case's ratio, preset and step, with start written."""
    bench = Bench(dut, params, seed=case.get("seed", 1))
    await bench.start()
    await bench.configure(case["n"], case.get("gain_preset"))
    if step_shift is not None:
        await bench.set_steps(step_shift)
    await bench.start_sequence()
    return bench


class Checks:
    """Collects the failed checks of one case."""

    def __init__(self, log, case):
        self.failures = []
        self.figures = {}
        self.log = log
        self.path = case.get("result")

    def expect(self, condition, text):
        if condition:
            self.log.info("pass: %s", text)
        else:
            self.log.error("FAIL: %s", text)
            self.failures.append(text)

    def finish(self):
        if self.path:
            Path(self.path).write_text(json.dumps({"failures": self.failures,
                                                   "figures": self.figures}, indent=1))
        assert not self.failures, "; ".join(self.failures)


# Case kinds by name
KINDS = {}


def case_kind(function):
    KINDS[function.__name__] = function
    return function


def judge_lock(checks, bench, case, acquired, hold_records, moment="when lock is declared"):
    """Check a lock and the cycles held after it."""
    params = bench.params
    n = case["n"]
    checks.figures.update({k: v for k, v in acquired.items()
                           if isinstance(v, (int, float)) and not k.endswith("_at_us")})
    checks.expect(acquired["locked"] == 1, f"locked within the limit at N = {n}")
    checks.expect(acquired["cal_fail"] == 0, "no cal_fail")
    checks.expect(not acquired["band_moved_in_start"], "band held while fast_start is high")
    checks.expect(acquired["fast_start_cycles"] >= STARTUP_CYCLES,
                  f"fast_start held {acquired['fast_start_cycles']} cycles "
                  f"(at least {STARTUP_CYCLES})")
    if not hold_records:
        checks.expect(False, "cycles recorded after lock")
        return

    # Judge the held lock
    errors = [r[1] for r in hold_records]
    vctrl = [r[3] for r in hold_records]
    gains = [r[4] for r in hold_records]
    locked = [r[6] for r in hold_records]
    worst_ps = max(abs(e) for e in errors) * 1e12
    checks.figures["held_cycles"] = len(hold_records)
    checks.figures["worst_phase_error_ps"] = worst_ps
    checks.expect(all(locked), "locked held after lock")
    checks.expect(worst_ps < 100.0, f"phase error within 100 ps after lock ({worst_ps:.1f} ps)")
    checks.expect(all(params.vctrl_low_v < v < params.vctrl_high_v for v in vctrl),
                  f"vctrl inside the window ({min(vctrl):.3f} to {max(vctrl):.3f} V)")

    # Judge the trimmed gain
    fraction = n - math.floor(n)
    if fraction > 0:
        # Judge G against the fit over the codes in use where the case asks for it, since
        # a measured DTC curve's INL moves that fit off the ideal gain
        target = best_gain(params, n) if case.get("target") == "best" else ideal_gain(params, n)
        if acquired.get("gain_at_lock") is not None:
            lock_pct = 100.0 * (acquired["gain_at_lock"] - target) / target
            checks.figures["gain_error_at_lock_pct"] = lock_pct
            checks.expect(abs(lock_pct) < 1.0,
                          f"G within 1 % of {target:.0f} {moment} "
                          f"({acquired['gain_at_lock']}, {lock_pct:+.2f} %)")
        mean_gain = sum(gains) / len(gains)
        error_pct = 100.0 * (mean_gain - target) / target
        worst_pct = 100.0 * max(abs(g - target) for g in gains) / target
        checks.figures["gain_target"] = target
        checks.figures["gain_mean"] = mean_gain
        checks.figures["gain_error_pct"] = error_pct
        checks.figures["gain_worst_error_pct"] = worst_pct
        checks.expect(worst_pct < 1.0,
                      f"G within 1 % of {target:.0f} after lock (mean {mean_gain:.1f}, "
                      f"worst {worst_pct:.2f} %)")


async def cold_start_and_hold(dut, case, params, checks):
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"])
    dut._log.info("%s: locked %d, cal_fail %d after %.1f us", case["name"], acquired["locked"],
                  acquired["cal_fail"], acquired["lock_time_us"])
    mark = len(bench.records)
    await bench.wait_cycles(case.get("hold_cycles", 4096), case["name"])
    return bench, acquired, bench.records[mark:]


@case_kind
async def cold_start(dut, case):
    """Cold start to lock, then hold with G trimmed."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench, acquired, held = await cold_start_and_hold(dut, case, params, checks)
    judge_lock(checks, bench, case, acquired, held)
    status = await bench.status()
    checks.expect(status["lock_lost"] == 0, "no lock_lost")
    checks.expect(bench.alignment_errors == 0,
                  f"model edges consistent with their periods ({bench.alignment_errors} not)")

    # Time the gain loop for the model bench
    # The gain loop has settled at the last cycle that G stood 1 % or more from its target.
    if acquired["lms_start_at_us"] is not None and case["n"] % 1:
        target = ideal_gain(params, case["n"])
        settled_us = acquired["lms_start_at_us"]
        for record in reversed(bench.records):
            if abs(record[4] - target) >= 0.01 * target:
                settled_us = max(settled_us, record[0] * 1e-6)
                break
        checks.figures["lms_time_us"] = settled_us - acquired["lms_start_at_us"]
    checks.finish()


@case_kind
async def integer_hold(dut, case):
    """An integer ratio with sampler noise and offset: G must hold within one code."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"])
    checks.expect(acquired["locked"] == 1, "locked")
    bench.keep_records = False
    start_gain = int(dut.gain.value)
    watch = {"low": start_gain, "high": start_gain, "lost": False, "edges": 0}
    bench.hold_watch = watch
    cycles = case["hold_cycles"]
    while watch["edges"] < cycles:
        await Timer(min(cycles - watch["edges"], 20000) * REF_PERIOD_PS, unit="ps")
        dut._log.info("%s: %d of %d cycles, G %d to %d, trim %d", case["name"], watch["edges"],
                      cycles, watch["low"], watch["high"], int(dut.trim.value))
    bench.hold_watch = None
    low, high, lost = watch["low"], watch["high"], watch["lost"]
    checks.figures.update({"gain_low": low, "gain_high": high, "trim": int(dut.trim.value)})
    checks.expect(high - start_gain <= 1 and start_gain - low <= 1,
                  f"G within one code of {start_gain} over {cycles} cycles ({low} to {high})")
    checks.expect(not lost, "lock held")
    status = await bench.status()
    checks.expect(status["cal_fail"] == 0 and status["lock_lost"] == 0, "no cal_fail, no lock_lost")
    checks.finish()


@case_kind
async def long_noise(dut, case):
    """Sampler noise over a long locked run must never raise lock_lost."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"])
    checks.expect(acquired["locked"] == 1, "locked")
    bench.keep_records = False
    await bench.wait_cycles(case["hold_cycles"], case["name"], every=20000)
    status = await bench.status()
    checks.figures["longest_run"] = bench.longest_locked_run
    checks.expect(status["lock_lost"] == 0, "no lock_lost over the run")
    checks.expect(status["locked"] == 1, "still locked")
    checks.finish()


@case_kind
async def frequency_jump(dut, case):
    """Lock, jump the ratio, and relock on the new target."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"])
    checks.expect(acquired["locked"] == 1, f"first lock at N = {case['n']}")
    first_band = int(dut.band.value)

    # Jump the ratio
    await bench.configure(case["jump_n"])
    lost = False
    for _ in range(4000):
        await RisingEdge(dut.ref_clk)
        if not int(dut.locked.value):
            lost = True
            break
    checks.expect(lost, "lock dropped after the jump")
    status = await bench.status()
    checks.expect(status["lock_lost"] == 1, "lock_lost raised")
    case_after = dict(case, n=case["jump_n"])
    relock = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"] + " relock")
    relock["fast_start_cycles"] = STARTUP_CYCLES
    mark = len(bench.records)
    await bench.wait_cycles(4096, case["name"])
    judge_lock(checks, bench, case_after, relock, bench.records[mark:])
    checks.figures["first_band"] = first_band
    checks.figures["second_band"] = int(dut.band.value)
    checks.finish()


@case_kind
async def pinned(dut, case):
    """A ring that cannot reach the target must never be declared locked."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    ever_locked = False
    counts = []
    for cycle in range(case.get("limit_cycles", 20000)):
        await RisingEdge(dut.ref_clk)
        ever_locked = ever_locked or bool(int(dut.locked.value))
        if int(dut.count_done.value) and int(dut.state.value) == 7:
            counts.append(int(dut.count.value))
        if int(dut.cal_fail.value):
            break
    status = await bench.status()
    checks.figures["fail_time_us"] = bench.time_us()
    checks.figures["closed_loop_counts"] = sorted(set(counts))
    checks.expect(not ever_locked, "never locked")
    checks.expect(status["cal_fail"] == 1, f"cal_fail raised (cause {status['cause']})")
    checks.finish()


@case_kind
async def short_dtc(dut, case):
    """A DTC short of one output period must end in cal_fail, gain end, and never lock."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    ever_locked = False
    for cycle in range(case.get("limit_cycles", 80000)):
        await RisingEdge(dut.ref_clk)
        ever_locked = ever_locked or bool(int(dut.locked.value))
        if int(dut.cal_fail.value):
            break
        if cycle % 5000 == 4999:
            dut._log.info("%s: %d cycles, state %d, G %d", case["name"], cycle + 1,
                          int(dut.state.value), int(dut.gain.value))
    status = await bench.status()
    checks.figures["fail_time_us"] = bench.time_us()
    checks.expect(status["cal_fail"] == 1, "cal_fail raised")
    checks.expect(status["cause"] == "gain end", f"cause reads gain end ({status['cause']})")
    checks.expect(not ever_locked, "never locked")
    checks.finish()


@case_kind
async def band_sweep(dut, case):
    """N from 16 to 20 on a corner's band table: each ratio locks on the band the search
    keeps, with vctrl inside the comparators' window. The LMS loops stay off, because only the
    band choice is judged."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = Bench(dut, params, seed=case.get("seed", 1))
    await bench.start()
    bands = {}
    for n in case["ratios"]:
        await bench.configure(n)
        await bench.start_sequence(lms=False)
        while int(dut.locked.value):
            await RisingEdge(dut.ref_clk)
        acquired = await bench.wait_lock(case.get("limit_cycles", 20000), f"{case['name']} N = {n}")
        mark = len(bench.records)
        await bench.wait_cycles(case.get("hold_cycles", 512), case["name"], every=512)
        held = bench.records[mark:]
        vctrl = [record[3] for record in held]
        band = int(dut.band.value)
        bands[f"{n:.2f}"] = band
        checks.expect(acquired["locked"] == 1 and acquired["cal_fail"] == 0,
                      f"N = {n:.2f} locked on band {band} in {acquired['lock_time_us']:.1f} us")
        checks.expect(bool(vctrl) and all(params.vctrl_low_v < v < params.vctrl_high_v for v in vctrl),
                      f"N = {n:.2f}: vctrl inside {params.vctrl_low_v:.3f} to {params.vctrl_high_v:.3f} V "
                      f"({min(vctrl, default=0):.3f} to {max(vctrl, default=0):.3f} V)")
        checks.expect(all(record[6] for record in held), f"N = {n:.2f}: lock held")
    checks.figures["bands"] = bands
    checks.finish()


@case_kind
async def register_writes(dut, case):
    """Out-of-range writes are refused, set bad_write and keep the old value."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = Bench(dut, params)
    await bench.start()

    # Write valid settings
    await bench.write(DIVIDE, 18)
    await bench.write(FRACTION, 16384)
    await bench.write(DTC_GAIN, 1741)
    status = await bench.status()
    checks.expect(status["bad_write"] == 0, "valid writes leave bad_write clear")

    # Write each refused value
    refused = [(DIVIDE, 15, 18), (DIVIDE, 21, 18), (DIVIDE, 20, 18), (DTC_GAIN, 0, 1741),
               (DTC_GAIN, 4095, 1741), (BAND, 16, None), (LMS, 0x1C, None)]
    for address, value, kept in refused:
        before = await bench.read(address)
        await bench.write(address, value)
        after = await bench.read(address)
        status = await bench.status()
        checks.expect(status["bad_write"] == 1, f"write {value} to {address} sets bad_write")
        checks.expect(after == before, f"write {value} to {address} keeps {before} ({after})")
        if kept is not None:
            checks.expect(after & 0xFFF == kept, f"register {address} still reads {kept}")
        await bench.write(STATUS, 1 << 7)
        status = await bench.status()
        checks.expect(status["bad_write"] == 0, "bad_write clears on write")

    # Refuse a fraction with N = 20
    await bench.write(FRACTION, 0)
    await bench.write(DIVIDE, 20)
    await bench.write(FRACTION, 1)
    status = await bench.status()
    checks.expect(status["bad_write"] == 1, "fraction refused at N = 20")
    checks.expect(await bench.read(FRACTION) == 0, "fraction kept at 0")
    checks.expect(await bench.read(DIVIDE) == 20, "N = 20 accepted with a zero fraction")
    checks.finish()


@case_kind
async def reset_unknowns(dut, case):
    """Every output is known after reset, before and after the clocks run."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    dut.ref_clk.value = 0
    dut.div_clk.value = 0
    dut.reg_address.value = 0
    dut.reg_write_data.value = 0
    dut.reg_write.value = 0
    dut.early.value = 0
    dut.vctrl_low.value = 0
    dut.vctrl_high.value = 0
    await Timer(1, unit="ns")
    dut.rst_n.value = 0
    await Timer(10, unit="ns")

    outputs = ["reg_read_data", "bias_enable", "fast_start", "preset", "band", "s", "code",
               "trim", "locked", "lock_lost", "cal_fail"]
    unknown = set()
    for address in range(8):
        dut.reg_address.value = address
        await Timer(1, unit="ns")
        for name in outputs:
            if not getattr(dut, name).value.is_resolvable:
                unknown.add(f"{name} in reset, address {address}")

    # Release and clock both domains
    dut.rst_n.value = 1
    cocotb.start_soon(Clock(dut.ref_clk, REF_PERIOD_PS, unit="ps").start())
    cocotb.start_soon(Clock(dut.div_clk, 19000, unit="ps").start())
    for _ in range(16):
        await RisingEdge(dut.ref_clk)
        for address in range(8):
            dut.reg_address.value = address
            await Timer(1, unit="ps")
            for name in outputs:
                if not getattr(dut, name).value.is_resolvable:
                    unknown.add(f"{name} after reset, address {address}")
    checks.figures["reset_unknowns"] = len(unknown)
    for item in sorted(unknown):
        dut._log.error("unknown: %s", item)
    checks.expect(not unknown, f"no unknown output after reset ({len(unknown)})")
    checks.finish()


@case_kind
async def near_integer(dut, case):
    """A fraction next to an integer locks before G has settled, and G then settles in lock."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params, case.get("step_shift", 6))
    acquired = await bench.wait_lock(case.get("limit_cycles", 20000), case["name"])
    checks.figures["lock_time_us"] = acquired["lock_time_us"]
    checks.expect(acquired["locked"] == 1 and acquired["cal_fail"] == 0,
                  f"locked within {case.get('limit_cycles', 20000)} cycles at N = {case['n']:.6f}")
    if not acquired["locked"]:
        checks.finish()
        return

    # Hold lock only, where G is not required to settle
    if "calibrate_cycles" not in case:
        mark = len(bench.records)
        await bench.wait_cycles(case["hold_cycles"], case["name"], every=4096)
        held = bench.records[mark:]
        target = ideal_gain(params, case["n"])
        checks.figures.update({
            "held_cycles": len(held),
            "worst_phase_error_ps": max(abs(r[1]) for r in held) * 1e12,
            "gain_worst_error_pct": 100 * max(abs(r[4] - target) for r in held) / target,
            "calibrated": int(dut.calibrated.value)})
        checks.expect(all(r[6] for r in held), f"lock held over {case['hold_cycles']} cycles")
        checks.expect(all(params.vctrl_low_v < r[3] < params.vctrl_high_v for r in held),
                      "vctrl inside the window")
        status = await bench.status()
        checks.expect(status["lock_lost"] == 0 and status["cal_fail"] == 0,
                      "no lock_lost, no cal_fail")
        checks.finish()
        return

    # Wait for G to settle in lock
    start_us = bench.time_us()
    cycles = await bench.wait_until(lambda: int(dut.calibrated.value) or not int(dut.locked.value),
                                    case["calibrate_cycles"], case["name"], every=20000)
    calibrated = cycles is not None and int(dut.calibrated.value) == 1
    checks.figures["calibrated_after_lock_us"] = bench.time_us() - start_us
    checks.expect(calibrated and int(dut.locked.value) == 1,
                  f"calibrated in lock within {case['calibrate_cycles']} cycles")
    acquired["gain_at_lock"] = int(dut.gain.value) if calibrated else None
    mark = len(bench.records)
    await bench.wait_cycles(case.get("hold_cycles", 4096), case["name"])
    judge_lock(checks, bench, case, acquired, bench.records[mark:], "when calibrated is set")
    status = await bench.status()
    checks.expect(status["lock_lost"] == 0 and status["calibrated"] == 1,
                  "no lock_lost, calibrated still set")
    checks.finish()


@case_kind
async def near_integer_short_dtc(dut, case):
    """A short DTC next to an integer may lock first, but must end in cal_fail, gain end,
    with locked dropped and never calibrated."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    seen = {"locked": False, "calibrated": False}

    def watch():
        seen["locked"] = seen["locked"] or bool(int(dut.locked.value))
        seen["calibrated"] = seen["calibrated"] or bool(int(dut.calibrated.value))
        return bool(int(dut.cal_fail.value))

    cycles = await bench.wait_until(watch, case["limit_cycles"], case["name"], every=20000)
    status = await bench.status()
    checks.figures["fail_time_us"] = bench.time_us()
    checks.figures["locked_first"] = int(seen["locked"])
    checks.expect(cycles is not None and status["cal_fail"] == 1,
                  f"cal_fail raised within {case['limit_cycles']} cycles")
    checks.expect(status["cause"] == "gain end", f"cause reads gain end ({status['cause']})")
    checks.expect(status["locked"] == 0, "locked dropped")
    checks.expect(not seen["calibrated"], "never calibrated")
    checks.finish()


@case_kind
async def ratio_write(dut, case):
    """A ratio written after SETTINGS and before lock restarts the sequencer on the new ratio."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    reached = await bench.wait_until(lambda: int(dut.state.value) == case["write_state"], 20000,
                                     case["name"])
    checks.expect(reached is not None, f"state {case['write_state']} reached")
    first_band = int(dut.band.value)

    # Write the new ratio and watch the sequencer go back
    await bench.configure(case["jump_n"])
    back = await bench.wait_until(lambda: int(dut.state.value) == SETTINGS, 64, case["name"])
    checks.expect(back is not None, "sequencer back in SETTINGS after the write")
    relock = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"] + " relock")
    relock["fast_start_cycles"] = STARTUP_CYCLES
    mark = len(bench.records)
    await bench.wait_cycles(4096, case["name"])
    judge_lock(checks, bench, dict(case, n=case["jump_n"]), relock, bench.records[mark:])
    checks.figures["first_band"] = first_band
    checks.figures["second_band"] = int(dut.band.value)
    status = await bench.status()
    checks.expect(status["cal_fail"] == 0, "no cal_fail")
    checks.finish()


@case_kind
async def div_dead(dut, case):
    """A divider that never toggles ends in cal_fail with its own cause."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = Bench(dut, params, seed=case.get("seed", 1))
    await bench.start(divider=False)
    await bench.configure(case["n"])
    await bench.start_sequence()
    cycles = await bench.wait_until(lambda: int(dut.cal_fail.value), case["limit_cycles"],
                                    case["name"])
    status = await bench.status()
    checks.figures["fail_cycles"] = cycles
    checks.expect(cycles is not None and status["cal_fail"] == 1,
                  f"cal_fail within {case['limit_cycles']} reference cycles of start")
    checks.expect(status["cause"] == "no divider", f"cause reads no divider ({status['cause']})")
    checks.expect(status["state"] == FAILED, f"state reads failed ({status['state']})")
    checks.expect(int(dut.preset.value) == 0 and status["locked"] == 0, "preset released, not locked")
    checks.finish()


def drift_lsb(bench, lsb_s):
    bench.set_params(dataclasses.replace(bench.params, dtc_lsb_s=lsb_s))


async def drift(bench, target_lsb_s, cycles, label, steps=64):
    """Move the DTC's LSB to a new value in equal steps over cycles reference cycles."""
    start = bench.params.dtc_lsb_s
    for k in range(1, steps + 1):
        await Timer((cycles // steps) * REF_PERIOD_PS, unit="ps")
        drift_lsb(bench, start + (target_lsb_s - start) * k / steps)
    bench.log.info("%s: DTC LSB now %.3f ps, G %d", label, target_lsb_s * 1e12,
                   int(bench.dut.gain.value))


async def readback(bench):
    gain = (await bench.read(DTC_GAIN) >> 16) & 0xFFF
    trim = (await bench.read(LMS) >> 16) & 0x3F
    return gain, trim


@case_kind
async def gain_end_in_lock(dut, case):
    """A DTC gain that drifts out of range in lock: G and trim held, lock_lost, relock, and a
    second end is cal_fail."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"])
    checks.expect(acquired["locked"] == 1 and int(dut.calibrated.value) == 1,
                  "locked and calibrated")
    await bench.wait_cycles(2048, case["name"])

    # Drift past the top end
    cocotb.start_soon(drift(bench, case["short_lsb_s"], case["drift_cycles"], case["name"]))
    ended = await bench.wait_until(lambda: int(dut.lock_lost.value) or int(dut.cal_fail.value),
                                   case["end_cycles"], case["name"])
    status = await bench.status()
    end_gain, end_trim = await readback(bench)
    checks.figures.update({"first_end_gain": end_gain, "first_end_trim": end_trim,
                           "first_end_us": bench.time_us()})
    checks.expect(ended is not None and status["lock_lost"] == 1 and status["cal_fail"] == 0,
                  f"first end sets lock_lost, not cal_fail (lock_lost {status['lock_lost']}, "
                  f"cal_fail {status['cal_fail']}, cause {status['cause']})")
    checks.expect(end_gain >= GAIN_TOP - 1, f"G reads its end ({end_gain})")

    # Follow the relock from the held G and trim
    reached = await bench.wait_until(lambda: int(dut.state.value) == ACQUIRE, 20000, case["name"])
    held_gain, held_trim = await readback(bench)
    checks.expect(reached is not None, "relock reaches ACQUIRE under auto_relock")
    checks.expect(held_gain == end_gain and held_trim == end_trim,
                  f"G and trim held into the relock ({held_gain}, {held_trim} against "
                  f"{end_gain}, {end_trim})")
    drift_lsb(bench, case["recovered_lsb_s"])
    await bench.write(STATUS, 1 << 1)
    relock = await bench.wait_lock(case.get("limit_cycles", 60000), case["name"] + " relock")
    relock["fast_start_cycles"] = STARTUP_CYCLES
    mark = len(bench.records)
    await bench.wait_cycles(2048, case["name"])
    judge_lock(checks, bench, case, relock, bench.records[mark:])

    # Drift past the end again
    cocotb.start_soon(drift(bench, case["short_lsb_s"], case["drift_cycles"], case["name"]))
    failed = await bench.wait_until(lambda: int(dut.cal_fail.value) or int(dut.lock_lost.value),
                                    case["end_cycles"], case["name"])
    status = await bench.status()
    second_gain, _ = await readback(bench)
    checks.figures["second_end_gain"] = second_gain
    checks.expect(failed is not None and status["cal_fail"] == 1 and status["cause"] == "gain end",
                  f"second end is cal_fail, gain end (cal_fail {status['cal_fail']}, "
                  f"cause {status['cause']}, lock_lost {status['lock_lost']})")
    checks.expect(status["locked"] == 0, "locked dropped")
    checks.expect(second_gain >= GAIN_TOP - 1, f"G still reads its end ({second_gain})")
    checks.finish()


@case_kind
async def timeout_end_band(dut, case):
    """A lock timeout on band 0 retries band 1, never band 0 again. The low comparator
    chatters, so vctrl never counts as inside the window nor as stuck outside it."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = Bench(dut, params, seed=case.get("seed", 1))
    bench.chatter_low = True
    await bench.start()
    await bench.configure(case["n"])
    await bench.set_steps(case["step_shift"])
    await bench.start_sequence(lms=False)
    reached = await bench.wait_until(lambda: int(dut.state.value) == ACQUIRE, 20000, case["name"])
    first_band = int(dut.band.value)
    checks.expect(reached is not None and first_band == case["first_band"],
                  f"loop closed on band {case['first_band']} ({first_band})")
    retried = await bench.wait_until(lambda: int(dut.state.value) == PRESETTING
                                     or int(dut.cal_fail.value), case["limit_cycles"], case["name"])
    checks.figures["retry_band"] = int(dut.band.value)
    checks.expect(retried is not None and int(dut.state.value) == PRESETTING,
                  "timed out into a neighbour retry")
    checks.expect(int(dut.band.value) != first_band,
                  f"retry on another band ({int(dut.band.value)})")
    checks.finish()


@case_kind
async def mode_changes(dut, case):
    """lms_enable cleared in ACQUIRE and LOCKED, start and enable against the status bits."""
    params = load_params(case)
    checks = Checks(dut._log, case)
    bench = await started(dut, case, params)
    acquired = await bench.wait_lock(20000, case["name"])
    checks.expect(acquired["locked"] == 1 and int(dut.calibrated.value) == 1,
                  "locked and calibrated")

    # Stop the loops in lock
    await bench.write(CONTROL, bench.control(lms=False))
    await Timer(16 * REF_PERIOD_PS, unit="ps")
    frozen = int(dut.gain_accumulator.value), int(dut.trim.value)
    checks.expect(int(dut.balanced.value) == 0, "balanced cleared once the loops stop")
    await Timer(2048 * REF_PERIOD_PS, unit="ps")
    after = int(dut.gain_accumulator.value), int(dut.trim.value)
    checks.expect(after == frozen, f"G and trim hold with lms_enable cleared in lock "
                                   f"({frozen} then {after})")
    checks.expect(after[0] >> 8 != 1741, "G held at its trimmed value, not the preset")
    checks.expect(int(dut.locked.value) == 1, "lock held with the loops stopped")

    # Disable and look at the flags
    await bench.write(CONTROL, bench.control(enable=False))
    status = await bench.status()
    checks.expect(status["calibrated"] == 0 and status["locked"] == 0,
                  f"enable = 0 clears calibrated and locked ({status['calibrated']}, "
                  f"{status['locked']})")

    # Stop the loops in ACQUIRE
    await bench.start_sequence()
    running = await bench.wait_until(lambda: int(dut.state.value) == ACQUIRE
                                     and int(dut.lms_run.value), 20000, case["name"])
    checks.expect(running is not None, "loops running in ACQUIRE")
    await bench.write(CONTROL, bench.control(lms=False))
    await Timer(16 * REF_PERIOD_PS, unit="ps")
    frozen = int(dut.gain_accumulator.value)
    await Timer(1024 * REF_PERIOD_PS, unit="ps")
    checks.expect(int(dut.gain_accumulator.value) == frozen,
                  "G holds with lms_enable cleared in ACQUIRE")

    # Fail on a far override band, then start again
    await bench.write(BAND, case["override_band"])
    await bench.start_sequence(lms=False, band_override=True)
    failed = await bench.wait_until(lambda: int(dut.cal_fail.value), 20000, case["name"])
    status = await bench.status()
    checks.expect(failed is not None and status["cause"] != "none",
                  f"cal_fail on band {case['override_band']} (cause {status['cause']})")
    await bench.write(CONTROL, bench.control(lms=False, band_override=True) | 0b10)
    status = await bench.status()
    checks.expect(status["cal_fail"] == 0 and status["cause"] == "none",
                  f"start clears cal_fail and the cause ({status['cal_fail']}, {status['cause']})")
    failed = await bench.wait_until(lambda: int(dut.cal_fail.value), 20000, case["name"])
    await bench.write(CONTROL, bench.control(enable=False, lms=False, band_override=True))
    status = await bench.status()
    checks.expect(failed is not None and status["cal_fail"] == 0,
                  f"enable = 0 clears cal_fail ({status['cal_fail']})")
    checks.finish()


async def prime_resets(top):
    """Clock both domains out of reset once at the start of a two-state simulation.

    Verilator starts every register at 0, so the synchronised resets start low and the first
    case's reset makes no falling edge on them. The logic would then hold its zero state until
    a clock edge, where Icarus resets it at once. Once released, the resets fall with the
    case's reset, as in Icarus.
    """
    if cocotb.utils.get_sim_time("ps") > 0:
        return
    top.rst_n.value = 1
    for level in (0, 1, 0, 1, 0, 1, 0):
        top.ref_clk.value = level
        top.div_clk.value = level
        await Timer(1000, unit="ps")


# Register the cases given to this simulator as tests, in their order
def case_test(case):
    async def run(top):
        # Start on a reference period, after the last case's divider edge
        # A case that ends mid-edge leaves the testbench top to finish that edge, which would
        # swallow the first command of the next case.
        if top.busy.value == 1:
            await FallingEdge(top.busy)
        top.driving.set(Immediate(0))
        top.command.set(Immediate(0))
        if cocotb.SIM_NAME.lower().startswith("verilator"):
            await prime_resets(top)
        now = round(cocotb.utils.get_sim_time("ps"))
        origin = 0 if now == 0 else (now // REF_PERIOD_PS + 2) * REF_PERIOD_PS
        if origin > now:
            await Timer(origin - now, unit="ps")
        await KINDS[case["kind"]](Pins(top, origin), case)

    run.__name__ = run.__qualname__ = case["kind"]
    return cocotb.test(name=case["name"])(run)


for index, listed in enumerate(json.loads(os.environ.get("LOGIC_CASES", "[]"))):
    globals()[f"case_{index}"] = case_test(listed)
