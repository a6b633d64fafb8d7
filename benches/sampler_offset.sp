Bang-bang sampler offset at trim 32

.include bang_bang_harness.spice

.control
* Middle trim code alone
set codes = ( 32 )
.include bang_bang_offsets.spice
.endc

.end
