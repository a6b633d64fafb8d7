# Results

Written by `doc/results.py` from `spec/values.csv` of `signoff run signoff/NAME.toml`
on commit 1ca3cbf, for each configuration below. Where a row prints several values at
one corner (bandwidth and peaking at three divide ratios and both window ends), the range
is given. "no value" means the run recorded no figure for the row (a bench that failed
at any corner records none), and "n/a" a corner that the row does not hold at. The last
column says which netlist the figures come from.

## txclk

| Row | Figure | Limit | Unit | tt | ss | ff | tt sample 3 | tt sample 5 | tt sample 4 | tt sample 2 | tt, sigma of 10 samples | tt sample 1 | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tuning_low | vco.lowest_ghz | ≤ 0.8 | GHz | 0.5796 | 0.4316 | 0.7789 | no value | no value | no value | no value | no value | no value | schematic |
| tuning_high | vco.highest_ghz | ≥ 1 | GHz | 1.316 | 1.014 | 1.683 | no value | no value | no value | no value | no value | no value | schematic |
| band_overlap | vco.overlap_pct | ≥ 10 | % | 54.73 | 45.94 | 59.7 | no value | no value | no value | no value | no value | no value | schematic |
| pushing | pushing.pushing_pct | ≤ 0.1 | % | 0.0181 | 0.0278 | 0.0101 | no value | no value | no value | no value | no value | no value | schematic |
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.321 | 3.653 | 1.503 | no value | no value | no value | no value | no value | no value | schematic |
| jitter | model.jitter_ps | ≤ 15 | ps | 11.45 | 13.51 | 10.29 | no value | no value | no value | no value | no value | no value | schematic |
| jitter_stretch | model.jitter_ps | ≤ 12 (stretch) | ps | 11.45 | 13.51 | 10.29 | no value | no value | no value | no value | no value | no value | schematic |
| ripple_jitter | model.ripple_jitter_ps | ≤ 25 | ps | 3.444 | 9.333 | 3.104 | no value | no value | no value | no value | no value | no value | schematic |
| bandwidth | model.bandwidth_mhz | ≥ 1.5 and ≤ 3 | MHz | 2.133 to 2.792 | 1.83 to 2.607 | 2.213 to 2.641 | no value | no value | no value | no value | no value | no value | schematic |
| peaking | model.peaking_db | ≤ 2 | dB | 1.241 to 1.4 | 1.16 to 1.287 | 1.486 to 1.632 | no value | no value | no value | no value | no value | no value | schematic |
| spur | spur.spur_dbc | ≤ -30 | dBc | -50.86 | -48.6 | -41.87 | no value | no value | no value | no value | no value | no value | schematic |
| spur_mismatch | spur.spur_dbc | ≤ -30 | dBc | no value | no value | no value | -46.64 | -47.79 | -47.08 | -48.44 | no value | -46 | schematic |
| spur_stretch | spur.spur_dbc | ≤ -35 (stretch) | dBc | -50.86 | -48.6 | -41.87 | no value | no value | no value | no value | no value | no value | schematic |
| spur_untrimmed | spur.untrimmed_spur_dbc | printed (stretch) | dBc | -12.58 | -3.96 | -4.813 | no value | no value | no value | no value | no value | no value | schematic |
| lock_time | model.lock_time_us | printed (stretch) | us | 63.9 | 63.9 | 76.7 | no value | no value | no value | no value | no value | no value | schematic |
| lms_time | model.lms_time_us | printed (stretch) | us | 8.76 | 9.68 | 15.12 | no value | no value | no value | no value | no value | no value | schematic |
| lock_typical_phase | loop.phase_error_ps | ≤ 100 | ps | 12.59 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic |
| lock_typical_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 10.54 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic |
| lock_phase | loop.phase_error_ps | ≤ 100 | ps | 12.59 | 15.25 | 11.24 | no value | no value | no value | no value | no value | no value | schematic |
| lock_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 10.54 | 12.79 | 12.44 | no value | no value | no value | no value | no value | no value | schematic |
| power | loop.power_mw | ≤ 22 | mW | 5.048 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | schematic |
| model_phase_step | loop.phase_step_error_pct | ≤ 20 | % | 4.961 | 20.62 | 1.931 | no value | no value | no value | no value | no value | no value | schematic |
| model_frequency_step | loop.frequency_step_error_pct | ≤ 20 | % | 3.405 | 18.19 | 1.583 | no value | no value | no value | no value | no value | no value | schematic |
| logic_bench | logic.failures | ≤ 0 |  | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | configured |
| logic_reset | logic.reset_unknowns | ≤ 0 |  | 0 | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | configured |
| logic_routing | flow.route_violations | ≤ 0 |  | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_setup | flow.setup_slack_ns | ≥ 0 | ns | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_hold | flow.hold_slack_ns | ≥ 0 | ns | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |
| logic_power | flow.power_mw | printed (stretch) | mW | no value | n/a | n/a | n/a | n/a | n/a | n/a | n/a | n/a | none |

## dtc

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.321 | 3.653 | 1.503 | schematic |
