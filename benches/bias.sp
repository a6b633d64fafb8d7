Bias start-up from a supply ramp and from enable

* Supply, ramped from 0 or held at vdd
* ramp = 1 ramps the supply over ramp_us from start_us, with enable and fast_start following
* it as the logic's drivers do. ramp = 0 holds the supply and raises both at start_us.
.param ramp=1 start_us=0.5 ramp_us=3 fast_start_us=5
.param rise_us={ramp*ramp_us + (1 - ramp)*1e-4}
.param release_us={start_us + rise_us + fast_start_us}
vsupply vdd 0 pwl(0 {vdd*(1 - ramp)} {start_us*1u} {vdd*(1 - ramp)} {(start_us + ramp_us)*1u} {vdd})

* Sequencer outputs through the logic's drivers
venable enable_source 0 pwl(0 0 {start_us*1u} 0 {(start_us + rise_us)*1u} {vdd})
vfast fast_source 0 pwl(0 0 {start_us*1u} 0 {(start_us + rise_us)*1u} {vdd}
+ {release_us*1u} {vdd} {release_us*1u + 0.1n} 0)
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

* Band 8 through the logic's drivers and the ring's inverters
vband0 band_source0 0 0
vband1 band_source1 0 0
vband2 band_source2 0 0
vband3 band_source3 0 {vdd}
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
* from vreg at band 8 and 0.82 V, so the long transients need no 20 ps time step.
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

* Keep the bias's output currents
* Each output is read as the drain currents of its own sinks in the bias.
.save all @m.xbias.xicp_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicp_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xiring_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_1.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xiring_2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_3.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xiring_4.msky130_fd_pr__nfet_01v8[id] @m.xbias.xireg.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xicmp.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option gminsteps=0

* Start-up from the supply ramp
echo "supply ramp"
reset
tran 1n 15u 0 2n
wrdata bias_ramp.txt v(vdd) v(enable) v(fast_start) v(vref_reg) @m.xbias.xicp_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicp_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_4.msky130_fd_pr__nfet_01v8[id] @m.xbias.xireg.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicmp.msky130_fd_pr__nfet_01v8[id]

* Start-up from enable
echo "enable"
alterparam ramp = 0
reset
tran 1n 12u 0 2n
wrdata bias_enable.txt v(vdd) v(enable) v(fast_start) v(vref_reg) @m.xbias.xicp_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicp_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_4.msky130_fd_pr__nfet_01v8[id] @m.xbias.xireg.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicmp.msky130_fd_pr__nfet_01v8[id]

* Final values
* The filters on iring and vref_reg hold 1 MOhm and 60 pF, so this run lasts five time
* constants after fast_start falls. The operating point is not used, because at ff it fails
* to converge and leaves a false state.
echo "final values"
tran 50n 320u 0 50n
wrdata bias_final.txt v(vdd) v(vref_reg) @m.xbias.xicp_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicp_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_0.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_2.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xiring_4.msky130_fd_pr__nfet_01v8[id] @m.xbias.xireg.msky130_fd_pr__nfet_01v8[id] @m.xbias.xicmp.msky130_fd_pr__nfet_01v8[id]
.endc
.end
