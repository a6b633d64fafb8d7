Bias output noise into the ring

* Supply and sequencer levels in lock
* fast_start is low, so the ring current filter is in.
vsupply vdd 0 {vdd}
venable enable 0 {vdd}
vfast fast_start 0 0
xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias

* Loads on the other outputs
xpump_diode icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomparator_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xregulator_diode ireg ireg vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ring input, held
* The ring's reference diode holds iring at 0.69 to 0.79 V over the corners (model bench's
* staircase deck), and its low impedance takes the sink's noise nearly whole, so the node is
* held and the short-circuit noise is read. At tt the 1 MHz density moved by 1 % between 0.65
* and 0.80 V.
.param iring_level=0.72
vhold iring_held 0 dc {iring_level} ac 1
vsense iring iring_held 0
hsense sense 0 vsense 1

* Guide the operating point
* Without these the bias's operating point can land on a false solution with the core off.
.nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39
.nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gminsteps=0

* Keep the sparse solver
* KLU returns wrong .noise results.
option sparse

* Operating point
* vref_reg and the current are kept, so that a false solution with the bias off shows.
op
let iring_ua = -1e6 * i(vsense)
let vref_reg_v = v(vref_reg)
echo "iring_ua = $&iring_ua"
echo "vref_reg_v = $&vref_reg_v"
wrdata bias_noise_op.txt iring_ua vref_reg_v

* Output current noise
noise v(sense) vhold dec 20 10k 30meg
setplot noise1
wrdata bias_noise.txt onoise_spectrum
.endc
.end
