"""Sampled loop model"""

import bisect
import json
import math
from dataclasses import MISSING, asdict, dataclass, fields, replace

import numpy as np

TRIM_MID = 32
CODE_COUNT = 1024
GAIN_SHIFT = 18
GAIN_MAX = 4095
RESIDUE_BITS = 16
MODULUS_RANGE = (16, 20)
NEWTON_DONE_S = 1e-13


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
    # The ring follows vctrl through its V-to-I and supply feed. A parameter set from before
    # the lag was measured reads as a ring without lag.
    ring_lag_s: float = 0.0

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
        lag = self.ring_lag_s
        if not (isinstance(lag, (int, float)) and math.isfinite(lag) and lag >= 0):
            raise ModelError(f"ring_lag_s must be zero or a positive time, got {lag!r}")

    def to_json(self, path):
        # Leave out an optional field at its default, so that a set with no lag is written as
        # it was before the lag was added
        data = {name: value for name, value in asdict(self).items()
                if self.__dataclass_fields__[name].default is MISSING
                or value != self.__dataclass_fields__[name].default}
        with open(path, "w") as handle:
            json.dump(_plain(data), handle, indent=1)
            handle.write("\n")

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            data = json.load(handle)
        missing = [field.name for field in fields(cls) if field.name not in data and field.default is MISSING]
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

    def pump_table(self):
        """The large-signal curve as sorted error and charge lists, or None."""
        if self.pump_curve is None:
            return None
        points = sorted((float(t), float(q)) for t, q in self.pump_curve)
        return [t for t, _ in points], [q for _, q in points]

    def pump_charge_c(self, error_s, table=None):
        """Charge the detector and pump deliver for a time error; positive error pumps up."""
        table = self.pump_table() if table is None else table
        if table is None:
            return self.icp_a * error_s
        return _interpolate(*table, error_s)

    def band_table(self, band):
        if not 0 <= band < 16:
            raise ModelError(f"band {band} outside 0 to 15")
        row = self.band_freq_hz[band]
        if row is None:
            raise ModelError(f"band {band} is not measured in {self.source}")
        return [float(v) for v in self.band_vctrl_v], [float(f) for f in row]


def _plain(value):
    """Numbers and lists as JSON takes them, from numpy arrays and scalars too."""
    if isinstance(value, dict):
        return {key: _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def _slopes(xs, ys):
    return [(ys[i + 1] - ys[i]) / (xs[i + 1] - xs[i]) for i in range(len(xs) - 1)]


def _tuning(xs, ys, x, slopes=None):
    """Piecewise-linear value and slope, extended along the end segments.

    A caller that looks up one table many times passes its slopes, from _slopes.
    """
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(xs) - 2)
    slope = (ys[index + 1] - ys[index]) / (xs[index + 1] - xs[index]) if slopes is None else slopes[index]
    return ys[index] + slope * (x - xs[index]), slope


def _interpolate(xs, ys, x):
    return _tuning(xs, ys, x)[0]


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
    both have exact solutions for a constant pump current. The ring runs at the tuning of its
    own control voltage, which follows vctrl through one pole of ring_lag_s and also has an
    exact solution. Within a segment the ring's tuning is linearised at the segment's mean
    control voltage. Reference edge k always meets division edge k, so an error beyond a
    reference period is carried whole, where a real detector would slip a cycle.
    """

    def __init__(self, params: Params, band: int, vctrl_v: float, seed: int = 1):
        self.params = params
        self.random = np.random.default_rng(seed)
        self.pump = params.pump_table()
        self.pump_slopes = None if self.pump is None else _slopes(*self.pump)
        self.c1, self.c2, self.c_total, self.tau = params.c1_f, params.c2_f, params.c_total_f, params.tau_s
        self.lag = params.ring_lag_s
        self.set_band(band)
        self.preset(vctrl_v)
        self.time = 0.0
        self.cycles = 0.0
        self.last_div = 0.0
        self.index = 0

        # Place reference edge 0 on the first division edge at mid code
        frequency = self.frequency_hz()
        modulus = min(max(round(frequency / params.f_ref_hz), MODULUS_RANGE[0]), MODULUS_RANGE[1])
        self.align(0.0, modulus, CODE_COUNT // 2)

    # State

    def set_band(self, band: int):
        self.grid, self.row = self.params.band_table(band)
        self.slopes = _slopes(self.grid, self.row)
        self.lowest = 0.05 * min(self.row)
        self.band = band
        self.piece = (math.inf, -math.inf, 0.0, 0.0, 0.0)

    def preset(self, vctrl_v: float):
        """Hold vctrl at a voltage long enough for the ring to follow it."""
        self.charge = self.c_total * vctrl_v
        self.across = 0.0
        self.ring_v = vctrl_v

    def inject(self, charge_c):
        """Put a charge on C2 at once, as a detector spike or a start charge does."""
        self.charge += charge_c
        self.across += charge_c / self.c2

    @property
    def vctrl_v(self):
        return (self.charge + self.c1 * self.across) / self.c_total

    def frequency_hz(self, ring_v=None):
        """The ring's frequency now, or at a given control voltage after its lag.

        The cycle search calls this on every step, so the table's last piece is tried in place.
        """
        if ring_v is None:
            ring_v = self.ring_v
        low, high, base_v, base_hz, slope = self.piece
        if low <= ring_v < high:
            frequency = base_hz + slope * (ring_v - base_v)
        else:
            frequency = self._tuning(ring_v)[0]
        return self._floor(frequency)

    def _tuning(self, vctrl_v):
        # Keep the last piece of the table, since the next lookup nearly always falls in it
        low, high, base_v, base_hz, slope = self.piece
        if low <= vctrl_v < high:
            return base_hz + slope * (vctrl_v - base_v), slope
        index = min(max(bisect.bisect_right(self.grid, vctrl_v) - 1, 0), len(self.grid) - 2)
        self.piece = (self.grid[index] if index > 0 else -math.inf,
                      self.grid[index + 1] if index < len(self.grid) - 2 else math.inf,
                      self.grid[index], self.row[index], self.slopes[index])
        return _tuning(self.grid, self.row, vctrl_v, self.slopes)

    def _floor(self, frequency):
        # A ring pushed far below its table would make the linear tuning negative.
        return max(frequency, self.lowest)

    def align(self, error_s, modulus, code, ref_shift_s=0.0):
        """Move the reference grid so that the next edge shows error_s with the pump idle."""
        arrival = self.time + self._time_for(modulus - self.cycles, 0.0)
        self.origin = arrival - error_s - self.params.dtc_delay_s(code) - ref_shift_s - self.index / self.params.f_ref_hz

    # Filter and ring over one segment

    def _phase(self, current, duration):
        """Cycles the ring runs over a segment of constant current, with the charge, the voltage
        across R and the ring's control voltage at its end.

        The spur sweep and the logic bench spend most of their time here, so the table lookup
        is written out in place and the attributes are read once.
        """
        tau, c1, c_total, lag = self.tau, self.c1, self.c_total, self.lag
        charge0, across0, ring0 = self.charge, self.across, self.ring_v
        decay = math.exp(-duration / tau)
        steady = current * tau / self.c2
        across = steady + (across0 - steady) * decay
        charge = charge0 + current * duration
        area = (charge0 * duration + 0.5 * current * duration ** 2
                + c1 * (steady * duration + (across0 - steady) * tau * (1 - decay))) / c_total
        if not lag:
            ring = (charge + c1 * across) / c_total
        else:
            # Pass vctrl = a + b·t + c·exp(-t/tau) through the lag
            a = (charge0 + c1 * steady) / c_total
            b = current / c_total
            c = c1 * (across0 - steady) / c_total
            lag_decay = math.exp(-duration / lag)
            rate = 1 / lag - 1 / tau
            # The exponential term's response, written to stay exact as the lag nears tau
            if rate > 0:
                kernel = -decay * math.expm1(-duration * rate) / (rate * lag)
            elif rate < 0:
                kernel = lag_decay * math.expm1(duration * rate) / (rate * lag)
            else:
                kernel = decay * duration / lag
            ring = a + b * (duration - lag) + (ring0 - a + b * lag) * lag_decay + c * kernel
            area = area - lag * (ring - ring0)
        middle = area / duration if duration > 0 else ring0
        low, high, base_v, base_hz, slope = self.piece
        if low <= middle < high:
            frequency = base_hz + slope * (middle - base_v)
        else:
            frequency, slope = self._tuning(middle)
        lowest = self.lowest
        floor = lowest if lowest > frequency else frequency
        return floor * duration + slope * (area - middle * duration), charge, across, ring

    def _time_for(self, cycles, current, guess=None):
        """Time for the ring to run the given cycles under a constant pump current.

        A caller that knows the time closely (from a pass before) gives it as the guess, which
        saves a Newton step.
        """
        if cycles <= 0:
            return 0.0
        duration = cycles / self.frequency_hz() if guess is None or guess <= 0 else guess
        phase_of, frequency_at = self._phase, self.frequency_hz
        for _ in range(8):
            phase, _, _, ring = phase_of(current, duration)
            step = (phase - cycles) / frequency_at(ring)
            duration = max(duration - step, 0.1 * duration)
            # The ring's frequency moves by under 1e16 Hz/s even during a pulse, so the step
            # after one below 0.1 ps would be under 1e-19 s.
            if abs(step) < NEWTON_DONE_S:
                break
        return duration

    def _advance(self, current, duration):
        if duration <= 0:
            return
        phase, charge, self.across, self.ring_v = self._phase(current, duration)
        self.cycles += phase
        self.time += duration

        # The pump cannot drive vctrl past its rails, so charge beyond them is dropped.
        vctrl = (charge + self.c1 * self.across) / self.c_total
        vdd = self.params.vdd_v
        if not 0.0 <= vctrl <= vdd:
            charge -= (vctrl - min(max(vctrl, 0.0), vdd)) * self.c_total
        self.charge = charge

    def _pulse_current(self, error):
        """Signed mean pump current over a pulse as long as the error."""
        if abs(error) < 1e-18:
            return self.params.icp_a
        if self.pump is None:
            return self.params.icp_a * error / abs(error)
        return _tuning(*self.pump, error, self.pump_slopes)[0] / abs(error)

    # One reference cycle

    def edge(self, modulus: int, code: int, trim: int = 32, pump_on: bool = True,
             ref_shift_s: float = 0.0) -> Edge:
        error, early, period = self.cycle(modulus, code, trim, pump_on, ref_shift_s)
        p = self.params
        vctrl = self.vctrl_v
        return Edge(phase_error_s=error, early=early, vctrl_v=vctrl,
                    vctrl_low=vctrl < p.vctrl_low_v, vctrl_high=vctrl > p.vctrl_high_v,
                    div_period_s=period, vco_hz=self.frequency_hz())

    def cycle(self, modulus: int, code: int, trim: int = 32, pump_on: bool = True, ref_shift_s: float = 0.0):
        """One reference cycle, as edge, giving only the phase error, the decision and the
        division period."""
        p = self.params
        if not MODULUS_RANGE[0] <= modulus <= MODULUS_RANGE[1]:
            raise ModelError(f"modulus {modulus} outside 16 to 20")
        if not 0 <= trim < 64:
            raise ModelError(f"trim {trim} outside 0 to 63")

        # Delay the reference edge
        reference = self.origin + self.index / p.f_ref_hz + ref_shift_s
        delayed = reference + p.dtc_delay_s(code)
        self.index += 1

        # Run the ring to div or ref_dly
        free = self._time_for(modulus - self.cycles, 0.0)
        arrival = self.time + free
        if arrival <= delayed or not pump_on:
            self._advance(0.0, free)
            divider = self.time
            self.cycles = 0.0
            error = divider - delayed
            if pump_on and error < 0:
                self._advance(self._pulse_current(error), delayed - self.time)
        else:
            # Pump up from ref_dly to div
            # A pump curve makes the current depend on the pulse's width, which the current
            # itself shortens, so that case takes a second pass.
            self._advance(0.0, delayed - self.time)
            start = (self.charge, self.across, self.ring_v, self.cycles, self.time)
            error = arrival - delayed
            pulse = arrival - self.time
            for _ in range(1 if self.pump is None else 2):
                self.charge, self.across, self.ring_v, self.cycles, self.time = start
                current = self._pulse_current(error)
                pulse = self._time_for(modulus - self.cycles, current, pulse)
                self._advance(current, pulse)
                error = self.time - delayed
            divider = self.time
            self.cycles = 0.0

        # Decide early and read the comparators
        offset = p.sampler_offset_s - (trim - TRIM_MID) * p.trim_lsb_s
        noise = p.sampler_noise_s * self.random.standard_normal() if p.sampler_noise_s else 0.0
        early = error + offset + noise > 0
        period = divider - self.last_div
        self.last_div = divider
        return error, bool(early), period


def run_edges(params: Params, moduli, codes, ref_shift_s, start_error_s: float,
              band: int, vctrl_v: float, trim: int = TRIM_MID, seed: int = 1,
              start_charge_c: float = 0.0) -> np.ndarray:
    """Per-edge phase error from a start in lock, fed given moduli, codes and reference shifts.

    start_charge_c puts a charge on C2 just before edge 0, for a run whose detector and pump
    start with one.
    """
    moduli = [int(m) for m in moduli]
    codes = [int(c) for c in codes]
    if len(moduli) != len(codes) or not moduli:
        raise ModelError(f"{len(moduli)} moduli against {len(codes)} codes")
    shifts = np.broadcast_to(np.asarray(ref_shift_s, dtype=float), (len(moduli),))
    loop = Loop(params, band, vctrl_v, seed)
    loop.align(start_error_s, moduli[0], codes[0], shifts[0])
    loop.inject(start_charge_c)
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
    return (1 << (GAIN_SHIFT - RESIDUE_BITS)) / (n * params.f_ref_hz * params.dtc_lsb_s)


# Linear sampled loop

def open_loop_polynomials(params, kappa_per_v, icp_a=None):
    """Open-loop gain L(z) as numerator and denominator in powers of 1/z.

    A charge Q at a reference edge moves later divider edges earlier by κ times the area of
    the filter's voltage response, so edge m after it arrives earlier by
    κ·Q·(m·T/Ctot + A·(1 − p^m)) with A = C1·τ/(C2·Ctot) and p = exp(−T/τ).

    With a ring lag λ the ring follows that response through one pole, and the area becomes
    m·T/Ctot − λ·(1 − q^m)/Ctot + A·(τ·(1 − p^m) − λ·(1 − q^m))/(τ − λ) with q = exp(−T/λ).
    """
    p = params
    period = 1 / p.f_ref_hz
    gain = (p.icp_a if icp_a is None else icp_a) * kappa_per_v
    pole = math.exp(-period / p.tau_s)
    area = p.c1_f * p.tau_s / (p.c2_f * p.c_total_f)
    if not p.ring_lag_s:
        numerator = gain * np.array([0.0, period / p.c_total_f + area * (1 - pole),
                                     -pole * period / p.c_total_f - area * (1 - pole)])
        denominator = np.polymul(np.polymul([1.0, -1.0], [1.0, -1.0]), [1.0, -pole])
        return numerator, denominator

    # A lag equal to τ would need a double pole. It is moved by a part in a million instead,
    # which moves no figure.
    lag = p.ring_lag_s
    if abs(lag - p.tau_s) < 1e-9 * p.tau_s:
        lag = p.tau_s * (1 + 1e-6)
    follow = math.exp(-period / lag)
    # Multiply with convolve, since polymul would drop the leading zero of the delay
    delay, integrator = [0.0, 1.0], [1.0, -1.0]
    filter_pole, lag_pole = [1.0, -pole], [1.0, -follow]
    ramp = period / p.c_total_f * np.convolve(delay, np.convolve(filter_pole, lag_pole))
    settle = np.convolve(delay, integrator)
    ring = -lag * (1 - follow) / p.c_total_f * np.convolve(settle, filter_pole)
    share = area / (p.tau_s - lag) * (p.tau_s * (1 - pole) * np.convolve(settle, lag_pole)
                                      - lag * (1 - follow) * np.convolve(settle, filter_pole))
    numerator = gain * (ramp + ring + share)
    denominator = np.convolve(np.convolve(integrator, integrator), np.convolve(filter_pole, lag_pole))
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


def open_loop_margins(params, kappa_per_v):
    """Unity-gain frequency (Hz) and phase margin (degrees) of the sampled open loop.

    The loop closes as H = L/(1 + L), so the margin is 180° plus the angle of L at unity gain.
    """
    nyquist = params.f_ref_hz / 2
    frequencies = np.linspace(nyquist * 1e-5, nyquist, 20001)
    numerator, denominator = open_loop_polynomials(params, kappa_per_v)
    gain = _evaluate(numerator, frequencies, params.f_ref_hz) / _evaluate(denominator, frequencies, params.f_ref_hz)
    crossing = np.nonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))[0]
    if crossing.size != 1:
        raise ModelError(f"the open loop crosses unity gain {crossing.size} times")
    low, high = frequencies[crossing[0]], frequencies[crossing[0] + 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        value = _evaluate(numerator, [middle], params.f_ref_hz)[0] / _evaluate(denominator, [middle], params.f_ref_hz)[0]
        if abs(value) >= 1:
            low = middle
        else:
            high = middle
    return middle, 180 + math.degrees(np.angle(value))


def linear_edges(params, kappa_per_v, moduli, codes, ref_shift_s, start_error_s, f_vco_hz):
    """Per-edge error of the linear sampled loop for the same stimulus as run_edges.

    The free-running error (the ring held at f_vco_hz) is passed through 1 − H(z), with the
    loop at rest before edge 0.
    """
    moduli = np.asarray(moduli, dtype=float)
    shifts = np.broadcast_to(np.asarray(ref_shift_s, dtype=float), moduli.shape)
    delays = np.array([params.dtc_delay_s(int(c)) for c in codes])
    if delays.shape != moduli.shape:
        raise ModelError(f"{moduli.size} moduli against {delays.size} codes")
    k = np.arange(moduli.size)
    divider = np.concatenate([[0.0], np.cumsum(moduli[1:])]) / f_vco_hz
    free = start_error_s + divider - k / params.f_ref_hz - (delays - delays[0]) - (shifts - shifts[0])
    _, denominator, total = closed_loop_polynomials(params, kappa_per_v)
    # Import scipy here, because importing it costs seconds and the logic bench's every case
    # loads this module without needing it.
    from scipy import signal

    return signal.lfilter(denominator, total, free)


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


# Noise transfers

def ring_lag(params, offsets_hz):
    """The ring's response to vctrl relative to an instant one."""
    return 1 / (1 + 2j * np.pi * np.asarray(offsets_hz, dtype=float) * params.ring_lag_s)


def filter_impedance(params, offsets_hz):
    """Impedance of R with C1, in parallel with C2, seen by the pump."""
    p = params
    s = 2j * np.pi * np.asarray(offsets_hz, dtype=float)
    return (1 + s * p.r_ohm * p.c1_f) / (s * (p.c_total_f + s * p.r_ohm * p.c1_f * p.c2_f))


def reference_noise_to_phase(params, n, kappa_per_v, offsets_hz, time_psd_s2_per_hz):
    """Output phase PSD (rad²/Hz) from time noise on the reference path (DTC, reference buffer).

    The input is the one-sided PSD of the per-edge time error in s²/Hz; white noise of σ a
    sample is 2·σ²/f_ref. It reaches the output through H.
    """
    closed, _ = loop_transfers(params, kappa_per_v, offsets_hz)
    omega_out = 2 * np.pi * n * params.f_ref_hz
    return omega_out ** 2 * np.abs(closed) ** 2 * np.asarray(time_psd_s2_per_hz, dtype=float)


def pump_noise_to_phase(params, n, kappa_per_v, offsets_hz, current_psd_a2_per_hz):
    """Output phase PSD (rad²/Hz) from a current noise (A²/Hz) into the filter node.

    The current is integrated by the filter and the ring, −κ·Z/(jω) in output time (through
    the ring's lag), and the sampled loop corrects it through 1 − H. Aliasing of noise above
    f_ref/2 is left out. A pump that conducts only part of the cycle gives its PSD already
    scaled by that share.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    _, error = loop_transfers(params, kappa_per_v, offsets)
    through = filter_impedance(params, offsets) * ring_lag(params, offsets)
    open_time = kappa_per_v * through / (2j * np.pi * offsets)
    omega_out = 2 * np.pi * n * params.f_ref_hz
    return omega_out ** 2 * np.abs(open_time * error) ** 2 * np.asarray(current_psd_a2_per_hz, dtype=float)


def ring_noise_to_phase(params, kappa_per_v, offsets_hz, free_running_psd_rad2_per_hz):
    """Output phase PSD (rad²/Hz) from the ring's own free-running phase noise, through 1 − H."""
    _, error = loop_transfers(params, kappa_per_v, offsets_hz)
    return np.abs(error) ** 2 * np.asarray(free_running_psd_rad2_per_hz, dtype=float)


def tuning_noise_to_phase(params, kappa_per_v, offsets_hz, noise_psd, hz_per_unit):
    """Output phase PSD (rad²/Hz) from a noise that tunes the ring.

    noise_psd is a current noise on the ring's feed (A²/Hz with hz_per_unit in Hz/A) or a
    voltage noise on vreg (V²/Hz with Hz/V). The free-running phase is (K/f)² times it.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    free = (hz_per_unit / offsets) ** 2 * np.asarray(noise_psd, dtype=float)
    return ring_noise_to_phase(params, kappa_per_v, offsets, free)


def resistor_noise_to_phase(params, n, kappa_per_v, offsets_hz, temperature_k=300.0):
    """Output phase PSD (rad²/Hz) from the filter resistor's thermal noise.

    Its voltage 4kTR in series with C1 appears at vctrl as that of a current
    4kTR·|jωC1/(1 + jωRC1)|² into the filter node.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    s = 2j * np.pi * offsets
    boltzmann = 1.380649e-23
    current = 4 * boltzmann * temperature_k * params.r_ohm * np.abs(s * params.c1_f / (1 + s * params.r_ohm * params.c1_f)) ** 2
    return pump_noise_to_phase(params, n, kappa_per_v, offsets, current)


def white_edge_psd(sigma_s, f_ref_hz):
    """One-sided PSD (s²/Hz) of per-edge time noise of σ a sample, white up to f_ref/2."""
    return 2 * sigma_s ** 2 / f_ref_hz


def phase_psd_from_dbc(level_dbc_per_hz):
    """One-sided phase PSD (rad²/Hz) from single-sideband L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(level_dbc_per_hz, dtype=float) / 10)


def integrated_jitter_s(offsets_hz, total_phase_psd_rad2_per_hz, f_out_hz, lo=10e3, hi=25e6):
    """RMS time jitter from a one-sided phase PSD, integrated from lo to hi.

    Between points the PSD is taken as a power law (straight in log-log), which integrates
    flat and 1/f² regions exactly.
    """
    offsets = np.asarray(offsets_hz, dtype=float)
    psd = np.asarray(total_phase_psd_rad2_per_hz, dtype=float)
    if offsets.ndim != 1 or offsets.shape != psd.shape or offsets.size < 2:
        raise ModelError("offsets and PSD must be two equal 1-D arrays of at least two points")
    if np.any(np.diff(offsets) <= 0) or offsets[0] <= 0:
        raise ModelError("offsets must be positive and ascending")
    if np.any(~np.isfinite(psd)) or np.any(psd <= 0):
        raise ModelError("the PSD must be positive and finite")
    # Accept band edges that miss the grid's ends by rounding only
    if not (offsets[0] * (1 - 1e-9) <= lo < hi <= offsets[-1] * (1 + 1e-9)):
        raise ModelError(f"offsets {offsets[0]:.3g} to {offsets[-1]:.3g} Hz do not cover {lo:.3g} to {hi:.3g} Hz")

    # Clip to the band in log-log
    log_f = np.log(offsets)
    log_s = np.log(psd)
    inside = (offsets > lo) & (offsets < hi)
    points_f = np.clip(np.concatenate([[np.log(lo)], log_f[inside], [np.log(hi)]]), log_f[0], log_f[-1])
    points_s = np.interp(points_f, log_f, log_s)

    # Integrate each power-law piece
    total = 0.0
    for (f0, s0), (f1, s1) in zip(zip(points_f[:-1], points_s[:-1]), zip(points_f[1:], points_s[1:])):
        if f1 <= f0:
            continue
        slope = (s1 - s0) / (f1 - f0)
        start = math.exp(f0)
        end = math.exp(f1)
        level = math.exp(s0)
        if abs(slope + 1) < 1e-9:
            total += level * start * (f1 - f0)
        else:
            total += level * start / (slope + 1) * ((end / start) ** (slope + 1) - 1)
    return math.sqrt(total) / (2 * math.pi * f_out_hz)


def offset_grid(lo=1e3, hi=1e8, per_decade=50):
    """Log-spaced offset frequencies for the noise transfers."""
    return np.logspace(math.log10(lo), math.log10(hi), int(round(per_decade * math.log10(hi / lo))) + 1)


def jitter_by_source(offsets_hz, phase_psds, f_out_hz, lo=10e3, hi=25e6):
    """RMS jitter in s of each named output phase PSD and of their sum as uncorrelated sources."""
    if not phase_psds:
        raise ModelError("no noise source given")
    result = {name: integrated_jitter_s(offsets_hz, psd, f_out_hz, lo, hi) for name, psd in phase_psds.items()}
    result["total"] = integrated_jitter_s(offsets_hz, sum(np.asarray(psd, dtype=float) for psd in phase_psds.values()),
                                          f_out_hz, lo, hi)
    return result


# Ripple jitter

def ripple_jitter_pp_s(params, n, ring_pushing_hz_per_v, dtc_delay_s_per_v, pump_current_a_per_v,
                       ripple_vpp=0.02, f_ripple=10e6, kappa_per_v=None, buffer_delay_s_per_v=0.0):
    """Peak-to-peak output time jitter from a sinusoidal supply ripple.

    The ring's pushing reaches the output through 1 − H, the DTC's delay change through H and
    the pump's net output current change (averaged over the cycle) through the filter, the ring
    and 1 − H. A delay change after the loop (the crossing and the output buffer) adds
    unfiltered. The paths are added in magnitude, the worst case of their phases. κ is read at
    N's operating point unless given.
    """
    if not 0 < f_ripple < params.f_ref_hz / 2:
        raise ModelError("the ripple must lie below half the reference frequency")
    if kappa_per_v is None:
        kappa_per_v = operating_point(params, n)[2]
    amplitude = ripple_vpp / 2
    f_out = n * params.f_ref_hz
    closed, error = loop_transfers(params, kappa_per_v, [f_ripple])
    ring = abs(ring_pushing_hz_per_v) * amplitude / (2 * math.pi * f_ripple * f_out) * abs(error[0])
    dtc = abs(dtc_delay_s_per_v) * amplitude * abs(closed[0])
    through = filter_impedance(params, [f_ripple])[0] * ring_lag(params, [f_ripple])[0]
    open_time = kappa_per_v * through / (2j * math.pi * f_ripple)
    pump = abs(pump_current_a_per_v) * amplitude * abs(open_time * error[0])
    buffer = abs(buffer_delay_s_per_v) * amplitude
    return 2 * (ring + dtc + pump + buffer)


# Gain and offset calibration

NOMINAL_LOOP_GAIN = 3700.0
NOMINAL_FILTER = {"r_ohm": 2.5e3, "c1_f": 250e-12, "c2_f": 11e-12}
FILTER_BITS = 14
GAIN_FRACTION_BITS = 8
MAX_GEARED_SHIFT = 10
FILTER_WARM_UP = 1024
REGRESSOR_HALF = 1 << (RESIDUE_BITS - 1)

# The tt preset that the loop bench derives from its DTC curve (1.285 ns, 2.518 ps a code)
DEFAULT_PRESET_GAIN = 1741

# Trim dither: two bits of a 23-bit Fibonacci LFSR (x^23 + x^18 + 1), as in txclk_logic
DITHER_SEED = (1 << 23) - 1
DITHER_TAPS = (0, 6)


def dither_step(state):
    feedback = ((state >> 22) ^ (state >> 17)) & 1
    return ((state << 1) | feedback) & ((1 << 23) - 1)


# Calibration options that make Calibration follow txclk_logic
LOGIC_CALIBRATION = {"error_filter": "logic", "gears": 4, "gear_window": 64, "settle_net": 24,
                     "settle_windows": 8, "trim_dither": True}


class ErrorFilter:
    """Fixed-point 1 − H(z) at nominal loop gain, on the regressor ½ − r in 16-bit units.

    The filter is fixed in the logic, so it takes the design's R, C1 and C2 whatever the
    corner's own values. The double zero at z = 1 is taken as an exact integer second
    difference, so a constant regressor (an integer N) gives exactly zero once the filter has
    settled. The remaining coefficients carry FILTER_BITS fractional bits.
    """

    def __init__(self, params, loop_gain=NOMINAL_LOOP_GAIN, bits=FILTER_BITS):
        design = replace(params, ring_lag_s=0.0, **NOMINAL_FILTER)
        total = closed_loop_polynomials(design, 1.0, icp_a=loop_gain / design.f_ref_hz)[2]
        pole = math.exp(-1 / (design.f_ref_hz * design.tau_s))
        self.bits = bits
        self.pole = round(pole * (1 << bits))
        self.feedback = [round(c * (1 << bits)) for c in total[1:]]
        self.inputs = [0, 0]
        self.difference = 0
        self.outputs = [0, 0, 0]

    def step(self, regressor):
        difference = regressor - 2 * self.inputs[0] + self.inputs[1]
        self.inputs = [regressor, self.inputs[0]]
        forward = (difference << self.bits) - self.pole * self.difference
        self.difference = difference
        scaled = forward - (sum(a * y for a, y in zip(self.feedback, self.outputs)) >> self.bits)
        self.outputs = [scaled, self.outputs[0], self.outputs[1]]
        return scaled >> self.bits


class LogicErrorFilter:
    """The logic's own 1 − H(z): a loop of proportional step 3/16 and integral step 3/512 that
    tracks the regressor, whose tracking error is the filtered regressor."""

    def __init__(self, params=None, loop_gain=None):
        self.phase = 0
        self.integral = 0

    def step(self, regressor):
        filtered = regressor - self.phase
        error = self.phase - regressor
        self.integral += 3 * error
        self.phase -= ((3 * error) >> 4) + (self.integral >> 9)
        return filtered


ERROR_FILTERS = {"exact": ErrorFilter, "logic": LogicErrorFilter}


def best_gain(params, n):
    """DTC gain that fits one VCO period over the codes the residue uses, INL included."""
    period = 1 / (n * params.f_ref_hz)
    gain = ideal_gain(params, n)
    for _ in range(3):
        top = min(dtc_code(gain, (1 << RESIDUE_BITS) - 1), CODE_COUNT - 1)
        codes = np.arange(top + 1)
        delays = np.array([params.dtc_delay_s(int(c)) for c in codes])
        slope = np.polyfit(codes, delays, 1)[0]
        gain = (1 << (GAIN_SHIFT - RESIDUE_BITS)) * period / slope
    return gain


def geared_shift(step_shift, gear):
    """The gain step's shift at a gear, capped as the logic caps it."""
    if step_shift >= MAX_GEARED_SHIFT:
        return step_shift
    return min(step_shift + gear, MAX_GEARED_SHIFT)


class Calibration:
    """Both calibration loops on the behavioural loop, started in lock at the preset gain.

    The gain loop is filtered-x sign-sign LMS on G with GAIN_FRACTION_BITS below the code:
    G moves 2^step_shift of those a cycle, up when the sampler and the filtered regressor
    agree, and holds on a filtered regressor inside the deadband. The offset loop moves trim
    one code once early outnumbers late, or late early, by 2^offset_shift. Both stop at an end
    and report it. The defaults are the logic's reset values. error_filter chooses the
    sampled loop's exact 1 − H in fixed point ("exact") or the logic's own ("logic").

    With gears above 0 the gain loop starts with a step up to 2^gears times larger, never above
    2^MAX_GEARED_SHIFT unless step_shift itself is, and counts its own moves in windows of
    gear_window. A window whose net move (up less down) is at most a quarter of the window drops
    one gear. While a gear is left, the offset loop waits 2^gear times
    longer for each trim step, except at an integer ratio, where G never moves. From gear 0 on,
    each window sets settled when the net move of the last settle_windows windows at gear 0 is at
    most settle_net, and clears it otherwise.
    With trim_dither the sampler sees trim plus a triangular dither of one code while either
    loop runs. LOGIC_CALIBRATION holds the logic's settings.
    """

    def __init__(self, params, n_int, frac, preset_gain, gain_loop=True, offset_loop=True,
                 step_shift=6, offset_shift=4, deadband=1024, loop_gain=NOMINAL_LOOP_GAIN,
                 seed=1, operating=None, error_filter="exact", gears=0, gear_window=64,
                 settle_net=8, settle_windows=1, trim_dither=False):
        self.params = params
        self.n_int, self.frac = n_int, frac
        self.n = n_int + frac / (1 << RESIDUE_BITS)
        self.band, vctrl, self.kappa_per_v = operating_point(params, self.n) if operating is None else operating
        self.gain_loop, self.offset_loop = gain_loop, offset_loop
        self.step_shift = step_shift
        if not 0 <= gears <= 7 or gear_window < 2 or settle_net < 0 or not 1 <= settle_windows <= 16:
            raise ModelError(f"gears {gears}, gear_window {gear_window}, settle_net {settle_net}, "
                             f"settle_windows {settle_windows} out of range")
        self.gear, self.gear_window, self.settle_net = gears, gear_window, settle_net
        self.settle_windows = settle_windows
        self.window_nets = []
        self.geared = gears > 0
        self.moves = self.net_moves = 0
        self.settled = False
        self.gear_drops = []
        self.limit = 1 << offset_shift
        self.deadband = deadband
        self.trim_dither = bool(trim_dither)
        self.lfsr = DITHER_SEED
        self.loop = Loop(params, self.band, vctrl, seed)
        if error_filter not in ERROR_FILTERS:
            raise ModelError(f"error_filter must be one of {sorted(ERROR_FILTERS)}, got {error_filter!r}")
        self.error_filter = ERROR_FILTERS[error_filter](params, loop_gain)

        # Run the filter over the residues before the start, as the logic's filter runs from
        # reset while the loop locks, so its start-up transient never steps G.
        for k in range(FILTER_WARM_UP - 1, -1, -1):
            self.error_filter.step(REGRESSOR_HALF - (-k * frac) % (1 << RESIDUE_BITS))
        self.gain_accumulator = int(preset_gain) << GAIN_FRACTION_BITS
        self.trim, self.balance = TRIM_MID, 0
        self.gain_end = self.trim_end = False
        self.phase = 0
        self.best_gain = best_gain(params, self.n)
        self.errors_s, self.early, self.gains, self.trims, self.output_s = [], [], [], [], []
        self.output = 0.0

        moduli, _, complements = accumulator(n_int, frac, 1)
        self.loop.align(0.0, int(moduli[0]), dtc_code(preset_gain, complements[0]))

    @property
    def gain(self):
        return self.gain_accumulator / (1 << GAIN_FRACTION_BITS)

    def run(self, edges):
        """Run more reference cycles, continuing from where the last call stopped."""
        # Index plain lists, because numpy scalars cost several times more a cycle
        moduli, residues, complements = (part.tolist() for part in accumulator(self.n_int, self.frac, edges, self.phase))
        self.phase = residues[-1]
        period = 1 / (self.n * self.params.f_ref_hz)
        cycle, filter_step = self.loop.cycle, self.error_filter.step
        for k in range(edges):
            gain = self.gain_accumulator >> GAIN_FRACTION_BITS
            error, early, div_period = cycle(int(moduli[k]), dtc_code(gain, complements[k]), self._dithered_trim())
            self.errors_s.append(error)
            self.early.append(early)
            self.gains.append(self.gain)
            self.trims.append(self.trim)
            if len(self.errors_s) > 1:
                self.output += div_period - moduli[k] * period
            self.output_s.append(self.output)
            filtered = filter_step(REGRESSOR_HALF - int(residues[k]))

            # Step the gain
            gear = self.gear
            if self.gain_loop and not self.gain_end and abs(filtered) > self.deadband:
                up = early == (filtered > 0)
                step = 1 << geared_shift(self.step_shift, self.gear)
                stepped = self.gain_accumulator + (step if up else -step)
                if not 0 < stepped >> GAIN_FRACTION_BITS < GAIN_MAX:
                    self.gain_end = True
                else:
                    self.gain_accumulator = stepped
                    self._count_move(up, len(self.gains))

            # Step the trim
            if self.offset_loop and not self.trim_end:
                self.balance += 1 if early else -1
                if abs(self.balance) >= self.limit << (gear if self.frac else 0):
                    moved = self.trim + (1 if self.balance > 0 else -1)
                    self.balance = 0
                    if not 0 <= moved < 64:
                        self.trim_end = True
                    else:
                        self.trim = moved
        return self

    def _dithered_trim(self):
        """Trim with the logic's pseudo-random dither added, held inside 0 to 63."""
        self.lfsr = dither_step(self.lfsr)
        if not self.trim_dither or not (self.gain_loop or self.offset_loop):
            return self.trim
        bits = ((self.lfsr >> DITHER_TAPS[0]) & 1) + ((self.lfsr >> DITHER_TAPS[1]) & 1)
        return min(max(self.trim + bits - 1, 0), 63)

    def _count_move(self, up, cycle):
        """Count a gain move; at a window's end drop a gear or judge G settled."""
        self.moves += 1
        self.net_moves += 1 if up else -1
        if self.moves < self.gear_window:
            return
        if self.gear > 0:
            if 4 * abs(self.net_moves) <= self.gear_window:
                self.gear -= 1
                self.gear_drops.append(cycle)
        else:
            self.window_nets = (self.window_nets + [self.net_moves])[-self.settle_windows:]
            self.settled = (len(self.window_nets) == self.settle_windows
                            and abs(sum(self.window_nets)) <= self.settle_net)
        self.moves = self.net_moves = 0

    def settle(self, window=2048, codes=2, longest=65536, check=None):
        """Run until G moves by at most codes over a window, at most longest cycles in all.

        This is stricter than the logic's former criterion (8 codes in 1024 cycles), which a slow
        walk at a fraction near an integer passes while G is still a few percent off. With gears,
        G must also have reached gear 0 and be judged settled by the logic's own rule, because
        near an integer ratio G can stand still for a window at a high gear. The window slides
        by check cycles, a whole window unless given. A shorter check stops sooner, but it moves
        the spur window's start, and with it a trimmed spur by up to 12 dB at one ratio.
        Returns the cycles it took, or None where G never settled within longest.
        """
        check = window if check is None else check
        if not 0 < check <= window:
            raise ModelError(f"check {check} must lie between 1 and the window of {window}")
        while len(self.gains) < longest:
            self.run(check)
            if self.gain_end:
                return None
            if (len(self.gains) >= window and abs(self.gain - self.gains[-window]) <= codes
                    and (self.geared is False or self.settled)):
                return len(self.gains)
        return None

    def gain_error_pct(self, last):
        return 100 * (np.mean(self.gains[-last:]) - self.best_gain) / self.best_gain


# Fractional spur

def spur_lines(output_s, f_ref_hz, f_out_hz, period_edges, f_max_hz):
    """Frequencies and single-sideband levels (dBc) of the output phase's lines below f_max_hz.

    The output time error is periodic in period_edges reference cycles. The last whole number of
    periods is transformed, so every line falls on a bin. A line of time amplitude Δt reads
    20·log10(π·f_out·Δt), valid for small modulation.
    """
    output = np.asarray(output_s, dtype=float)
    if period_edges < 2 or output.size < period_edges:
        raise ModelError(f"{output.size} edges hold no whole period of {period_edges}")
    count = (output.size // period_edges) * period_edges
    window = output[-count:]
    spectrum = np.fft.rfft(window - window.mean())
    spacing = count // period_edges
    bins = np.arange(spacing, spectrum.size, spacing)
    frequencies = bins * f_ref_hz / count
    bins = bins[frequencies <= f_max_hz]
    if bins.size == 0:
        raise ModelError(f"no line of period {period_edges} lies below {f_max_hz:.3g} Hz")
    amplitude = 2 * np.abs(spectrum[bins]) / count
    return bins * f_ref_hz / count, 20 * np.log10(np.maximum(math.pi * f_out_hz * amplitude, 1e-30))


def spur_period(frac):
    if not 0 < frac < 1 << RESIDUE_BITS:
        raise ModelError(f"fraction {frac} gives no fractional spur")
    return (1 << RESIDUE_BITS) // math.gcd(frac, 1 << RESIDUE_BITS)


def spur_frequency_hz(params, frac):
    side = min(frac, (1 << RESIDUE_BITS) - frac)
    return params.f_ref_hz * side / (1 << RESIDUE_BITS)


@dataclass
class Spur:
    dbc: float
    frequency_hz: float
    n_int: int
    frac: int
    gain_error_pct: float
    settle_edges: int


def spur(params, n_int, frac, gain, lms=False, window_edges=2048, f_max_hz=None, settle_edges=1024,
         longest=65536, **options):
    """Largest line of the output phase in band for one divide ratio, G held or trimmed.

    In band means from the lowest line up to the closed-loop −3 dB bandwidth at the run's κ,
    and never below the fraction's own spur. The loop runs settle_edges first and, with lms,
    on until G has settled; then a whole number of periods of at least window_edges is
    analysed with both loops still running. G or trim at an end, or G unsettled after
    longest cycles, is a calibration failure and raises ModelError.
    """
    period = spur_period(frac)
    n = n_int + frac / (1 << RESIDUE_BITS)
    run = Calibration(params, n_int, frac, gain, gain_loop=lms, offset_loop=lms, **options)
    run.run(settle_edges)
    settled = run.settle(longest=longest) if lms else settle_edges
    if run.gain_end:
        raise ModelError(f"G reached an end at N = {n:.5f}")
    if run.trim_end:
        raise ModelError(f"trim reached an end at N = {n:.5f} with G at {run.gain:.1f} of {run.best_gain:.1f}")
    if settled is None:
        raise ModelError(f"G did not settle within {longest} cycles at N = {n:.5f}")
    window = period * max(1, -(-window_edges // period))
    start = len(run.output_s)
    run.run(window)
    if f_max_hz is None:
        f_max_hz = max(bandwidth_peaking(params, n, run.kappa_per_v)[0], spur_frequency_hz(params, frac))
    frequencies, levels = spur_lines(run.output_s[start:], params.f_ref_hz, n * params.f_ref_hz, period, f_max_hz)
    worst = int(np.argmax(levels))
    return Spur(dbc=float(levels[worst]), frequency_hz=float(frequencies[worst]), n_int=n_int, frac=frac,
                gain_error_pct=float(run.gain_error_pct(window)), settle_edges=settled)


def spur_dbc(params, n_int, frac, gain, lms=False, **options):
    return spur(params, n_int, frac, gain, lms, **options).dbc


def spur_fractions(limit_hz=2e6, f_ref_hz=50e6, smallest=6, largest=10):
    """Fractions for the spur sweep, in 16-bit units.

    For each m from smallest to largest, k/2^m with k = 1 and with k the largest odd number that
    keeps the spur below limit_hz, and the mirror 1 − k/2^m of each. The residues of k/2^m run
    through the same 2^m values for every odd k, so its lines have the same amplitudes in
    another order; the two ends of k place the strongest lines lowest and nearest the limit.
    """
    chosen = set()
    for m in range(smallest, largest + 1):
        unit = 1 << (RESIDUE_BITS - m)
        top = int(limit_hz / f_ref_hz * (1 << m) - 1e-9)
        top -= 1 - top % 2
        for k in {1, top}:
            if k >= 1 and f_ref_hz * k / (1 << m) < limit_hz:
                chosen.update({k * unit, (1 << RESIDUE_BITS) - k * unit})
    return sorted(chosen)


def worst_spur(params, fractions=None, gain_mode="trimmed", n_ints=(16, 17, 18, 19),
               preset_gain=DEFAULT_PRESET_GAIN, **options):
    """Worst in-band spur over fractions and integer parts, with G trimmed or held at the preset.

    preset_gain is one code for every ratio, or "measured" for the gain that the corner's DTC
    line gives at each ratio, as a one-shot DTC measurement before the LMS would set it.

    Trimmed runs start from the preset, so their gain error also shows the LMS's reach. The
    largest converged gain error over the sweep is returned with the worst spur, and the
    longest settling in cycles.
    """
    if gain_mode not in ("trimmed", "untrimmed"):
        raise ModelError(f"gain_mode must be trimmed or untrimmed, got {gain_mode!r}")
    fractions = spur_fractions(f_ref_hz=params.f_ref_hz) if fractions is None else fractions
    if preset_gain != "measured" and not 0 < preset_gain < GAIN_MAX:
        raise ModelError(f"preset_gain must be a 12-bit code or 'measured', got {preset_gain!r}")
    results = []
    for n_int in n_ints:
        for frac in fractions:
            gain = preset_gain
            if preset_gain == "measured":
                gain = round(ideal_gain(params, n_int + frac / (1 << RESIDUE_BITS)))
            results.append(spur(params, n_int, frac, gain, gain_mode == "trimmed", **options))
    worst = max(results, key=lambda result: result.dbc)
    gain_error = max((result.gain_error_pct for result in results), key=abs)
    return Spur(dbc=worst.dbc, frequency_hz=worst.frequency_hz, n_int=worst.n_int, frac=worst.frac,
                gain_error_pct=gain_error, settle_edges=max(result.settle_edges for result in results))
