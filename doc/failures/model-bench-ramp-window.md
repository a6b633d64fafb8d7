# DTC ramp deck too short at ss

The noise estimate times the DTC's ramp on the second reference edge of a 24 ns run. At ss the delay at mid code is about 3.7 ns, so the ramp crossed its threshold after the run had ended, and the model bench failed at ss with "the DTC ramp never reached the threshold". The deck now runs 30 ns.
