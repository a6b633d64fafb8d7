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
op
let supply = v(vdd)
let half = supply/2
echo "# code skew_ps pin_skew_ps early" > bang_bang_probes.txt

* Bisect the balance point at each trim code
* Each probe is one event at 2 ns: a positive skew delays div, and early reads high when
* ref_dly leads.
compose codes values 0 16 32 48 63
let index = 0
while index < length(codes)
  let code = codes[index]
  let level0 = supply*(code - 2*floor(code/2))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level5 = supply*floor(code/32)
  alter @vtrim0[dc] = $&level0
  alter @vtrim1[dc] = $&level1
  alter @vtrim2[dc] = $&level2
  alter @vtrim3[dc] = $&level3
  alter @vtrim4[dc] = $&level4
  alter @vtrim5[dc] = $&level5
  let low = -100
  let high = 100
  let step = 0
  while step < 11
    let skew = (low + high)/2
    let delay = 2e-9 + skew*1e-12
    alter @vdiv[pulse] = [ 0 $&supply $&delay 50e-12 50e-12 3e-9 10e-9 ]
    tran 1p 6n
    meas tran pin_skew trig v(ref_dly) val=$&half rise=1 targ v(div) val=$&half rise=1
    meas tran decided find v(early) at=5.5n
    let early_high = decided > half
    let pin_skew_ps = pin_skew*1e12
    echo "$&code $&skew $&pin_skew_ps $&early_high" >> bang_bang_probes.txt
    if early_high
      let high = skew
    else
      let low = skew
    end
    let step = step + 1
  end
  echo "code $&code balances between $&low and $&high ps"
  if code = 32
    let balance = (low + high)/2
  end
  let index = index + 1
end

* Time the decision near balance at the middle code
* Each run has two events 10 ns apart. The first, 100 ps the other way, sets early to the
* opposite state, and the second, whose skew is the balance plus or minus the margin, makes
* it switch.
let level = 0
alter @vtrim0[dc] = $&level
alter @vtrim1[dc] = $&level
alter @vtrim2[dc] = $&level
alter @vtrim3[dc] = $&level
alter @vtrim4[dc] = $&level
alter @vtrim5[dc] = $&supply
compose margins values 0.5 1 2 5 10 20 50
let index = 0
while index < length(margins)
  let margin = margins[index]
  let sign = 1
  while sign > -2
    let first = balance - 100*sign
    let second = balance + margin*sign
    let delay = 2e-9 + first*1e-12
    let period = 10e-9 + (second - first)*1e-12
    alter @vdiv[pulse] = [ 0 $&supply $&delay 50e-12 50e-12 3e-9 $&period ]
    tran 1p 16n
    if sign > 0
      wrdata resolution_plus_$&index.txt v(vdd) v(ref_dly) v(div) v(early)
    else
      wrdata resolution_minus_$&index.txt v(vdd) v(ref_dly) v(div) v(early)
    end
    let sign = sign - 2
  end
  let index = index + 1
end
echo "# index margin_ps" > resolution_margins.txt
let index = 0
while index < length(margins)
  let margin = margins[index]
  echo "$&index $&margin" >> resolution_margins.txt
  let index = index + 1
end
.endc

.end
