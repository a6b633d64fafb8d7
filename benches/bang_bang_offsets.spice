* Bang-bang sampler balance search

* Simulator settings
set num_threads=1
option numdgt=12
option reltol=1e-4

* Keep every scalar in the constants plot so that it outlasts each run
* The deck that includes this file sets the list codes, and declares its own scalars, before
* the include.
let supply = 0
let half = 0
let code = 0
let levels = vector(6)
let low = 0
let high = 0
let step = 0
let skew = 0
let delay = 0
let pin_skew_ps = 0
let early_high = 0
let balance = 0
let lead = 0
let read = 0
let stop = 0

op
let supply[0] = v(vdd)
let half[0] = supply/2

* Time each probe from the reference's own pulse delay, which the deck may have moved
* The decision is read 3.5 ns after the edges, once the window has closed and the hold latch
* holds it, and the run stops 0.1 ns later.
let reference_pulse = @vref[pulse]
let lead[0] = reference_pulse[2]
let read[0] = lead + 3.5e-9
let stop[0] = lead + 3.6e-9
echo "# code skew_ps pin_skew_ps early" > bang_bang_probes.txt

* Bisect the balance point at each trim code
* Each probe is one event: a positive skew delays div, and early reads high when ref_dly
* leads.
foreach value $codes
  let code[0] = $value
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
    let delay[0] = lead + skew*1e-12
    alter @vdiv[pulse] = [ 0 $&supply $&delay 50e-12 50e-12 3e-9 10e-9 ]
    tran 10p $&stop 0 10p
    meas tran pin_skew trig v(ref_dly) val=$&half rise=1 targ v(div) val=$&half rise=1
    meas tran decided find v(early) at=$&read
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
end
