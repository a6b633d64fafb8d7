Ring regulator start-up, load step, supply rejection and noise

* Supply, with ripple for the rejection run and an AC input for .noise
.param ripple=0
vsupply vdd 0 dc {vdd} ac 1 sin({vdd} {ripple} 10meg)

* Sequencer outputs through the logic's drivers
* Bias and regulator share enable. fast_start rises with each enable and is held for
* fast_start_us. The second enable follows a 200 ns disable.
.param fast_start_us=5 first_us=0.5 run_us=12 off_us=0.2 sequence=1
.param second_us={first_us + run_us + off_us}
venable enable_source 0 pwl(0 {vdd*(1 - sequence)} {first_us*1u} {vdd*(1 - sequence)}
+ {first_us*1u + 0.1n} {vdd} {(first_us + run_us)*1u} {vdd}
+ {(first_us + run_us)*1u + 0.1n} {vdd*(1 - sequence)} {second_us*1u} {vdd*(1 - sequence)}
+ {second_us*1u + 0.1n} {vdd})
vfast fast_source 0 pwl(0 0 {first_us*1u} 0 {first_us*1u + 0.1n} {vdd*sequence}
+ {(first_us + fast_start_us)*1u} {vdd*sequence} {(first_us + fast_start_us)*1u + 0.1n} 0
+ {second_us*1u} 0 {second_us*1u + 0.1n} {vdd*sequence}
+ {(second_us + fast_start_us)*1u} {vdd*sequence} {(second_us + fast_start_us)*1u + 0.1n} 0)
xenable_driver enable_source 0 0 vdd vdd enable sky130_fd_sc_hd__buf_2
xfast_driver fast_source 0 0 vdd vdd fast_start sky130_fd_sc_hd__buf_2
cwire_enable enable 0 20f
cwire_fast fast_start 0 20f

* Bias and regulator
xbias vdd 0 enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd 0 enable vref_reg ireg vreg regulator

* Pump and comparator inputs
* Each diode is copied with the gates of the mirror copies that it drives.
xpump_diode icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpump_gates vdd icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=62 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomparator_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcomparator_gates vdd icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=3 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Control voltage, held through the loop filter
.param control=0.82
vcontrol control_source 0 {control}
rcontrol control_source vctrl 10
xfilter vctrl gnd_filter loop_filter
rground gnd_filter 0 0.5

* Band bits through the logic's drivers and the ring's inverters
* The band moves from code to step_code at step_us for the load step.
.param code=8 step_code=8 step_us=100
.param bit0={code - 2*floor(code/2)} bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)} bit3={floor(code/8)}
.param step0={step_code - 2*floor(step_code/2)} step1={floor(step_code/2) - 2*floor(step_code/4)}
.param step2={floor(step_code/4) - 2*floor(step_code/8)} step3={floor(step_code/8)}
vband0 band_source0 0 pwl(0 {vdd*bit0} {step_us*1u} {vdd*bit0} {step_us*1u + 0.1n} {vdd*step0})
vband1 band_source1 0 pwl(0 {vdd*bit1} {step_us*1u} {vdd*bit1} {step_us*1u + 0.1n} {vdd*step1})
vband2 band_source2 0 pwl(0 {vdd*bit2} {step_us*1u} {vdd*bit2} {step_us*1u + 0.1n} {vdd*step2})
vband3 band_source3 0 pwl(0 {vdd*bit3} {step_us*1u} {vdd*bit3} {step_us*1u + 0.1n} {vdd*step3})
xband_driver0 band_source0 0 0 vdd vdd band0 sky130_fd_sc_hd__buf_1
xband_driver1 band_source1 0 0 vdd vdd band1 sky130_fd_sc_hd__buf_1
xband_driver2 band_source2 0 0 vdd vdd band2 sky130_fd_sc_hd__buf_1
xband_driver3 band_source3 0 0 vdd vdd band3 sky130_fd_sc_hd__buf_1
xband_inverter0 band0 0 0 vdd vdd band0_b sky130_fd_sc_hd__inv_1
xband_inverter1 band1 0 0 vdd vdd band1_b sky130_fd_sc_hd__inv_1
xband_inverter2 band2 0 0 vdd vdd band2_b sky130_fd_sc_hd__inv_1
xband_inverter3 band3 0 0 vdd vdd band3_b sky130_fd_sc_hd__inv_1

* Ring load
* The ring's V-to-I, current reference and feed are copied from ring_vco, so the load follows
* iring, vctrl and the band as the ring does. Its three stages are replaced by rstages, which
* holds the feed's drain near the 1.04 V that the running ring holds at band 8 and 0.82 V,
* and its taps and crossing by rtaps. Both were fitted at tt to the running ring's current
* from vreg at band 8 and 0.82 V, and the bench prints the load's current as ring_load_ua.
* The long transients then need no 20 ps time step.
xvtoi vtoi_drain vctrl vtoi_source 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrvtoi vtoi_source gnd_filter 0 sky130_fd_pr__res_high_po w=0.35 l=60
xsense vtoi_drain vtoi_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xsense_copy fold vtoi_drain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfold_diode fold fold 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfold_sink iring fold 0 0 sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreference iring iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xfeed ring_supply iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=247 l=1 ad=71.63 as=71.63 pd=494.58 ps=494.58
xfeed_unit0 feed_drain0 iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=11.23 l=1 ad=3.2567 as=3.2567 pd=23.04 ps=23.04
xfeed_switch0 ring_supply band0_b feed_drain0 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_unit1 feed_drain1 iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=22.46 l=1 ad=6.5134 as=6.5134 pd=45.5 ps=45.5
xfeed_switch1 ring_supply band1_b feed_drain1 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_unit2 feed_drain2 iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=44.92 l=1 ad=13.0268 as=13.0268 pd=90.42 ps=90.42
xfeed_switch2 ring_supply band2_b feed_drain2 vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_unit3 feed_drain3 iring vreg vreg sky130_fd_pr__pfet_01v8_lvt w=89.84 l=1 ad=26.0536 as=26.0536 pd=180.26 ps=180.26
xfeed_switch3 ring_supply band3_b feed_drain3 vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.param rstages=9.5k rtaps=75k
rstages ring_supply 0 {rstages}
rtaps vreg 0 {rtaps}
cstages ring_supply 0 60f
cwire_iring iring 0 5f

* Guide the operating point
* Without these the bias's operating point can land on a false solution with the core off.
.nodeset v(xbias.na)=0.72 v(xbias.nb)=0.72 v(xbias.tail)=1.39
.nodeset v(xbias.vref_int)=0.70 v(vref_reg)=0.70
.nodeset v(xregulator.feedback)=0.70 v(vreg)=1.40

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gminsteps=0

* Keep the sparse solver
* KLU returns wrong .noise results.
option sparse

* Operating point, enabled
* It sets the final value for the settling figures. vref_reg is printed so that a false
* solution with the bias off shows at once.
alterparam sequence = 0
reset
op
let vreg_v = v(vreg)
let vref_reg_v = v(vref_reg)
echo "vreg_v = $&vreg_v"
echo "vref_reg_v = $&vref_reg_v"
wrdata regulator_load.txt @rtaps[i] @rstages[i] @m.xreference.msky130_fd_pr__pfet_01v8_lvt[id]

* Output noise, from the same operating point
echo "output noise"
noise v(vreg) vsupply dec 40 10k 30meg
setplot noise1
wrdata regulator_noise.txt onoise_spectrum

* Start-up, then re-enable after a 200 ns disable
* Hold the step to 1 ns. The start-up window ends on a fast internal edge, and a 10 ns step
* misjudges the turn-off of the start-up divider's switches by up to 1 % of vreg.
echo "start-up and re-enable"
alterparam sequence = 1
reset
tran 1n 25u 0 1n
wrdata regulator_start.txt v(enable) v(fast_start) v(vreg) v(vref_reg)

* Load step, band 0 to 15
echo "load step"
alterparam sequence = 0
alterparam code = 0
alterparam step_code = 15
alterparam step_us = 0.5
reset
tran 1n 3u 0 5n
wrdata regulator_step.txt v(band3) v(vreg)

* Supply ripple, 20 mV peak-to-peak at 10 MHz
echo "supply ripple"
alterparam code = 8
alterparam step_code = 8
alterparam step_us = 100
alterparam ripple = 10m
reset
tran 0.5n 800n 0 0.5n
wrdata regulator_ripple.txt v(vdd) v(vreg)

.endc
.end
