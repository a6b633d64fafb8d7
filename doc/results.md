# Results

Written by `doc/results.py` from `spec/values.csv` of `signoff run signoff/NAME.toml`
on commit a21fdac, for each configuration below. Where a row prints several values at
one corner (bandwidth and peaking at three divide ratios and both window ends), the range
is given. "no value" means the run recorded no figure for the row (a bench that failed
at any corner records none), and "n/a" a corner that the row does not hold at. The last
column says which netlist the figures come from.

## txclk

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| tuning_low | vco.lowest_ghz | ≤ 0.8 | GHz | 0.5796 | 0.4316 | 0.7789 | schematic |
| tuning_high | vco.highest_ghz | ≥ 1 | GHz | 1.316 | 1.014 | 1.683 | schematic |
| band_overlap | vco.overlap_pct | ≥ 10 | % | 54.73 | 45.94 | 59.7 | schematic |
| pushing | pushing.pushing_pct | ≤ 0.1 | % | 0.0181 | 0.0278 | 0.0101 | schematic |
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.321 | 3.653 | 1.503 | schematic |
| jitter | model.jitter_ps | ≤ 15 | ps | no value | no value | no value | none |
| jitter_stretch | model.jitter_ps | ≤ 12 (stretch) | ps | no value | no value | no value | none |
| ripple_jitter | model.ripple_jitter_ps | ≤ 25 | ps | no value | no value | no value | none |
| bandwidth | model.bandwidth_mhz | ≥ 1.5 and ≤ 3 | MHz | no value | no value | no value | none |
| peaking | model.peaking_db | ≤ 2 | dB | no value | no value | no value | none |
| spur | spur.spur_dbc | ≤ -30 | dBc | -49.68 | -50.15 | -42.69 | schematic |
| spur_mismatch | spur.spur_dbc | ≤ -30 | dBc | no value | no value | no value | none |
| spur_stretch | spur.spur_dbc | ≤ -35 (stretch) | dBc | -49.68 | -50.15 | -42.69 | schematic |
| spur_untrimmed | spur.untrimmed_spur_dbc | printed (stretch) | dBc | -12.68 | -4.137 | -5.12 | schematic |
| lock_time | model.lock_time_us | printed (stretch) | us | no value | no value | no value | none |
| lms_time | model.lms_time_us | printed (stretch) | us | no value | no value | no value | none |
| lock_typical_phase | loop.phase_error_ps | ≤ 100 | ps | 11.46 | n/a | n/a | schematic |
| lock_typical_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 15.47 | n/a | n/a | schematic |
| lock_phase | loop.phase_error_ps | ≤ 100 | ps | 11.46 | 14.97 | 10.06 | schematic |
| lock_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | 15.47 | 2.916 | 9.854 | schematic |
| power | loop.power_mw | ≤ 22 | mW | 8.342 | n/a | n/a | schematic |
| model_phase_step | loop.phase_step_error_pct | ≤ 20 | % | 25.76 | 197.4 | 12.88 | schematic |
| model_frequency_step | loop.frequency_step_error_pct | ≤ 20 | % | 6.575 | 281.7 | 2.421 | schematic |
| logic_bench | logic.failures | ≤ 0 |  | 0 | n/a | n/a | configured |
| logic_reset | logic.reset_unknowns | ≤ 0 |  | 0 | n/a | n/a | configured |
| logic_routing | flow.route_violations | ≤ 0 |  | no value | n/a | n/a | none |
| logic_setup | flow.setup_slack_ns | ≥ 0 | ns | no value | n/a | n/a | none |
| logic_hold | flow.hold_slack_ns | ≥ 0 | ns | no value | n/a | n/a | none |
| logic_power | flow.power_mw | printed (stretch) | mW | no value | n/a | n/a | none |

## dtc

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.321 | 3.653 | 1.503 | schematic |
