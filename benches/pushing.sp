Ring frequency pushing from supply ripple

* Supply with 20 mV peak-to-peak at 10 MHz
vsupply vdd 0 sin({vdd} 10m 10meg)

* Bias and regulator
venable enable_source 0 {vdd}
renable enable_source enable 1k
vfast fast_start 0 0
xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd 0 enable vref_reg ireg vreg regulator

* Pump and comparator inputs on the unused bias outputs
xpump_diode icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Control voltage, held through the loop filter
* The source is referred to gnd_filter, as the charged filter would be.
.param control=0.85 code=9
vcontrol control_source gnd_filter {control}
rcontrol control_source vctrl 10
xfilter vctrl gnd_filter loop_filter
rground gnd_filter 0 0.5

* Band bits through the logic's output drivers
vband0 band_source0 0 {vdd*(code - 2*floor(code/2))}
vband1 band_source1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band_source2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band_source3 0 {vdd*floor(code/8)}
xdriver0 band_source0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xdriver1 band_source1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xdriver2 band_source2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xdriver3 band_source3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1

* Ring and its loads (prescaler input 3 fF, route 10 fF, output buffer)
xring vreg vdd 0 gnd_filter vctrl band0 band1 band2 band3 iring vco ring_vco
cprescaler vco 0 3f
croute vco 0 10f
xbuffer vdd 0 vco clk_out output_buffer
cserializer clk_out 0 40f

* Start the ring near its running point
.ic v(xring.ring1)=0.45 v(xring.ring2)=0.55 v(xring.ring3)=0.5

.control
set num_threads=1
option noinit

* Go straight to source stepping
* Gmin stepping fails on this netlist and costs 1.5 s a run before source stepping succeeds.
option gminsteps=0

* Keep results in the constants plot so that they outlast each run
let half = 0
let measured = 0
let code = 0
let count = 0
let step = 0
let expected = 0

* Find the band nearest 0.9 GHz at 0.85 V
* Band 9 is timed first, and the code is moved by the 5.7 % mean step.
echo "timing band 9 at 0.85 V"
reset
tran 20p 16n 0 20p
let half[0] = v(vdd)[0]/2
meas tran first_edge when v(vco)=$&half rise=5
meas tran last_edge when v(vco)=$&half rise=10
let measured[0] = 5/(last_edge - first_edge)
let code[0] = 9 + floor(ln(0.9e9/measured)/ln(1.057) + 0.5)
if code < 0
  let code[0] = 0
end
if code > 15
  let code[0] = 15
end
let measured_ghz = measured/1e9
echo "band 9 runs at $&measured_ghz GHz, so band $&code is used"

* Run three ripple periods after a 100 ns settling time
let expected[0] = measured*1.057^(code - 9)
let step[0] = 1/(50*expected)
let count[0] = floor(290e-9*expected) - 4
alterparam code = $&code
reset
tran $&step 400n 0 $&step
echo "collecting $&count rising edges after 100 ns"
let edges = vector(count)
let index = 0
while index < count
  let number = index + 1
  meas tran edge when v(vco)=$&half rise=$&number td=100n
  let edges[index] = edge
  let index = index + 1
end

* Average the frequency over eight periods at every edge
let averages = vector(count - 8)
let centres = vector(count - 8)
let index = 0
while index < count - 8
  let averages[index] = 8/(edges[index + 8] - edges[index])
  let centres[index] = (edges[index + 8] + edges[index])/2
  let index = index + 1
end

* Remove the straight-line drift before taking the peak-to-peak
* The off-state plates float and settle for several microseconds after the start. That drift
* is 0.1 % over the window with no ripple at all, so it is fitted and taken out.
let mean_frequency = mean(averages)
let offsets = centres - mean(centres)
let slope = mean(offsets*(averages - mean_frequency))/mean(offsets*offsets)
let residual = averages - mean_frequency - slope*offsets
let pushing_pct = 100*(vecmax(residual) - vecmin(residual))/mean_frequency
let drift_pct = 100*slope*(vecmax(centres) - vecmin(centres))/mean_frequency
let mean_ghz = mean_frequency/1e9
echo "mean frequency $&mean_ghz GHz over $&count edges, drift $&drift_pct % across the window"
echo "pushing_pct = $&pushing_pct"
.endc
.end
