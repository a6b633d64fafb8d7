"""Noise source arithmetic"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import noise  # noqa: E402

PERIOD = 1.1e-9


# Crossings

def test_rising_crossings_of_a_sine():
    time = np.linspace(0, 5 * PERIOD, 5001)
    signal = np.sin(2 * np.pi * time / PERIOD - 0.3)
    edges = noise.rising_crossings(time, signal, 0.0)
    expected = (0.3 / (2 * np.pi) + np.arange(len(edges))) * PERIOD
    assert len(edges) == 5
    assert np.max(np.abs(edges - expected)) < 0.01e-12


def test_rising_crossings_skip_falling_edges():
    time = np.linspace(0, 2 * PERIOD, 2001)
    signal = np.cos(2 * np.pi * time / PERIOD)
    edges = noise.rising_crossings(time, signal, 0.0)
    assert np.max(np.abs(edges - np.array([0.75, 1.75]) * PERIOD)) < 0.01e-12


# Impulse sensitivity from synthetic kicks

def synthetic_kicks(sensitivity, charge=1e-15, count=40):
    """Edges of a ring of period PERIOD, and the same edges moved by each kick's shift."""
    start = 8 * PERIOD + 0.37 * PERIOD
    kicks = noise.kick_times(start, PERIOD, count)
    reference = np.arange(140) * PERIOD
    kicked = reference.copy()
    for time in kicks:
        phase = (time / PERIOD) % 1.0
        kicked[reference > time] += sensitivity(phase) * charge
    return reference, kicked, kicks


def test_sensitivity_recovers_a_known_shape():
    amplitude = 2e3  # s/C, 2 ps a femtocoulomb
    shape = lambda phase: amplitude * np.sin(2 * np.pi * phase) + 0.2 * amplitude
    reference, kicked, kicks = synthetic_kicks(shape)
    phases, sensitivity = noise.impulse_sensitivity(reference, kicked, kicks, 1e-15)
    assert len(phases) == 40
    assert np.all(np.diff(phases) > 0)
    assert np.max(np.abs(sensitivity - shape(phases))) < 0.01 * amplitude


def test_sensitivity_sign_follows_late_edges():
    reference, kicked, kicks = synthetic_kicks(lambda phase: -1e3 + 0 * phase)
    _, sensitivity = noise.impulse_sensitivity(reference, kicked, kicks, 1e-15)
    assert np.all(np.abs(sensitivity + 1e3) < 10)


def test_sensitivity_refuses_a_run_out_of_step():
    reference, kicked, kicks = synthetic_kicks(lambda phase: 0 * phase)
    kicked[60:] += 0.4 * PERIOD
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(reference, kicked, kicks, 1e-15)


def test_sensitivity_refuses_zero_charge():
    reference, kicked, kicks = synthetic_kicks(lambda phase: 0 * phase)
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity(reference, kicked, kicks, 0.0)


def test_periodic_interpolation_wraps():
    phases = np.array([0.1, 0.4, 0.9])
    values = np.array([1.0, 4.0, 9.0])
    assert noise.periodic_interpolate(phases, values, [0.0])[0] == pytest.approx(5.0, abs=1e-9)
    assert noise.periodic_interpolate(phases, values, [0.25])[0] == pytest.approx(2.5, abs=1e-9)


# Ring phase noise

def test_ring_phase_white_known_answer():
    offsets = np.array([1e4, 1e6])
    h = np.full(8, 2e3)
    white = np.full(8, 1e-23)
    psd, white_rate, flicker_rate = noise.ring_phase_psd(offsets, 1e9, h, white, {})
    expected_rate = 3 * 2e3 ** 2 * 1e-23
    assert white_rate == pytest.approx(expected_rate, rel=1e-9)
    assert flicker_rate == 0
    assert psd[1] == pytest.approx(1e18 * expected_rate / 1e12, rel=1e-9)


def test_ring_flicker_cancels_in_a_symmetric_sensitivity():
    phases = (np.arange(8) + 0.5) / 8
    h = 1e3 * np.sin(2 * np.pi * phases)
    level = np.full(8, 1e-21)
    _, _, symmetric = noise.ring_phase_psd(np.array([1e4]), 1e9, h, np.zeros(8), {"device": level})
    assert symmetric < 1e-12 * 3 * 1e3 ** 2 * 1e-21
    _, _, offset = noise.ring_phase_psd(np.array([1e4]), 1e9, h + 500, np.zeros(8), {"device": level})
    assert offset == pytest.approx(3 * 500 ** 2 * 1e-21, rel=1e-6)


def test_ring_flicker_falls_with_offset():
    h = np.full(4, 1e3)
    psd, _, _ = noise.ring_phase_psd(np.array([1e4, 1e5]), 1e9, h, np.zeros(4), {"device": np.full(4, 1e-21)})
    assert psd[0] / psd[1] == pytest.approx(1000, rel=1e-9)


def test_ring_phase_refuses_unequal_arrays():
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_psd(np.array([1e4]), 1e9, np.ones(8), np.ones(7), {})


# ngspice output

SPECTRUM = """
                                feed noise
--------------------------------------------------------------------------------
Index   frequency       onoise_spectrum
--------------------------------------------------------------------------------
0	1.0000000000e+04	4.0000000000e-11
1	1.0000000000e+05	2.0000000000e-11
2	1.0000000000e+06	1.0000000000e-11
"""


def test_spectrum_squares_the_density():
    frequency, psd = noise.parse_spectrum(SPECTRUM)
    assert list(frequency) == [1e4, 1e5, 1e6]
    assert psd[0] == pytest.approx(1.6e-21, rel=1e-9)
    assert psd[2] == pytest.approx(1e-22, rel=1e-9)


def test_spectrum_missing_raises():
    with pytest.raises(noise.NoiseError):
        noise.parse_spectrum("no simulations run!\n")


def test_spectrum_garbled_raises():
    with pytest.raises(noise.NoiseError):
        noise.parse_spectrum(SPECTRUM.replace("1.0000000000e+05", "1.0000000000e+07"))
    with pytest.raises(noise.NoiseError):
        noise.parse_spectrum(SPECTRUM.replace("2.0000000000e-11", "nan"))


TOTALS = """inoise_total = 1.0e-03
onoise_total = 3.0e-08
onoise_total.m.xring.xreference.msky130_fd_pr__pfet_01v8_lvt = 2.0e-08
onoise_total.m.xring.xreference.msky130_fd_pr__pfet_01v8_lvt.1overf = 1.0e-08
onoise_total.m.xring.xreference.msky130_fd_pr__pfet_01v8_lvt.id = 1.7e-08
onoise_total_r.xring.xr_reference.rbody = 1.0e-08
onoise_total_r.xring.xr_reference.rhead = 1.0e-08
onoise_total_r.xring.xr_reference.rbody_thermal = 1.0e-08
onoise_total.m.xbias.xiring_0.msky130_fd_pr__nfet_01v8 = 4.0e-08
"""


def test_device_totals_per_hertz():
    totals = noise.parse_device_totals(TOTALS, 2e4)
    assert totals["xring.xreference"] == pytest.approx(4e-16 / 2e4, rel=1e-9)
    assert totals["xring.xr_reference"] == pytest.approx(2e-16 / 2e4, rel=1e-9)
    assert totals["xbias.xiring_0"] == pytest.approx(16e-16 / 2e4, rel=1e-9)
    assert len(totals) == 3


def test_device_totals_garbled_raises():
    with pytest.raises(noise.NoiseError):
        noise.parse_device_totals("onoise_total = 1e-8\n", 2e4)
    with pytest.raises(noise.NoiseError):
        noise.parse_device_totals(TOTALS.replace("4.0e-08", "-4.0e-08"), 2e4)



# Device densities of the held deck

HELD_SPECTRUM = {
    "frequency": [1e4, 1e8],
    "inoise_spectrum": [1e-3, 1e-4],
    "onoise.m.xring.xstage1_p.msky130_fd_pr__pfet_01v8_lvt": [3e-11, 2e-12],
    "onoise.m.xring.xstage1_p.msky130_fd_pr__pfet_01v8_lvt.1overf": [2.9e-11, 1e-13],
    "onoise.m.xring.xstage1_p.msky130_fd_pr__pfet_01v8_lvt.id": [2e-12, 2e-12],
    "onoise_r.xring.xr_feed.rbody": [4e-13, 3e-13],
    "onoise_r.xring.xr_feed.rhead": [3e-13, 4e-13],
    "onoise_r.xring.xr_feed.rbody_thermal": [4e-13, 3e-13],
    "onoise.m.xbias.xiring_0.msky130_fd_pr__nfet_01v8": [1e-12, 5e-13],
    "onoise_spectrum": [3.1e-11, 2.2e-12],
}


def write_raw(path, vectors, points=2):
    names = list(vectors)
    lines = ["Title: * held", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        values = [vectors[name][point] for name in names]
        lines.append(f" {point}\t{values[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_reads_every_vector(tmp_path):
    write_raw(tmp_path / "point0.raw", HELD_SPECTRUM)
    columns = noise.read_raw(tmp_path / "point0.raw")
    assert len(columns) == len(HELD_SPECTRUM)
    assert list(columns["frequency"]) == [1e4, 1e8]
    assert columns["onoise_r.xring.xr_feed.rhead"][1] == pytest.approx(4e-13, rel=1e-12)


def test_raw_missing_or_short_raises(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "point0.raw")
    write_raw(tmp_path / "point0.raw", HELD_SPECTRUM)
    text = (tmp_path / "point0.raw").read_text().splitlines()
    (tmp_path / "short.raw").write_text("\n".join(text[:-1]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "short.raw")
    (tmp_path / "complex.raw").write_text("\n".join(text[:-1] + ["\t1.0e-12,0.0"]) + "\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(tmp_path / "complex.raw")


def test_densities_square_each_device_at_its_frequency():
    columns = {name: np.array(values) for name, values in HELD_SPECTRUM.items()}
    flicker = noise.device_densities(columns, 1e4)
    white = noise.device_densities(columns, 1e8)
    assert set(flicker) == {"xring.xstage1_p", "xring.xr_feed", "xbias.xiring_0"}
    assert flicker["xring.xstage1_p"] == pytest.approx(9e-22, rel=1e-9)
    assert white["xring.xstage1_p"] == pytest.approx(4e-24, rel=1e-9)
    assert flicker["xring.xr_feed"] == pytest.approx(16e-26 + 9e-26, rel=1e-9)
    assert white["xbias.xiring_0"] == pytest.approx(25e-26, rel=1e-9)


def test_densities_refuse_a_missing_frequency_or_a_negative_value():
    columns = {name: np.array(values) for name, values in HELD_SPECTRUM.items()}
    with pytest.raises(noise.NoiseError):
        noise.device_densities(columns, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({name: values for name, values in columns.items() if name != "frequency"}, 1e4)
    columns["onoise.m.xbias.xiring_0.msky130_fd_pr__nfet_01v8"] = np.array([-1e-12, 5e-13])
    with pytest.raises(noise.NoiseError):
        noise.device_densities(columns, 1e4)
    with pytest.raises(noise.NoiseError):
        noise.device_densities({"frequency": np.array([1e4]), "onoise_spectrum": np.array([1e-11])}, 1e4)


def test_held_reads_each_point(tmp_path):
    write_raw(tmp_path / "point0.raw", HELD_SPECTRUM)
    doubled = {name: [2 * value for value in values] if name.startswith("onoise") else values
               for name, values in HELD_SPECTRUM.items()}
    write_raw(tmp_path / "point1.raw", doubled)
    held = noise.parse_held(tmp_path, 2)
    assert held["flicker"][0]["xring.xstage1_p"] == pytest.approx(9e-22, rel=1e-9)
    assert held["flicker"][1]["xring.xstage1_p"] == pytest.approx(36e-22, rel=1e-9)
    assert held["white"][1]["xbias.xiring_0"] == pytest.approx(100e-26, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.parse_held(tmp_path, 3)


def test_feed_groups():
    totals = {"xring.xreference": 1.0, "xring.xr_feed": 2.0, "xring.xfold_sink": 3.0,
              "xbias.xiring_3": 2.0, "xbias.xp_in_a": 2.0}
    shares = noise.group_shares(totals)
    assert shares["reference"] == pytest.approx(0.1, abs=1e-12)
    assert shares["feed"] == pytest.approx(0.2, abs=1e-12)
    assert shares["vtoi"] == pytest.approx(0.3, abs=1e-12)
    assert shares["bias_sink"] == pytest.approx(0.2, abs=1e-12)
    assert shares["bias_core"] == pytest.approx(0.2, abs=1e-12)


def test_single_point_and_garbled_point():
    assert noise.spectrum_value("onoise_spectrum = 3.0e-12\n") == pytest.approx(9e-24, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.spectrum_value("onoise_spectrum = nan\n")
    with pytest.raises(noise.NoiseError):
        noise.spectrum_value("no simulations run!\n")


def test_print_parsing():
    assert noise.parse_print("abs(1/vhold#branch) = 2.5e+03\n", "abs(1/vhold#branch)") == 2.5e3
    with pytest.raises(noise.NoiseError):
        noise.parse_print("nothing here\n", "abs(1/vhold#branch)")


def test_levels_parsing_and_missing_level():
    text = ("level 0\ni(vsense) = -1.0e-04\nonoise_spectrum = 1.0e-11\n"
            "level 1\ni(vsense) = -2.0e-04\nonoise_spectrum = 2.0e-11\n")
    current, psd = noise.parse_levels(text, 2)
    assert list(current) == pytest.approx([1e-4, 2e-4], rel=1e-12)
    assert list(psd) == pytest.approx([1e-22, 4e-22], rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.parse_levels(text, 3)


def test_columns_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.read_columns(tmp_path / "running.txt")


def test_columns_garbled_raises(tmp_path):
    path = tmp_path / "running.txt"
    path.write_text("time v(ring1)\n0 1\n1e-12 2 3\n2e-12 3\n")
    with pytest.raises((noise.NoiseError, ValueError)):
        noise.read_columns(path)


# DTC ramp

def test_ramp_time_noise_constant_current():
    # tau S / (2 I²) for a constant current I and noise S
    variance = noise.ramp_time_noise([1.8, 1.2, 0.7], [1e-3, 1e-3, 1e-3], [1e-22, 1e-22, 1e-22], 2e-9)
    assert variance == pytest.approx(2e-9 * 1e-22 / (2 * 1e-6), rel=1e-9)


def test_ramp_time_noise_uses_crossing_current():
    slow = noise.ramp_time_noise([1.8, 0.7], [1e-3, 0.5e-3], [1e-22, 1e-22], 2e-9)
    fast = noise.ramp_time_noise([1.8, 0.7], [0.5e-3, 1e-3], [1e-22, 1e-22], 2e-9)
    assert slow / fast == pytest.approx(4.0, rel=1e-9)


def test_ramp_time_noise_refuses_rising_levels():
    with pytest.raises(noise.NoiseError):
        noise.ramp_time_noise([0.7, 1.8], [1e-3, 1e-3], [1e-22, 1e-22], 2e-9)
    with pytest.raises(noise.NoiseError):
        noise.ramp_time_noise([1.8, 0.7], [1e-3, 0.0], [1e-22, 1e-22], 2e-9)


# Ring variants

RING = """.subckt ring_vco vreg vdd vss gnd_filter vctrl band0 band1 band2 band3 iring vco
xfeed ring_supply iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=10 l=1
xstage1_p ring1 ring3 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xstage2_p ring2 ring1 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
xstage3_p ring3 ring2 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
cwire_supply ring_supply vss 10f
.ends ring_vco
"""


def test_feed_variant_splits_the_stages():
    text = noise.ring_feed(RING)
    assert text.splitlines()[0].endswith("vco ring_supply ring_load")
    assert "xfeed ring_supply iring" in text
    assert text.count("ring_load vreg") == 3
    assert "cwire_supply" not in text
    assert text.rstrip().endswith(".ends ring_vco_feed")


def test_feed_variant_refuses_a_changed_ring():
    with pytest.raises(noise.NoiseError):
        noise.ring_feed(RING.replace("xstage3_p", "xother"))
    with pytest.raises(noise.NoiseError):
        noise.ring_feed("* empty\n")


def test_probe_variant_brings_out_nodes():
    text = noise.ring_probe(RING)
    assert text.splitlines()[0].endswith("iring vco ring_supply ring1 ring2 ring3")
    assert ".subckt ring_vco_probe" in text


def test_variants_keep_parameters_after_the_ports():
    ring = RING.replace("iring vco\n", "iring vco wire_scale=1\n", 1)
    assert noise.ring_probe(ring).splitlines()[0].endswith("vco ring_supply ring1 ring2 ring3 wire_scale=1")
    assert noise.ring_feed(ring).splitlines()[0].endswith("vco ring_supply ring_load wire_scale=1")


def test_ramp_time_from_the_last_edge():
    time = np.linspace(0, 40e-9, 40001)
    drive = np.where((time % 20e-9) > 1e-9, 1.8, 0.0) * ((time % 20e-9) < 11e-9)
    phase = time % 20e-9
    ramp = np.clip(1.8 - 0.9e9 * (phase - 1e-9), 0.0, 1.8) * ((phase < 11e-9)) + 1.8 * (phase >= 11e-9)
    assert noise.ramp_time(time, drive, ramp, 1.8, 0.75) == pytest.approx(1.05 / 0.9e9, abs=2e-12)


def test_ramp_time_refuses_a_ramp_that_stays_high():
    time = np.linspace(0, 20e-9, 2001)
    drive = np.where(time > 1e-9, 1.8, 0.0)
    with pytest.raises(noise.NoiseError):
        noise.ramp_time(time, drive, np.full_like(time, 1.8), 1.8, 0.75)
