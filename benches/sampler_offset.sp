Bang-bang sampler offset at trim 32

.include bang_bang_harness.spice

.control
* Middle trim code alone
set codes = ( 32 )

* Bring both edges forward to 0.5 ns
* Each run starts from its own operating point, so nothing moves before the edges and the
* harness's 2 ns lead would only add time steps.
let reference_pulse = @vref[pulse]
let reference_pulse[2] = 0.5e-9
alter @vref[pulse] = [ $&reference_pulse ]
.include bang_bang_offsets.spice
.endc

.end
