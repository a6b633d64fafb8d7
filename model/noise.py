#!/usr/bin/env python3
"""Noise sources at one corner"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import nullcontext
from pathlib import Path

import numpy as np

F_TARGET_HZ = 912.5e6
BAND_STEP = 1.054
OFFSETS_HZ = np.geomspace(1e4, 25e6, 61)
# Keep the kick pattern and its timing from the base run, because the ring share moves by a
# few percent when the kicks land at other phases.
KICKS = 30
KICK_CHARGE_C = 1e-15
KICK_WIDTH_S = 10e-12
KICK_SPACING_PERIODS = 2
SETTLE_PERIODS = 6
STEPS_PER_PERIOD = 100
BIAS_POINTS = 24
FLICKER_HZ = 1e4
WHITE_HZ = 1e8
EXTRA_CURRENT_A = 2e-6
EXTRA_VREG_V = 30e-3
EXTRA_VCTRL_V = 40e-3
PROCESSES = int(os.environ.get("NOISE_PROCESSES", "2"))
RAMP_FLOOR_V = 0.75

# a bench that runs other decks beside these sets a shared limit here (blocks.SLOTS)
LIMIT = None
PRIORITY = {"base": 0, "current_step": 0, "vreg_step": 0, "reference": 0, "kicked": 0}
BOLTZMANN = 1.380649e-23
ESTIMATE = "estimate"

# The kit's models need ngspice's HSPICE compatibility and one thread a run.
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# internal nodes that the probe variant of the ring brings out
PROBE_PORTS = "ring_supply ring1 ring2 ring3"


class NoiseError(RuntimeError):
    pass


def say(text):
    print(f"noise: {text}", flush=True)


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise NoiseError(f"{name} is not set; run through signoff or give it by hand")
    return value


class Corner:
    def __init__(self, name=None, reuse=False):
        self.name = name or setting("SIGNOFF_CORNER", "tt")
        self.reuse = reuse
        self.vdd = float(setting("SIGNOFF_VDD", "1.8"))
        self.header = Path(setting("SIGNOFF_HEADER"))
        self.netlist = Path(setting("SIGNOFF_NETLIST"))
        self.folder = Path(setting("SIGNOFF_DIR", ".")) / "noise"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise NoiseError(f"missing {path}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = self.netlist.read_text()
        self.temperature_k = 273.15 + temperature_c(self.header.read_text())

    def preamble(self, title, ring):
        return "\n".join([
            f"* {title}",
            f".include {self.header}",
            f".include {self.netlist}",
            ring,
            f"vsupply vdd 0 {self.vdd}",
            f"venable enable 0 {self.vdd}",
            "vfast fast_start 0 0",
        ]) + "\n"


def temperature_c(header):
    match = re.search(r"^\.temp\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    return float(match.group(1)) if match else 27.0


# Ring variants

def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NoiseError(f"subcircuit {name} is not in the netlist")
    return match.group(0)


def with_ports(header, ports):
    """A subcircuit header with more ports, placed ahead of its parameters."""
    fields = header.split()
    first = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    return " ".join(fields[:first] + ports.split() + fields[first:])


def ring_probe(cells):
    """ring_vco with ring_supply and the three ring nodes brought out as ports."""
    text = subcircuit(cells, "ring_vco")
    header, rest = text.split("\n", 1)
    header = with_ports(header.replace(".subckt ring_vco ", ".subckt ring_vco_probe ", 1), PROBE_PORTS)
    return header + "\n" + re.sub(r"^\.ends.*$", ".ends ring_vco_probe", rest, flags=re.MULTILINE)


def ring_feed(cells):
    """ring_vco with the stages' supply split from the feed, so the feed's current can be held."""
    text = subcircuit(cells, "ring_vco")
    header, rest = text.split("\n", 1)
    header = with_ports(header.replace(".subckt ring_vco ", ".subckt ring_vco_feed ", 1), "ring_supply ring_load")
    rest, count = re.subn(r"^(xstage\d_p\s+\S+\s+\S+\s+)ring_supply\b", r"\1ring_load", rest,
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 3:
        raise NoiseError(f"expected three stage PMOS on ring_supply, found {count}")
    rest = re.sub(r"^c\S*\s+ring_supply\s+.*$", "", rest, flags=re.MULTILINE | re.IGNORECASE)
    return header + "\n" + re.sub(r"^\.ends.*$", ".ends ring_vco_feed", rest, flags=re.MULTILINE)


def band_sources(band, vdd):
    return "\n".join(f"vband{i} band{i} 0 {vdd * ((band >> i) & 1)}" for i in range(4))


BIAS_GUESS = "\n".join([
    ".nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39",
    ".nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70",
])

SUPPLY_BLOCKS = """xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias
xpump_diode icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
"""


# Decks

def running_deck(corner, band, vctrl, period, kicks=None, kick_charge=0.0, extra_current=0.0,
                 vreg_offset=0.0, periods=None):
    """The ring running in its bias, with optional charge kicks on ring1 and steps for the gains."""
    if periods is None:
        periods = SETTLE_PERIODS + KICKS * (KICK_SPACING_PERIODS + 1 / KICKS) + 4
    stop = periods * period
    step = period / STEPS_PER_PERIOD
    kick = "ikick 0 ring1 0"
    if kicks:
        amplitude = kick_charge / KICK_WIDTH_S
        points = ["0 0"]
        for time in kicks:
            points += [f"{time:.6e} 0", f"{time + 1e-12:.6e} {amplitude:.6e}",
                       f"{time + KICK_WIDTH_S - 1e-12:.6e} {amplitude:.6e}", f"{time + KICK_WIDTH_S:.6e} 0"]
        kick = "ikick 0 ring1 pwl(" + " ".join(points) + ")"
    return corner.preamble("ring running", ring_probe(corner.cells)) + f"""{SUPPLY_BLOCKS}
xregulator vdd 0 enable vref_reg ireg vreg_out regulator
vreg_step vreg_out vreg {vreg_offset}
vcontrol vctrl 0 {vctrl}
{band_sources(band, corner.vdd)}
xring vreg vdd 0 0 vctrl band0 band1 band2 band3 iring vco {PROBE_PORTS} ring_vco_probe
iextra 0 ring_supply {extra_current}
{kick}
cprescaler vco 0 3f
croute vco 0 10f
xbuffer vdd 0 vco clk_out output_buffer
cserializer clk_out 0 40f
{BIAS_GUESS}
.ic v(ring1)=0.45 v(ring2)=0.55 v(ring3)=0.5
.control
set num_threads=1
option noinit
option gminsteps=0
save v(ring1) v(ring2) v(ring3) v(ring_supply) v(vreg)
tran {step:.4e} {stop:.4e} 0 {step:.4e}
set wr_singlescale
set wr_vecnames
wrdata running.txt v(ring1) v(ring2) v(ring3) v(ring_supply) v(vreg)
.endc
.end
"""


def feed_deck(corner, band, vctrl, supply_v, vreg_v):
    """Short-circuit noise of the feed current into a ring supply held at its running level."""
    return corner.preamble("feed current noise", ring_feed(corner.cells)) + f"""{SUPPLY_BLOCKS}
vreg vreg 0 {vreg_v}
vcontrol vctrl 0 dc {vctrl} ac 1
{band_sources(band, corner.vdd)}
xring vreg vdd 0 0 vctrl band0 band1 band2 band3 iring vco ring_supply ring_load ring_vco_feed
vhold ring_supply 0 {supply_v}
vload ring_load 0 {supply_v}
hsense sense 0 vhold 1
{BIAS_GUESS}
{noise_control("v(sense) vcontrol", "feed", split_hz=1e6)}
"""


def vreg_deck(corner, band, vctrl):
    """Regulator output noise with the ring at its balance point as load."""
    return corner.preamble("regulator noise", ring_probe(corner.cells)) + f"""{SUPPLY_BLOCKS}
xregulator vdd 0 enable vref_reg ireg vreg regulator
vcontrol vctrl 0 dc {vctrl} ac 1
{band_sources(band, corner.vdd)}
xring vreg vdd 0 0 vctrl band0 band1 band2 band3 iring vco {PROBE_PORTS} ring_vco_probe
{BIAS_GUESS}
.nodeset v(vreg)=1.40
{noise_control("v(vreg) vcontrol", "vreg")}
"""


def pump_deck(corner, vctrl):
    """Pump output current noise with both sources on, into vctrl held at its level."""
    vdd = corner.vdd
    return corner.preamble("pump noise", "") + f"""xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias
xring_diode iring iring vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xreg_diode ireg ireg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup up 0 {vdd}
vup_b up_b 0 0
vdn dn 0 {vdd}
vdn_b dn_b 0 0
vpreset preset 0 0
xpump vdd 0 up up_b dn dn_b preset icp icmp vctrl vctrl_low vctrl_high charge_pump
vhold vctrl 0 dc {vctrl} ac 1
hsense sense 0 vhold 1
{BIAS_GUESS}
{noise_control("v(sense) vhold", "pump")}
"""


def dtc_ramp_deck(corner):
    """The DTC at mid code, two reference edges through 100 Ohm, for the ramp's fall time."""
    vdd = corner.vdd
    codes = "\n".join(f"vcode{i} code{i} 0 {vdd if i == 9 else 0}" for i in range(10))
    return corner.preamble("DTC ramp time at mid code", "") + f"""vsource ref_source 0 pulse(0 {vdd} 1n 100p 100p 9.9n 20n)
rsource ref_source ref 100
{codes}
xdtc vdd 0 ref {" ".join(f"code{i}" for i in range(10))} ref_dly dtc
cload ref_dly 0 10f
.control
set num_threads=1
tran 5p 30n 0 5p
set wr_singlescale
set wr_vecnames
wrdata ramp.txt v(xdtc.drive) v(xdtc.ramp)
.endc
.end
"""


def ramp_time(time, drive, ramp, vdd, threshold):
    """Fall time of the ramp on the last reference edge, from the drive's mid-swing to the threshold."""
    rises = rising_crossings(time, drive, vdd / 2)
    falls = rising_crossings(time, -np.asarray(ramp, dtype=float), -threshold)
    if len(rises) == 0:
        raise NoiseError("the DTC drive never rose")
    start = rises[-1]
    after = falls[falls > start]
    if len(after) == 0:
        raise NoiseError("the DTC ramp never reached the threshold")
    return float(after[0] - start)


def dtc_deck(corner, levels):
    """Discharge current of the DTC ramp and its noise, with the ramp held at each level."""
    vdd = corner.vdd
    lines = [corner.preamble("DTC ramp noise", ""),
             f"vref ref 0 {vdd}"]
    lines += [f"vcode{i} code{i} 0 0" for i in range(10)]
    lines += ["xdtc vdd 0 ref " + " ".join(f"code{i}" for i in range(10)) + " ref_dly dtc",
              "cload ref_dly 0 10f",
              "vhold hold 0 dc 0 ac 1",
              "vsense xdtc.ramp hold 0",
              "hsense sense 0 vsense 1",
              ".control", "set num_threads=1"]
    # ngspice names the plots of noise run k noise(2k+1) for the spectrum and noise(2k+2) for the totals
    for index, level in enumerate(levels):
        lines += [f"alter vhold dc = {level:.6f}", "op", f"echo level {index}", "print i(vsense)",
                  f"noise v(sense) vhold lin 1 {WHITE_HZ} {WHITE_HZ}", f"setplot noise{2 * index + 1}",
                  "print onoise_spectrum", "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def filter_deck(corner):
    """The filter resistor's noise, read as a short-circuit current far above the zero.

    There C1 is a short, so the current is the resistor's own 4kT/R.
    """
    return corner.preamble("filter resistor noise", "") + f"""xfilter vctrl 0 loop_filter
vhold vctrl 0 dc 0 ac 1
hsense sense 0 vhold 1
.control
set num_threads=1
noise v(sense) vhold lin 1 {WHITE_HZ} {WHITE_HZ}
setplot noise1
print onoise_spectrum
.endc
.end
"""


def noise_control(output, tag, split_hz=None):
    lines = [".control", "set num_threads=1", "option gminsteps=0",
             f"noise {output} dec 10 {OFFSETS_HZ[0]:.6e} {OFFSETS_HZ[-1]:.6e}",
             "setplot noise1", f"print onoise_spectrum > {tag}_spectrum.txt"]
    if split_hz:
        lines += [f"noise {output} lin 2 {split_hz * 0.99:.6e} {split_hz * 1.01:.6e} 1", "setplot noise4",
                  f"echo split of {tag}", "print all"]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def held_deck(corner, band, vctrl, vreg_v, points):
    """Node-1 noise current of the ring at each bias point of the cycle, split by device."""
    lines = [corner.preamble("ring device noise at the cycle's bias points", ring_probe(corner.cells)),
             SUPPLY_BLOCKS, BIAS_GUESS,
             f"vreg vreg 0 {vreg_v}",
             f"vcontrol vctrl 0 {vctrl}",
             band_sources(band, corner.vdd),
             f"xring vreg vdd 0 0 vctrl band0 band1 band2 band3 iring vco {PROBE_PORTS} ring_vco_probe",
             "cload vco 0 50f",
             "vhold1 ring1 0 dc 0 ac 1",
             "vhold2 ring2 0 0",
             "vhold3 ring3 0 0",
             "vholds ring_supply 0 0",
             "hsense sense 0 vhold1 1",
             ".control",
             "set num_threads=1",
             "set filetype=ascii",
             "option gminsteps=0"]

    # One run a point gives both frequencies, with each device's density in the spectrum plot.
    for index, (v1, v2, v3, vs) in enumerate(points):
        lines += [f"alter vhold1 dc = {v1:.6f}", f"alter vhold2 dc = {v2:.6f}",
                  f"alter vhold3 dc = {v3:.6f}", f"alter vholds dc = {vs:.6f}",
                  f"noise v(sense) vhold1 lin 2 {FLICKER_HZ:.6e} {WHITE_HZ:.6e} 1",
                  f"setplot noise{2 * index + 1}",
                  f"write point{index}.raw",
                  "setplot const"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ngspice

def ngspice(corner, name, deck):
    """Run one deck in batch mode; any error or missing output fails."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    done = folder / "deck.done"
    if corner.reuse and done.exists() and (folder / "deck.sp").read_text() == deck:
        say(f"{name}: reusing the earlier run of the same deck")
        return folder, (folder / "deck.log").read_text()
    done.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck)
    with LIMIT.hold(PRIORITY.get(name, 1)) if LIMIT else nullcontext():
        begin = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
    rows = re.findall(r"^No\. of Data Rows\s*:\s*(\d+)", result.stdout, re.MULTILINE)
    say(f"{name}: {time.monotonic() - begin:.0f} s, {rows[-1] if rows else 0} time points")
    (folder / "deck.log").write_text(result.stdout)
    lowered = result.stdout.lower()
    if result.returncode != 0:
        raise NoiseError(f"{name}: ngspice exited with {result.returncode}; see {folder / 'deck.log'}")
    for marker in ("fatal", "timestep too small", "aborted", "could not find a valid modelname",
                   "simulation interrupted", "no such vector", "not available"):
        if marker in lowered:
            raise NoiseError(f"{name}: ngspice reported '{marker}'; see {folder / 'deck.log'}")
    done.write_text("")
    return folder, result.stdout


# Parsers

def parse_spectrum(text):
    """Frequency and PSD (unit²/Hz) from ngspice's printed onoise_spectrum (unit/√Hz)."""
    rows = re.findall(r"^\s*\d+\s+(\S+)\s+(\S+)\s*$", text, re.MULTILINE)
    if len(rows) < 2:
        raise NoiseError("no noise spectrum in the output")
    try:
        frequency = np.array([float(f) for f, _ in rows])
        density = np.array([float(v) for _, v in rows])
    except ValueError as error:
        raise NoiseError(f"garbled noise spectrum: {error}") from error
    if np.any(np.diff(frequency) <= 0) or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("garbled noise spectrum")
    return frequency, density ** 2


def parse_device_totals(text, bandwidth_hz):
    """PSD of each device's contribution (unit²/Hz) from ngspice's integrated noise over a narrow band.

    Only the device totals are kept, not their parts (1overf, id, rd and so on). Resistor body
    and head terms are summed per resistor.
    """
    totals = {}
    for name, value in re.findall(r"^onoise_total[._](\S+)\s*=\s*(\S+)\s*$", text, re.MULTILINE):
        number = float(value)
        if not math.isfinite(number) or number < 0:
            raise NoiseError(f"garbled noise figure for {name}")
        device = device_of(name)
        if device:
            totals[device] = totals.get(device, 0.0) + number ** 2 / bandwidth_hz
    if not totals:
        raise NoiseError("no device noise in the output")
    return totals


def device_of(name):
    """The device or resistor a noise vector belongs to, or None for one generator's part of it."""
    device = re.match(r"^(?:m\.|r\.)?(.+?)\.m?sky130\w*$", name)
    if device:
        return device.group(1)
    resistor = re.match(r"^r\.(.+?)\.(rbody|rhead)$", name)
    return resistor.group(1) if resistor else None


def device_densities(columns, frequency_hz):
    """PSD of each device's contribution (unit²/Hz) at one frequency of a noise run's spectrum plot.

    ngspice gives each device's density in unit/√Hz, like onoise_spectrum. Resistor body and
    head terms are summed per resistor.
    """
    if "frequency" not in columns:
        raise NoiseError("the noise spectrum has no frequency vector")
    rows = np.nonzero(np.isclose(columns["frequency"], frequency_hz, rtol=1e-6, atol=0.0))[0]
    if len(rows) != 1:
        raise NoiseError(f"the noise spectrum has no single point at {frequency_hz:.4e} Hz")
    totals = {}
    for name, values in columns.items():
        match = re.match(r"^onoise[._](\S+)$", name)
        device = device_of(match.group(1)) if match else None
        if device is None:
            continue
        value = float(values[rows[0]])
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"garbled noise density for {name}")
        totals[device] = totals.get(device, 0.0) + value ** 2
    if not totals:
        raise NoiseError("no device noise in the spectrum")
    return totals


def read_raw(path):
    """The vectors of an ASCII rawfile of real values, as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":", 1)[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":", 1)[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
        numbers = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is garbled: {error}") from error
    if count < 1 or points < 1 or len(numbers) != count * points:
        raise NoiseError(f"{path} holds {len(numbers)} values for {count} vectors of {points} points")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, index] for index, name in enumerate(names)}


def parse_held(folder, points):
    """Per bias point, per device noise current PSD (A²/Hz) at the flicker and white frequencies."""
    result = {"flicker": [], "white": []}
    for index in range(points):
        columns = read_raw(Path(folder) / f"point{index}.raw")
        result["flicker"].append(device_densities(columns, FLICKER_HZ))
        result["white"].append(device_densities(columns, WHITE_HZ))
    return result


def read_columns(path):
    """A wrdata file with vector names on its first line, as a dict of arrays."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no data")
    names = lines[0].split()
    data = np.loadtxt(lines[1:])
    if data.ndim != 2 or data.shape[1] != len(names):
        raise NoiseError(f"{path} is garbled")
    return {name: data[:, index] for index, name in enumerate(names)}


# Waveform arithmetic

def rising_crossings(time, signal, level):
    """Times where the signal rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    below = signal[:-1] < level
    above = signal[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def kick_times(start, period, count=KICKS, spacing=KICK_SPACING_PERIODS):
    """Kick k comes (spacing + 1/count) periods after kick k-1, so the kicks sweep one cycle."""
    return [start + k * (spacing + 1 / count) * period for k in range(count)]


def impulse_sensitivity(reference_edges, kicked_edges, kicks, charge):
    """Phase of each kick in its cycle and the time shift per charge (s/C) it left behind.

    Phase 0 is a rising crossing of the reference waveform. The shift of kick k is read on
    the last edge before kick k+1 (or the run's last edge), at least a period after the kick,
    less the shift already there before kick k. A positive value means the edges came later.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    kicked_edges = np.asarray(kicked_edges, dtype=float)
    if charge == 0:
        raise NoiseError("zero kick charge")
    count = min(len(reference_edges), len(kicked_edges))
    if count < 4:
        raise NoiseError("too few edges to read the kicks")
    reference_edges = reference_edges[:count]
    shift = kicked_edges[:count] - reference_edges
    period = float(np.median(np.diff(reference_edges)))
    if np.any(np.abs(shift) > 0.25 * period):
        raise NoiseError("the kicked run lost step with the reference run")
    phases, sensitivity = [], []
    bounds = list(kicks[1:]) + [reference_edges[-1] + period]
    for time, bound in zip(kicks, bounds):
        before = np.nonzero(reference_edges < time)[0]
        after = np.nonzero((reference_edges > time + period) & (reference_edges < bound))[0]
        if len(before) == 0 or len(after) == 0:
            raise NoiseError(f"no edges around the kick at {time:.4e} s")
        last_before = before[-1]
        phases.append(((time - reference_edges[last_before]) / period) % 1.0)
        sensitivity.append((shift[after[-1]] - shift[last_before]) / charge)
    order = np.argsort(phases)
    return np.asarray(phases)[order], np.asarray(sensitivity)[order]


def periodic_interpolate(phases, values, at):
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    extended_phases = np.concatenate([phases - 1, phases, phases + 1])
    extended_values = np.concatenate([values, values, values])
    return np.interp(np.asarray(at, dtype=float) % 1.0, extended_phases, extended_values)


def ring_phase_psd(offsets, frequency, sensitivity, white, flicker, flicker_hz=FLICKER_HZ, stages=3):
    """Free-running phase PSD (rad²/Hz) from the impulse sensitivity and cyclostationary device noise.

    sensitivity holds the time shift per charge (s/C) of one node at each bias point; white
    holds the total white current PSD into that node (A²/Hz) at each point; flicker maps each
    device to its PSD at flicker_hz at each point. The white part takes the mean of h²·S over
    the cycle. A device's flicker noise is one slow source modulated over the cycle, so it
    takes the square of the cycle mean of h·√S. The other stages repeat node 1 shifted by a
    third of a cycle, which the cycle means do not see, so they multiply by the stage count.
    """
    offsets = np.asarray(offsets, dtype=float)
    h = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if h.shape != white.shape or h.ndim != 1 or h.size < 4:
        raise NoiseError("sensitivity and white noise must be equal 1-D arrays")
    white_rate = stages * float(np.mean(h ** 2 * white))
    flicker_rate = 0.0
    for device, levels in flicker.items():
        levels = np.asarray(levels, dtype=float)
        if levels.shape != h.shape:
            raise NoiseError(f"flicker levels of {device} do not match the bias points")
        flicker_rate += stages * float(np.mean(h * np.sqrt(levels))) ** 2
    fractional = white_rate + flicker_rate * flicker_hz / offsets
    return frequency ** 2 * fractional / offsets ** 2, white_rate, flicker_rate


def frequency_of(edges):
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise NoiseError("too few edges for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def window_mean(time, values, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise NoiseError("no samples in the window")
    return float(np.trapezoid(values[mask], time[mask]) / (time[mask][-1] - time[mask][0]))


# Groups of the feed

FEED_GROUPS = {
    "vtoi": r"^xring\.x(vtoi|rvtoi|sense|sense_copy|fold\w*|r_fold\w*)$",
    "reference": r"^xring\.x(reference|r_reference)$",
    "feed": r"^xring\.x(feed\w*|r_feed|r_unit\d)$",
    "bias_sink": r"^xbias\.x(iring_\d|r_iring|rf_ring)$",
}


def group_shares(totals):
    total = sum(totals.values())
    if total <= 0:
        raise NoiseError("no noise to split")
    shares = {name: 0.0 for name in FEED_GROUPS}
    shares["bias_core"] = 0.0
    for device, value in totals.items():
        for name, pattern in FEED_GROUPS.items():
            if re.match(pattern, device):
                shares[name] += value / total
                break
        else:
            shares["bias_core"] += value / total
    return shares


def parse_print(text, name):
    match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise NoiseError(f"{name} is not in the output")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise NoiseError(f"{name} is not a number")
    return value


def parse_levels(text, count):
    """Holding current (A) and white current PSD (A²/Hz) at each ramp level of the DTC deck."""
    blocks = re.split(r"^level (\d+)\s*$", text, flags=re.MULTILINE)
    current = [None] * count
    psd = [None] * count
    for index in range(1, len(blocks) - 1, 2):
        level, body = int(blocks[index]), blocks[index + 1]
        current[level] = abs(parse_print(body, "i(vsense)"))
        psd[level] = spectrum_value(body)
    if any(value is None for value in current + psd):
        raise NoiseError("missing ramp levels in the DTC deck")
    return np.array(current), np.array(psd)


def spectrum_value(text):
    """The single PSD (unit²/Hz) of a one-point noise run."""
    rows = re.findall(r"^onoise_spectrum\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(rows) != 1:
        raise NoiseError(f"expected one noise point, found {len(rows)}")
    try:
        value = float(rows[0])
    except ValueError as error:
        raise NoiseError(f"garbled noise point: {error}") from error
    if not math.isfinite(value) or value < 0:
        raise NoiseError("garbled noise point")
    return value ** 2


def ramp_time_noise(levels, current, psd, ramp_time_s):
    """Variance (s²) of a ramp's crossing time from the white current noise along its fall.

    The ramp falls through the levels in order and crosses at the last one. Its capacitance
    follows from the ramp time, C = τ / ∫dV/I. The charge noise gathered on the way is
    C·∫S/(2I)dV for a one-sided PSD S, and the current at the crossing turns it into time.
    """
    levels = np.asarray(levels, dtype=float)
    current = np.asarray(current, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if levels.shape != current.shape or levels.shape != psd.shape or levels.size < 2:
        raise NoiseError("levels, currents and PSDs must be equal arrays of two or more")
    if np.any(current <= 0) or np.any(psd < 0) or ramp_time_s <= 0:
        raise NoiseError("ramp current and time must be positive")
    if np.any(np.diff(levels) >= 0):
        raise NoiseError("ramp levels must fall")
    step = -np.diff(levels)
    inverse = np.sum(step * 0.5 * (1 / current[:-1] + 1 / current[1:]))
    gathered = np.sum(step * 0.5 * (psd[:-1] / (2 * current[:-1]) + psd[1:] / (2 * current[1:])))
    capacitance = ramp_time_s / inverse
    return capacitance * gathered / current[-1] ** 2


def node_points(columns, start, stop, phases):
    time = columns["time"]
    points = []
    for phase in phases:
        at = start + phase * (stop - start)
        points.append(tuple(float(np.interp(at, time, columns[f"v({name})"]))
                            for name in ("ring1", "ring2", "ring3", "ring_supply")))
    return points


def step_frequency(folder, edges=12):
    """Frequency over the last edges of a run, after its start has settled."""
    columns = read_columns(folder / "running.txt")
    ring1 = columns["v(ring1)"]
    crossings = rising_crossings(columns["time"], ring1, 0.5 * (ring1.max() + ring1.min()))
    if len(crossings) < edges + 4:
        raise NoiseError(f"{folder.name}: {len(crossings)} edges, too few")
    return frequency_of(crossings[-edges - 1:])


# Corner run

def pool_run(corner, jobs):
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        futures = {name: pool.submit(ngspice, corner, name, deck) for name, deck in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def running(corner, folder):
    columns = read_columns(folder / "running.txt")
    time = columns["time"]
    ring1 = columns["v(ring1)"]
    level = 0.5 * (ring1.max() + ring1.min())
    return columns, rising_crossings(time, ring1, level)


def noise_sources(corner=None, band=None, vctrl_v=None, sampler_noise_s=None, f_ref_hz=50e6, known=None):
    """Each noise source at this corner's supply and temperature, for the model bench.

    band and vctrl_v default to the band nearest 912.5 MHz at the pump's preset. The sampler's
    time noise is its fitted rms input noise (Params.sampler_noise_s) when given. Every entry
    is an estimate.

    known holds what a bench has measured already, so that it is not simulated twice:
    ring_hz (the band's frequency at vctrl_v, where the first runs start), hz_per_vctrl,
    filter_ohm and dtc_ramp_s (the DTC's ramp time to RAMP_FLOOR_V at mid code, or a
    function that returns it once its deck has run).
    """
    corner = corner if isinstance(corner, Corner) else Corner(corner)
    known = known or {}
    vctrl = vctrl_v if vctrl_v is not None else round(0.473 * corner.vdd, 4)

    # find the band nearest the target
    if band is None or "ring_hz" not in known:
        guess = band if band is not None else 8
        say(f"{corner.name}: timing band {guess} at {vctrl} V")
        period_guess = 1 / F_TARGET_HZ
        folder, _ = ngspice(corner, "timing", running_deck(corner, guess, vctrl, period_guess, periods=16))
        frequency = step_frequency(folder, edges=8)
        if band is None:
            band = int(min(15, max(0, guess + round(math.log(F_TARGET_HZ / frequency) / math.log(BAND_STEP)))))
            if band != guess:
                say(f"{corner.name}: band {guess} runs at {frequency / 1e9:.4f} GHz, so band {band} is used")
                folder, _ = ngspice(corner, "timing", running_deck(corner, band, vctrl, period_guess, periods=16))
                frequency = step_frequency(folder, edges=8)
    else:
        frequency = known["ring_hz"]
    period = 1 / frequency

    # gain steps, which also time the ring for the kicks
    steps = {
        "base": running_deck(corner, band, vctrl, period, periods=24),
        "current_step": running_deck(corner, band, vctrl, period, extra_current=EXTRA_CURRENT_A, periods=24),
        "vreg_step": running_deck(corner, band, vctrl, period, vreg_offset=EXTRA_VREG_V, periods=24),
    }
    if "hz_per_vctrl" not in known:
        steps["vctrl_step"] = running_deck(corner, band, vctrl + EXTRA_VCTRL_V, period, periods=24)
    results = pool_run(corner, steps)
    base = step_frequency(results["base"][0])
    hz_per_a = (step_frequency(results["current_step"][0]) - base) / EXTRA_CURRENT_A
    hz_per_vreg = (step_frequency(results["vreg_step"][0]) - base) / EXTRA_VREG_V
    if "hz_per_vctrl" in known:
        hz_per_vctrl = known["hz_per_vctrl"]
    else:
        hz_per_vctrl = (step_frequency(results["vctrl_step"][0]) - base) / EXTRA_VCTRL_V
    period = 1 / base
    say(f"{corner.name}: band {band} at {vctrl} V runs at {base / 1e9:.4f} GHz")

    # reference and kicked runs
    kicks = kick_times((SETTLE_PERIODS + 0.37) * period, period)
    results = pool_run(corner, {
        "reference": running_deck(corner, band, vctrl, period, kicks, 0.0),
        "kicked": running_deck(corner, band, vctrl, period, kicks, KICK_CHARGE_C),
    })
    columns, reference_edges = running(corner, results["reference"][0])
    _, kicked_edges = running(corner, results["kicked"][0])
    phases, sensitivity = impulse_sensitivity(reference_edges, kicked_edges, kicks, KICK_CHARGE_C)
    say(f"{corner.name}: {len(phases)} kicks, sensitivity {sensitivity.min():.3e} to {sensitivity.max():.3e} s/C")
    time = columns["time"]
    window = (reference_edges[-22], reference_edges[-2])
    frequency = frequency_of(reference_edges[-21:])
    supply_v = window_mean(time, columns["v(ring_supply)"], *window)
    vreg_v = window_mean(time, columns["v(vreg)"], *window)
    bias_phases = (np.arange(BIAS_POINTS) + 0.5) / BIAS_POINTS
    points = node_points(columns, reference_edges[-3], reference_edges[-2], bias_phases)

    # small-signal decks
    vdd = corner.vdd
    levels = np.linspace(vdd - 0.05, RAMP_FLOOR_V, 6)
    decks = {
        "feed": feed_deck(corner, band, vctrl, supply_v, vreg_v),
        "vreg": vreg_deck(corner, band, vctrl),
        "pump": pump_deck(corner, vctrl),
        "dtc": dtc_deck(corner, levels),
        "held": held_deck(corner, band, vctrl, vreg_v, points),
    }
    if "filter_ohm" not in known:
        decks["filter"] = filter_deck(corner)
    if "dtc_ramp_s" not in known:
        decks["dtc_ramp"] = dtc_ramp_deck(corner)
    results = pool_run(corner, decks)
    feed_frequency, feed_psd = parse_spectrum((results["feed"][0] / "feed_spectrum.txt").read_text())
    feed_log = results["feed"][1]
    if "split of feed" not in feed_log:
        raise NoiseError("the feed deck printed no split")
    feed_split = group_shares(parse_device_totals(feed_log.split("split of feed", 1)[1], 2e4))
    vreg_frequency, vreg_psd = parse_spectrum((results["vreg"][0] / "vreg_spectrum.txt").read_text())
    pump_frequency, pump_psd = parse_spectrum((results["pump"][0] / "pump_spectrum.txt").read_text())
    thermal = 4 * BOLTZMANN * corner.temperature_k
    if "filter_ohm" in known:
        resistance = known["filter_ohm"]
    else:
        resistance = thermal / spectrum_value(results["filter"][1])
    ramp_current, ramp_psd = parse_levels(results["dtc"][1], len(levels))
    if "dtc_ramp_s" in known:
        dtc_ramp_s = known["dtc_ramp_s"]() if callable(known["dtc_ramp_s"]) else known["dtc_ramp_s"]
    else:
        ramp = read_columns(results["dtc_ramp"][0] / "ramp.txt")
        dtc_ramp_s = ramp_time(ramp["time"], ramp["v(xdtc.drive)"], ramp["v(xdtc.ramp)"], vdd, levels[-1])
    dtc_variance = ramp_time_noise(levels, ramp_current, ramp_psd, dtc_ramp_s)
    held = parse_held(results["held"][0], BIAS_POINTS)

    # ring devices
    h = periodic_interpolate(phases, sensitivity, bias_phases)
    white = np.array([sum(point.values()) for point in held["white"]])
    devices = sorted(set().union(*held["flicker"]))
    flicker = {device: np.array([point.get(device, 0.0) for point in held["flicker"]]) for device in devices}
    ring_psd, white_rate, flicker_rate = ring_phase_psd(OFFSETS_HZ, frequency, h, white, flicker)

    def on_grid(frequency_hz, psd):
        return [float(x) for x in np.exp(np.interp(np.log(OFFSETS_HZ), np.log(frequency_hz), np.log(psd)))]

    flat = len(OFFSETS_HZ)
    return {
        "corner": corner.name,
        "source": f"{ESTIMATE}: model/noise.py at {corner.name}, {vdd} V, band {band}, vctrl {vctrl} V",
        "offsets_hz": [float(x) for x in OFFSETS_HZ],
        "ring_hz": frequency,
        "band": band,
        "vctrl_v": vctrl,
        "ring_supply_v": supply_v,
        "vreg_v": vreg_v,
        "ring_devices": {
            "kind": "free-running phase noise at the ring output", "unit": "rad2_per_hz",
            "psd_rad2_per_hz": [float(x) for x in ring_psd],
            "white_fractional_per_hz": white_rate, "flicker_fractional_per_hz_at_10khz": flicker_rate,
            "kick_phases": [float(x) for x in phases],
            "kick_sensitivity_s_per_c": [float(x) for x in sensitivity], "note": ESTIMATE,
        },
        "feed_current": {
            "kind": "ring feed current noise", "unit": "a2_per_hz",
            "psd_a2_per_hz": on_grid(feed_frequency, feed_psd), "gain_hz_per_a": hz_per_a,
            "shares_at_1mhz": feed_split, "note": ESTIMATE,
        },
        "vreg": {
            "kind": "regulator output noise", "unit": "v2_per_hz",
            "psd_v2_per_hz": on_grid(vreg_frequency, vreg_psd), "gain_hz_per_v": hz_per_vreg, "note": ESTIMATE,
        },
        "pump": {
            "kind": "pump output current noise with both sources on", "unit": "a2_per_hz",
            "psd_a2_per_hz": on_grid(pump_frequency, pump_psd),
            "note": f"{ESTIMATE}; scale by the share of the reference cycle in which the pump conducts",
        },
        "filter_resistor": {
            "kind": "filter resistor voltage noise in series with C1", "unit": "v2_per_hz",
            "psd_v2_per_hz": [thermal * resistance] * flat, "resistance_ohm": resistance,
            "gain_hz_per_v": hz_per_vctrl, "note": ESTIMATE,
        },
        "dtc": {
            "kind": "DTC time noise at the reference path", "unit": "s2_per_hz",
            "psd_s2_per_hz": [2 * dtc_variance / f_ref_hz] * flat, "rms_s": math.sqrt(dtc_variance),
            "ramp_s": dtc_ramp_s,
            "note": f"{ESTIMATE}; white ramp current noise over the {dtc_ramp_s * 1e9:.3f} ns ramp at mid code",
        },
        "sampler": {
            "kind": "sampler time noise at the reference path", "unit": "s2_per_hz",
            "psd_s2_per_hz": None if sampler_noise_s is None else [2 * sampler_noise_s ** 2 / f_ref_hz] * flat,
            "rms_s": sampler_noise_s,
            "note": (f"{ESTIMATE}; the arbiter's fitted input noise, which reaches the output only through the gain loop"
                     if sampler_noise_s is not None else "no fitted sampler noise was given"),
        },
    }


def output_phase(sources, params, n, pump_on_fraction):
    """Each source's phase PSD (rad²/Hz) at the locked output, through the loop's transfers."""
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import pll_model

    offsets = np.asarray(sources["offsets_hz"], dtype=float)
    kappa = sources["filter_resistor"]["gain_hz_per_v"] / sources["ring_hz"]
    if not (0 < pump_on_fraction <= 1):
        raise NoiseError("the pump's conducting share must lie in (0, 1]")
    feed = sources["feed_current"]
    vreg = sources["vreg"]
    return {
        "ring devices": pll_model.ring_noise_to_phase(params, kappa, offsets, sources["ring_devices"]["psd_rad2_per_hz"]),
        "ring feed": pll_model.tuning_noise_to_phase(params, kappa, offsets, feed["psd_a2_per_hz"], feed["gain_hz_per_a"]),
        "vreg": pll_model.tuning_noise_to_phase(params, kappa, offsets, vreg["psd_v2_per_hz"], vreg["gain_hz_per_v"]),
        "pump": pll_model.pump_noise_to_phase(params, n, kappa, offsets,
                                              pump_on_fraction * np.asarray(sources["pump"]["psd_a2_per_hz"])),
        "filter resistor": pll_model.resistor_noise_to_phase(params, n, kappa, offsets),
        "DTC": pll_model.reference_noise_to_phase(params, n, kappa, offsets, sources["dtc"]["psd_s2_per_hz"]),
    }


def phase_noise_dbc(psd_rad2_per_hz):
    return 10 * np.log10(np.asarray(psd_rad2_per_hz, dtype=float) / 2)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl", type=float)
    parser.add_argument("--sampler-noise", type=float, help="arbiter rms input noise from its fit, s")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--reuse", action="store_true", help="reuse runs whose deck is unchanged")
    arguments = parser.parse_args()
    sources = noise_sources(Corner(reuse=arguments.reuse), band=arguments.band, vctrl_v=arguments.vctrl,
                            sampler_noise_s=arguments.sampler_noise)
    arguments.output.write_text(json.dumps(sources, indent=1))
    index = int(np.argmin(np.abs(np.asarray(sources["offsets_hz"]) - 1e6)))
    say(f"ring devices at 1 MHz: {phase_noise_dbc(sources['ring_devices']['psd_rad2_per_hz'])[index]:.1f} dBc/Hz (estimate)")
    feed = sources["feed_current"]
    say(f"feed at 1 MHz: {math.sqrt(feed['psd_a2_per_hz'][index]) * 1e12:.2f} pA/rtHz, {feed['gain_hz_per_a']:.4e} Hz/A (estimate)")
    say(f"vreg at 1 MHz: {math.sqrt(sources['vreg']['psd_v2_per_hz'][index]) * 1e9:.2f} nV/rtHz, "
        f"{sources['vreg']['gain_hz_per_v']:.4e} Hz/V (estimate)")
    say(f"pump at 1 MHz: {math.sqrt(sources['pump']['psd_a2_per_hz'][index]) * 1e12:.2f} pA/rtHz while on (estimate)")
    say(f"DTC: {sources['dtc']['rms_s'] * 1e15:.1f} fs rms a sample (estimate)")
    say(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
