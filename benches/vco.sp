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

* Control voltage, held through the loop filter
.param control={0.248*vdd + 0.02} code=0 ring_wire_scale=1
vcontrol control_source 0 {control}
rcontrol control_source vctrl 10
xfilter vctrl gnd_filter loop_filter
rground gnd_filter 0 0.5

* Pump and comparator inputs on the unused bias outputs
xpump_diode icp icp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwindow_diode icmp icmp vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Band bits through the logic's output drivers
vband0 band_source0 0 {vdd*(code - 2*floor(code/2))}
vband1 band_source1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vband2 band_source2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vband3 band_source3 0 {vdd*floor(code/8)}
xdriver0 band_source0 0 0 vdd_bias vdd_bias band0 sky130_fd_sc_hd__buf_1
xdriver1 band_source1 0 0 vdd_bias vdd_bias band1 sky130_fd_sc_hd__buf_1
xdriver2 band_source2 0 0 vdd_bias vdd_bias band2 sky130_fd_sc_hd__buf_1
xdriver3 band_source3 0 0 vdd_bias vdd_bias band3 sky130_fd_sc_hd__buf_1

* Ring, with its wire loads scaled by ring_wire_scale
xring vreg vdd_ring 0 gnd_filter vctrl band0 band1 band2 band3 iring vco ring_vco wire_scale={ring_wire_scale}

* Prescaler, dividing by 4
xprescaler vdd_bias 0 vco 0 pout prescaler
croute vco 0 10f

* Serializer flop, toggling on the buffered clock
xbuffer vdd_bias 0 vco clk_out output_buffer
cwire_clk clk_out 0 40f
xserializer clk_out serial_d 0 0 vdd_bias vdd_bias serial_q sky130_fd_sc_hd__dfxtp_1
xserial_inverter serial_q 0 0 vdd_bias vdd_bias serial_d sky130_fd_sc_hd__inv_1

* Start the ring near its running point
* Mid-rail nodes draw about the running current, so the ring supply starts close to its
* final level. The small offsets break the symmetry, and the ring starts at once.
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

* Keep results in the constants plot so that they outlast each run
let half = 0
let trip_low = 0
let trip_high = 0
let supply = 0
let read_low = 0
let read_high = 0
let slowest = 0
let ratio = 0
let expected = 0
let stop = 0
let step = 0
let index = 0
let code = 0
let upper = 0
let voltage = 0
let level = 0

* Print the ring's wire loads as the netlist holds them
let wire_ring1 = @c.xring.cwire_ring1[capacitance]
let wire_ring2 = @c.xring.cwire_ring2[capacitance]
let wire_ring3 = @c.xring.cwire_ring3[capacitance]
let wire_supply = @c.xring.cwire_supply[capacitance]
let wire_iring = @c.xring.cwire_iring[capacitance]
let wire_vco = @c.xring.cwire_vco[capacitance]
echo "ring wire loads in F: ring1 $&wire_ring1, ring2 $&wire_ring2, ring3 $&wire_ring3, ring_supply $&wire_supply, iring $&wire_iring, vco $&wire_vco"

* Time the slowest and the fastest point first
* These two runs allow 0.40 to 1.75 GHz and set the run lengths of the others. The first
* runs at band 0, 20 mV inside the low trip, from the netlist's own parameters.
tran 25p 34n 0 25p
let half[0] = v(vdd_bias)[0]/2
let supply[0] = v(vdd_bias)[0]

* Window trips
* The pump's taps sit at 0.248 and 0.694 of vdd. Its comparators could not be read in this
* deck, because with the pump present the ring's operating points fail source stepping.
let trip_low[0] = 0.248*supply
let trip_high[0] = 0.694*supply
echo "$&trip_low $&trip_high $&supply" > vco_trips.txt
let read_low[0] = trip_low + 0.02
let read_high[0] = trip_high - 0.02
echo "window trips $&trip_low and $&trip_high V, rows read at $&read_low and $&read_high V"
echo "# kind code vctrl first_edge last_edge regulator_current ring_current" > vco_runs.txt

meas tran first_edge when v(vco)=$&half rise=5
meas tran last_edge when v(vco)=$&half rise=10
meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
echo "0 0 $&read_low $&first_edge $&last_edge $&regulator_current $&ring_current" >> vco_runs.txt
let slowest[0] = 5/(last_edge - first_edge)

* Move the later runs by altering the sources
let code[0] = 15
let level[0] = supply*(code - 2*floor(code/2))
alter vband0 dc=$&level
let level[0] = supply*(floor(code/2) - 2*floor(code/4))
alter vband1 dc=$&level
let level[0] = supply*(floor(code/4) - 2*floor(code/8))
alter vband2 dc=$&level
let level[0] = supply*floor(code/8)
alter vband3 dc=$&level
alter vcontrol dc=$&read_high
tran 11p 14n 0 11p
meas tran first_edge when v(vco)=$&half rise=5
meas tran last_edge when v(vco)=$&half rise=10
meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
echo "0 15 $&read_high $&first_edge $&last_edge $&regulator_current $&ring_current" >> vco_runs.txt
let ratio[0] = 5/(last_edge - first_edge)/slowest

* Sweep the other points at both ends of the window
* Each run lasts 11.5 periods at 85 % of the frequency interpolated from the timing runs,
* with about 50 steps a period. The first four periods settle the ring supply.
let index[0] = 1
while index < 31
  let code[0] = floor(index/2)
  let upper[0] = index - 2*code
  let expected[0] = slowest*ratio^((code + upper)/16)
  let stop[0] = 11.5/(0.85*expected)
  let step[0] = 1/(50*expected)
  let voltage[0] = read_low + (read_high - read_low)*upper
  let level[0] = supply*(code - 2*floor(code/2))
  alter vband0 dc=$&level
  let level[0] = supply*(floor(code/2) - 2*floor(code/4))
  alter vband1 dc=$&level
  let level[0] = supply*(floor(code/4) - 2*floor(code/8))
  alter vband2 dc=$&level
  let level[0] = supply*floor(code/8)
  alter vband3 dc=$&level
  alter vcontrol dc=$&voltage
  tran $&step $&stop 0 $&step
  meas tran first_edge when v(vco)=$&half rise=5
  meas tran last_edge when v(vco)=$&half rise=10
  meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
  meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
  echo "0 $&code $&voltage $&first_edge $&last_edge $&regulator_current $&ring_current" >> vco_runs.txt
  echo "band $&code at $&voltage V done"
  let index[0] = index + 1
end

* Middle band 0.1 V inside the window ends, for the relative gain
let code[0] = 7
let index[0] = 0
while index < 2
  let expected[0] = slowest*ratio^((7 + index)/16)
  let stop[0] = 11.5/(0.85*expected)
  let step[0] = 1/(50*expected)
  let voltage[0] = read_low + 0.1 + (read_high - read_low - 0.2)*index
  let level[0] = supply*(code - 2*floor(code/2))
  alter vband0 dc=$&level
  let level[0] = supply*(floor(code/2) - 2*floor(code/4))
  alter vband1 dc=$&level
  let level[0] = supply*(floor(code/4) - 2*floor(code/8))
  alter vband2 dc=$&level
  let level[0] = supply*floor(code/8)
  alter vband3 dc=$&level
  alter vcontrol dc=$&voltage
  tran $&step $&stop 0 $&step
  meas tran first_edge when v(vco)=$&half rise=5
  meas tran last_edge when v(vco)=$&half rise=10
  meas tran regulator_current avg i(vsupply_regulator) from=$&first_edge to=$&last_edge
  meas tran ring_current avg i(vsupply_ring) from=$&first_edge to=$&last_edge
  echo "1 7 $&voltage $&first_edge $&last_edge $&regulator_current $&ring_current" >> vco_runs.txt
  echo "band 7 at $&voltage V done"
  let index[0] = index + 1
end
.endc
.end
