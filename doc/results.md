# Results

Written by `doc/results.py` from `spec/values.csv` of `signoff run signoff/NAME.toml`
on commit 3c44e0b, for each configuration below. Where a row prints several values at
one corner (bandwidth and peaking at three divide ratios and both window ends), the range
is given. "no value" means the run recorded no figure for the row (a bench that failed
at any corner records none), and "n/a" a corner that the row does not hold at. The last
column says which netlist the figures come from.

## txclk

| Row | Figure | Limit | Unit | tt | ss | ff | tt sample 1 | tt sample 2 | tt sample 3 | tt sample 4 | tt sample 5 | tt, sigma of 10 samples | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tuning_low | vco.lowest_ghz | ≤ 0.8 | GHz | 0.5716 | 0.4247 | 0.7718 | no value | no value | no value | no value | no value | no value | schematic |
| tuning_high | vco.highest_ghz | ≥ 1 | GHz | 1.401 | 1.082 | 1.785 | no value | no value | no value | no value | no value | no value | schematic |
| band_overlap | vco.overlap_pct | ≥ 10 | % | 47.71 | 33.09 | 57.79 | no value | no value | no value | no value | no value | no value | schematic |
| pushing | pushing.pushing_pct | ≤ 0.1 | % | 0.0143 | 0.0232 | 0.0114 | no value | no value | no value | no value | no value | no value | schematic |
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.416 | 3.75 | 1.589 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| jitter | model.jitter_ps | ≤ 15 | ps | 11.56 | 13.41 | 10.25 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| jitter_stretch | model.jitter_ps | ≤ 12 (stretch) | ps | 11.56 | 13.41 | 10.25 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| ripple_jitter | model.ripple_jitter_ps | ≤ 25 | ps | 6.95 | 10.43 | 4.108 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| bandwidth | model.bandwidth_mhz | ≥ 1.5 and ≤ 3 | MHz | 2.118 to 2.766 | 1.826 to 2.688 | 2.194 to 2.635 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| peaking | model.peaking_db | ≤ 2 | dB | 1.246 to 1.406 | 1.181 to 1.297 | 1.488 to 1.64 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| spur | spur.spur_dbc | ≤ -30 | dBc | -45.25 | -44.35 | -41.81 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| spur_mismatch | spur.spur_dbc | ≤ -30 | dBc | no value | no value | no value | -44.23 | -43.98 | -44.29 | -44.64 | -44.39 | no value | schematic, dtc extracted |
| spur_stretch | spur.spur_dbc | ≤ -35 (stretch) | dBc | -45.25 | -44.35 | -41.81 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| spur_untrimmed | spur.untrimmed_spur_dbc | printed (stretch) | dBc | -14.19 | -3.254 | -5.365 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| lock_time | model.lock_time_us | printed (stretch) | us | 58.78 | 63.9 | 69.02 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| lms_time | model.lms_time_us | printed (stretch) | us | 2.52 | 9.16 | 13.62 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| lock_typical_phase | loop.phase_error_ps | ≤ 100 | ps | 45.62 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic, dtc extracted |
| lock_typical_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 9.394 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic, dtc extracted |
| lock_phase | loop.phase_error_ps | ≤ 100 | ps | 45.62 | 71.34 | 26.39 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| lock_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 9.394 | 9.226 | 8.463 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| power | loop.power_mw | ≤ 22 | mW | 5.404 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic, dtc extracted |
| model_phase_step | loop.phase_step_error_pct | ≤ 20 | % | 9.006 | 13.75 | 8.326 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| model_frequency_step | loop.frequency_step_error_pct | ≤ 20 | % | 8.13 | 11.79 | 7.259 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| logic_bench | logic.failures | ≤ 0 |  | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_reset | logic.reset_unknowns | ≤ 0 |  | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_routing | flow.route_violations | ≤ 0 |  | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_setup | flow.setup_slack_ns | ≥ 0 | ns | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_hold | flow.hold_slack_ns | ≥ 0 | ns | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_power | flow.power_mw | printed (stretch) | mW | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| sampler_offset_sigma | sampler_offset.offset_ps | ≤ 5.6 | ps | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic |
| dtc_dnl | dtc.dnl_lsb | ≤ 0.25 | LSB | 0.136 | 0.13 | 0.189 | no value | no value | no value | no value | no value | no value | schematic, dtc extracted |
| bias_ring_noise | bias_noise.iring_noise_1mhz_pa | ≤ 3.2 | pA/rtHz | 2.05 | 2.063 | 2.1 | no value | no value | no value | no value | no value | no value | schematic |

## dtc

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.416 | 3.751 | 1.589 | extracted layout |
| dtc_dnl | dtc.dnl_lsb | ≤ 0.25 | LSB | 0.14 | 0.133 | 0.182 | extracted layout |
