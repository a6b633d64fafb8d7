Bang-bang sampler offset, trim and resolution time

.include bang_bang_harness.spice

.control
set wr_singlescale
set wr_vecnames

* Codes, margins and the resolution runs' scalars
set codes = ( 0 16 32 48 63 )
compose margins values 0.5 1 2 5 10 20 50
let index = 0
let period = 0
let margin = 0
let sign = 0
let first = 0
let second = 0
let zero = 0
.include bang_bang_offsets.spice

* Time the decision near balance at the middle code
* Each run has two events 10 ns apart. The first, 100 ps the other way, sets early to the
* opposite state, and the second, whose skew is the balance plus or minus the margin, makes
* it switch.
alter @vtrim0[dc] = zero
alter @vtrim1[dc] = zero
alter @vtrim2[dc] = zero
alter @vtrim3[dc] = zero
alter @vtrim4[dc] = zero
alter @vtrim5[dc] = supply
echo "# index margin_ps" > resolution_margins.txt
let index[0] = 0
while index < length(margins)
  let margin[0] = margins[index]
  echo "$&index $&margin" >> resolution_margins.txt
  let sign[0] = 1
  while sign > -2
    let first[0] = balance - 100*sign
    let second[0] = balance + margin*sign
    let delay[0] = 2e-9 + first*1e-12
    let period[0] = 10e-9 + (second - first)*1e-12
    alter @vdiv[pulse] = [ 0 $&supply $&delay 50e-12 50e-12 3e-9 $&period ]
    tran 10p 16n 0 10p
    if sign > 0
      wrdata resolution_plus_$&index v(vdd) v(ref_dly) v(div) v(early)
    else
      wrdata resolution_minus_$&index v(vdd) v(ref_dly) v(div) v(early)
    end
    let sign[0] = sign - 2
  end
  let index[0] = index + 1
end
.endc

.end
