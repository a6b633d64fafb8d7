Ring oscillator tuning bands

* Supplies, split so that the ring and regulator current can be read alone
vsupply_bias vdd_bias 0 {vdd}
vsupply_regulator vdd_regulator 0 {vdd}
vsupply_ring vdd_ring 0 {vdd}

* Bias and regulator
venable enable_source 0 {vdd}
renable enable_source enable 1k
vfast fast_start 0 0
xbias vdd_bias 0 enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd_regulator 0 enable vref_reg ireg vreg regulator

* Pump and comparator inputs on the unused bias outputs
xpump_diode icp icp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_diode icmp icmp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control voltage, held through the loop filter
.param control=0.85 code=15
vcontrol control_source 0 {control}
rcontrol control_source vctrl 10
xfilter vctrl gnd_filter loop_filter
rground gnd_filter 0 0.5

* Band bits through the logic's output drivers
vband0 band_source0 0 {vdd*(code - 2*floor(code/2))}
vband1 band_source1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band_source2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band_source3 0 {vdd*floor(code/8)}
xdriver0 band_source0 0 0 vdd_bias vdd_bias band0 sky130_fd_sc_hd__buf_1
xdriver1 band_source1 0 0 vdd_bias vdd_bias band1 sky130_fd_sc_hd__buf_1
xdriver2 band_source2 0 0 vdd_bias vdd_bias band2 sky130_fd_sc_hd__buf_1
xdriver3 band_source3 0 0 vdd_bias vdd_bias band3 sky130_fd_sc_hd__buf_1

* Ring and its loads (prescaler input 3 fF, route 10 fF, output buffer)
xring vreg vdd_ring 0 gnd_filter vctrl band0 band1 band2 band3 iring vco ring_vco
cprescaler vco 0 3f
croute vco 0 10f
xbuffer vdd_bias 0 vco clk_out output_buffer
cserializer clk_out 0 40f

* Start the ring near its running point
* Mid-rail nodes draw about the running current, so the ring supply starts close to its
* final level. The small offsets break the symmetry, and the ring starts at once.
.ic v(xring.ring1)=0.45 v(xring.ring2)=0.55 v(xring.ring3)=0.5

.control
set num_threads=1
option noinit

* Go straight to source stepping
* Gmin stepping fails on this netlist and costs 1.5 s a run before source stepping succeeds.
option gminsteps=0

* Keep results in the constants plot so that they outlast each run
let half = 0
let slowest = 0
let fastest = 0
let ratio = 0
let expected = 0
let stop = 0
let step = 0
let frequency = 0
let current = 0
let first = 0
let last = 0
let low = vector(16)
let high = vector(16)
let supply = vector(16)
let inner = vector(2)
let index = 0
let code = 0
let upper = 0
let voltage = 0

* Time the slowest and the fastest point first
* These two runs allow 0.40 to 1.75 GHz and give the first and last entries of the table.
echo "timing band 0 at 0.47 V and band 15 at 1.23 V"
alterparam code = 0
alterparam control = 0.47
reset
tran 25p 34n 0 25p
let half[0] = v(vdd_bias)[0]/2
meas tran first_edge when v(vco)=$&half rise=5
meas tran last_edge when v(vco)=$&half rise=10
let slowest[0] = 5/(last_edge - first_edge)
let low[0] = slowest/1e9

alterparam code = 15
alterparam control = 1.23
reset
tran 11p 14n 0 11p
meas tran first_edge when v(vco)=$&half rise=5
meas tran last_edge when v(vco)=$&half rise=10
let fastest[0] = 5/(last_edge - first_edge)
let high[15] = fastest/1e9
meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
let supply[15] = -(regulator_current + ring_current)*1e3
let ratio[0] = fastest/slowest
let first[0] = low[0]
let last[0] = high[15]
echo "band 0 at 0.47 V: $&first GHz"
echo "band 15 at 1.23 V: $&last GHz"

* Sweep the other points at both ends of the comparator window
* Each run lasts 11.5 periods at 85 % of the frequency interpolated from the timing runs,
* with about 50 steps a period. The first four periods settle the ring supply.
let index[0] = 0
while index < 32
  let code[0] = floor(index/2)
  let upper[0] = index - 2*code
  if index > 0
  if index < 31
    let expected[0] = slowest*ratio^((code + upper)/16)
    let stop[0] = 11.5/(0.85*expected)
    let step[0] = 1/(50*expected)
    let voltage[0] = 0.47 + 0.76*upper
    alterparam code = $&code
    alterparam control = $&voltage
    reset
    tran $&step $&stop 0 $&step
    meas tran first_edge when v(vco)=$&half rise=5
    meas tran last_edge when v(vco)=$&half rise=10
    let frequency[0] = 5/(last_edge - first_edge)/1e9
    meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
    meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
    let current[0] = -(regulator_current + ring_current)*1e3
    if upper = 0
      let low[code] = frequency
    else
      let high[code] = frequency
      let supply[code] = current
    end
    echo "band $&code at $&voltage V: $&frequency GHz, ring and regulator $&current mA"
  end
  end
  let index[0] = index + 1
end

* Middle band 0.1 V inside the window ends, for the relative gain
alterparam code = 7
let index[0] = 0
while index < 2
  let expected[0] = slowest*ratio^((7 + index)/16)
  let stop[0] = 11.5/(0.85*expected)
  let step[0] = 1/(50*expected)
  let voltage[0] = 0.57 + 0.56*index
  alterparam control = $&voltage
  reset
  tran $&step $&stop 0 $&step
  meas tran first_edge when v(vco)=$&half rise=5
  meas tran last_edge when v(vco)=$&half rise=10
  let inner[index] = 5/(last_edge - first_edge)/1e9
  let frequency[0] = inner[index]
  echo "band 7 at $&voltage V: $&frequency GHz"
  let index[0] = index + 1
end

* Find the smallest overlap and the largest step between adjacent bands
let overlap = 100
let largest_step = 0
let index[0] = 0
while index < 15
  let next = index + 1
  let span = high[index] - low[index]
  let next_span = high[next] - low[next]
  let narrower = span
  if next_span < span
    let narrower = next_span
  end
  let shared = 100*(high[index] - low[next])/narrower
  if shared < overlap
    let overlap = shared
  end
  let step_low = 100*(low[next]/low[index] - 1)
  let step_high = 100*(high[next]/high[index] - 1)
  if step_low > largest_step
    let largest_step = step_low
  end
  if step_high > largest_step
    let largest_step = step_high
  end
  let index[0] = index + 1
end

* Report
let lowest_ghz = low[0]
let highest_ghz = high[15]
let kappa_low = ln(inner[0]/low[7])/0.1
let kappa_high = ln(high[7]/inner[1])/0.1
let ring_ma = supply[15]
echo "lowest_ghz = $&lowest_ghz"
echo "highest_ghz = $&highest_ghz"
echo "overlap_pct = $&overlap"
echo "band_step_pct = $&largest_step"
echo "kappa_low_per_v = $&kappa_low"
echo "kappa_high_per_v = $&kappa_high"
echo "ring_ma = $&ring_ma"
.endc
.end
