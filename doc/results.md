# Results

Written by `doc/results.py` from `spec/values.csv` of `signoff run signoff/NAME.toml`
on commit 8aa8c4d, for each configuration below. Where a row prints several values at
one corner (bandwidth and peaking at three divide ratios and both window ends), the range
is given. "no value" means the run recorded no figure for the row (a bench that failed
at any corner records none), and "n/a" a corner that the row does not hold at. The last
column says which netlist the figures come from.

## txclk

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| tuning_low | vco.lowest_ghz | ≤ 0.8 | GHz | 0.585 | 0.4357 | 0.7865 | schematic |
| tuning_high | vco.highest_ghz | ≥ 1 | GHz | 1.329 | 1.024 | 1.702 | schematic |
| band_overlap | vco.overlap_pct | ≥ 10 | % | 56.21 | 47.38 | 60.96 | schematic |
| pushing | pushing.pushing_pct | ≤ 0.1 | % | 0.081 | 0.0872 | 0.0815 | schematic |
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.59 | 3.832 | 1.596 | schematic |
| jitter | model.jitter_ps | ≤ 15 | ps | no value | no value | no value | none |
| jitter_stretch | model.jitter_ps | ≤ 12 (stretch) | ps | no value | no value | no value | none |
| ripple_jitter | model.ripple_jitter_ps | ≤ 25 | ps | no value | no value | no value | none |
| bandwidth | model.bandwidth_mhz | ≥ 1.5 and ≤ 3 | MHz | no value | no value | no value | none |
| peaking | model.peaking_db | ≤ 2 | dB | no value | no value | no value | none |
| spur | spur.spur_dbc | ≤ -30 | dBc | no value | no value | no value | none |
| spur_mismatch | spur.spur_dbc | ≤ -30 | dBc | no value | no value | no value | none |
| spur_stretch | spur.spur_dbc | ≤ -35 (stretch) | dBc | no value | no value | no value | none |
| spur_untrimmed | spur.untrimmed_spur_dbc | printed (stretch) | dBc | no value | no value | no value | none |
| lock_time | model.lock_time_us | printed (stretch) | us | no value | no value | no value | none |
| lms_time | model.lms_time_us | printed (stretch) | us | no value | no value | no value | none |
| lock_typical_phase | loop.phase_error_ps | ≤ 100 | ps | no value | n/a | n/a | none |
| lock_typical_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | no value | n/a | n/a | none |
| lock_phase | loop.phase_error_ps | ≤ 100 | ps | no value | no value | no value | none |
| lock_frequency | loop.frequency_error_ppm | ≤ 200 | ppm | no value | no value | no value | none |
| power | loop.power_mw | ≤ 22 | mW | no value | n/a | n/a | none |
| model_phase_step | loop.phase_step_error_pct | ≤ 20 | % | no value | no value | no value | none |
| model_frequency_step | loop.frequency_step_error_pct | ≤ 20 | % | no value | no value | no value | none |
| logic_bench | logic.failures | ≤ 0 |  | 0 | n/a | n/a | configured |
| logic_reset | logic.reset_unknowns | ≤ 0 |  | 0 | n/a | n/a | configured |
| logic_routing | flow.route_violations | ≤ 0 |  | no value | n/a | n/a | none |
| logic_setup | flow.setup_slack_ns | ≥ 0 | ns | no value | n/a | n/a | none |
| logic_hold | flow.hold_slack_ns | ≥ 0 | ns | no value | n/a | n/a | none |
| logic_power | flow.power_mw | printed (stretch) | mW | no value | n/a | n/a | none |

## dtc

| Row | Figure | Limit | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|---|---|
| dtc_range | dtc.range_ns | ≥ 1.25 | ns | 2.59 | 3.832 | 1.596 | schematic |
