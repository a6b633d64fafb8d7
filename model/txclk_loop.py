#!/usr/bin/env python3
"""Transistor loop bench"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
F_REF = 50e6
T_REF = 1 / F_REF
PHASE_STEP = 300e-12
RUN_LENGTH = 1.6e-6
POWER_CYCLES = 10
TRIM_MID = 32
GAIN_SHIFT = 18
RESET_RELEASE = 2.05e-9
BENCH_KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfxtp_1")


class BenchError(RuntimeError):
    pass


def say(text):
    print(f"loop: {text}", flush=True)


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
    say(f"running {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    lowered = result.stdout.lower()
    if result.returncode != 0 or "error" in lowered and "simulation interrupted" in lowered:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}; see {log}")
    for marker in ("fatal", "timestep too small", "aborted", "could not find a valid modelname"):
        if marker in lowered:
            raise BenchError(f"{name}: ngspice reported '{marker}'; see {log}")
    return result.stdout


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


# Ring tuning

def ring_kick(instance):
    """Start the ring off its balance point, where the operating point leaves it."""
    ring = f"{instance}.xring_vco" if instance else "xring_vco"
    return f".ic v({ring}.ring1)=0 v({ring}.ring2)=1.4 v({ring}.ring3)=0.7"


# steer the bias and regulator to their working branch in the tuning decks' operating point
SUPPLY_GUESS = "\n".join([
    ".nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39",
    ".nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70",
    ".nodeset v(xregulator.feedback)=0.70 v(vreg)=1.40",
])


def tuning_deck(corner, points, kick):
    """Bias, regulator and ring with the loop's loads; one transient per (band, vctrl) point."""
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
        "xicp_load icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xireg_load ireg ireg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "xicmp_load icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58",
        "vctrl vctrl 0 0.85",
    ]
    lines += [f"vband{index} band{index} 0 0" for index in range(4)]
    lines += [kick, SUPPLY_GUESS, ".options method=trap", ".control", "set num_threads=1"]
    half = corner.vdd / 2
    for band, vctrl in points:
        for index, bit in enumerate(bits(band, 4)):
            lines.append(f"alter vband{index} = {corner.vdd if bit else 0}")
        lines += [
            f"alter vctrl = {vctrl}",
            "tran 10p 60n 0 40p",
            f"meas tran t_first when v(vco)={half} rise=1 td=35n",
            f"meas tran t_last when v(vco)={half} rise=10 td=35n",
            "let f_ring = 9 / (t_last - t_first)",
            f"echo tune {band} {vctrl} $&f_ring",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_tuning(text, expected):
    table = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "tune":
            try:
                table[(int(fields[1]), float(fields[2]))] = float(fields[3])
            except ValueError:
                raise BenchError(f"unparsed tuning line {line!r}") from None
    if len(table) != expected:
        raise BenchError(f"tuning gave {len(table)} of {expected} points")
    return table


def measure_points(corner, name, points):
    return parse_tuning(ngspice(corner, name, tuning_deck(corner, points, ring_kick(""))), len(points))


SUPPLY_NETS = ("vref_reg", "iring", "icp", "ireg", "icmp", "vreg")


def supply_state(text):
    """Node voltages of the bias and regulator from a deck's operating-point listing.

    The whole core's operating point does not converge on its own (bypass lets it settle on
    a false solution), so the loop decks start the bias and regulator from this state.
    """
    if "Initial Transient Solution" not in text:
        raise BenchError("the tuning run printed no operating point")
    block = text.split("Initial Transient Solution", 1)[1].split("Reference value", 1)[0]
    state = {}
    for line in block.splitlines():
        fields = line.split()
        if len(fields) == 2 and "#" not in fields[0] and (
                fields[0].startswith(("xbias.", "xregulator.")) or fields[0] in SUPPLY_NETS):
            try:
                state[fields[0]] = float(fields[1])
            except ValueError:
                raise BenchError(f"unparsed operating point line {line!r}") from None
    if not 0.5 < state.get("vreg", 0) < 1.6:
        raise BenchError(f"the tuning run's regulator sits at {state.get('vreg')} V")
    return state


def choose_band(corner, target):
    """Band whose mid-window frequency lies nearest the target, then vctrl for the target on it."""
    middle = 0.85
    label = f"{target / 1e6:.0f}"

    # estimate the band from the two end bands, since frequency steps nearly geometrically
    ends = measure_points(corner, f"tune_ends_{label}", [(0, middle), (15, middle)])
    ratio = (ends[(15, middle)] / ends[(0, middle)]) ** (1 / 15)
    guess = int(round(np.log(target / ends[(0, middle)]) / np.log(ratio)))
    guess = min(max(guess, 1), 14)

    # pick the nearest of the guess and its neighbours
    near = measure_points(corner, f"tune_near_{label}", [(band, middle) for band in (guess - 1, guess, guess + 1)])
    band = min(near, key=lambda point: abs(near[point] - target))[0]

    # interpolate vctrl on the chosen band
    voltages = [0.55, middle, 1.15]
    text = ngspice(corner, f"tune_curve_{label}", tuning_deck(corner, [(band, v) for v in voltages], ring_kick("")))
    curve = parse_tuning(text, len(voltages))
    frequencies = np.array([curve[(band, v)] for v in voltages])
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"band {band} does not tune monotonically: {frequencies}")
    if not frequencies[0] < target < frequencies[-1]:
        raise BenchError(f"{target / 1e9:.4f} GHz lies outside band {band} between 0.55 and 1.15 V "
                         f"({frequencies[0] / 1e9:.4f} to {frequencies[-1] / 1e9:.4f} GHz)")
    fit = np.polyfit(voltages, frequencies, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    roots = [root.real for root in roots if abs(root.imag) < 1e-9 and voltages[0] <= root.real <= voltages[-1]]
    if len(roots) != 1:
        raise BenchError(f"no single control voltage gives {target / 1e9:.4f} GHz on band {band}")
    kappa = float(np.polyval(np.polyder(fit), middle) / frequencies[1])
    return band, float(roots[0]), kappa, supply_state(text)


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


def rail_bits(value, width):
    return " ".join("vdd" if bit else "0" for bit in bits(value, width))


def build_logic(corner):
    """Compile the accumulator once for every run at this corner."""
    target = corner.folder / "accumulator_cosim.vvp"
    sources = [ROOT / "rtl" / "accumulator_cosim.sv", ROOT / "rtl" / "accumulator.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-s", "accumulator_cosim", "-o", str(target),
                             *map(str, sources)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stdout.strip()}")
    return target


def logic_lines(corner, setup):
    """The accumulator through d_cosim, its outputs driven into the core by kit buffers."""
    logic = [f"{name}_logic" for name in OUTPUTS]
    analog = [f"{name}_bridge" for name in OUTPUTS]
    arguments = " ".join(f'"+{key}={setup[key]}"' for key in ("n_int", "frac", "gain"))
    lines = [
        f"vlogic vlogic 0 {corner.vdd}",
        f"vreset rst_n 0 pwl(0 0 {RESET_RELEASE - 50e-12:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {corner.vdd})",
        f".model to_logic adc_bridge(in_low={corner.vdd / 2} in_high={corner.vdd / 2} rise_delay=10p fall_delay=10p)",
        "abridge_in [div rst_n] [div_logic rst_n_logic] to_logic",
        "aaccumulator [div_logic rst_n_logic] [" + " ".join(logic) + "] accumulator_model",
        f'.model accumulator_model d_cosim simulation="ivlng" delay=300p sim_args=["{setup["vvp"]}" {arguments}]',
        f".model to_analog dac_bridge(out_low=0 out_high={corner.vdd} out_undef={corner.vdd / 2} t_rise=100p t_fall=100p)",
        "abridge_out [" + " ".join(logic) + "] [" + " ".join(analog) + "] to_analog",
    ]
    for name in OUTPUTS:
        lines.append(f"xdrive_{name} {name}_bridge 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2")
    return lines


# The d_cosim output vector, most significant first
OUTPUTS = ["s2", "s1", "s0"] + [f"code{bit}" for bit in range(9, -1, -1)]


def loop_deck(corner, title, setup, reference, stop, saves, kick):
    """The whole core on transistors, with the accumulator acting through d_cosim."""
    lines = [corner.preamble(title), f".include {ROOT / 'circuits' / 'pll_core.spice'}"]
    lines += [
        reference,
        "rref refsrc ref 100",
        "xcore " + CORE_PORTS.format(band=rail_bits(setup["band"], 4), trim=rail_bits(TRIM_MID, 6),
                                     code=" ".join(f"code{bit}" for bit in range(10))) + " pll_core",
        "xserializer clk_out 0 0 0 vload vload q sky130_fd_sc_hd__dfxtp_1",
        f"vload vload 0 {corner.vdd}",
        "cwire clk_out 0 40f",
    ]
    lines += logic_lines(corner, setup)
    lines += [
        f".ic v(xcore.vctrl)={setup['vctrl']:.4f} v(xcore.xloop_filter.zero)={setup['vctrl']:.4f}",
        # hold the detector in reset and div high at the operating point, so that neither
        # starts with a pulse or an edge that the reference never answered
        ".ic v(xcore.xpfd.reset_b)=0 v(div)={}".format(corner.vdd),
    ]
    nodes = [f"v(xcore.{node})={value:.6g}" for node, value in sorted(setup["state"].items())]
    lines += [".ic " + " ".join(nodes[index:index + 6]) for index in range(0, len(nodes), 6)]
    lines += [
        kick,
        # bypass skips devices whose terminals have not moved; it halves the loop's run time
        ".options method=trap bypass=1",
        ".save " + " ".join(saves),
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 15p",
        "wrdata run.txt " + " ".join(saves),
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


def aligned_edges(opening, first_div, code, offset, slope, count, step):
    """Reference edges that put ref_dly on the divider's edges, moved early by the phase step.

    An opening edge, where there is one, stays first, and aligned edges that would fall
    before it has risen and fallen again are dropped.
    """
    phase = first_div - offset - code * slope - step
    edges = [phase + index * T_REF for index in range(count)]
    if opening:
        edges = [edge for edge in edges if edge > opening[0] + 0.6 * T_REF]
    return list(opening) + edges


def quiet_start(corner, name, setup, kick, opening, offset):
    """Run the core with only the opening reference edges, and find the divider's first clean edge."""
    saves = ["v(div)", "v(xcore.up)", "v(xcore.dn)"] + [f"v(code{bit})" for bit in range(10)]
    reference = reference_pwl(corner, opening, 45e-9) if opening else "vrefsrc refsrc 0 0"
    deck = loop_deck(corner, f"first divider edge, {name}", setup, reference, 45e-9, saves, kick)
    run_in(corner, name, deck)
    time, signals = measure.read_wrdata(corner.folder / name / "run.txt", saves)
    edges = measure.crossings(time, signals["v(div)"], corner.vdd / 2)
    late = edges[edges > (opening[0] + offset + 1e-9 if opening else 4e-9)]
    return time, signals, edges, late


def first_divider_edge(corner, name, setup, kick, offset):
    """Opening reference edges and the divider's first clean edge, with the code the DTC holds then.

    Latches start wherever the operating point left them, so div can rise just after time
    zero and set the detector's dn. Where it does, an opening reference edge answers it at
    once, and the run is repeated with that edge to find where the divider goes on from there.
    """
    time, signals, edges, late = quiet_start(corner, f"{name}_quiet", setup, kick, [], offset)
    opening = []
    early = np.searchsorted(time, 3e-9)
    if signals["v(xcore.dn)"][early] > corner.vdd / 2:
        rise = edges[0] if edges.size and edges[0] < 3e-9 else 0.0
        opening = [max(0.05e-9, rise - offset + 0.05e-9)]
        say(f"{name}: dn set at start by div from its start state; answered at {opening[0] * 1e9:.3f} ns")
        time, signals, edges, late = quiet_start(corner, f"{name}_opened", setup, kick, opening, offset)
    if late.size == 0:
        raise BenchError(f"{name}: the divider gave no clean edge in 45 ns")
    before = np.searchsorted(time, late[0] - 20e-12)
    for node in ("v(xcore.up)", "v(xcore.dn)"):
        if signals[node][before] > corner.vdd / 2:
            raise BenchError(f"{name}: {node} is on before the divider edge at {late[0] * 1e9:.3f} ns")

    # The code register still holds its reset value at the first edges, so align the
    # reference to the code that the residue of this edge calls for, as it will be once
    # the pipeline has filled. Edge m after reset pairs with the residue of update m - 2.
    updates = int(np.count_nonzero((edges > RESET_RELEASE) & (edges <= late[0])))
    residue = (max(updates - 2, 0) * setup["frac"]) % (1 << 16)
    code = (setup["gain"] * ((1 << 16) - 1 - residue)) >> GAIN_SHIFT
    return opening, float(late[0]), code


def lock_run(corner, setup, dtc, kick):
    """Run 1: start in lock with a 300 ps reference phase step, and judge the last 20 reference cycles."""
    opening, first, code = first_divider_edge(corner, "lock_start", setup, kick, dtc[0])
    say(f"first divider edge at {first * 1e9:.3f} ns with code {code}")
    edges = aligned_edges(opening, first, code, dtc[0], dtc[1], int(RUN_LENGTH / T_REF) + 2, PHASE_STEP)
    saves = ["v(ref_dly)", "v(div)", "v(vco)", "v(xcore.vctrl)"]
    deck = loop_deck(corner, "closed loop, 300 ps reference phase step", setup,
                     reference_pwl(corner, edges, RUN_LENGTH), RUN_LENGTH, saves, kick)
    run_in(corner, "lock", deck)
    time, signals = measure.read_wrdata(corner.folder / "lock" / "run.txt", saves)

    half = corner.vdd / 2
    reference = measure.crossings(time, signals["v(ref_dly)"], half)
    divider = measure.crossings(time, signals["v(div)"], half)
    vco = measure.crossings(time, signals["v(vco)"], half)
    window_start = RUN_LENGTH - 20 * T_REF
    aligned = reference[reference > first - 2e-9]
    np.savetxt(corner.folder / "lock" / "phase_error.csv",
               np.column_stack([aligned, measure.pair_edges(aligned, divider, T_REF / 2)]),
               delimiter=",", header="ref_dly_s,div_minus_ref_dly_s", comments="")

    window = reference[reference >= window_start]
    if window.size < 19:
        raise BenchError(f"only {window.size} reference edges in the last 20 cycles")
    late_dividers = divider[divider >= window_start - T_REF / 2]
    if abs(late_dividers.size - window.size) > 1:
        raise BenchError(f"{late_dividers.size} divider edges against {window.size} reference edges: the loop slips")
    errors = measure.pair_edges(window, divider, T_REF / 2)
    output = measure.frequency(vco[vco >= window_start])
    target = setup["n"] * F_REF
    return {
        "phase_error_ps": measure.worst_magnitude(errors) * 1e12,
        "mean_phase_error_ps": float(np.mean(errors)) * 1e12,
        "frequency_error_ppm": abs(measure.ppm(output, target)),
        "final_vctrl_v": float(signals["v(xcore.vctrl)"][-1]),
    }


def power_run(corner, setup, dtc, kick):
    """Run 3: ten reference cycles in lock at N = 20, power from the core's supply."""
    opening, first, code = first_divider_edge(corner, "power_start", setup, kick, dtc[0])
    cycles = POWER_CYCLES + 2
    edges = aligned_edges(opening, first, code, dtc[0], dtc[1], cycles + 2, 0.0)
    stop = edges[-1]
    saves = ["i(vdd)", "v(div)", "v(vco)"]
    deck = loop_deck(corner, "closed loop at N = 20 for power", setup,
                     reference_pwl(corner, edges, stop), stop, saves, kick)
    run_in(corner, "power", deck)
    time, signals = measure.read_wrdata(corner.folder / "power" / "run.txt", saves)
    vco = measure.crossings(time, signals["v(vco)"], corner.vdd / 2)
    window_start = stop - POWER_CYCLES * T_REF
    return {
        "power_mw": measure.average_power(time, signals["i(vdd)"], corner.vdd, window_start, stop) * 1e3,
        "power_run_ghz": measure.frequency(vco[vco >= window_start]) / 1e9,
    }


def loop_bench(corner):
    with ThreadPoolExecutor(max_workers=3) as pool:
        tune_lock = pool.submit(choose_band, corner, 18.25 * F_REF)
        tune_power = pool.submit(choose_band, corner, 20 * F_REF)
        curve = pool.submit(dtc_curve, corner)
        band, vctrl, kappa, state = tune_lock.result()
        band_power, vctrl_power, _, state_power = tune_power.result()
        offset, slope = curve.result()

    t_vco = 1 / (18.25 * F_REF)
    gain = int(round(t_vco / slope * (1 << (GAIN_SHIFT - 16))))
    if not 0 < gain < 4096:
        raise BenchError(f"DTC gain {gain} does not fit 12 bits (LSB {slope * 1e12:.3f} ps)")
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"kappa_per_v = {kappa:.4f}")
    print(f"dtc_offset_ns = {offset * 1e9:.4f}")
    print(f"dtc_lsb_ps = {slope * 1e12:.4f}")
    print(f"dtc_gain = {gain}")
    print(f"power_band = {band_power}")
    print(f"power_vctrl_preset_v = {vctrl_power:.4f}")

    vvp = build_logic(corner)
    lock_setup = {"vvp": vvp, "n": 18.25, "n_int": 18, "frac": 1 << 14, "gain": gain, "band": band, "vctrl": vctrl, "state": state}
    power_setup = {"vvp": vvp, "n": 20.0, "n_int": 20, "frac": 0, "gain": gain, "band": band_power, "vctrl": vctrl_power, "state": state_power}
    with ThreadPoolExecutor(max_workers=2) as pool:
        lock = pool.submit(lock_run, corner, lock_setup, (offset, slope), ring_kick('xcore'))
        power = pool.submit(power_run, corner, power_setup, (offset, slope), ring_kick('xcore'))
        figures = {**lock.result(), **power.result()}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["loop"])
    arguments = parser.parse_args()
    try:
        corner = Corner()
        say(f"{arguments.bench} bench at {corner.name}, {corner.vdd} V")
        loop_bench(corner)
    except (BenchError, measure.MeasureError) as error:
        print(f"loop: failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
