"""Block measurements for the loop model"""

import heapq
import itertools
import math
import os
import re
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import noise  # noqa: E402
from txclk_loop import (BenchError, START_POINT, T_REF, check_supply, initial_lines,  # noqa: E402
                        operating_point, ring_kick, run_in, tuning_deck)

F_REF = 50e6
TARGETS_N = (16.0, 18.25, 20.0)

# ring decks
GRID_V = [round(0.40 + 0.05 * index, 2) for index in range(19)]
RAMP_LOW_V = 0.30
RAMP_HIGH_V = 1.40
RAMP_TIME = 60e-9
RAMP_DWELL = 45e-9
RAMP_HOLD = 15e-9
RAMP_ENTRY = 25e-9
RAMP_SKIP = 5e-9
LAG_STEP = 50e-12
LAG_TAUS = [2e-9 * k for k in range(1, 21)]
LAG_DELAYS = [1e-9 * k for k in range(17)]
LAG_MISFIT = 0.006
BAND_DWELL = 10e-9
BAND_SETTLE = 2.5e-9
BAND_SETTLE_START = 25e-9
STAIR_V = 0.85
RIPPLE_BAND = 8
RIPPLE_VPP = 0.02
RIPPLE_HZ = 10e6
RIPPLE_SETTLE = 45e-9
RIPPLE_LENGTH = 100e-9
RING_STEP = 40e-12
BUFFER_LIMIT = 0.5e-9

# pump deck
COMPARATOR_FRACTIONS = (0.248, 0.694)
COMPARATOR_START = 5e-9
COMPARATOR_JUMP = 10e-9
COMPARATOR_REST = 25e-9
COMPARATOR_SPAN = 0.06
COMPARATOR_TIME = 60e-9
PUMP_ERRORS_S = [e * 1e-12 for e in (-100, -50, -20, -10, 0, 10, 20, 50, 100)]
PUMP_WARMUP = 2
STEP_SETTLE = 1
PUMP_SMALL_S = 20e-12
SUPPLY_STEP_V = 0.02
# The supply step is read at zero error after a -100 ps cycle. The reading, about 0.4 fC a cycle,
# lies near the deck's numerical noise, so the cycle before it is kept as it was.
STEP_ERRORS_S = [-100e-12, 0.0]
DIV_HIGH = 2.2e-9
FIRST_EDGE = 10e-9

# DTC deck
DTC_SPREAD = [170 * k for k in range(1, 6)]
DTC_CODE_CHANGE = 7.5e-9
DTC_SENSE_CODES = (0, 1023)
DTC_MIDDLE = 512
DTC_WARMUP = [DTC_MIDDLE, 256]

# sampler deck
# early is read 3 ns after each edge; the arbiter resolves 0.5 ps in 0.83 ns at ss (bang_bang bench, schematic)
SAMPLER_PERIOD = 4.5e-9
SAMPLER_READ = 3.0e-9
SAMPLER_CHANGE = 3.3e-9
SAMPLER_COARSE_S = [round(-48e-12 + 4e-12 * k, 15) for k in range(25)]
SAMPLER_FINE_STEP = 0.5e-12
SAMPLER_FINE_POINTS = 5
SAMPLER_TRIM_STEP = 1e-12
SAMPLER_TRIM_SPAN = (4, 36)
SAMPLER_TRIM = 40
# a 100 ps step limit turned the decisions three times across the sweep at tt
SAMPLER_STEP = 40e-12


def say(text):
    print(f"blocks: {text}", flush=True)


# Deck text helpers

def replace_line(text, pattern, new):
    """Replace the one line that matches a pattern; a deck that changed shape must not pass."""
    lines = text.splitlines()
    hits = [index for index, line in enumerate(lines) if re.fullmatch(pattern, line)]
    if len(hits) != 1:
        raise BenchError(f"expected one deck line matching {pattern!r}, found {len(hits)}")
    lines[hits[0]] = new
    return "\n".join(lines) + "\n"


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def steps(levels, times, edge=100e-12):
    """PWL points for a signal that holds each level from its time on, with finite edges."""
    points = [(0.0, levels[0])]
    for level, moment in zip(levels[1:], times[1:]):
        points += [(moment, points[-1][1]), (moment + edge, level)]
    return points


class Slots:
    """A count of ngspice processes shared by every deck of a bench, granted by priority.

    Decks on the bench's longest chain ask with a low number and are served first; equal
    numbers are served in the order asked. Until the chain has ended, decks of BACKGROUND
    priority hold at most one slot, so that a chain deck that asks a moment after a slot
    came free never waits behind a deck of minutes.
    """

    def __init__(self, count):
        self.count = count
        self.free = count
        self.background = 1
        self.running_background = 0
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    def _next(self):
        eligible = [ticket for ticket in self.waiting
                    if ticket[0] < BACKGROUND or self.running_background < self.background]
        return min(eligible) if eligible else None

    @contextmanager
    def hold(self, priority=0):
        background = priority >= BACKGROUND
        with self.condition:
            ticket = (priority, next(self.order))
            self.waiting.append(ticket)
            self.condition.wait_for(lambda: self.free > 0 and self._next() == ticket)
            self.waiting.remove(ticket)
            self.free -= 1
            self.running_background += background
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.running_background -= background
                self.condition.notify_all()

    def limit_background(self, slots):
        with self.condition:
            self.background = slots
            self.condition.notify_all()


BACKGROUND = 2
SLOTS = Slots(int(os.environ.get("MODEL_PROCESSES", "2")))

# the ring chain and the noise runs that wait for it go first
PRIORITY = {"ring_stair": 0, "ring_ramp": 0, "comparators": 0, "filter": 0, "pump_bias": 2, "pump": 2, "dtc": 2,
            "sampler_coarse": 3, "sampler": 3}


def time_points(log):
    """Time points of the last analysis in an ngspice listing."""
    rows = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", log, re.MULTILINE)
    return int(rows[-1]) if rows else 0


def block_run(corner, name, deck):
    """Each deck in its own folder, named apart from the loop bench's own runs."""
    with SLOTS.hold(PRIORITY.get(name, 1)):
        begin = time.monotonic()
        log = run_in(corner, f"blocks_{name}", deck)
        say(f"{name}: {time.monotonic() - begin:.0f} s, {time_points(log)} time points")
    return log


def block_folder(corner, name):
    return corner.folder / f"blocks_{name}"


def read_columns(folder, name, saves):
    return measure.read_wrdata(Path(folder) / name, saves)


def recorded(name, vectors, analysis):
    """Control lines that keep only the vectors written, run the analysis and write them.

    ngspice otherwise keeps every node at every time point, which costs about 8 % of a ring or
    DTC deck's time. The time points and the written values stay the same to the last digit.
    """
    return [f"save {vectors}", analysis, f"wrdata {name} {vectors}"]


def control_end(text):
    """Cut a deck at its control block, to append this bench's own analysis."""
    if ".control" not in text:
        raise BenchError("the deck has no control block")
    return text.split(".control", 1)[0]


# Ring

def ring_base(corner, band, vctrl, start=None):
    """Bias, regulator and ring at the loop's loads, as the loop bench builds them.

    A deck that solves its own operating point starts the prescaler and the serializer flop in
    one of their states. Without that, source stepping fails on some mismatch samples, and
    ngspice's transient start ends before the bias's reference filter has settled.
    """
    text = control_end(tuning_deck(corner, [(band, vctrl)], ring_kick(""), start))
    if start is None:
        text += (f".ic v(xprescaler.q1)={corner.vdd} v(xprescaler.q2)=0 v(xprescaler.q2_b)={corner.vdd} "
                 "v(xprescaler.q3)=0 v(q)=0\n")
    return text


def band_stair_deck(corner, ripple=True):
    """Every band at one control voltage, then 10 MHz ripple on vdd at the ripple band."""
    text = ring_base(corner, *START_POINT)
    times = [BAND_SETTLE_START + index * BAND_DWELL for index in range(16)]
    levels = list(range(16))
    moments = [0.0] + times[1:]
    stop = times[-1] + BAND_DWELL
    ripple_on = None
    if ripple:
        levels.append(RIPPLE_BAND)
        moments.append(stop)
        ripple_on = stop + RIPPLE_SETTLE
        stop = ripple_on + RIPPLE_LENGTH
        text = replace_line(text, r"vdd vdd 0 \S+",
                            f"vdd vdd 0 sin({corner.vdd} {RIPPLE_VPP / 2} {RIPPLE_HZ} {ripple_on:.6e})")
    for bit in range(4):
        values = [corner.vdd * ((band >> bit) & 1) for band in levels]
        text = replace_line(text, rf"vband{bit} band{bit} 0 \S+", f"vband{bit} band{bit} 0 {pwl(steps(values, moments))}")
    text = replace_line(text, r"vctrl vctrl 0 \S+", f"vctrl vctrl 0 {STAIR_V}")
    text += "\n".join([".control", "set num_threads=1", *recorded("stair.txt", "v(vco) v(clk_out)",
                                                                 f"tran 10p {stop:.6e} 0 {RING_STEP:.3g}"),
                       ".endc", ".end"]) + "\n"
    return text, times, ripple_on, stop


def ramp_schedule(bands):
    """vctrl corners of the sweep and the time each band starts.

    The run leaves the operating point's 0.85 V, then sweeps each band up and down once across
    the window and a little beyond it, resting at each end so that the lagging ring reaches it.
    """
    points = [(0.0, STAIR_V), (RAMP_HOLD, STAIR_V), (RAMP_HOLD + RAMP_ENTRY, RAMP_LOW_V)]
    switches = [0.0]
    origin = RAMP_HOLD + RAMP_ENTRY
    for index in range(len(bands)):
        if index:
            switches.append(origin)
        top = origin + RAMP_TIME
        bottom = top + RAMP_DWELL + RAMP_TIME
        points += [(top, RAMP_HIGH_V), (top + RAMP_DWELL, RAMP_HIGH_V), (bottom, RAMP_LOW_V),
                   (bottom + RAMP_DWELL, RAMP_LOW_V)]
        origin = bottom + RAMP_DWELL
    return points, switches, origin


def ramp_deck(corner, bands, start):
    """Each band swept up and down across the window, started from the staircase's operating point."""
    text = ring_base(corner, bands[0], STAIR_V, start)
    points, switches, stop = ramp_schedule(bands)
    text = replace_line(text, r"vctrl vctrl 0 \S+", f"vctrl vctrl 0 {pwl(points)}")
    for bit in range(4):
        values = [corner.vdd * ((band >> bit) & 1) for band in bands]
        text = replace_line(text, rf"vband{bit} band{bit} 0 \S+", f"vband{bit} band{bit} 0 {pwl(steps(values, switches))}")
    text += "\n".join([".control", "set num_threads=1", *recorded("ramp.txt", "v(vco) v(vctrl)",
                                                                 f"tran 10p {stop:.6e} 0 {RING_STEP:.3g} uic"),
                       ".endc", ".end"]) + "\n"
    return text, switches, stop


def lagged(time, vctrl, tau, delay, step=LAG_STEP):
    """vctrl as the ring follows it: delayed, then through a first-order lag that starts settled."""
    grid = np.arange(time[0], time[-1] + step, step)
    shifted = np.interp(grid - delay, time, vctrl)
    pole = math.exp(-step / tau)
    followed, _ = lfilter([1 - pole], [1, -pole], shifted, zi=[pole * shifted[0]])
    return grid, followed


def lag_fit(sample_times, frequencies, time, vctrl):
    """Tuning curve of a swept band, with the ring's lag behind vctrl fitted at the same time.

    The ring follows a vctrl step over tens of nanoseconds (through the V-to-I and the ring
    supply), so a sweep reads the curve of a lagged vctrl. The lag is taken as a delay and
    one pole, searched on a grid, and the curve as a cubic in the lagged voltage. Returns the
    cubic's coefficients (highest first), the lag, and the rms misfit in Hz.
    """
    sample_times = np.asarray(sample_times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if sample_times.size < 20 or sample_times.size != frequencies.size:
        raise BenchError(f"the sweep holds {sample_times.size} ring cycles")
    best = None
    for tau in LAG_TAUS:
        for delay in LAG_DELAYS:
            grid, followed = lagged(time, vctrl, tau, delay)
            seen = np.interp(sample_times, grid, followed)
            fit = np.polyfit(seen, frequencies, 3)
            misfit = float(np.sqrt(np.mean((np.polyval(fit, seen) - frequencies) ** 2)))
            if best is None or misfit < best[0]:
                best = (misfit, fit, tau, delay, seen)
    misfit, fit, tau, delay, seen = best
    if misfit > LAG_MISFIT * float(np.mean(frequencies)):
        raise BenchError(f"the sweep does not follow a lagged cubic (rms misfit {misfit / 1e6:.2f} MHz)")
    if seen.min() > GRID_V[0] + 0.02 or seen.max() < GRID_V[-1] - 0.02:
        raise BenchError(f"the lagged sweep covers {seen.min():.3f} to {seen.max():.3f} V, short of the window")
    return fit, tau, delay, misfit


def cycle_frequencies(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise BenchError(f"only {edges.size} ring edges")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def cycles_between(edges, start, stop):
    """Midpoints and frequencies of the ring cycles that begin after start and end before stop."""
    middle, frequency = cycle_frequencies(edges)
    edges = np.asarray(edges, dtype=float)
    whole = (edges[:-1] > start) & (edges[1:] < stop)
    return middle[whole], frequency[whole]


def window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise BenchError(f"only {inside.size} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def sine_fit(times, values, frequency):
    """Amplitude of a sinusoid at a known frequency, fitted together with a straight line."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size < 8 or times.size != values.size:
        raise BenchError("a sine fit needs at least eight samples")
    centred = times - times.mean()
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.ones_like(times), centred, np.sin(omega * times), np.cos(omega * times)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def following_delays(edges, outputs, limit=BUFFER_LIMIT):
    """Delay from each edge to the first output edge after it."""
    outputs = np.asarray(outputs, dtype=float)
    delays = []
    for edge in np.asarray(edges, dtype=float):
        later = outputs[(outputs > edge) & (outputs < edge + limit)]
        if later.size == 0:
            raise BenchError(f"no output edge within {limit * 1e12:.0f} ps of the ring edge at {edge * 1e9:.3f} ns")
        delays.append(later[0] - edge)
    return np.array(delays)


def nearest_bands(stair, targets):
    """Band whose mid-window frequency lies nearest each target."""
    frequencies = np.asarray(stair, dtype=float)
    return [int(np.argmin(np.abs(frequencies - target))) for target in targets]


def fill_bands(stair, curves):
    """Every band's tuning curve, from its own sweep or scaled from the nearest swept band.

    A band that was not swept takes the shape of the nearest swept band, scaled to its own
    frequency at the staircase voltage.
    """
    rows = []
    swept = sorted(curves)
    if not swept:
        raise BenchError("no band was swept")
    middle = GRID_V.index(STAIR_V)
    for band in range(16):
        if band in curves:
            rows.append([float(f) for f in curves[band]])
            continue
        nearest = min(swept, key=lambda other: (abs(other - band), other))
        shape = np.asarray(curves[nearest]) / curves[nearest][middle]
        rows.append([float(f) for f in stair[band] * shape])
    return rows


def measure_stair(corner, ripple=True):
    """Every band's frequency at the staircase voltage, and the ring's and buffer's answer to supply ripple."""
    text, times, ripple_on, stop = band_stair_deck(corner, ripple)
    log = block_run(corner, "ring_stair", text)
    start = check_supply(operating_point(log))
    t, signals = read_columns(block_folder(corner, "ring_stair"), "stair.txt", ["v(vco)", "v(clk_out)"])
    edges = measure.crossings(t, signals["v(vco)"], corner.vdd / 2)
    stair = np.array([window_frequency(edges, moment + BAND_SETTLE, moment + BAND_DWELL - 0.1e-9) for moment in times])
    if np.any(np.diff(stair) <= 0):
        raise BenchError(f"band frequencies at {STAIR_V} V do not rise with band: {np.round(stair / 1e6, 1)} MHz")
    supply = {"pushing_relative_per_v": None, "buffer_s_per_v": None}
    if ripple:
        late = edges[edges >= ripple_on]
        middle, frequency = cycle_frequencies(late)
        pushing_hz_per_v = sine_fit(middle, frequency, RIPPLE_HZ) / (RIPPLE_VPP / 2)
        supply["pushing_relative_per_v"] = pushing_hz_per_v / float(np.mean(frequency))
        outputs = np.sort(np.concatenate([measure.crossings(t, signals["v(clk_out)"], corner.vdd / 2, rising=True),
                                          measure.crossings(t, signals["v(clk_out)"], corner.vdd / 2, rising=False)]))
        # a ring edge in the run's last half nanosecond may have no output edge yet
        paired = late[late < t[-1] - BUFFER_LIMIT]
        supply["buffer_s_per_v"] = sine_fit(paired, following_delays(paired, outputs), RIPPLE_HZ) / (RIPPLE_VPP / 2)
    return {"stair_hz": stair, "start": start, **supply}


def measure_sweeps(corner, stair, bands, name="ring_ramp"):
    """Tuning curve and lag of each band, from one deck that sweeps them in turn."""
    deck, switches, stop = ramp_deck(corner, bands, stair["start"])
    block_run(corner, name, deck)
    t, signals = read_columns(block_folder(corner, name), "ramp.txt", ["v(vco)", "v(vctrl)"])
    edges = measure.crossings(t, signals["v(vco)"], corner.vdd / 2)
    curves, lags = {}, {}
    for index, band in enumerate(bands):
        end = switches[index + 1] if index + 1 < len(bands) else stop
        skip = RAMP_HOLD if index == 0 else RAMP_SKIP

        # Take whole cycles only, because a cycle across the next band's switch reads both bands
        middle, frequency = cycles_between(edges, switches[index] + skip, end)
        fit, tau, delay, misfit = lag_fit(middle, frequency, t, signals["v(vctrl)"])
        curve = np.polyval(fit, GRID_V)
        if np.any(np.diff(curve) <= 0):
            raise BenchError(f"band {band} does not tune monotonically across the window")
        curves[band] = curve
        lags[band] = (tau, delay, misfit)
    return curves, lags


def ring_result(stair, curves, lags):
    return {**stair, "curves": dict(curves), "lags": dict(lags), "rows": fill_bands(stair["stair_hz"], curves)}


def measure_ring(corner, targets=TARGETS_N, ripple=True):
    """Band staircase and supply ripple, then the up and down sweeps of the bands that the targets need."""
    stair = measure_stair(corner, ripple)
    bands = sorted(set(nearest_bands(stair["stair_hz"], [n * F_REF for n in targets])))
    return ring_result(stair, *measure_sweeps(corner, stair, bands))


# Detector, pump and filter

SUPPLY_LOADS = [
    "xbias vdd 0 vdd 0 icp iring ireg icmp vref_reg bias",
    "xiring_load iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
    "xireg_load ireg ireg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
    ".nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39",
    ".nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70",
]


def edge_pulses(edges, high, vdd, rise=80e-12):
    """Rising edges at the given 50 % times, each held high for a while."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, vdd), (edge + high - rise / 2, vdd),
                   (edge + high + rise / 2, 0.0)]
    return points


def pump_schedule(supply=True):
    """Time errors a cycle: warm-up, the sweep, then zero error again after a supply step."""
    errors = [0.0] * PUMP_WARMUP + PUMP_ERRORS_S
    step_at = None
    if supply:
        step_at = FIRST_EDGE + len(errors) * T_REF - T_REF / 2
        errors += [0.0] * STEP_SETTLE + STEP_ERRORS_S
    return errors, step_at


# The simulator integrates the sensed current into a probe capacitor (1 mV a femtocoulomb), so a
# cycle's charge does not depend on the output grid. The probe does not stand between blocks.
CHARGE_PROBE = ["fcharge 0 charge vsense 1", "ccharge charge 0 1p", "rcharge charge 0 1e9"]
CHARGE_PER_V = 1e-12


def bias_deck(corner):
    """The bias alone with diode loads on its outputs, whose operating point converges on every sample."""
    lines = [corner.preamble("bias operating point")] + SUPPLY_LOADS + [
        "xicp_load icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xicmp_load icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        ".options method=trap", ".control", "set num_threads=1", "tran 10p 100p", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_start(corner):
    """The bias's inner nodes and reference from its own operating point, to hold in a larger deck's."""
    state = operating_point(block_run(corner, "pump_bias", bias_deck(corner)))
    held = {node: value for node, value in state.items() if node.startswith("xbias.") or node == "vref_reg"}
    if "vref_reg" not in held or len(held) < 2:
        raise BenchError("the bias deck's operating point holds no bias node")
    return held


def pump_deck(corner, supply=True, start=None):
    """Detector, pump and filter with the bias; the pump's charge each cycle from a probe on an ammeter.

    The whole deck's operating point can land on a false bias state (on mismatch sample 4 at tt,
    gmin stepping failed and source stepping left vref_reg at 0.12 V), which its slow
    reference filter keeps for the whole run. With a start, the bias's own operating point is
    held while the rest of the deck solves its own. The detector's flops start reset.
    """
    errors, step_at = pump_schedule(supply)
    references = [FIRST_EDGE + index * T_REF for index in range(len(errors))]
    dividers = [edge + error for edge, error in zip(references, errors)]
    stop = references[-1] + T_REF
    lines = [corner.preamble("detector and pump charge against time error")]
    if supply:
        steps_up = pwl([(0.0, corner.vdd), (step_at, corner.vdd), (step_at + 2e-9, corner.vdd + SUPPLY_STEP_V)])
        lines = [replace_line(lines[0], r"vdd vdd 0 \S+", f"vdd vdd 0 {steps_up}")]
    lines += SUPPLY_LOADS + [
        f"vrefsrc refsrc 0 {pwl(edge_pulses(references, T_REF / 2, corner.vdd))}",
        "rref refsrc ref_dly 100",
        f"vdivsrc divsrc 0 {pwl(edge_pulses(dividers, DIV_HIGH, corner.vdd))}",
        "rdiv divsrc div 100",
        "cref_dly ref_dly 0 2f",
        "cdiv div 0 2f",
        "xpfd vdd 0 ref_dly div up up_b dn dn_b pfd",
        f"vpreset preset 0 pwl(0 {corner.vdd} 3n {corner.vdd} 3.1n 0)",
        "xcharge_pump vdd 0 up up_b dn dn_b preset icp icmp pump_out vctrl_low vctrl_high charge_pump",
        "vsense pump_out vctrl 0",
        "xloop_filter vctrl 0 loop_filter",
        *CHARGE_PROBE,
        ".ic v(xpfd.reset_b)=0",
        *initial_lines(start or {}),
        ".options method=trap",
        ".control", "set num_threads=1",
        # the charge a cycle holds its gain near zero to 1 % only with a small step limit (at ss,
        # 30 ps with trtol=1 read 3.7 % high), and at tt a 20 ps limit stalled with "timestep too
        # small" in the bias where 15 ps ran
        *recorded("pump.txt", "v(charge) v(vctrl) v(up) v(dn)", f"tran 2p {stop:.6e} 0 15p"),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", references, errors


def comparator_schedule(vdd):
    """vctrl corners that pass slowly through each expected trip, down and back up.

    The DC sweep of this deck takes minutes, because every point of the bias converges
    afresh, so a slow transient sweep is used. Each sweep starts after a rest that lets the
    output settle from the jump.
    """
    points = [(0.0, STAIR_V), (COMPARATOR_START, STAIR_V)]
    marks = []
    for fraction in COMPARATOR_FRACTIONS:
        centre = fraction * vdd
        points.append((points[-1][0] + COMPARATOR_JUMP, centre + COMPARATOR_SPAN))
        moment = points[-1][0] + COMPARATOR_REST
        points.append((moment, centre + COMPARATOR_SPAN))
        points.append((moment + COMPARATOR_TIME, centre - COMPARATOR_SPAN))
        points.append((moment + 2 * COMPARATOR_TIME, centre + COMPARATOR_SPAN))
        marks.append((moment, moment + COMPARATOR_TIME, moment + 2 * COMPARATOR_TIME))
    return points, marks


def comparator_deck(corner):
    """The pump's window comparators, with vctrl swept slowly through each trip."""
    points, _ = comparator_schedule(corner.vdd)
    stop = points[-1][0]
    lines = [corner.preamble("pump comparator trips")] + SUPPLY_LOADS + [
        "xcharge_pump vdd 0 0 vdd 0 vdd 0 icp icmp vctrl vctrl_low vctrl_high charge_pump",
        f"vsweep sweep 0 {pwl(points)}",
        "rsweep sweep vctrl 100",
        ".options method=trap",
        ".control", "set num_threads=1",
        *recorded("comparators.txt", "v(vctrl) v(vctrl_low) v(vctrl_high)", f"tran 50p {stop:.6e} 0 200p"),
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n"


def filter_deck(corner):
    """The loop filter's impedance from a small-signal current."""
    lines = [corner.preamble("loop filter impedance"),
             "xloop_filter vctrl 0 loop_filter",
             "iprobe 0 vctrl dc 0 ac 1",
             "rleak vctrl 0 1e12",
             ".control", "set num_threads=1",
             "ac dec 20 1e3 1e9",
             "wrdata filter.txt vr(vctrl) vi(vctrl)",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cycle_charges(time, charge, references):
    """Charge delivered in each reference cycle, from 5 ns before its edge to 15 ns after.

    charge is the running integral of the pump current; both ends of a cycle lie where the
    detector is idle, so the integral is flat there and reads well between output points.
    """
    time = np.asarray(time, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if time.size < 2 or time.size != charge.size or not np.all(np.isfinite(charge)):
        raise BenchError("the pump's charge record is missing or garbled")
    charges = []
    for edge in references:
        start, stop = edge - 5e-9, edge + 15e-9
        if start < time[0] or stop > time[-1]:
            raise BenchError(f"the run does not cover the cycle at {edge * 1e9:.1f} ns")
        charges.append(float(np.interp(stop, time, charge) - np.interp(start, time, charge)))
    return np.array(charges)


def high_time(time, signal, level, start, stop):
    """Time a signal spends above a level inside a window; it must rise and fall there once."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], signal[inside], level, rising=True)
    falls = measure.crossings(time[inside], signal[inside], level, rising=False)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise BenchError(f"expected one pulse between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, "
                         f"found {rises.size} rises and {falls.size} falls")
    return float(falls[0] - rises[0])


def small_signal_gain(errors, charges, span=PUMP_SMALL_S):
    """Charge per second of time error from a line through the points within the span of zero."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    near = np.abs(errors) <= span + 1e-15
    if np.count_nonzero(errors[near] > 0) < 2 or np.count_nonzero(errors[near] < 0) < 2:
        raise BenchError("the small-signal gain needs two points on each side of zero")
    slope = np.polyfit(errors[near], charges[near], 1)[0]
    if not slope > 0:
        raise BenchError(f"the pump delivers {slope:.3g} C/s: the sign or the wiring is wrong")
    return float(slope)


def pump_figures(time, charge, references, errors):
    charges = cycle_charges(time, charge, references)
    sweep = slice(PUMP_WARMUP, PUMP_WARMUP + len(PUMP_ERRORS_S))
    curve_errors = np.array(errors[sweep])
    curve = charges[sweep]
    gain = small_signal_gain(curve_errors, curve)

    before = dict(zip(curve_errors, curve))
    large = PUMP_ERRORS_S[-1]
    figures = {"icp_a": gain, "pump_curve": [[float(e), float(q)] for e, q in zip(curve_errors, curve)],
               "icp_large_a": float((before[large] - before[-large]) / (2 * large)), "offset_current_a_per_v": None}

    # supply step: zero error before and after
    if len(charges) > sweep.stop:
        after = dict(zip(STEP_ERRORS_S, charges[-len(STEP_ERRORS_S):]))
        figures["offset_current_a_per_v"] = (after[0.0] - before[0.0]) / SUPPLY_STEP_V * F_REF
    return figures


def trip(vctrl, output, level):
    """vctrl where a comparator output crosses the logic threshold, once in a sweep."""
    vctrl = np.asarray(vctrl, dtype=float)
    output = np.asarray(output, dtype=float)
    index = np.arange(vctrl.size, dtype=float)
    found = np.concatenate([measure.crossings(index, output, level, rising=True),
                            measure.crossings(index, output, level, rising=False)])
    if found.size != 1:
        raise BenchError(f"the comparator output crosses {found.size} times in one sweep")
    return float(np.interp(found[0], index, vctrl))


def comparator_trips(time, vctrl, low_output, high_output, marks, level):
    """Trips of both comparators, each the mean of a falling and a rising sweep.

    The comparators have no hysteresis, and at tt they answer about 9 ns late, which moves
    each reading by 17 to 33 mV in the sweep's direction; the mean of the two cancels it.
    """
    time = np.asarray(time, dtype=float)
    trips = []
    for output, (start, turn, stop) in zip((low_output, high_output), marks):
        readings = []
        for begin, end in ((start, turn), (turn, stop)):
            inside = (time > begin + 1e-9) & (time < end)
            readings.append(trip(np.asarray(vctrl)[inside], np.asarray(output)[inside], level))
        trips.append(0.5 * (readings[0] + readings[1]))
    return trips[0], trips[1]


def filter_fit(frequencies, impedance):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2, from its impedance."""
    frequencies = np.asarray(frequencies, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequencies.size < 6 or np.any(impedance == 0) or not np.all(np.isfinite(impedance)):
        raise BenchError("the filter sweep is missing or garbled")
    s = 2j * np.pi * frequencies
    admittance = 1 / impedance
    c_total = float(np.median((admittance / s).real[:3]))
    c2 = float((admittance[-1] / s[-1]).real)
    with np.errstate(divide="ignore", invalid="ignore"):
        series = (1 / (admittance - s * c2)).real[frequencies > frequencies[-1] / 1e3]
    series = series[np.isfinite(series) & (series > 0)]
    r_guess = float(np.median(series)) if series.size else 1e3

    def residual(logs):
        r, c1, c_2 = np.exp(logs)
        model = s * c_2 + s * c1 / (1 + s * r * c1)
        ratio = model / admittance
        return np.concatenate([np.log(np.abs(ratio)), np.angle(ratio)])

    start = np.log([max(r_guess, 1.0), max(c_total - c2, 1e-15), max(c2, 1e-16)])
    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(result.fun)) > 0.02:
        raise BenchError(f"the filter does not fit R with C1 and C2 (worst misfit {np.max(np.abs(result.fun)):.3g})")
    r, c1, c2 = np.exp(result.x)
    return float(r), float(c1), float(c2)


def check_pump_start(state, vdd):
    """The detector must start idle; its flops are reset by the deck's initial condition."""
    for node in ("up", "dn"):
        if not abs(state.get(node, vdd)) < 0.1 * vdd:
            raise BenchError(f"the pump deck starts with {node} at {state.get(node)} V: a false operating point")
    return state


def measure_pump(corner, supply=True):
    deck, references, errors = pump_deck(corner, supply, bias_start(corner))
    log = block_run(corner, "pump", deck)
    start = operating_point(log)
    check_pump_start(start, corner.vdd)
    time, signals = read_columns(block_folder(corner, "pump"), "pump.txt", ["v(charge)", "v(vctrl)", "v(up)", "v(dn)"])
    figures = pump_figures(time, signals["v(charge)"] * CHARGE_PER_V, references, errors)

    # both sources conduct for the reset pulse at zero error
    middle = references[PUMP_WARMUP + PUMP_ERRORS_S.index(0.0)]
    widths = [high_time(time, signals[node], corner.vdd / 2, middle - 1e-9, middle + 5e-9) for node in ("v(up)", "v(dn)")]
    return {**figures, "reset_s": float(np.mean(widths)), "vctrl_preset_v": start["vctrl"]}


def measure_window(corner):
    """Comparator trips and the loop filter's parts."""
    block_run(corner, "comparators", comparator_deck(corner))
    names = ["v(vctrl)", "v(vctrl_low)", "v(vctrl_high)"]
    time, signals = read_columns(block_folder(corner, "comparators"), "comparators.txt", names)
    _, marks = comparator_schedule(corner.vdd)
    low, high = comparator_trips(time, signals["v(vctrl)"], signals["v(vctrl_low)"], signals["v(vctrl_high)"],
                                 marks, corner.vdd / 2)
    block_run(corner, "filter", filter_deck(corner))
    frequency, signals = read_columns(block_folder(corner, "filter"), "filter.txt", ["vr(vctrl)", "vi(vctrl)"])
    r, c1, c2 = filter_fit(frequency, signals["vr(vctrl)"] + 1j * signals["vi(vctrl)"])
    return {"vctrl_low_v": low, "vctrl_high_v": high, "r_ohm": r, "c1_f": c1, "c2_f": c2}


# DTC

def dtc_codes():
    """Codes for the curve: the ends, every single bit and its complement, and a spread between."""
    singles = [1 << bit for bit in range(10)]
    complements = [1023 - code for code in singles]
    codes = [0, 1023]
    for pair in zip(singles, complements, DTC_SPREAD + [None] * 10):
        codes += [code for code in pair if code is not None]
    seen = []
    for code in codes:
        if code not in seen:
            seen.append(code)
    return seen


def dtc_schedule(supply=True):
    """Codes a cycle: two warm-up cycles, the curve, then the supply codes before and after a step.

    The first cycle after the operating point read 4.5 ps off the fit at tt, so two cycles
    go before the curve.
    """
    curve = dtc_codes()
    codes = DTC_WARMUP + curve
    step_cycle = None
    if supply:
        sense = list(DTC_SENSE_CODES)
        codes += sense + [DTC_MIDDLE] + sense
        step_cycle = len(DTC_WARMUP) + len(curve) + len(sense)
    return codes, curve, step_cycle


def dtc_deck(corner, supply=True):
    """The DTC with the loop's loads, its code changed every reference cycle while its node rests low."""
    codes, _, step_cycle = dtc_schedule(supply)
    references = [FIRST_EDGE + index * T_REF for index in range(len(codes))]
    changes = [0.0] + [edge + DTC_CODE_CHANGE for edge in references[:-1]]
    stop = references[-1] + T_REF / 2
    lines = [corner.preamble("DTC curve, code changed every cycle")]
    if supply:
        step_at = references[step_cycle] - T_REF / 2
        steps_up = pwl([(0.0, corner.vdd), (step_at, corner.vdd), (step_at + 2e-9, corner.vdd + SUPPLY_STEP_V)])
        lines = [replace_line(lines[0], r"vdd vdd 0 \S+", f"vdd vdd 0 {steps_up}")]
    lines += [
        f"vrefsrc refsrc 0 {pwl(edge_pulses(references, T_REF / 2, corner.vdd))}",
        "rref refsrc ref 100",
        "xdtc vdd 0 ref " + " ".join(f"code{bit}" for bit in range(10)) + " ref_dly dtc",
        "xpfd vdd 0 ref_dly div up up_b dn dn_b pfd",
        "vdiv div 0 0",
        "xbang_bang vdd 0 ref_dly div vdd vdd vdd vdd vdd 0 early bang_bang",
    ]
    for bit in range(10):
        levels = [corner.vdd * ((code >> bit) & 1) for code in codes]
        lines.append(f"vcode{bit} code{bit} 0 {pwl(steps(levels, changes))}")
    # the default tolerance leaves about 3 ps of noise on the slow ramp's crossing
    lines += [".options method=trap reltol=1e-4", ".control", "set num_threads=1",
              *recorded("dtc.txt", "v(ref) v(ref_dly) v(xdtc.ramp) v(xdtc.drive)", f"tran 5p {stop:.6e} 0 20p"),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", references, codes


def edge_delays(time, reference, delayed, references, level):
    """Delay from each reference edge to the next ref_dly edge."""
    ref_edges = measure.crossings(time, reference, level)
    out_edges = measure.crossings(time, delayed, level)
    delays = []
    for expected in references:
        near = ref_edges[np.abs(ref_edges - expected) < 1e-9]
        if near.size != 1:
            raise BenchError(f"no single reference edge near {expected * 1e9:.1f} ns")
        later = out_edges[(out_edges > near[0]) & (out_edges < near[0] + T_REF / 2)]
        if later.size == 0:
            raise BenchError(f"ref_dly did not rise after the edge at {expected * 1e9:.1f} ns")
        delays.append(later[0] - near[0])
    return np.array(delays)


def fall_time(time, signal, high, low, start, stop):
    """Time a falling signal takes from one level to another, inside a window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    top = measure.crossings(time[inside], signal[inside], high, rising=False)
    bottom = measure.crossings(time[inside], signal[inside], low, rising=False)
    if top.size == 0 or bottom.size == 0 or bottom[0] <= top[0]:
        raise BenchError(f"the DTC ramp does not fall from {high:.2f} to {low:.2f} V between "
                         f"{start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(bottom[0] - top[0])


def dtc_fit(codes, delays):
    """Delay for every code from bit weights and a cubic bow, fitted to the measured codes.

    Returns the offset and LSB of the straight line through the 1024 fitted delays, the
    deviations from it, and the worst misfit at a measured code.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.size != delays.size or codes.size < 16:
        raise BenchError("the DTC fit needs at least 16 codes, each with a delay")

    def basis(values):
        values = np.asarray(values, dtype=int)
        columns = [np.ones(values.size)] + [((values >> bit) & 1).astype(float) for bit in range(10)]
        scaled = values / 1023.0
        columns += [scaled ** 2, scaled ** 3]
        return np.column_stack(columns)

    coefficients, *_ = np.linalg.lstsq(basis(codes), delays, rcond=None)
    misfit = float(np.max(np.abs(basis(codes) @ coefficients - delays)))
    every = np.arange(1024)
    fitted = basis(every) @ coefficients
    lsb, offset = np.polyfit(every, fitted, 1)
    if not lsb > 0:
        raise BenchError("DTC delay does not grow with code")
    return float(offset), float(lsb), fitted - (offset + lsb * every), misfit


def ramp_to_threshold(time, drive, ramp, vdd, threshold, start, stop):
    """Time from the drive's mid-swing rise to the ramp's fall through a threshold, inside a window."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], np.asarray(drive, dtype=float)[inside], vdd / 2, rising=True)
    falls = measure.crossings(time[inside], np.asarray(ramp, dtype=float)[inside], threshold, rising=False)
    if rises.size == 0:
        raise BenchError(f"the DTC drive does not rise between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    after = falls[falls > rises[0]]
    if after.size == 0:
        raise BenchError(f"the DTC ramp does not fall through {threshold:.2f} V after its drive rose")
    return float(after[0] - rises[0])


def measure_dtc(corner, supply=True):
    """The DTC's line, INL and ramp, and with supply its delay's answer to a supply step.

    Every bench takes the whole curve. Of the model bench's figures, the jitter reads only the
    ramp, the ripple only the supply step, and the bandwidth and peaking no DTC figure, but the
    cold start reads the INL. Without it the LMS time read 8.36, 9.08 and 13.76 us at tt, ss
    and ff against 8.76, 9.68 and 15.12 us, and the lock time 74.1 us against 76.7 us at ff
    (logic cold start at N = 18.25 on the model bench's parameters of d1964e9's schematic).
    """
    deck, references, codes = dtc_deck(corner, supply)
    block_run(corner, "dtc", deck)
    names = ["v(ref)", "v(ref_dly)", "v(xdtc.ramp)", "v(xdtc.drive)"]
    time, signals = read_columns(block_folder(corner, "dtc"), "dtc.txt", names)
    delays = edge_delays(time, signals["v(ref)"], signals["v(ref_dly)"], references, corner.vdd / 2)
    _, curve, step_cycle = dtc_schedule(supply)

    # ramp time at mid code, between the levels and to the threshold that the noise estimate uses
    middle = references[codes.index(DTC_MIDDLE, len(DTC_WARMUP))]
    ramp = fall_time(time, signals["v(xdtc.ramp)"], corner.vdd - 0.05, 0.7, middle, middle + T_REF / 2)
    to_threshold = ramp_to_threshold(time, signals["v(xdtc.drive)"], signals["v(xdtc.ramp)"], corner.vdd,
                                     noise.RAMP_FLOOR_V, middle - 1e-9, middle + T_REF / 2)
    first = len(DTC_WARMUP)
    measured = delays[first:first + len(curve)]
    offset, lsb, inl, misfit = dtc_fit(curve, measured)
    figures = {"ramp_time_s": ramp, "ramp_to_threshold_s": to_threshold, "dtc_offset_s": offset, "dtc_lsb_s": lsb,
               "dtc_inl_s": [float(x) for x in inl], "dtc_misfit_s": misfit, "dtc_s_per_v": None,
               "dtc_points": dict(zip(curve, measured.tolist()))}
    if supply:
        sense = len(DTC_SENSE_CODES)
        before = delays[step_cycle - sense:step_cycle]
        after = delays[-sense:]
        figures["dtc_s_per_v"] = dict(zip(DTC_SENSE_CODES, ((after - before) / SUPPLY_STEP_V).tolist()))
    return figures


# Sampler

def sampler_schedule(coarse_flip=None):
    """Time differences and trim codes a decision, two warm-up decisions first.

    Without a coarse flip the arbiter is swept from -48 to 48 ps in 4 ps steps at mid trim,
    which covers its offset under mismatch (about 15 ps on one tt sample). With one, it is
    swept in 0.5 ps steps around that flip at mid trim, then in 1 ps steps from 4 to 36 ps
    beyond it at trim 40. Both fine grids lie on fixed lattices, so the readings do not move
    with the coarse flip.
    """
    if coarse_flip is None:
        return [0.0, 0.0] + SAMPLER_COARSE_S, [32] * (2 + len(SAMPLER_COARSE_S))
    centre = round(coarse_flip / SAMPLER_FINE_STEP)
    fine = [round((centre + k) * SAMPLER_FINE_STEP, 15) for k in range(-SAMPLER_FINE_POINTS, SAMPLER_FINE_POINTS + 1)]
    start = round(coarse_flip / SAMPLER_TRIM_STEP)
    moved = [round((start + k) * SAMPLER_TRIM_STEP, 15) for k in range(SAMPLER_TRIM_SPAN[0], SAMPLER_TRIM_SPAN[1] + 1)]
    return [0.0, 0.0] + fine + moved, [32, 32] + [32] * len(fine) + [SAMPLER_TRIM] * len(moved)


def sampler_deck(corner, coarse_flip=None):
    """The arbiter swept through small time differences; early read before each next edge."""
    differences, trims = sampler_schedule(coarse_flip)
    references = [FIRST_EDGE + index * SAMPLER_PERIOD for index in range(len(differences))]
    dividers = [edge + difference for edge, difference in zip(references, differences)]
    changes = [0.0] + [edge + SAMPLER_CHANGE for edge in references[:-1]]
    stop = references[-1] + SAMPLER_PERIOD
    lines = [corner.preamble("sampler offset and trim step")]
    lines += [
        f"vrefsrc refsrc 0 {pwl(edge_pulses(references, 2.5e-9, corner.vdd))}",
        "rref refsrc ref_dly 100",
        f"vdivsrc divsrc 0 {pwl(edge_pulses(dividers, 2e-9, corner.vdd))}",
        "rdiv divsrc div 100",
        "cref_dly ref_dly 0 2f",
        "cdiv div 0 2f",
        "xbang_bang vdd 0 ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early bang_bang",
        "xpfd vdd 0 ref_dly div up up_b dn dn_b pfd",
        "cearly early 0 2f",
    ]
    for bit in range(6):
        levels = [corner.vdd * ((trim >> bit) & 1) for trim in trims]
        lines.append(f"vtrim{bit} trim{bit} 0 {pwl(steps(levels, changes))}")
    lines += [".options method=trap", ".control", "set num_threads=1",
              *recorded("sampler.txt", "v(early)", f"tran 2p {stop:.6e} 0 {SAMPLER_STEP:.3g}"), ".endc", ".end"]
    return "\n".join(lines) + "\n", references, differences, trims


def flip_point(differences, decisions):
    """Time difference t(div) − t(ref_dly) at which the decisions turn from late to early.

    The sweep must read late at its low end and early at its high end, with one turn.
    """
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    order = np.argsort(differences)
    differences, decisions = differences[order], decisions[order]
    if decisions[0] or not decisions[-1]:
        raise BenchError("the sampler sweep does not run from late to early")
    turns = np.nonzero(decisions[1:] != decisions[:-1])[0]
    if turns.size != 1:
        raise BenchError(f"the sampler decisions turn {turns.size} times across the sweep")
    return float(0.5 * (differences[turns[0]] + differences[turns[0] + 1]))


def sampler_reads(corner, name, coarse_flip=None):
    deck, references, differences, trims = sampler_deck(corner, coarse_flip)
    block_run(corner, name, deck)
    time, signals = read_columns(block_folder(corner, name), "sampler.txt", ["v(early)"])
    reads = np.interp(np.array(references) + SAMPLER_READ, time, signals["v(early)"]) > corner.vdd / 2
    return np.array(differences[2:]), np.array(trims[2:]), reads[2:]


def measure_sampler(corner):
    """Offset and trim step, from a coarse sweep and then a fine one around its flip."""
    differences, _, reads = sampler_reads(corner, "sampler_coarse")
    coarse = flip_point(differences, reads)
    differences, trims, reads = sampler_reads(corner, "sampler", coarse)
    centre = trims == 32
    flip_centre = flip_point(differences[centre], reads[centre])
    flip_moved = flip_point(differences[~centre], reads[~centre])
    return {"sampler_offset_s": -flip_centre,
            "trim_lsb_s": (flip_moved - flip_centre) / (SAMPLER_TRIM - 32)}


# Parameters

@dataclass
class Measurements:
    corner: str
    vdd_v: float
    ring: dict
    pump: dict
    dtc: dict
    sampler: dict
    seconds: dict = field(default_factory=dict)

    def band_for(self, n):
        return nearest_bands(self.ring["stair_hz"], [n * F_REF])[0]


def timed(seconds, name, function):
    begin = time.monotonic()
    result = function()
    seconds[name] = time.monotonic() - begin
    return result


JOBS = ("ring", "window", "dtc", "pump", "sampler")


def start_all(corner, pool, targets=TARGETS_N, supply=True, chain_after_ring=False):
    """Start every block measurement in a pool of threads; SLOTS sets how many decks run at once.

    supply=False leaves out what only the ripple figures read: the ripple at the end of the
    staircase and the supply steps of the pump and DTC decks. With chain_after_ring, the
    caller runs more chain decks after the ring and lifts the limit on background decks itself.
    Every swept band stays in the one ramp deck, because a band's fitted tuning curve follows
    what the deck swept before it: band 8 alone at tt moved κ at 912.5 MHz by 5 %.
    """
    def ring():
        try:
            return measure_ring(corner, targets, supply)
        finally:
            if not chain_after_ring:
                SLOTS.limit_background(SLOTS.count)

    functions = {"ring": ring, "window": lambda: measure_window(corner),
                 "dtc": lambda: measure_dtc(corner, supply), "pump": lambda: measure_pump(corner, supply),
                 "sampler": lambda: measure_sampler(corner)}
    seconds = {}

    # copy the kit cells once, then let the ring chain ask for its slots before the others
    corner.kit_cells()
    SLOTS.limit_background(1)
    futures = {}
    for name in JOBS:
        futures[name] = pool.submit(timed, seconds, name, functions[name])
        if name == "window":
            time.sleep(0.2)
    return futures, seconds


def collect(corner, futures, seconds):
    """The measurements once every job has ended; the first failure is raised after all have run."""
    results, failures = {}, []
    for name in JOBS:
        try:
            results[name] = futures[name].result()
        except Exception as error:  # noqa: BLE001
            failures.append(error)
    if failures:
        raise failures[0]
    for name in JOBS:
        say(f"{name} decks took {seconds[name]:.0f} s")
    return Measurements(corner=corner.name, vdd_v=corner.vdd, ring=results["ring"],
                        pump={**results["pump"], **results["window"]}, dtc=results["dtc"],
                        sampler=results["sampler"], seconds=seconds)


def measure_all(corner, targets=TARGETS_N, supply=True):
    """Every block measurement at this corner, two simulations at a time, the ring chain first.

    Any failure stops the bench once the running jobs have ended.
    """
    with ThreadPoolExecutor(max_workers=len(JOBS)) as pool:
        futures, seconds = start_all(corner, pool, targets, supply)
        return collect(corner, futures, seconds)


def params_from(measurements, pll_model, sampler_noise_s=0.0):
    m = measurements
    source = (f"block benches at {m.corner}, {m.vdd_v} V (model/blocks.py, schematic); bands swept: "
              f"{sorted(m.ring['curves'])}, others scaled from the nearest swept band at {STAIR_V} V; "
              f"sampler noise {sampler_noise_s * 1e12:.2f} ps rms (estimate)")
    return pll_model.Params(
        source=source, vdd_v=m.vdd_v, f_ref_hz=F_REF,
        band_vctrl_v=list(GRID_V), band_freq_hz=m.ring["rows"],
        icp_a=m.pump["icp_a"], pump_curve=m.pump["pump_curve"],
        r_ohm=m.pump["r_ohm"], c1_f=m.pump["c1_f"], c2_f=m.pump["c2_f"],
        dtc_offset_s=m.dtc["dtc_offset_s"], dtc_lsb_s=m.dtc["dtc_lsb_s"], dtc_inl_s=m.dtc["dtc_inl_s"],
        sampler_offset_s=m.sampler["sampler_offset_s"], sampler_noise_s=sampler_noise_s,
        trim_lsb_s=m.sampler["trim_lsb_s"],
        vctrl_low_v=m.pump["vctrl_low_v"], vctrl_high_v=m.pump["vctrl_high_v"],
        vctrl_preset_v=m.pump["vctrl_preset_v"], ring_lag_s=ring_lag_s(m.ring["lags"]))


def ring_lag_s(lags):
    """The ring's lag behind vctrl as one pole: each swept band's fitted delay and pole, averaged."""
    if not lags:
        raise BenchError("no swept band gives the ring's lag")
    return float(np.mean([tau + delay for tau, delay, _ in lags.values()]))


def loop_params(corner, setup, pll_model):
    """This corner's loop description for the loop bench's comparison, measured as the model bench measures it."""
    return params_from(measure_all(corner, targets=(setup["n"],), supply=False), pll_model)


def measure_params(corner, pll_model=None):
    if pll_model is None:
        import pll_model
    return params_from(measure_all(corner, supply=False), pll_model)
