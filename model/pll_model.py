"""Sampled loop model"""

import bisect
import json
import math
from dataclasses import asdict, dataclass, field

import numpy as np

TRIM_MID = 32
CODE_COUNT = 1024
GAIN_SHIFT = 18
GAIN_MAX = 4095
RESIDUE_BITS = 16
MODULUS_RANGE = (16, 20)


class ModelError(ValueError):
    pass


# Parameters

@dataclass
class Params:
    source: str
    vdd_v: float
    f_ref_hz: float
    band_vctrl_v: list
    band_freq_hz: list
    icp_a: float
    pump_curve: list | None
    r_ohm: float
    c1_f: float
    c2_f: float
    dtc_offset_s: float
    dtc_lsb_s: float
    dtc_inl_s: list | None
    sampler_offset_s: float
    sampler_noise_s: float
    trim_lsb_s: float
    vctrl_low_v: float
    vctrl_high_v: float
    vctrl_preset_v: float

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a parameter set that the loop cannot run on."""
        if not self.source:
            raise ModelError("parameters must name their source")
        for name in ("vdd_v", "f_ref_hz", "icp_a", "r_ohm", "c1_f", "c2_f", "dtc_lsb_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be a positive number, got {value!r}")
        grid = [float(v) for v in self.band_vctrl_v]
        if len(grid) < 2 or any(b <= a for a, b in zip(grid, grid[1:])):
            raise ModelError("band_vctrl_v must hold at least two ascending voltages")
        if len(self.band_freq_hz) != 16:
            raise ModelError(f"band_freq_hz needs 16 bands, got {len(self.band_freq_hz)}")
        measured = 0
        for band, row in enumerate(self.band_freq_hz):
            if row is None:
                continue
            if len(row) != len(grid) or any(not (f > 0) for f in row):
                raise ModelError(f"band {band} needs {len(grid)} positive frequencies")
            measured += 1
        if measured == 0:
            raise ModelError("no band is measured")
        if self.dtc_inl_s is not None and len(self.dtc_inl_s) != CODE_COUNT:
            raise ModelError(f"dtc_inl_s needs {CODE_COUNT} entries, got {len(self.dtc_inl_s)}")
        if self.pump_curve is not None:
            points = sorted((float(t), float(q)) for t, q in self.pump_curve)
            if len(points) < 2 or points[0][0] >= 0 or points[-1][0] <= 0:
                raise ModelError("pump_curve needs points on both sides of zero error")
        if not self.vctrl_low_v < self.vctrl_preset_v < self.vctrl_high_v:
            raise ModelError("the preset must lie between the comparator trips")

    def to_json(self, path):
        with open(path, "w") as handle:
            json.dump(asdict(self), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        missing = [name for name in cls.__dataclass_fields__ if name not in data]
        unknown = [name for name in data if name not in cls.__dataclass_fields__]
        if missing or unknown:
            raise ModelError(f"{path}: missing {missing}, unknown {unknown}")
        return cls(**data)

    @property
    def c_total_f(self):
        return self.c1_f + self.c2_f

    @property
    def tau_s(self):
        """Time constant with which C2 shares its charge with C1 through R."""
        return self.r_ohm * self.c1_f * self.c2_f / self.c_total_f

    def dtc_delay_s(self, code):
        if not 0 <= code < CODE_COUNT:
            raise ModelError(f"DTC code {code} outside 0 to {CODE_COUNT - 1}")
        delay = self.dtc_offset_s + self.dtc_lsb_s * code
        if self.dtc_inl_s is not None:
            delay += self.dtc_inl_s[code]
        return delay

    def pump_charge_c(self, error_s):
        """Charge the detector and pump deliver for a time error; positive error pumps up."""
        if self.pump_curve is None:
            return self.icp_a * error_s
        points = sorted((float(t), float(q)) for t, q in self.pump_curve)
        times = [t for t, _ in points]
        charges = [q for _, q in points]
        return _interpolate(times, charges, error_s)

    def band_table(self, band):
        if not 0 <= band < 16:
            raise ModelError(f"band {band} outside 0 to 15")
        row = self.band_freq_hz[band]
        if row is None:
            raise ModelError(f"band {band} is not measured in {self.source}")
        return [float(v) for v in self.band_vctrl_v], [float(f) for f in row]


def _interpolate(xs, ys, x):
    """Piecewise-linear interpolation, extended along the end segments."""
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
    return ys[index] + slope * (x - xs[index])


def _tuning(xs, ys, v):
    """Ring frequency and its slope at a control voltage."""
    index = min(max(bisect.bisect_right(xs, v) - 1, 0), len(xs) - 2)
    slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index])
    return ys[index] + slope * (v - xs[index]), slope


def ring_frequency_hz(params, band, vctrl_v):
    return _tuning(*params.band_table(band), vctrl_v)[0]


def kappa_per_v(params, band, vctrl_v):
    """Relative ring gain (1/f)·df/dv at a point of the tuning table."""
    frequency, slope = _tuning(*params.band_table(band), vctrl_v)
    return slope / frequency


def lock_voltage(params, band, f_hz):
    """Control voltage at which a band runs at f_hz."""
    grid, row = params.band_table(band)
    low, high = grid[0] - 1.0, grid[-1] + 1.0
    if not ring_frequency_hz(params, band, low) < f_hz < ring_frequency_hz(params, band, high):
        raise ModelError(f"band {band} cannot reach {f_hz / 1e9:.4f} GHz")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if ring_frequency_hz(params, band, middle) < f_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def operating_point(params, n):
    """Band, control voltage and κ for N, choosing the band that locks nearest mid-window."""
    target = n * params.f_ref_hz
    middle = 0.5 * (params.vctrl_low_v + params.vctrl_high_v)
    choices = []
    for band, row in enumerate(params.band_freq_hz):
        if row is None:
            continue
        try:
            vctrl = lock_voltage(params, band, target)
        except ModelError:
            continue
        if params.vctrl_low_v < vctrl < params.vctrl_high_v:
            choices.append((abs(vctrl - middle), band, vctrl))
    if not choices:
        raise ModelError(f"no measured band locks N = {n} inside the comparator window")
    _, band, vctrl = min(choices)
    return band, vctrl, kappa_per_v(params, band, vctrl)


# Behavioural loop

@dataclass
class Edge:
    phase_error_s: float
    early: bool
    vctrl_v: float
    vctrl_low: bool
    vctrl_high: bool
    div_period_s: float
    vco_hz: float


class Loop:
    """The loop in the time domain, one reference cycle a call.

    The filter state is kept as the total charge on C1 and C2 and the voltage across R, which
    both have exact solutions for a constant pump current. Within a segment the ring's tuning
    is linearised at the segment's middle voltage.
    """

    def __init__(self, params: Params, band: int, vctrl_v: float, seed: int = 1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.set_band(band)
        self.preset(vctrl_v)
        self.time = 0.0
        self.cycles = 0.0
        self.last_div = 0.0
        self.index = 0

        # Place reference edge 0 so that mid code meets the first division edge near N
        frequency = self.frequency_hz()
        modulus = min(max(round(frequency / params.f_ref_hz), MODULUS_RANGE[0]), MODULUS_RANGE[1])
        self.align(0.0, modulus, CODE_COUNT // 2)

    # state

    def set_band(self, band: int):
        self.grid, self.row = self.params.band_table(band)
        self.band = band

    def preset(self, vctrl_v: float):
        self.charge = self.params.c_total_f * vctrl_v
        self.across = 0.0

    @property
    def vctrl_v(self):
        p = self.params
        return (self.charge + p.c1_f * self.across) / p.c_total_f

    def frequency_hz(self, vctrl_v=None):
        return self._floor(_tuning(self.grid, self.row, self.vctrl_v if vctrl_v is None else vctrl_v)[0])

    def _floor(self, frequency):
        # A ring pushed far below its table would make the linear tuning negative.
        return max(frequency, 0.05 * min(self.row))

    def align(self, error_s, modulus, code, ref_shift_s=0.0):
        """Move the reference grid so that the next edge shows error_s with the pump idle."""
        arrival = self.time + self._time_for(modulus - self.cycles, 0.0)
        self.origin = arrival - error_s - self.params.dtc_delay_s(code) - ref_shift_s - self.index / self.params.f_ref_hz

    # filter and ring over one segment

    def _segment(self, current, duration):
        """Charge, voltage across R and ring phase (cycles) after a constant current."""
        p = self.params
        tau = p.tau_s
        decay = math.exp(-duration / tau)
        steady = current * tau / p.c2_f
        across = steady + (self.across - steady) * decay
        charge = self.charge + current * duration
        area = (self.charge * duration + 0.5 * current * duration ** 2
                + p.c1_f * (steady * duration + (self.across - steady) * tau * (1 - decay))) / p.c_total_f
        return charge, across, area

    def _phase(self, current, duration):
        charge, across, area = self._segment(current, duration)
        middle = area / duration if duration > 0 else self.vctrl_v
        frequency, slope = _tuning(self.grid, self.row, middle)
        frequency = self._floor(frequency)
        return frequency * duration + slope * (area - middle * duration), charge, across

    def _time_for(self, cycles, current):
        """Time for the ring to run the given cycles under a constant pump current."""
        if cycles <= 0:
            return 0.0
        duration = cycles / self.frequency_hz()
        for _ in range(8):
            phase, charge, across = self._phase(current, duration)
            p = self.params
            end = self.frequency_hz((charge + p.c1_f * across) / p.c_total_f)
            step = (phase - cycles) / end
            duration = max(duration - step, 0.1 * duration)
            if abs(step) < 1e-17:
                break
        return duration

    def _advance(self, current, duration):
        if duration <= 0:
            return
        phase, self.charge, self.across = self._phase(current, duration)
        self.cycles += phase
        self.time += duration
        self._clip()

    def _clip(self):
        # The pump cannot drive vctrl past its rails, so charge beyond them is dropped.
        p = self.params
        excess = self.vctrl_v - min(max(self.vctrl_v, 0.0), p.vdd_v)
        self.charge -= excess * p.c_total_f

    # one reference cycle

    def edge(self, modulus: int, code: int, trim: int = 32, pump_on: bool = True,
             ref_shift_s: float = 0.0) -> Edge:
        p = self.params
        if not MODULUS_RANGE[0] <= modulus <= MODULUS_RANGE[1]:
            raise ModelError(f"modulus {modulus} outside 16 to 20")
        if not 0 <= trim < 64:
            raise ModelError(f"trim {trim} outside 0 to 63")

        # reference and DTC
        reference = self.origin + self.index / p.f_ref_hz + ref_shift_s
        delayed = reference + p.dtc_delay_s(code)
        self.index += 1

        # ring until div or ref_dly
        remaining = modulus - self.cycles
        free = self._time_for(remaining, 0.0)
        if self.time + free <= delayed or not pump_on:
            self._advance(0.0, free)
            divider = self.time
            self.cycles = 0.0
            error = divider - delayed
            if pump_on and error < 0:
                current = p.pump_charge_c(error) / -error
                self._advance(current, delayed - self.time)
        else:
            # detector and pump, up pulse from ref_dly to div
            self._advance(0.0, delayed - self.time)
            start = (self.charge, self.across, self.cycles, self.time)
            error = self.time + self._time_for(modulus - self.cycles, 0.0) - delayed
            for _ in range(2):
                self.charge, self.across, self.cycles, self.time = start
                current = p.pump_charge_c(error) / error
                self._advance(current, self._time_for(modulus - self.cycles, current))
                error = self.time - delayed
            divider = self.time
            self.cycles = 0.0

        # sampler and comparators
        offset = p.sampler_offset_s - (trim - TRIM_MID) * p.trim_lsb_s
        early = error + offset + p.sampler_noise_s * self.random.standard_normal() > 0
        vctrl = self.vctrl_v
        period = divider - self.last_div
        self.last_div = divider
        return Edge(phase_error_s=error, early=bool(early), vctrl_v=vctrl,
                    vctrl_low=vctrl < p.vctrl_low_v, vctrl_high=vctrl > p.vctrl_high_v,
                    div_period_s=period, vco_hz=self.frequency_hz())


def run_edges(params: Params, moduli, codes, ref_shift_s, start_error_s: float,
              band: int, vctrl_v: float, trim: int = TRIM_MID, seed: int = 1) -> np.ndarray:
    """Per-edge phase error from a start in lock, fed given moduli, codes and reference shifts."""
    moduli = [int(m) for m in moduli]
    codes = [int(c) for c in codes]
    if len(moduli) != len(codes) or not moduli:
        raise ModelError(f"{len(moduli)} moduli against {len(codes)} codes")
    shifts = np.broadcast_to(np.asarray(ref_shift_s, dtype=float), (len(moduli),))
    loop = Loop(params, band, vctrl_v, seed)
    loop.align(start_error_s, moduli[0], codes[0], shifts[0])
    return np.array([loop.edge(m, c, trim, True, s).phase_error_s for m, c, s in zip(moduli, codes, shifts)])


# Accumulator

def accumulator(n_int, frac, count, phase=0):
    """Moduli, residues and complements of successive updates, as the logic computes them.

    Division cycle k lasts moduli[k] periods and ends r_k·T_vco early, with r_k = residues[k]
    over 2^16; its reference edge takes the code from complements[k].
    """
    if not MODULUS_RANGE[0] <= n_int <= MODULUS_RANGE[1] or not 0 <= frac < 1 << RESIDUE_BITS:
        raise ModelError(f"divide ratio {n_int} + {frac}/65536 out of range")
    if n_int == MODULUS_RANGE[1] and frac:
        raise ModelError("N = 20 takes no fraction")
    updates = phase + frac * np.arange(1, count + 1, dtype=np.int64)
    residues = updates % (1 << RESIDUE_BITS)
    previous = np.concatenate([[phase], residues[:-1]])
    moduli = n_int + (previous + frac >= 1 << RESIDUE_BITS)
    complements = (1 << RESIDUE_BITS) - 1 - residues
    return moduli.astype(int), residues, complements


def dtc_code(gain, complement):
    return (int(gain) * int(complement)) >> GAIN_SHIFT


def ideal_gain(params, n):
    """DTC gain that makes a full complement one VCO period."""
    return 4 * (1 / (n * params.f_ref_hz)) / params.dtc_lsb_s


# Linear sampled loop

def open_loop_polynomials(params, kappa_per_v, icp_a=None):
    """Open-loop gain L(z) as numerator and denominator in powers of 1/z.

    A charge at a reference edge moves later divider edges by −κ times the area of the
    filter's voltage response, so edge m after it moves by
    κ·Q·(m·T/Ctot + A·(1 − p^m)) with A = C1·τ/(C2·Ctot) and p = exp(−T/τ).
    """
    p = params
    period = 1 / p.f_ref_hz
    gain = (p.icp_a if icp_a is None else icp_a) * kappa_per_v
    pole = math.exp(-period / p.tau_s)
    area = p.c1_f * p.tau_s / (p.c2_f * p.c_total_f)
    numerator = gain * np.array([0.0, period / p.c_total_f + area * (1 - pole),
                                 -pole * period / p.c_total_f - area * (1 - pole)])
    denominator = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -pole])
    return numerator, denominator


def closed_loop_polynomials(params, kappa_per_v, icp_a=None):
    """H(z) from reference time to divider time, and 1 − H(z), both over the same denominator."""
    numerator, denominator = open_loop_polynomials(params, kappa_per_v, icp_a)
    total = np.polyadd(denominator, np.concatenate([numerator, np.zeros(len(denominator) - len(numerator))]))
    return numerator, denominator, total


def _evaluate(polynomial, frequencies_hz, f_ref_hz):
    inverse = np.exp(-2j * np.pi * np.asarray(frequencies_hz, dtype=float) / f_ref_hz)
    return sum(c * inverse ** k for k, c in enumerate(polynomial))


def loop_transfers(params, kappa_per_v, offsets_hz, icp_a=None):
    """Closed-loop H and error transfer 1 − H on the unit circle at the given frequencies."""
    numerator, denominator, total = closed_loop_polynomials(params, kappa_per_v, icp_a)
    below = _evaluate(total, offsets_hz, params.f_ref_hz)
    return (_evaluate(numerator, offsets_hz, params.f_ref_hz) / below,
            _evaluate(denominator, offsets_hz, params.f_ref_hz) / below)


def bandwidth_peaking(params: Params, n: float, kappa_per_v: float) -> tuple[float, float]:
    """Sampled closed-loop −3 dB bandwidth in Hz and peaking in dB.

    N does not enter: the ring's relative gain κ sets the divider's time response for any N,
    and the caller reads κ at the band and voltage that N needs.
    """
    if not MODULUS_RANGE[0] <= n <= MODULUS_RANGE[1]:
        raise ModelError(f"N = {n} outside 16 to 20")
    if not kappa_per_v > 0:
        raise ModelError(f"κ must be positive, got {kappa_per_v}")
    nyquist = params.f_ref_hz / 2
    frequencies = np.linspace(nyquist * 1e-5, nyquist, 20001)
    magnitude = np.abs(loop_transfers(params, kappa_per_v, frequencies)[0])
    peaking = 20 * math.log10(max(magnitude.max(), 1.0))
    below = np.nonzero((magnitude[:-1] >= 2 ** -0.5) & (magnitude[1:] < 2 ** -0.5))[0]
    if below.size == 0:
        raise ModelError("the closed loop does not fall 3 dB below the Nyquist frequency")
    low, high = frequencies[below[-1]], frequencies[below[-1] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(loop_transfers(params, kappa_per_v, [middle])[0][0]) >= 2 ** -0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high), peaking
