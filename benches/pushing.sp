Ring frequency pushing from supply ripple

* Supply with 20 mV peak-to-peak at 10 MHz
.param ripple=10m
vsupply vdd 0 dc {vdd} sin({vdd} {ripple} 10meg)
vsupply_core vdd_core 0 dc {vdd} sin({vdd} {ripple} 10meg)

* Bias and regulator
venable enable_source 0 {vdd}
renable enable_source enable 1k
vfast fast_start 0 0
xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd_core 0 enable vref_reg ireg vreg regulator

* Control voltage, held through the loop filter
* The source is referred to gnd_filter, as the charged filter would be.
.param control=0.85 code=9
vcontrol control_source gnd_filter {control}
rcontrol control_source vctrl 10
xfilter vctrl gnd_filter loop_filter
rground gnd_filter 0 0.5

* Pump and comparator inputs on the unused bias outputs
xpump_diode icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band bits through the logic's output drivers
vband0 band_source0 0 {vdd*(code - 2*floor(code/2))}
vband1 band_source1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band_source2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band_source3 0 {vdd*floor(code/8)}
xdriver0 band_source0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xdriver1 band_source1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xdriver2 band_source2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xdriver3 band_source3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1

* Ring
xring vreg vdd_core 0 gnd_filter vctrl band0 band1 band2 band3 iring vco ring_vco

* Prescaler, dividing by 4
xprescaler vdd 0 vco 0 pout prescaler
croute vco 0 10f

* Serializer flop, toggling on the buffered clock
xbuffer vdd 0 vco clk_out output_buffer
cwire_clk clk_out 0 40f
xserializer clk_out serial_d 0 0 vdd vdd serial_q sky130_fd_sc_hd__dfxtp_1
xserial_inverter serial_q 0 0 vdd vdd serial_d sky130_fd_sc_hd__inv_1

* Start the ring near its running point
.ic v(xring.ring1)=0.45 v(xring.ring2)=0.55 v(xring.ring3)=0.5

* Start the prescaler and serializer in one of their states
* Without these the operating point fails source stepping and ngspice falls back to a
* transient start of minutes.
.ic v(xprescaler.q1)={vdd} v(xprescaler.q2)=0 v(xprescaler.q2_b)={vdd} v(xprescaler.q3)=0 v(serial_q)=0

.control
set num_threads=1
option noinit

* Go straight to source stepping
* Gmin stepping fails on this netlist and costs 1.5 s a run before source stepping succeeds.
option gminsteps=0
set wr_singlescale

* Keep results in the constants plot so that they outlast each run
let half = 0
let trip_low = 0
let trip_high = 0
let supply = 0
let measured = 0
let code = 0
let step = 0
let expected = 0
let voltage = 0
let level = 0

* Find the band nearest 0.9 GHz at 0.85 V
* Band 9 is timed first, and the code is moved by the 5.7 % mean step.
echo "timing band 9 at 0.85 V"
tran 20p 16n 0 20p
let half[0] = v(vdd)[0]/2
let supply[0] = v(vdd)[0]

* Window trips
* The pump's taps sit at 0.248 and 0.694 of vdd. Its comparators could not be read in this
* deck, because with the pump present the ring's operating points fail source stepping.
let trip_low[0] = 0.248*supply
let trip_high[0] = 0.694*supply
echo "$&trip_low $&trip_high $&supply" > pushing_trips.txt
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
echo "band $&code is used"
echo "$&code" > pushing_band.txt
let expected[0] = measured*1.057^(code - 9)

* Ripple runs 20 mV inside each trip
* Each runs three ripple periods after a 100 ns settling time. The ring's edges are
* written for the post script.
let voltage[0] = trip_low + 0.02
echo "ripple run at $&voltage V"
let step[0] = 1/(60*expected*0.85)
let level[0] = supply*(code - 2*floor(code/2))
alter vband0 dc=$&level
let level[0] = supply*(floor(code/2) - 2*floor(code/4))
alter vband1 dc=$&level
let level[0] = supply*(floor(code/4) - 2*floor(code/8))
alter vband2 dc=$&level
let level[0] = supply*floor(code/8)
alter vband3 dc=$&level
alter vcontrol dc=$&voltage
tran $&step 400n 0 $&step
wrdata pushing_low.txt v(vco)

let voltage[0] = trip_high - 0.02
echo "ripple run at $&voltage V"
let step[0] = 1/(60*expected*1.15)
let level[0] = supply*(code - 2*floor(code/2))
alter vband0 dc=$&level
let level[0] = supply*(floor(code/2) - 2*floor(code/4))
alter vband1 dc=$&level
let level[0] = supply*(floor(code/4) - 2*floor(code/8))
alter vband2 dc=$&level
let level[0] = supply*floor(code/8)
alter vband3 dc=$&level
alter vcontrol dc=$&voltage
tran $&step 400n 0 $&step
wrdata pushing_high.txt v(vco)
.endc
.end
