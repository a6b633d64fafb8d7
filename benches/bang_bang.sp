Bang-bang sampler offset, trim and resolution time

* Supply
vsupply vdd 0 {vdd}

* Reference and divider edges through kit buffers
* The control block moves the divider's delay and period between runs.
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3n 10n)
vdiv div_source 0 pulse(0 {vdd} 2n 50p 50p 3n 10n)
xref_driver ref_source 0 0 vdd vdd ref_dly sky130_fd_sc_hd__buf_2
xdiv_driver div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwire_ref ref_dly 0 5f
cwire_div div 0 5f

* Detector flops on the same two nets
xpfd vdd 0 ref_dly div up up_b dn dn_b pfd
cup up 0 20f
cup_b up_b 0 20f
cdn dn 0 20f
cdn_b dn_b 0 20f

* Trim code through the logic's output drivers
vtrim0 trim_source0 0 0
vtrim1 trim_source1 0 0
vtrim2 trim_source2 0 0
vtrim3 trim_source3 0 0
vtrim4 trim_source4 0 0
vtrim5 trim_source5 0 {vdd}
xtrim_driver0 trim_source0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xtrim_driver1 trim_source1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim_driver2 trim_source2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim_driver3 trim_source3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim_driver4 trim_source4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim_driver5 trim_source5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1

* Sampler and the logic's capture flop
xsampler vdd 0 ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early bang_bang
xcapture ref_b early vdd 0 0 vdd vdd early_q sky130_fd_sc_hd__dfrtp_1
xcapture_clock ref_source 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
option reltol=1e-4

* Keep every scalar in the constants plot so that it outlasts each run
compose codes values 0 16 32 48 63
compose margins values 0.5 1 2 5 10 20 50
let supply = 0
let half = 0
let index = 0
let code = 0
let levels = vector(6)
let low = 0
let high = 0
let step = 0
let skew = 0
let delay = 0
let period = 0
let pin_skew_ps = 0
let early_high = 0
let balance = 0
let margin = 0
let sign = 0
let first = 0
let second = 0
let zero = 0

op
let supply[0] = v(vdd)
let half[0] = supply/2
echo "# code skew_ps pin_skew_ps early" > bang_bang_probes.txt

* Bisect the balance point at each trim code
* Each probe is one event at 2 ns: a positive skew delays div, and early reads high when
* ref_dly leads.
let index[0] = 0
while index < length(codes)
  let code[0] = codes[index]
  let levels[0] = supply*(code - 2*floor(code/2))
  let levels[1] = supply*(floor(code/2) - 2*floor(code/4))
  let levels[2] = supply*(floor(code/4) - 2*floor(code/8))
  let levels[3] = supply*(floor(code/8) - 2*floor(code/16))
  let levels[4] = supply*(floor(code/16) - 2*floor(code/32))
  let levels[5] = supply*floor(code/32)
  alter @vtrim0[dc] = levels[0]
  alter @vtrim1[dc] = levels[1]
  alter @vtrim2[dc] = levels[2]
  alter @vtrim3[dc] = levels[3]
  alter @vtrim4[dc] = levels[4]
  alter @vtrim5[dc] = levels[5]
  let low[0] = -100
  let high[0] = 100
  let step[0] = 0
  while step < 11
    let skew[0] = (low + high)/2
    let delay[0] = 2e-9 + skew*1e-12
    alter @vdiv[pulse] = [ 0 $&supply $&delay 50e-12 50e-12 3e-9 10e-9 ]
    tran 10p 6n 0 10p
    meas tran pin_skew trig v(ref_dly) val=$&half rise=1 targ v(div) val=$&half rise=1
    meas tran decided find v(early) at=5.5n
    let pin_skew_ps[0] = pin_skew*1e12
    let early_high[0] = decided gt half
    echo "$&code $&skew $&pin_skew_ps $&early_high" >> bang_bang_probes.txt
    if early_high > 0.5
      let high[0] = skew
    else
      let low[0] = skew
    end
    let step[0] = step + 1
  end
  echo "code $&code balances between $&low and $&high ps"
  if code = 32
    let balance[0] = (low + high)/2
  end
  let index[0] = index + 1
end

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
