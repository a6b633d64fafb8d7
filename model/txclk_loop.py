#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import dataclasses
import heapq
import itertools
import json
import os
import re
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# Run as a script, this file is __main__. The block measurements import it by name, and
# would otherwise get a second copy with its own count of ngspice processes.
sys.modules.setdefault("txclk_loop", sys.modules[__name__])

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
PHASE_STEP = 300e-12
RUN_LENGTH = 1.6e-6
STEP_CYCLES = 10
POWER_CYCLES = 1
N_LOCK = 18.25
FRAC_LOCK = 1 << 14
N_STEP = 18.3125
FRAC_STEP = 20480
N_POWER = 20
TRIM_MID = 32
GAIN_SHIFT = 18
RESET_RELEASE = 2.05e-9
BENCH_KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")


class BenchError(RuntimeError):
    pass


class Simulators:
    """ngspice processes shared by every run of the bench, granted to the lowest rank first.

    A thread takes its rank from `ranked`; runs started elsewhere (the block measurements)
    rank last. Equal ranks are served in the order asked.
    """

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.order = itertools.count()
        self.condition = threading.Condition()
        self.local = threading.local()
        self.first_rank_asks = 0

    def ranked(self, rank, function, *arguments):
        self.local.rank = rank
        return function(*arguments)

    def __enter__(self):
        with self.condition:
            ticket = (getattr(self.local, "rank", LAST_RANK), next(self.order))
            heapq.heappush(self.waiting, ticket)
            self.first_rank_asks += ticket[0] == 0
            self.condition.notify_all()
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()

    def wait_for_asks(self, count, timeout=60):
        """Wait until runs of rank 0 have asked that many times in all, or the timeout passes."""
        with self.condition:
            self.condition.wait_for(lambda: self.first_rank_asks >= count, timeout)

    def __exit__(self, *exception):
        with self.condition:
            self.free += 1
            self.condition.notify_all()


# Runs go side by side in threads, so lines are written whole and ngspice processes are counted.
PRINTING = threading.Lock()
LAST_RANK = 9
SIMULATIONS = Simulators(int(os.environ.get("LOOP_SIMULATIONS", "3")))


def say(text):
    with PRINTING:
        sys.stdout.write(f"loop: {text}\n")
        sys.stdout.flush()


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise BenchError(f"{name} is not set; run this bench through signoff or give it by hand")
    return value


class Corner:
    def __init__(self):
        self.name = setting("SIGNOFF_CORNER", "tt")
        self.vdd = float(setting("SIGNOFF_VDD", "1.8"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.folder = Path(setting("SIGNOFF_DIR", "."))
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")

    def preamble(self, title):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.kit_cells()}",
            f"vdd vdd 0 {self.vdd}",
        ]) + "\n"

    def kit_cells(self):
        """The kit cells that the bench itself places and that no listed block brings along."""
        path = self.folder / "bench_kit_cells.spice"
        if path.exists():
            return path
        defined = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.MULTILINE | re.IGNORECASE))
        library = Path(setting("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
        text = library.read_text()
        blocks = []
        for cell in BENCH_KIT_CELLS:
            if cell in defined:
                continue
            match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL)
            if not match:
                raise BenchError(f"{cell} is not in {library}")
            blocks.append(match.group(0))
        path.write_text("* kit cells for the bench, copied from the kit at run time\n" + "\n".join(blocks) + "\n")
        return path


def ngspice(corner, name, deck):
    """Run one deck in batch mode; any error or missing output fails the bench."""
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    with SIMULATIONS:
        say(f"running {name}")
        output, returncode, seconds = run_counted(["ngspice", "-b", path.name], corner.folder)
    say(f"{name}: {seconds:.1f} s CPU")
    log.write_text(output)
    lowered = output.lower()
    if returncode != 0 or "error" in lowered and "simulation interrupted" in lowered:
        raise BenchError(f"{name}: ngspice exited with {returncode}; see {log}")
    for marker in ("fatal", "timestep too small", "aborted", "could not find a valid modelname",
                   "mismatched xspice/co-simulator"):
        if marker in lowered:
            raise BenchError(f"{name}: ngspice reported '{marker}'; see {log}")
    return output


def run_counted(command, folder):
    """Run a command to its end; its output, exit code and CPU seconds (user and system)."""
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with process.stdout:
        output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return output, process.returncode, usage.ru_utime + usage.ru_stime


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# Operating point

def operating_point(text):
    """Every node voltage of the first operating point in a deck's listing.

    The node table ends at the first blank line after it. signoff's norefvalue drops the
    "Reference value" line that would otherwise follow, so nothing later may be read.
    """
    marker = "Initial Transient Solution"
    if marker not in text:
        raise BenchError("the run printed no operating point")
    state = {}
    for line in text.split(marker, 1)[1].splitlines():
        fields = line.split()
        if not fields:
            if state:
                break
            continue
        if len(fields) != 2 or fields[0] in ("Node", "----") or fields[0].startswith("-"):
            continue
        if "#" in fields[0]:
            continue
        try:
            state[fields[0]] = float(fields[1])
        except ValueError:
            raise BenchError(f"unparsed operating point line {line!r}") from None
    if not state:
        raise BenchError("the operating point listing holds no node")
    return state


def check_supply(state, vreg="vreg"):
    if not 0.5 < state.get(vreg, 0) < 1.6:
        raise BenchError(f"the operating point puts the regulator at {state.get(vreg)} V: a false solution")
    return state


SUPPLY_NETS = ("vref_reg", "iring", "icp", "ireg", "icmp", "vreg")


def supply_state(text):
    """Bias and regulator node voltages of the first operating point in a deck's listing."""
    state = {node: value for node, value in operating_point(text).items()
             if node.startswith(("xbias.", "xregulator.")) or node in SUPPLY_NETS}
    return check_supply(state)


def initial_lines(state, skip=()):
    """.ic lines for every node of an operating point, for a run started with uic."""
    nodes = [f"v({node})={value:.6g}" for node, value in sorted(state.items()) if node not in skip]
    return [".ic " + " ".join(nodes[index:index + 6]) for index in range(0, len(nodes), 6)]


KIT_NODE = re.compile(r"\.a_\d+_\d+#$")


def read_raw(path):
    """Vector names and a (points, vectors) array from an ngspice binary raw file of real data."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}") from None
    head, marker, body = data.partition(b"Binary:\n")
    if not marker:
        raise BenchError(f"{path} is not a binary raw file")
    lines = head.decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        start = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise BenchError(f"{path}: unparsed raw header") from None
    if fields.get("Flags", "").strip() != "real":
        raise BenchError(f"{path}: only real data can be read")
    names = [line.split()[1] for line in lines[start:start + count]]
    if len(names) != count or len(body) != 8 * count * points or points == 0:
        raise BenchError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
    return names, np.frombuffer(body, dtype="<f8").reshape(points, count)


def raw_state(names, row):
    """Node voltages of one point of a raw file, each node that .ic can set.

    The kit cells' inner nodes (a_N_N#) take an initial condition, the models' body nodes do not.
    """
    state = {}
    for name, value in zip(names, row):
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if node.startswith("m.") or ("#" in node and not KIT_NODE.search(node)):
            continue
        state[node] = float(value)
    if not state:
        raise BenchError("the raw file holds no node voltage")
    return state


# Ring tuning

MIDDLE_V = 0.85
CURVE_V = (0.55, MIDDLE_V, 1.15)
START_POINT = (0, MIDDLE_V)


def ring_kick(instance):
    """Start the ring off its balance point, where the operating point leaves it."""
    ring = f"{instance}.xring_vco" if instance else "xring_vco"
    return f".ic v({ring}.ring1)=0 v({ring}.ring2)=1.4 v({ring}.ring3)=0.7"


KICKED = tuple(f"xring_vco.ring{index}" for index in (1, 2, 3))

TUNING_STEP = 40e-12

# steer the bias and regulator to their working branch in the first operating point
SUPPLY_GUESS = "\n".join([
    ".nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39",
    ".nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70",
    ".nodeset v(xregulator.feedback)=0.70 v(vreg)=1.40",
])


def tuning_deck(corner, points, kick, start=None, record=False, label="tune", length=60e-9, step=TUNING_STEP):
    """Bias, regulator and ring with the loop's loads; one transient per (band, vctrl) point.

    Without a start state the deck solves its own operating point. With one, every point
    starts from it with uic: under ngbehavior=hsa the operating point of some bands lands on a
    false solution with the bias off.
    """
    lines = [corner.preamble("ring tuning at the loop's loads")]
    lines += [
        "xbias vdd 0 vdd 0 icp iring ireg icmp vref_reg bias",
        "xregulator vdd 0 vdd vref_reg ireg vreg regulator",
        "xring_vco vreg vdd 0 0 vctrl band0 band1 band2 band3 iring vco ring_vco",
        "xprescaler vdd 0 vco 0 pout prescaler",
        "xoutput_buffer vdd 0 vco clk_out output_buffer",
        "xserializer clk_out 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1",
        "vload vload 0 {}".format(corner.vdd),
        "cwire clk_out 0 40f",
        # the pump's reference diodes, two on icp and one on icmp; the regulator takes ireg itself
        "xicp_load0 icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6",
        "xicp_load1 icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6",
        "xicmp_load icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6",
        f"vctrl vctrl 0 {points[0][1]}",
    ]
    lines += [f"vband{index} band{index} 0 {corner.vdd if bit else 0}"
              for index, bit in enumerate(bits(points[0][0], 4))]
    lines.append(kick)
    if start is None:
        lines.append(SUPPLY_GUESS)
        transient = f"tran 10p {length:.4g} 0 {step * 1e12:.4g}p"
    else:
        lines += initial_lines(start, skip=KICKED if kick else ())
        transient = f"tran 10p {length:.4g} 0 {step * 1e12:.4g}p uic"
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for index, (band, vctrl) in enumerate(points):
        for bit_index, bit in enumerate(bits(band, 4)):
            lines.append(f"alter vband{bit_index} = {corner.vdd if bit else 0}")
        lines += [
            f"alter vctrl = {vctrl}",
            transient,
            *(["write running.raw"] if record else []),
            f"wrdata {label}_{index}.txt v(vco)",
            f"echo tune {band} {vctrl} {label}_{index}.txt",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# The ring's period scatters by a few picoseconds from edge to edge at the tuning decks' 40 ps
# step, so every edge after the settling time goes into the fit. A meas from td=35n over nine
# periods read band 10 at 0.85 V (tt) 2400 ppm low, because its first crossing came 24 ps early.
TUNING_SETTLED = 35e-9
TUNING_EDGES = 8


def ring_frequency(time, vco, vdd, settled=TUNING_SETTLED):
    """The ring's frequency from a straight-line fit of every rising edge after the settling time."""
    edges = measure.crossings(time, vco, vdd / 2)
    edges = edges[edges > settled]
    if edges.size < TUNING_EDGES:
        raise BenchError(f"only {edges.size} ring edges after {settled * 1e9:.0f} ns")
    return measure.frequency(edges)


def parse_tuning(text, expected, folder, vdd):
    """Frequency of each point that a tuning deck names, from the ring's waveform it wrote."""
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "tune":
            try:
                point = (int(fields[1]), float(fields[2]))
            except ValueError:
                raise BenchError(f"unparsed tuning line {line!r}") from None
            time, signals = measure.read_wrdata(Path(folder) / fields[3], ["v(vco)"])
            table[point] = ring_frequency(time, signals["v(vco)"], vdd)
    if len(table) != expected:
        raise BenchError(f"tuning gave {len(table)} of {expected} points")
    return table


def measure_points(corner, name, points, start=None):
    text = ngspice(corner, name, tuning_deck(corner, points, ring_kick(""), start, label=name))
    return parse_tuning(text, len(points), corner.folder, corner.vdd)


def tuning_start(corner):
    """The one operating point that every tuning deck starts from, with its own point."""
    text = ngspice(corner, "tune_start", tuning_deck(corner, [START_POINT], ring_kick(""), label="tune_start"))
    state = check_supply(operating_point(text))
    return state, parse_tuning(text, 1, corner.folder, corner.vdd)


RING_STAGE = re.compile(r"^xring_vco\.(ring\d|tap\d|plate\d+_\d+)$")


def running_node(node):
    """A bias, regulator or ring feed node, whose running level a loop deck starts from."""
    held = node.startswith(("xbias.", "xregulator.", "xring_vco.")) or node in SUPPLY_NETS
    return held and not RING_STAGE.match(node)


SENSE_NODES = ("xring_vco.sense_supply", "xring_vco.vtoi_drain", "xring_vco.vtoi_source", "xring_vco.copy_drain",
               "xring_vco.cascode_gate", "xring_vco.cascode_mid")
# Columns of 32 units that each DTC bit's plate is split into, one plate node each
DTC_COLUMNS = [1, 1, 1, 1, 1, 1, 2, 4, 8, 16]
PLATE_NODE = re.compile(r"^xring_vco\.plate(\d)_(\d)$")
PLATE_BOTTOM = -0.11
PRESCALER_MODULUS = 4
KICK_LENGTH = 200e-9
KICK_SETTLED = 20e-9
SETTLE_LENGTH = 110e-9
VCTRL_SETTLE = 80e-9
DRIFT_SPAN = 100e-9
START_DRIFT_PPM = 50


def cycle_averages(time, values, edges, start):
    """A node's average over each prescaler cycle of the ring from a given time, at each cycle's middle."""
    marks = edges[edges >= start][::PRESCALER_MODULUS]
    if marks.size < 4:
        raise BenchError(f"only {marks.size} prescaler cycles after {start * 1e9:.0f} ns")
    middles = (marks[1:] + marks[:-1]) / 2
    averages = np.array([measure.time_average(time, values, a, b) for a, b in zip(marks[:-1], marks[1:])])
    return middles, averages


def settled_level(middles, averages):
    """Final level and time constant of a first-order settling, fitted to cycle averages.

    The time constant is searched on a coarse grid and then a fine one around the best, the
    level and step solved for at each.
    """
    def fit(tau):
        basis = np.column_stack([np.ones_like(middles), np.exp(-(middles - middles[0]) / tau)])
        solution, _, _, _ = np.linalg.lstsq(basis, averages, rcond=None)
        return float(np.sum((basis @ solution - averages) ** 2)), float(solution[0]), float(tau)

    coarse = min(fit(tau) for tau in np.geomspace(5e-9, 2e-6, 400))
    fine = min(fit(tau) for tau in coarse[2] * np.linspace(0.98, 1.02, 201))
    return fine[1], fine[2]


def level_plates(state, time, data, column, band, edges):
    """Move each off band plate so that its lowest swing sits at PLATE_BOTTOM.

    An off plate follows its ring node through its capacitor, and its switch pumps it up a
    little on each low swing. From the operating point's 0 V that takes microseconds, and the
    ring speeds up as the plates rise (about 120 ppm per 100 ns at ss, 500 ns on). The lowest
    swing is read over the run's last two prescaler cycles, and a plate already above the
    bottom stays where it is.
    """
    late = (time >= edges[-1 - 2 * PRESCALER_MODULUS]) & (time <= edges[-1])
    leveled = dict(state)
    moved = {}
    for node in state:
        match = PLATE_NODE.match(node)
        if not match or not (band >> int(match.group(2))) & 1:
            continue
        bottom = float(np.min(data[late, column[f"v({node})"]]))
        if bottom < PLATE_BOTTOM:
            leveled[node] = state[node] + PLATE_BOTTOM - bottom
            moved[node] = PLATE_BOTTOM - bottom
    return leveled, moved


def start_drift(edges, stop, span=DRIFT_SPAN):
    """The free-running ring's frequency drift over a span that ends at stop, in ppm per 100 ns, and its frequency.

    The tuning decks' 40 ps step moves single edges by up to 3 ps in a pattern that repeats
    every 12 to 28 periods, and a window's straight-line fit reads part of a pattern cycle at
    each end: two 50 ns windows read a drift of -50 ppm per 100 ns at ff on a ring whose
    pattern repeated exactly. The edges are therefore fitted with a quadratic in edge count,
    weighted by a Hann window that lets the pattern's ends fall away, and the drift is the
    change of the period that the quadratic gives.
    """
    inside = edges[(edges >= stop - span) & (edges <= stop)]
    if inside.size < 32:
        raise BenchError(f"only {inside.size} ring edges in the last {span * 1e9:.0f} ns")
    count = np.arange(inside.size, dtype=float)
    root_weight = np.sin(np.pi * (count + 0.5) / inside.size)
    basis = np.column_stack([np.ones_like(count), count - count.mean(), (count - count.mean()) ** 2])
    solution, _, _, _ = np.linalg.lstsq(basis * root_weight[:, None], inside * root_weight, rcond=None)
    period = solution[1]
    drift = -2 * solution[2] / period * (100e-9 / period) * 1e6
    return float(drift), float(1 / period)


def running_run(corner, name, deck):
    """Run a running ring's deck; its raw vectors, time, ring edges and vector columns."""
    text = run_in(corner, name, deck)
    parse_tuning(text, 1, corner.folder / name, corner.vdd)
    names, data = read_raw(corner.folder / name / "running.raw")
    column = {vector: index for index, vector in enumerate(names)}
    time = data[:, column["time"]]
    edges = measure.crossings(time, data[:, column["v(vco)"]], corner.vdd / 2)
    return names, data, column, time, edges


def settled_start(corner, name, band, vctrl, start):
    """A running ring's state with its slow nodes moved to where they settle.

    The ring starts from the tuning decks' operating point, kicked, and runs for KICK_LENGTH.
    That gives the ring, feed and vreg their running levels: the ring's supply node sits about
    0.3 V higher with the ring held still, and vreg takes about 170 ns to answer the ring's
    current. The sense supply (1 kOhm and 77 pF, 91 ns at ss) is then moved with its mirror to
    the level that a first-order fit of its run gives, and the off band plates to their
    settled swing.
    """
    names, data, column, time, edges = running_run(
        corner, name, tuning_deck(corner, [(band, vctrl)], ring_kick(""), start, record=True, label=name,
                                  length=KICK_LENGTH))
    state = raw_state(names, data[-1])
    missing = [node for node in SENSE_NODES if node not in state]
    if missing:
        raise BenchError(f"{name}: the ring has no {', '.join(missing)}")
    sense = data[:, column["v(xring_vco.sense_supply)"]]
    middles, averages = cycle_averages(time, sense, edges, KICK_SETTLED)
    level, tau = settled_level(middles, averages)
    shift = level - averages[-1]
    for node in SENSE_NODES:
        state[node] += shift
    state, moved = level_plates(state, time, data, column, band, edges)
    raised = ", ".join(f"{node.split('.')[-1]} {value * 1e3:.0f} mV" for node, value in moved.items())
    say(f"{name}: sense supply moved {shift * 1e3:+.3f} mV (settling {tau * 1e9:.0f} ns), off plates raised "
        + (raised or "none"))
    return state


def running_state(corner, name, band, vctrl, start, running=None, settle=True):
    """Bias, regulator and ring at the loop's loads, running, for a loop deck to start from.

    A settled state runs on from a running ring's state whose slow nodes were moved to where
    they settle at this band and vctrl. Given a settled state at another vctrl, the run starts
    from it and lasts VCTRL_SETTLE longer: the ring follows a vctrl change of 22 mV in about
    60 ns (ss), and vreg, the plates and the sense supply then move by less than 0.5 mV, which
    moves the ring by less than 10 ppm. The run's free-running ring must drift no more than
    START_DRIFT_PPM per 100 ns over its last 100 ns. That drift moves an edge by at most 10 ps
    over the 200 ns of a step run, a thirtieth of the 300 ps phase step, and the frequency by
    at most 100 ppm, a thirty-fourth of the N step's 3425 ppm. The run takes the transistor
    decks' CORE_STEP. At the tuning decks' 40 ps step the ring's frequency wanders by about
    100 ppm between 50 ns windows at ff, and the fit read -113 to +157 ppm per 100 ns on a ring
    that drifts by -3 at a 10 ps step.

    An unsettled state is the last point of 60 ns from the operating point, enough for the
    power run: a drift of 600 ppm per 100 ns moves the ring's share of the power by well under
    0.1 %.

    The last point gives every node of the running ring, prescaler and output buffer, from
    which the transistor decks start, and the last window the levels that their operating
    point holds.
    """
    if settle:
        length = SETTLE_LENGTH
        if running is None:
            running = settled_start(corner, f"{name}_kick", band, vctrl, start)
        else:
            length += VCTRL_SETTLE
        deck = tuning_deck(corner, [(band, vctrl)], "", running, record=True, label=name, length=length,
                           step=CORE_STEP)
    else:
        deck = tuning_deck(corner, [(band, vctrl)], ring_kick(""), start, record=True, label=name)
    names, data, column, time, edges = running_run(corner, name, deck)
    drift = None
    if settle:
        drift, frequency = start_drift(edges, float(time[-1]))
        say(f"{name}: ring at {frequency / 1e9:.6f} GHz, drifting {drift:+.1f} ppm per 100 ns")
        if abs(drift) > START_DRIFT_PPM:
            raise BenchError(f"{name}: the free-running ring drifts {drift:+.1f} ppm per 100 ns, more than "
                             f"{START_DRIFT_PPM}")
        late = edges[edges >= time[-1] - DRIFT_SPAN / 2]
    else:
        late = edges[edges > TUNING_SETTLED]
        if late.size < 6:
            raise BenchError(f"{name}: only {late.size} ring edges after {TUNING_SETTLED * 1e9:.0f} ns")
    state = {node: measure.time_average(time, data[:, column[f"v({node})"]], late[0], late[-1])
             for node in start if running_node(node)}
    snapshot = raw_state(names, data[-1])
    return {"average": check_supply(state), "snapshot": check_supply(snapshot), "drift_ppm_per_100ns": drift}


def band_position(f_low, f_high, target):
    """Where the target lies on the band scale, from the two end bands, since frequency steps nearly geometrically."""
    if not 0 < f_low < f_high:
        raise BenchError(f"end bands read {f_low:.4g} and {f_high:.4g} Hz")
    return float(np.log(target / f_low) / np.log(f_high / f_low) * 15)


def guess_band(f_low, f_high, target):
    """Band nearest the target, from the two end bands."""
    return min(max(int(round(band_position(f_low, f_high, target))), 1), 14)


def preset_on_curve(voltages, frequencies, target, band):
    """Control voltage for the target on one band's curve, and κ at mid-window (per volt)."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"band {band} does not tune monotonically: {frequencies}")
    if not frequencies[0] < target < frequencies[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside band {band} between {voltages[0]} and "
                         f"{voltages[-1]} V ({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz)")
    fit = np.polyfit(voltages, frequencies, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and voltages[0] <= root.real <= voltages[-1]]
    if len(roots) != 1:
        raise BenchError(f"no single control voltage gives {target / 1e9:.4f} GHz on band {band}")
    kappa = float(np.polyval(np.polyder(fit), MIDDLE_V) / np.polyval(fit, MIDDLE_V))
    return float(roots[0]), kappa


def curve_kappa(curve, vctrl):
    """κ at a control voltage, from the quadratic through the band's three tuning points."""
    fit = np.polyfit(CURVE_V, curve, 2)
    return float(np.polyval(np.polyder(fit), vctrl) / np.polyval(fit, vctrl))


def near_points(known, target):
    """The mid-window points that the band choice for a target still needs.

    Frequency rises with band, so of the guess's two neighbours only the one on the target's
    side can lie nearer the target than the guess. That side is taken from the end bands until
    the guess is measured, and from the guess after.
    """
    f_low, f_high = known[(0, MIDDLE_V)], known[(15, MIDDLE_V)]
    guess = guess_band(f_low, f_high, target)
    if (guess, MIDDLE_V) in known:
        above = known[(guess, MIDDLE_V)] < target
    else:
        above = band_position(f_low, f_high, target) > guess
    side = guess + 1 if above else guess - 1
    return [point for point in ((guess, MIDDLE_V), (side, MIDDLE_V)) if point not in known]


def choose_band(corner, target, known, start):
    """Band whose mid-window frequency lies nearest the target, then vctrl for the target on it.

    known holds the points measured so far ((band, vctrl) to Hz), the guess and its neighbour
    on the target's side at mid-window among them, and gains the rest of the chosen band's curve.
    """
    guess = guess_band(known[(0, MIDDLE_V)], known[(15, MIDDLE_V)], target)
    side = guess + 1 if known[(guess, MIDDLE_V)] < target else guess - 1
    band = min((guess, side), key=lambda b: abs(known[(b, MIDDLE_V)] - target))
    rest = [(band, v) for v in CURVE_V if (band, v) not in known]
    if rest:
        known.update(measure_points(corner, f"tune_curve_{target / 1e6:.0f}", rest, start))
    frequencies = [known[(band, v)] for v in CURVE_V]
    vctrl, kappa = preset_on_curve(CURVE_V, frequencies, target, band)
    return {"band": band, "vctrl": vctrl, "kappa": kappa, "curve": frequencies}


# DTC curve

DTC_CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]


def dtc_deck(corner):
    """The DTC with the loop's loads; each code held two reference cycles, changed while its node rests low."""
    lines = [corner.preamble("DTC curve at the loop's loads")]
    lines += [
        f"vrefsrc refsrc 0 pulse(0 {corner.vdd} 2n 80p 80p {T_REF / 2 - 80e-12} {T_REF})",
        "rref refsrc ref 100",
        "xdtc vdd 0 ref " + " ".join(f"code{bit}" for bit in range(10)) + " ref_dly dtc",
        "xpfd vdd 0 ref_dly 0 up up_b dn dn_b pfd",
        "xbang_bang vdd 0 ref_dly 0 vdd vdd vdd vdd vdd 0 early bang_bang",
    ]
    for bit in range(10):
        points = ["0", "0"]
        for index, code in enumerate(DTC_CODES):
            start = 2e-9 + (2 * index) * T_REF + 5e-9
            level = corner.vdd if (code >> bit) & 1 else 0
            previous = float(points[-1])
            points += [f"{start:.4e}", f"{previous}", f"{start + 100e-12:.4e}", f"{level}"]
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
    stop = 2e-9 + 2 * len(DTC_CODES) * T_REF
    half = corner.vdd / 2
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran 5p {stop:.4e} 0 50p"]
    for index in range(len(DTC_CODES)):
        edge = 2 * index + 2
        lines += [
            f"meas tran t_ref when v(ref)={half} rise={edge}",
            f"meas tran t_dly when v(ref_dly)={half} rise={edge}",
            "let delay = t_dly - t_ref",
            f"echo dtc {DTC_CODES[index]} $&delay",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dtc_curve(corner):
    text = ngspice(corner, "dtc_curve", dtc_deck(corner))
    curve = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "dtc":
            try:
                curve[int(fields[1])] = float(fields[2])
            except ValueError:
                raise BenchError(f"unparsed DTC line {line!r}") from None
    if sorted(curve) != DTC_CODES:
        raise BenchError(f"DTC curve has codes {sorted(curve)}, expected {DTC_CODES}")
    codes = np.array(DTC_CODES)
    offset, slope, _ = measure.line_fit(codes, np.array([curve[code] for code in DTC_CODES]))
    if slope <= 0:
        raise BenchError("DTC delay does not grow with code")
    return offset, slope


# Closed loop

CORE_PORTS = ("vdd 0 ref vdd 0 0 {band} {trim} s0 s1 s2 {code} ref_dly div early vctrl_low vctrl_high vco clk_out")
CODES = [f"code{bit}" for bit in range(9, -1, -1)]
# The d_cosim output vector, most significant first
OUTPUTS = ["s2", "s1", "s0"] + CODES
HOLD_LENGTH = 28e-9
RING_SETTLED = 1e-9
# XSPICE cuts trtol to 1 unless told otherwise. The transistor runs take ngspice's own 7, as
# the tuning decks do, with steps of at most 25 ps. The settling run keeps 1, since 7 moved
# its first edges by up to 27 ps, and its lock figures at tt by 6.5 ps and 2.6 ppm.
TRUNCATION_TOLERANCE = 7
CORE_STEP = 25e-12
SETTLING_STEP = 100e-12
START_TOLERANCE_PPM = 150
EDGE_ZERO_EARLIEST = 15e-9
COUNTER_SEAT = 0.2e-9
FILTER_C1 = 250e-12
FILTER_C2 = 11e-12
OSCILLATOR_V = np.linspace(CURVE_V[0], CURVE_V[-1], 13)


def rail_bits(value, width):
    return " ".join("vdd" if bit else "0" for bit in bits(value, width))


def build_logic(corner):
    """Compile the accumulator, and the divider with it, once for every run at this corner."""
    rtl = ROOT / "rtl"
    builds = {
        "accumulator_cosim": [rtl / "accumulator_cosim.sv", rtl / "accumulator.sv"],
        "divider_cosim": [rtl / "divider_cosim.sv", rtl / "accumulator_cosim.sv", rtl / "accumulator.sv"],
    }
    targets = {}
    for top, sources in builds.items():
        target = corner.folder / f"{top}.vvp"
        result = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(target), *map(str, sources)],
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        if result.returncode != 0:
            raise BenchError(f"iverilog failed on {top}: {result.stdout.strip()}")
        targets[top] = target
    return targets


def first_code(gain, frac, phase, updates):
    """DTC code at the divider edge after `updates` updates of an accumulator preloaded with phase.

    The code at divider edge j comes from the residue two updates back, and the preload
    stands for update -1.
    """
    residue = (phase + (updates - 1) * frac) % (1 << 16)
    return (gain * ((1 << 16) - 1 - residue)) >> GAIN_SHIFT


def lock_moduli(n_int, frac, phase, count):
    """Moduli of the division cycles that end at divider edges 1 to count after a preload."""
    previous = (phase - frac) % (1 << 16)
    wraps = []
    for _ in range(count + 1):
        total = previous + frac
        wraps.append(total >> 16)
        previous = total % (1 << 16)
    return [n_int + wrap for wrap in wraps[:count]]


def target_hz(n):
    """Output frequency that the divide ratio n calls for."""
    return n * F_REF


def dtc_gain(t_vco, lsb):
    """Accumulator gain G that makes (G · residue) >> 18 span one vco period in DTC codes."""
    gain = int(round(t_vco / lsb * (1 << (GAIN_SHIFT - 16))))
    if not 0 < gain < 4096:
        raise BenchError(f"DTC gain {gain} does not fit 12 bits (LSB {lsb * 1e12:.3f} ps)")
    return gain


def plusargs(setup, extra=()):
    arguments = [f"+n_int={setup['n_int']}", f"+frac={setup['frac']}", f"+gain={setup['gain']}",
                 f"+phase={setup['frac']}", *extra]
    return " ".join(f'"{argument}"' for argument in arguments)


def oscillator_table(curve):
    """d_osc control and frequency arrays from the band's three measured tuning points."""
    fit = np.polyfit(CURVE_V, curve, 2)
    frequencies = np.polyval(fit, OSCILLATOR_V)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the fitted tuning curve turns over inside the oscillator's table")
    return OSCILLATOR_V, frequencies


def logic_lines(corner, setup, extra, behavioural):
    """The logic through d_cosim, its outputs driven into the core by kit buffers.

    The accumulator starts preloaded as in lock, so rst_n stays high. In the settling run
    the divider and a d_osc ring join it, and div comes back through a buffer as well.
    """
    half = corner.vdd / 2
    lines = [
        f"vlogic vlogic 0 {corner.vdd}",
        f"vreset rst_n 0 {corner.vdd}",
        f".model to_logic adc_bridge(in_low={half} in_high={half} rise_delay=10p fall_delay=10p)",
        f".model to_analog dac_bridge(out_low=0 out_high={corner.vdd} out_undef={half} t_rise=100p t_fall=100p)",
    ]
    if behavioural:
        outputs = ["div"] + CODES
        voltages, frequencies = oscillator_table(setup["curve"])
        lines += [
            "abridge_in [rst_n] [rst_n_logic] to_logic",
            "aoscillator vctrl vco_logic ring_model",
            ".model ring_model d_osc(cntl_array=[" + " ".join(f"{v:.4f}" for v in voltages) + "] freq_array=["
            + " ".join(f"{f:.6e}" for f in frequencies) + "] duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p)",
            "adivider [vco_logic rst_n_logic] [" + " ".join(f"{name}_logic" for name in outputs) + "] divider_model",
            f'.model divider_model d_cosim simulation="ivlng" delay=300p sim_args=["{cosim_path(corner, setup["vvp"]["divider_cosim"])}" '
            f'{plusargs(setup, extra)}]',
        ]
    else:
        outputs = OUTPUTS
        lines += [
            "abridge_in [div rst_n] [div_logic rst_n_logic] to_logic",
            "aaccumulator [div_logic rst_n_logic] [" + " ".join(f"{name}_logic" for name in outputs) + "] accumulator_model",
            f'.model accumulator_model d_cosim simulation="ivlng" delay=300p sim_args=["{cosim_path(corner, setup["vvp"]["accumulator_cosim"])}" '
            f'{plusargs(setup, extra)}]',
        ]
    lines.append("abridge_out [" + " ".join(f"{name}_logic" for name in outputs) + "] ["
                 + " ".join(f"{name}_bridge" for name in outputs) + "] to_analog")
    for name in outputs:
        lines.append(f"xdrive_{name} {name}_bridge 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2")
    return lines


# analog blocks that every core without its ring holds
CORE_BLOCKS = """xbias vdd vss enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd vss enable vref_reg ireg vreg regulator
xdtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly dtc
xpfd vdd vss ref_dly div up up_b dn dn_b pfd
xbang_bang vdd vss ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early bang_bang
xcharge_pump vdd vss up up_b dn dn_b preset icp icmp vctrl vctrl_low vctrl_high charge_pump
xloop_filter vctrl gnd_filter loop_filter
"""

RING_DIODE = "xiring_load iring iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=2 ad=29 as=58 pd=200.58 ps=401.16\n"

SETTLING_CORE = ("""
* core without ring and dividers, for the settling run
.subckt settling_core vdd vss ref enable fast_start preset trim0 trim1 trim2 trim3 trim4 trim5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly div early vctrl_low vctrl_high vctrl
""" + CORE_BLOCKS + """rgnd_filter gnd_filter vss 0.5
* the ring's reference diode, which sinks iring from vreg
""" + RING_DIODE + """.ends settling_core
""")

START_CORE = ("""
* the settling core and the swallow counter, whose operating point starts a transistor run
.subckt start_core vdd vss ref enable fast_start preset trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly div early vctrl_low vctrl_high vctrl vco
""" + CORE_BLOCKS + """xswallow_counter vdd vss pout vco s0 s1 s2 mc div swallow_counter
rgnd_filter gnd_filter vss 0.5
""" + RING_DIODE + """.ends start_core
""")


def cosim_path(corner, vvp):
    """A compiled module named from a run's folder, one level below the bench's own folder.

    ngspice lowercases the .model line, sim_args included, so an absolute path through a folder
    with a capital letter (mktemp's, for one) names no file and the module never loads.
    """
    vvp = Path(vvp)
    if vvp.parent.resolve() != Path(corner.folder).resolve():
        raise BenchError(f"{vvp} is not in the bench's folder {corner.folder}")
    relative = f"../{vvp.name}"
    if relative != relative.lower():
        raise BenchError(f"{vvp.name} has a capital letter, which ngspice would lowercase")
    return relative


def loop_deck(corner, title, setup, reference, stop, saves, start, extra=(), behavioural=False):
    """The core with the logic in d_cosim, started from a full operating point with uic.

    Without a start state the deck finds that operating point: the bias and regulator are held
    at the tuning deck's state, the detector in reset, div high and vctrl at the preset.
    """
    lines = [corner.preamble(title), f".include {ROOT / 'circuits' / 'pll_core.spice'}"]
    trim = rail_bits(TRIM_MID, 6)
    code = " ".join(f"code{bit}" for bit in range(10))
    if behavioural:
        lines += [SETTLING_CORE,
                  f"xcore vdd 0 ref vdd 0 0 {trim} {code} ref_dly div early vctrl_low vctrl_high vctrl settling_core"]
    elif start is None:
        lines += [START_CORE,
                  f"xcore vdd 0 ref vdd 0 0 {trim} s0 s1 s2 {code} ref_dly div early vctrl_low vctrl_high vctrl vco start_core"]
    else:
        lines += ["xcore " + CORE_PORTS.format(band=rail_bits(setup["band"], 4), trim=trim, code=code) + " pll_core",
                  "xserializer clk_out 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1",
                  f"vload vload 0 {corner.vdd}",
                  "cwire clk_out 0 40f"]
    lines += [reference, "rref refsrc ref 100"]
    lines += logic_lines(corner, setup, extra, behavioural)
    if start is None:
        held = {f"xcore.{node}": value for node, value in setup["supply"]["average"].items()
                if not node.startswith("xring_vco.")}
        held.update({"vctrl": setup["vctrl"], "xcore.xloop_filter.zero": setup["vctrl"], "xcore.xpfd.reset_b": 0.0})
        if not behavioural:
            # Hold the retiming chain as just after a div edge, so div's high level is one the
            # counter holds itself. With div alone held, div can drop and rise again at once.
            ring = core_nodes(setup["supply"]["snapshot"])
            held.update({"div": corner.vdd, "vco": ring["vco"], "xcore.pout": ring["xcore.pout"],
                         "xcore.xswallow_counter.retimed": corner.vdd, "xcore.xswallow_counter.delayed1": 0.0,
                         "xcore.xswallow_counter.delayed2": 0.0})
        lines += initial_lines(held)
        transient = "tran 5p 20p"
    else:
        lines += initial_lines(start)
        transient = f"tran 5p {stop:.4e} 0 {SETTLING_STEP if behavioural else CORE_STEP:.4g} uic"
    # The operating point keeps every vector, since its raw file starts the runs.
    lines += [
        ".options method=trap",
        *([] if start is None else [".save " + " ".join(saves)]),
        ".control",
        "set num_threads=1",
        *([] if behavioural else [f"set xtrtol={TRUNCATION_TOLERANCE}"]),
        transient,
        "write op.raw" if start is None else "wrdata run.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_in(corner, name, deck):
    """Each run in its own folder, so that runs can go side by side."""
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    sub = Corner.__new__(Corner)
    sub.__dict__.update(corner.__dict__)
    sub.folder = folder
    return ngspice(sub, name, deck)


TUNING_BLOCKS = ("xbias.", "xregulator.", "xring_vco.", "xprescaler.", "xoutput_buffer.")
COUNTER_NODES = ("xcore.xswallow_counter.", "xcore.mc", "div")


def core_nodes(snapshot):
    """Nodes of the tuning deck's last point, named as in the whole core."""
    state = {}
    for node, value in snapshot.items():
        if node.startswith(TUNING_BLOCKS) or node in SUPPLY_NETS or node == "pout":
            state[f"xcore.{node}"] = value
        elif node in ("vco", "clk_out", "q") or node.startswith("xserializer."):
            state[node] = value
    return state


def core_start(corner, name, setup, behavioural=False):
    """The start state that every run of this setup begins from with uic.

    The whole core's own operating point needs gmin stepping and took up to 10 minutes. The
    core without its ring and dividers (the settling run's core) solves in seconds, so the
    transistor decks take that point, with div held high, and add the ring, prescaler and
    output buffer as the running tuning deck left them. The swallow counter starts unsolved,
    as the kit flops' inner nodes always did.
    """
    run_in(corner, name, loop_deck(corner, f"operating point, {name}", setup, "vrefsrc refsrc 0 0",
                                   20e-12, [], None, behavioural=behavioural))
    names, data = read_raw(corner.folder / name / "op.raw")
    state = check_supply(raw_state(names, data[0]), "xcore.vreg")
    if not behavioural:
        state["xcore.vctrl"] = state.pop("vctrl")
        state.update(core_nodes(setup["supply"]["snapshot"]))

    # Start the DTC's off plates at the ramp's level, where its keepers leave them every
    # cycle. The operating point leaves them at 0 V under a ramp resting at vdd, and the
    # first reference edge then runs about 1.3 ns late (ss).
    code = first_code(setup["gain"], setup["frac"], setup["frac"], 0)
    ramp = state["xcore.xdtc.ramp"]
    for bit in range(10):
        if not (code >> bit) & 1:
            for column in range(DTC_COLUMNS[bit]):
                state[f"xcore.xdtc.plate{bit}_{column}"] = ramp
    return state


def control_node(behavioural):
    """vctrl is a port of the settling core, so it lies at the top level there."""
    return "vctrl" if behavioural else "xcore.vctrl"


def reference_pwl(corner, edges, stop):
    """A 50 % reference with 80 ps edges, rising at the given 50 % times."""
    rise = 80e-12
    points = [(0.0, 0.0)]
    for index, edge in enumerate(edges):
        fall = edges[index + 1] - T_REF / 2 if index + 1 < len(edges) else edge + T_REF / 2
        fall = min(fall, edge + T_REF / 2)
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, corner.vdd),
                   (fall - rise / 2, corner.vdd), (fall + rise / 2, 0.0)]
    points = [(time, level) for time, level in points if time <= stop]
    text = " ".join(f"{time:.5e} {level:g}" for time, level in points)
    return f"vrefsrc refsrc 0 pwl({text})"


def step_edges(opening, first_div, code, offset, slope, count, step):
    """Reference edges 0 to count - 1 of a locked loop, with edges 1 on moved early by the step.

    Edge 0 puts ref_dly on the divider's edge 0 with the code the DTC holds there. An opening
    edge, where there is one, stays first, and edges that would fall before it has risen and
    fallen again are dropped.
    """
    aligned = first_div - offset - code * slope
    edges = [aligned + index * T_REF - (step if index >= 1 else 0.0) for index in range(count)]
    if opening:
        edges = [edge for edge in edges if edge > opening[0] + 0.6 * T_REF]
    return list(opening) + edges


def read_code(time, signals, at, vdd):
    index = int(np.searchsorted(time, at))
    word = 0
    for name in CODES:
        level = signals[f"v({name})"][index]
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchError(f"{name} at {level:.2f} V at {at * 1e9:.3f} ns")
        word = 2 * word + int(level > vdd / 2)
    return word


def free_frequency(vco, start, stop):
    """The ring's frequency from its edges between two times.

    Four edges are enough, since the divider's first edge can come 6 ns into a hold run (ss)
    and the start is clean from 1 ns on.
    """
    edges = vco[(vco >= start) & (vco <= stop)]
    if edges.size < 4:
        raise BenchError(f"only {edges.size} vco edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return measure.frequency(edges)


def hold_run(corner, name, setup, start, opening, behavioural, length=HOLD_LENGTH, edges=True, more=()):
    """Run the core with only the opening reference edges."""
    saves = ["v(div)", "v(xcore.up)", "v(xcore.dn)", f"v({control_node(behavioural)})"] + [f"v({code})" for code in CODES]
    if not behavioural and edges:
        saves.append("v(vco)")
    saves += [f"v({node})" for node in more if f"v({node})" not in saves]
    reference = reference_pwl(corner, opening, length) if opening else "vrefsrc refsrc 0 0"
    extra = ["+edges"] if behavioural else []
    run_in(corner, name, loop_deck(corner, f"divider edges without reference, {name}", setup, reference,
                                   length, saves, start, extra, behavioural))
    time, signals = measure.read_wrdata(corner.folder / name / "run.txt", saves)
    if not edges:
        return time, signals, None
    if behavioural:
        vco = read_edge_file(corner.folder / name / "vco_edges.txt")
    else:
        vco = measure.crossings(time, signals["v(vco)"], corner.vdd / 2)
    return time, signals, vco


def read_edge_file(path):
    try:
        values = np.loadtxt(path, ndmin=1) * 1e-12
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the oscillator's edges from {path}: {error}") from None
    if values.size < 3:
        raise BenchError(f"{path} holds {values.size} edges")
    return values


def pump_active(time, signals, vdd, after):
    """Time at which up or dn is first set after a given time, or None."""
    late = time > after
    active = late & ((signals["v(xcore.up)"] > vdd / 2) | (signals["v(xcore.dn)"] > vdd / 2))
    return float(time[np.argmax(active)]) if np.any(active) else None


def counter_seat(time, signals, counter, vdd):
    """The counter's nodes just after the divider's first edge, if that edge comes too early for edge 0."""
    rises = measure.crossings(time, signals["v(div)"], vdd / 2)
    if not rises.size or rises[0] >= EDGE_ZERO_EARLIEST:
        return None
    moment = float(rises[0] + COUNTER_SEAT)
    return moment, {node: float(np.interp(moment, time, signals[f"v({node})"])) for node in counter}


def opening_floor(opening, dtc):
    """Earliest divider edge that can serve as edge 0."""
    if not opening:
        return 4e-9
    return opening[0] + 0.6 * T_REF + dtc[0] + 1023 * dtc[1] + 1e-9


def start_in_lock(corner, name, setup, behavioural=False, correct=True):
    """Start state, the ring's frequency at the preset, and the divider's first clean edge.

    A hold run with no reference edge finds the divider's first edge. Should the detector's
    dn be set at 3 ns all the same, an opening reference edge answers it at once and the hold
    is run again. A transistor ring more than START_TOLERANCE_PPM off the target gets one
    vctrl correction from κ and a second hold run.
    """
    target = target_hz(setup["n"])
    state = core_start(corner, f"{name}_op", setup, behavioural)
    counter_nodes = [] if behavioural else [node for node in state if node.startswith(COUNTER_NODES)]
    figures = {}
    opening = []
    seated = behavioural
    attempts = ["preset", "corrected"]
    while attempts:
        attempt = attempts[0]
        label = f"{name}_{attempt}" + ("_seated" if counter_nodes and seated else "") + ("_opened" if opening else "")
        length = HOLD_LENGTH + (T_REF if opening else 0.0)
        time, signals, vco = hold_run(corner, label, setup, state, opening, behavioural, length, more=counter_nodes)

        # The start's one update loads a new code at div's first fall, about 2 ns in, and bits
        # that turn off then hold the supply across their plates until the keepers even them
        # out. Should the divider's first edge come soon after, take the counter as it stands
        # just after that edge, so that the next divider edge is a whole division cycle away.
        if not seated:
            seated = True
            seat = counter_seat(time, signals, counter_nodes, corner.vdd)
            if seat:
                moment, nodes = seat
                state = {**state, **nodes}
                say(f"{name}: first divider edge before {EDGE_ZERO_EARLIEST * 1e9:.0f} ns; "
                    f"counter taken from {moment * 1e9:.2f} ns")
                figures["counter_seated_ns"] = moment * 1e9
                continue

        # answer a detector that starts set
        if not opening and signals["v(xcore.dn)"][np.searchsorted(time, 3e-9)] > corner.vdd / 2:
            divider = measure.crossings(time, signals["v(div)"], corner.vdd / 2)
            rise = divider[0] if divider.size and divider[0] < 3e-9 else 0.0
            opening = [max(0.05e-9, rise - setup["dtc"][0] + 0.05e-9)]
            say(f"{name}: dn set at start by div from its start state; answered at {opening[0] * 1e9:.3f} ns")
            continue
        attempts.pop(0)

        # free-running ring up to the first detector pulse
        quiet_until = pump_active(time, signals, corner.vdd, 6e-9) or float(time[-1])
        frequency = free_frequency(vco, max(RING_SETTLED, quiet_until - 10e-9), quiet_until)
        error = float(measure.ppm(frequency, target))
        figures[f"{attempt}_frequency_error_ppm"] = error
        figures["start_frequency_error_ppm"] = error
        say(f"{name}: ring at {frequency / 1e9:.6f} GHz after the {attempt}, {error:+.0f} ppm")
        if behavioural or not correct or abs(error) <= START_TOLERANCE_PPM:
            break

        # The ring's feed follows vctrl over tens of nanoseconds, so a corrected start takes the
        # ring, its feed and the supply from a run at the new vctrl as well, on from the settled
        # ring of the first start.
        # The swallow counter keeps the state that started clean, since another operating point
        # can leave it one prescaler cycle from its edge (ss).
        start_vctrl = float(state["xcore.vctrl"])
        vctrl = start_vctrl - (frequency / target - 1) / curve_kappa(setup["curve"], start_vctrl)
        settle = setup["supply"]["drift_ppm_per_100ns"] is not None
        supply = running_state(corner, f"{name}_running", setup["band"], vctrl, setup["tuning_start"],
                               setup["supply"]["snapshot"] if settle else None, settle)
        setup = {**setup, "vctrl": vctrl, "supply": supply}
        counter = {node: value for node, value in state.items() if node.startswith(COUNTER_NODES)}
        state = {**core_start(corner, f"{name}_corrected_op", setup), **counter}
        figures["start_vctrl_v"] = vctrl

    if not behavioural and setup["supply"]["drift_ppm_per_100ns"] is not None:
        figures["start_drift_ppm_per_100ns"] = setup["supply"]["drift_ppm_per_100ns"]

    # After an opening edge, edge 0's own reference edge must come after the opening has risen
    # and fallen, or the opening's ref_dly is read as edge 0 (ss, 1.9 ns off).
    divider = measure.crossings(time, signals["v(div)"], corner.vdd / 2)
    floor = opening_floor(opening, setup["dtc"])
    late = divider[divider > floor]
    if late.size == 0:
        raise BenchError(f"{name}: the divider gave no clean edge after {floor * 1e9:.1f} ns")
    before = np.searchsorted(time, late[0] - 20e-12)
    for node in ("v(xcore.up)", "v(xcore.dn)"):
        if signals[node][before] > corner.vdd / 2:
            raise BenchError(f"{name}: {node} is on before the divider edge at {late[0] * 1e9:.3f} ns")

    # The bridge can take div's start level as an edge, so the count of updates before edge 0
    # is checked against the code the DTC holds there.
    counted = int(np.count_nonzero((divider > 0) & (divider < late[0])))
    held = read_code(time, signals, late[0] - 1e-9, corner.vdd)
    matches = [updates for updates in (counted, counted + 1, counted - 1)
               if updates >= 0 and first_code(setup["gain"], setup["frac"], setup["frac"], updates) == held]
    if not matches:
        raise BenchError(f"{name}: the DTC holds code {held} at the first edge, which no lock state near "
                         f"{counted} updates gives")
    return {"state": state, "opening": opening, "first": float(late[0]), "code": int(held),
            "updates": matches[0], "figures": figures}


def edge_record(corner, time, signals, reference, divider, vco, placed, dtc, cycles):
    """Per-edge error, modulus, code and reference shift for edges 0 to cycles."""
    first = placed["first"]
    aligned = reference[reference > first - 2e-9][:cycles + 1]
    if aligned.size < cycles + 1:
        raise BenchError(f"only {aligned.size} reference edges from edge 0, {cycles + 1} expected")
    errors = measure.pair_edges(aligned, divider, T_REF / 2)
    edges = divider[np.argmin(np.abs(divider[:, None] - aligned[None, :]), axis=0)]
    moduli = [int(np.count_nonzero((vco > edges[k - 1]) & (vco <= edges[k]))) for k in range(1, cycles + 1)]
    codes = [read_code(time, signals, edge - dtc[0] - 0.2e-9 - 1023 * dtc[1], corner.vdd) for edge in aligned]
    return {"errors": errors, "divider": edges, "reference": aligned, "moduli": moduli, "codes": codes}


def filter_charge(time, signals, start, stop, c1=FILTER_C1, c2=FILTER_C2):
    """Charge the pump put into the filter between two times, from both capacitors' voltages."""
    zero = np.interp([start, stop], time, signals["v(xcore.xloop_filter.zero)"])
    vctrl = np.interp([start, stop], time, signals["v(xcore.vctrl)"])
    return c1 * (zero[1] - zero[0]) + c2 * (vctrl[1] - vctrl[0])


def built_step(record, references, dtc, t_vco):
    """Error each edge would carry with the loop open: the stimulus the run applied."""
    divider = record["divider"][0] + t_vco * np.concatenate(([0], np.cumsum(record["moduli"])))
    ref_dly = np.asarray(references) + dtc[0] + dtc[1] * np.asarray(record["codes"])
    return divider[:len(ref_dly)] - ref_dly


def closed_run(corner, name, setup, placed, cycles, step, extra=(), behavioural=False, more_saves=()):
    """From the locked start, reference edges 0 to cycles with the phase step from edge 1."""
    dtc = setup["dtc"]
    edges = step_edges(placed["opening"], placed["first"], placed["code"], dtc[0], dtc[1], cycles + 3, step)
    # end 3 ns after the last ref_dly edge at the DTC's longest delay, so a late divider edge is kept
    stop = edges[len(placed["opening"]) + cycles] + dtc[0] + 1023 * dtc[1] + 3e-9
    saves = ["v(ref_dly)", "v(div)", f"v({control_node(behavioural)})", "v(xcore.xloop_filter.zero)", *more_saves]
    saves += [f"v({c})" for c in CODES]
    if behavioural:
        extra = [*extra, "+edges"]
    else:
        saves.append("v(vco)")
    title = f"closed loop from lock, {name}"
    run_in(corner, name, loop_deck(corner, title, setup, reference_pwl(corner, edges, stop), stop, saves,
                                   placed["state"], extra, behavioural))
    time, signals = measure.read_wrdata(corner.folder / name / "run.txt", saves)
    signals["v(xcore.vctrl)"] = signals[f"v({control_node(behavioural)})"]
    half = corner.vdd / 2
    reference = measure.crossings(time, signals["v(ref_dly)"], half)
    divider = measure.crossings(time, signals["v(div)"], half)
    if behavioural:
        vco = read_edge_file(corner.folder / name / "vco_edges.txt")
    else:
        vco = measure.crossings(time, signals["v(vco)"], half)
    record = edge_record(corner, time, signals, reference, divider, vco, placed, dtc, cycles)
    record["time"], record["signals"], record["vco"] = time, signals, vco
    record["placed_references"] = edges[len(placed["opening"]):len(placed["opening"]) + cycles + 1]
    late_dividers = divider[divider > placed["first"] - 2e-9]
    if abs(late_dividers.size - (cycles + 1)) > 1:
        raise BenchError(f"{name}: {late_dividers.size} divider edges against {cycles + 1} reference edges: the loop slips")
    np.savetxt(corner.folder / name / "phase_error.csv",
               np.column_stack([record["reference"], record["errors"]]),
               delimiter=",", header="ref_dly_s,div_minus_ref_dly_s", comments="")
    return record


def check_step(name, record, expected_moduli, vdd, vctrl_window):
    """The count each division cycle must have and the sign of the loop's correction."""
    count_ok = record["moduli"] == expected_moduli
    if not count_ok:
        say(f"{name}: division counts {record['moduli']}, the accumulator set {expected_moduli}")
    # Read the correction from C1, the loop's integral. vctrl also carries each pulse's kick
    # through R, which at tt left it 4.2 mV above C1 just before edge 1 and below its start
    # at edge 10 while C1 had risen by 2.7 mV.
    time, integral = record["time"], record["signals"]["v(xcore.xloop_filter.zero)"]
    first, last = record["divider"][1], record["divider"][-1]
    rise = float(np.interp(last, time, integral) - np.interp(first - 1e-9, time, integral))
    errors = record["errors"]
    sign_ok = errors[1] > 0 and rise > 0 and errors[-1] < errors[1] if vctrl_window == "step" else rise > 0
    if not sign_ok:
        say(f"{name}: error {errors[1] * 1e12:.1f} ps at edge 1, {errors[-1] * 1e12:.1f} ps at the end, "
            f"C1 moved {rise * 1e3:+.2f} mV")
    return int(count_ok), int(sign_ok)


def record_file(corner, name, record, shifts):
    data = {key: [float(v) for v in record[key]] for key in ("errors", "reference", "divider")}
    data.update({"moduli": record["moduli"], "codes": record["codes"], "ref_shift_s": list(shifts)})
    (corner.folder / name / "edges.json").write_text(json.dumps(data, indent=1) + "\n")


def band_row(curve):
    """The chosen band's tuning table for the model, from the quadratic through its three tuning points."""
    voltages, frequencies = oscillator_table(curve)
    return list(voltages), [float(f) for f in frequencies]


def filter_parts(corner, blocks):
    """R, C1 and C2 of the loop filter from its small-signal impedance."""
    blocks.block_run(corner, "filter", blocks.filter_deck(corner))
    frequency, signals = blocks.read_columns(blocks.block_folder(corner, "filter"), "filter.txt",
                                             ["vr(vctrl)", "vi(vctrl)"])
    return blocks.filter_fit(frequency, signals["vr(vctrl)"] + 1j * signals["vi(vctrl)"])


def comparison_params(corner, setup, pump, parts, window, pll_model, ring_lag_s=0.0):
    """The model's loop description for the step comparison, from what ten edges can see.

    The pump deck gives the detector and pump's charge curve, the filter deck R, C1 and C2, the
    bench's own tuning decks the chosen band's curve, and its DTC deck the offset and LSB. The
    sampler's offset and trim step set only the early decisions and the comparator trips only
    their flags, so neither moves an edge; they are taken as zero and as the pump's tap fractions
    of vdd. The DTC is taken without INL, which moved the tt figures by 0.04 (phase) and 0.17
    (frequency) percentage points on the same records. Other bands are left out. The ring's lag
    behind vctrl comes from the ring ramp deck's fit of the chosen band.
    """
    voltages, row = band_row(setup["curve"])
    rows = [None] * 16
    rows[setup["band"]] = row
    r, c1, c2 = parts
    source = (f"loop bench at {corner.name}, {corner.vdd} V (model/txclk_loop.py, schematic): band "
              f"{setup['band']} from its three tuning points, pump and filter decks, DTC line; no DTC INL, "
              f"sampler offset and trim step not measured; ring lag {ring_lag_s * 1e9:.1f} ns from its ramp")
    return pll_model.Params(
        source=source, vdd_v=corner.vdd, f_ref_hz=F_REF, band_vctrl_v=voltages, band_freq_hz=rows,
        icp_a=pump["icp_a"], pump_curve=pump["pump_curve"], r_ohm=r, c1_f=c1, c2_f=c2,
        dtc_offset_s=setup["dtc"][0], dtc_lsb_s=setup["dtc"][1], dtc_inl_s=None,
        sampler_offset_s=0.0, sampler_noise_s=0.0, trim_lsb_s=0.0,
        vctrl_low_v=window[0], vctrl_high_v=window[1], vctrl_preset_v=pump["vctrl_preset_v"],
        ring_lag_s=ring_lag_s)


def model_params(corner, setup, steps_queued=None):
    """This corner's loop description for the model, from the pump and filter decks and the bench's own decks.

    The measurements wait until both step runs have asked for a simulator, since a block deck
    that takes a free simulator between the step runs' own decks delays the longest chain.
    """
    if steps_queued is not None:
        steps_queued.wait()
    try:
        import blocks
        import pll_model
        parts = filter_parts(corner, blocks)
        pump = blocks.measure_pump(corner, supply=False)
        window = [fraction * corner.vdd for fraction in blocks.COMPARATOR_FRACTIONS]
        # the sweep needs only an operating point of the same deck, which the tuning decks have
        _, lags = blocks.measure_sweeps(corner, {"start": setup["tuning_start"]}, [setup["band"]])
        return comparison_params(corner, setup, pump, parts, window, pll_model, blocks.ring_lag_s(lags))
    except Exception as error:
        raise BenchError(f"no block measurements to feed the model: {type(error).__name__}: {error}") from None


def model_edges(pll_model, params, moduli, codes, shifts, start_error, band, vctrl, charge):
    """The model's per-edge error from a start in lock, with a charge put on C2 just after edge 0.

    The model's own start charge goes in before edge 0 and would move that edge as well.
    """
    loop = pll_model.Loop(params, band, vctrl)
    loop.align(start_error, moduli[0], codes[0], shifts[0])
    errors = []
    for index, (modulus, code, shift) in enumerate(zip(moduli, codes, shifts)):
        errors.append(loop.edge(modulus, code, pll_model.TRIM_MID, True, shift).phase_error_s)
        if index == 0:
            loop.inject(charge)
    return np.array(errors)


def model_error(params, setup, record, shifts, start_ppm):
    """Share of the transistors' rms error by which the model's per-edge error misses it, edges 1 on.

    The model's ring starts at the transistors' start frequency, at the model's own voltage for
    it, since its ring at the transistors' vctrl would start with the tuning table's error as a
    frequency step. It is given the charge that the
    transistors' pump put into the filter at edge 0 beyond what the model's pump curve gives
    for that edge's error, since the pump's first pulse after the start carries a spike that
    no later pulse has.
    """
    import pll_model
    try:
        vctrl = pll_model.lock_voltage(params, setup["band"], target_hz(setup["n"]) * (1 + start_ppm * 1e-6))
        moduli = [setup["n_int"]] + list(record["moduli"])
        edge = record["divider"][0]
        charge = filter_charge(record["time"], record["signals"], edge - 1e-9, edge + 8e-9, params.c1_f, params.c2_f)
        excess = charge - params.pump_charge_c(float(record["errors"][0]))
        predicted = model_edges(pll_model, params, moduli, record["codes"], shifts, float(record["errors"][0]),
                                setup["band"], vctrl, excess)
    except Exception as error:
        raise BenchError(f"the model failed: {type(error).__name__}: {error}") from None
    if predicted.shape != record["errors"].shape:
        raise BenchError(f"the model gave {predicted.size} edges for {record['errors'].size}")
    return measure.step_error_pct(predicted[1:], record["errors"][1:])


def power_run(corner, setup):
    """Whole reference cycles in lock at N = 20, power from the core's supply."""
    placed = start_in_lock(corner, "power_start", setup)
    record = closed_run(corner, "power", setup, placed, POWER_CYCLES + 1, 0.0, more_saves=["i(vdd)"])
    vco = record["vco"]
    stop = float(record["reference"][-1])
    start = stop - POWER_CYCLES * T_REF
    current = record["signals"]["i(vdd)"]

    # report each cycle's power, the one after edge 0 as well, to show the average is settled
    references = record["reference"]
    for index in range(len(references) - 1):
        cycle = measure.average_power(record["time"], current, corner.vdd, references[index], references[index + 1])
        say(f"power: cycle {index + 1} of {len(references) - 1} at {cycle * 1e3:.3f} mW"
            + (", after edge 0" if index == 0 else ""))
    return {
        "power_preset_frequency_error_ppm": placed["figures"]["preset_frequency_error_ppm"],
        "power_start_frequency_error_ppm": placed["figures"]["start_frequency_error_ppm"],
        "power_mw": measure.average_power(record["time"], current, corner.vdd, start, stop) * 1e3,
        "power_run_ghz": measure.frequency(vco[vco >= start]) / 1e9,
    }


def last_cycles(record, n, count=20):
    """Phase and frequency error over the last count reference cycles."""
    window = record["reference"][-count:]
    errors = record["errors"][-count:]
    vco = record["vco"]
    output = measure.frequency(vco[(vco >= window[0]) & (vco <= window[-1])])
    return {
        "phase_error_ps": measure.worst_magnitude(errors) * 1e12,
        "mean_phase_error_ps": float(np.mean(errors)) * 1e12,
        "frequency_error_ppm": abs(measure.ppm(output, target_hz(n))),
    }


def step_runs(corner, setup, queued=None):
    """Ten cycles on transistors from lock: the phase step and the N step, each at edge 1."""
    try:
        placed = start_in_lock(corner, "step_start", setup)
        print_figures(placed["figures"])
        step_time = int(round((placed["first"] + 2e-9) * 1e12))
        asks = SIMULATIONS.first_rank_asks
        with ThreadPoolExecutor(max_workers=2) as pool:
            code_step = pool.submit(SIMULATIONS.ranked, 0, closed_run, corner, "step", setup, placed, STEP_CYCLES,
                                    PHASE_STEP)
            n_step = pool.submit(SIMULATIONS.ranked, 0, closed_run, corner, "n_step", setup, placed, STEP_CYCLES, 0.0,
                                 [f"+step_ps={step_time}", f"+step_n_int={int(N_STEP)}", f"+step_frac={FRAC_STEP}"])
            SIMULATIONS.wait_for_asks(asks + 2)
            if queued is not None:
                queued.set()
            return placed, code_step.result(), n_step.result()
    finally:
        if queued is not None:
            queued.set()


def report_step(corner, setup, placed, step, n_step):
    figures = {}
    t_vco = 1 / free_frequency(step["vco"], step["divider"][0] - 12e-9, step["divider"][0])
    built = built_step(step, step["placed_references"], setup["dtc"], t_vco)
    for index in range(4):
        figures[f"step_edge{index}_ps"] = built[index] * 1e12
    charge = filter_charge(step["time"], step["signals"], step["divider"][0] - 1e-9, step["divider"][0] + 8e-9)
    figures["start_charge_fc"] = charge * 1e15
    figures["step_run_edge0_error_ps"] = step["errors"][0] * 1e12

    expected = lock_moduli(setup["n_int"], setup["frac"], setup["frac"], 64)
    updates = placed["updates"]
    count_ok, sign_ok = check_step("step", step, expected[updates:updates + STEP_CYCLES], corner.vdd, "step")
    figures["step_run_count_ok"] = count_ok
    figures["step_run_sign_ok"] = sign_ok
    _, n_sign_ok = check_step("n_step", n_step, n_step["moduli"], corner.vdd, "n_step")
    figures["n_step_run_sign_ok"] = n_sign_ok
    return figures


def save_start(corner, setup, placed):
    """Keep the locked start, so that the whole transistor run can follow later from it."""
    data = {"setup": {**setup, "vvp": {key: str(path) for key, path in setup["vvp"].items()}},
            "placed": {key: value for key, value in placed.items() if key != "figures"},
            "start_frequency_error_ppm": placed["figures"]["start_frequency_error_ppm"]}
    (corner.folder / "start.json").write_text(json.dumps(data, indent=1) + "\n")


def full_bench(corner):
    """The whole 1.6 µs on transistors from the locked start of the last bench run at this corner."""
    path = corner.folder / "start.json"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run the loop bench at this corner first")
    data = json.loads(path.read_text())
    setup = data["setup"]
    setup["vvp"] = build_logic(corner)
    setup["dtc"] = tuple(setup["dtc"])
    print_figures(full_run(corner, setup, data["placed"], data["start_frequency_error_ppm"]))


def loop_bench(corner):
    with ThreadPoolExecutor(max_workers=3) as pool:
        curve = pool.submit(dtc_curve, corner)
        start, known = tuning_start(corner)
        known.update(measure_points(corner, "tune_ends", [(15, MIDDLE_V)], start))
        targets = {"lock": target_hz(N_LOCK)}
        if corner.name == "tt":
            targets["power"] = target_hz(N_POWER)

        # every target's guess and its neighbour on the target's side in one deck, then any
        # neighbour that the measured guess puts on the other side
        for label in ("tune_near", "tune_other_side"):
            points = sorted({point for target in targets.values() for point in near_points(known, target)})
            if points:
                known.update(measure_points(corner, label, points, start))
        chosen = {key: pool.submit(choose_band, corner, target, known, start) for key, target in targets.items()}
        chosen = {key: future.result() for key, future in chosen.items()}

        # running supply, feed and ring at each loop's own band and preset
        supplies = {key: pool.submit(running_state, corner, f"running_{key}", choice["band"], choice["vctrl"], start,
                                     None, key == "lock")
                    for key, choice in chosen.items()}
        supplies = {key: future.result() for key, future in supplies.items()}
        offset, slope = curve.result()

    gain = dtc_gain(1 / (target_hz(N_LOCK)), slope)
    lock = chosen["lock"]
    print(f"band = {lock['band']}")
    print(f"vctrl_preset_v = {lock['vctrl']:.4f}")
    print(f"kappa_per_v = {lock['kappa']:.4f}")
    print(f"dtc_offset_ns = {offset * 1e9:.4f}")
    print(f"dtc_lsb_ps = {slope * 1e12:.4f}")
    print(f"dtc_gain = {gain}", flush=True)

    vvp = build_logic(corner)
    common = {"vvp": vvp, "gain": gain, "dtc": (offset, slope), "tuning_start": start}
    lock_setup = {**common, "n": N_LOCK, "n_int": 18, "frac": FRAC_LOCK, "band": lock["band"],
                  "vctrl": lock["vctrl"], "kappa": lock["kappa"], "curve": lock["curve"],
                  "supply": supplies["lock"]}

    # Each run reports as soon as it ends. A failed run fails the bench once every figure
    # measured elsewhere has been printed.
    failures = []
    with ThreadPoolExecutor(max_workers=4) as pool:
        # the step runs' chain is the longest, the block measurements wait for a free simulator
        queued = threading.Event()
        jobs = {pool.submit(SIMULATIONS.ranked, 0, step_runs, corner, lock_setup, queued): "step",
                pool.submit(SIMULATIONS.ranked, 1, settling_run, corner, lock_setup, queued): "settling"}
        if corner.name == "tt":
            power = chosen["power"]
            print(f"power_band = {power['band']}")
            print(f"power_vctrl_preset_v = {power['vctrl']:.4f}", flush=True)
            power_setup = {**common, "n": N_POWER, "n_int": 20, "frac": 0, "band": power["band"],
                           "vctrl": power["vctrl"], "kappa": power["kappa"], "curve": power["curve"],
                           "supply": supplies["power"]}
            jobs[pool.submit(SIMULATIONS.ranked, 2, power_run, corner, power_setup)] = "power"
        jobs[pool.submit(model_params, corner, lock_setup, queued)] = "model"

        results = {}
        for future in as_completed(jobs):
            label = jobs[future]
            try:
                result = future.result()
            except (BenchError, measure.MeasureError) as error:
                failures.append(f"{label} run failed: {error}")
                say(failures[-1])
                continue
            results[label] = result
            if label == "settling":
                shifts = [0.0] + [-PHASE_STEP] * (len(result["errors"]) - 1)
                record_file(corner, "settling", result, shifts)
                print_figures({"settling_start_frequency_error_ppm": result["start_frequency_error_ppm"]})
                print_figures(last_cycles(result, N_LOCK))
            elif label == "step":
                placed, step, n_step = result
                save_start(corner, lock_setup, placed)
                record_file(corner, "step", step, [0.0] + [-PHASE_STEP] * STEP_CYCLES)
                record_file(corner, "n_step", n_step, [0.0] * (STEP_CYCLES + 1))
                step_figures = report_step(corner, lock_setup, placed, step, n_step)
                print_figures(step_figures)
            elif label == "model":
                result.to_json(corner.folder / "model_params.json")
            else:
                print_figures(result)

    # the model, fed this corner's block measurements and the runs' moduli and codes
    if "model" in results:
        runs = []
        if "step" in results:
            placed, step, n_step = results["step"]
            start_ppm = placed["figures"]["start_frequency_error_ppm"]
            runs += [("phase", results["model"], step, [0.0] + [-PHASE_STEP] * STEP_CYCLES, start_ppm),
                     ("frequency", results["model"], n_step, [0.0] * (STEP_CYCLES + 1), start_ppm)]
        if "settling" in results:
            # the settling run's ring is behavioural and follows vctrl at once
            settled = results["settling"]
            runs.append(("settling", dataclasses.replace(results["model"], ring_lag_s=0.0), settled,
                         [0.0] + [-PHASE_STEP] * (len(settled["errors"]) - 1), settled["start_frequency_error_ppm"]))
        for label, params, record, shifts, start_ppm in runs:
            try:
                print_figures({f"{label}_step_error_pct": model_error(params, lock_setup, record, shifts, start_ppm)})
            except BenchError as error:
                failures.append(f"{label}_step_error_pct not measured: {error}")
                say(failures[-1])

    # A figure the comparison could not give is left out, so its row fails on its own.
    if failures:
        raise BenchError("; ".join(failures))
    if "step" in results:
        if step_fail := [key for key in ("step_run_count_ok", "step_run_sign_ok", "n_step_run_sign_ok")
                         if step_figures[key] != 1]:
            raise BenchError("the step runs failed " + " and ".join(step_fail))


def settling_run(corner, setup, steps_queued=None):
    """1.6 µs with the ring and dividers behavioural, the 300 ps step at edge 1.

    The long run waits until both step runs have asked for a simulator, so that they run side
    by side rather than one after the other.
    """
    placed = start_in_lock(corner, "settling_start", setup, behavioural=True)
    if steps_queued is not None:
        steps_queued.wait()
    cycles = int(round(RUN_LENGTH / T_REF)) - 2
    record = closed_run(corner, "settling", setup, placed, cycles, PHASE_STEP, behavioural=True)
    record["start_frequency_error_ppm"] = placed["figures"]["start_frequency_error_ppm"]
    return record


def full_run(corner, setup, placed, start_ppm):
    """The whole 1.6 µs on transistors, for make loop."""
    cycles = int(round(RUN_LENGTH / T_REF)) - 2
    record = closed_run(corner, "lock", setup, placed, cycles, PHASE_STEP)
    record_file(corner, "lock", record, [0.0] + [-PHASE_STEP] * cycles)
    figures = {f"full_{key}": value for key, value in last_cycles(record, setup["n"]).items()}
    try:
        params = model_params(corner, setup)
        figures["full_phase_step_error_pct"] = model_error(params, setup, record, [0.0] + [-PHASE_STEP] * cycles,
                                                           start_ppm)
    except BenchError as error:
        say(f"full run not compared: {error}")
    return figures


def print_figures(figures):
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    with PRINTING:
        sys.stdout.write(text)
        sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop", "full"],
                        help="loop: the sign-off bench; full: the whole transistor run after it")
    arguments = parser.parse_args()
    try:
        corner = Corner()
        say(f"{arguments.bench} bench at {corner.name}, {corner.vdd} V")
        if arguments.bench == "loop":
            loop_bench(corner)
        else:
            full_bench(corner)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
