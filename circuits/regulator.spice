* Ring regulator

.subckt regulator vdd vss enable vref ireg vreg

* Enable inverter
xinv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Tail mirror
* Low-threshold PMOS keeps the ireg node near vdd - 0.7 V and leaves the input pair headroom
* above a 0.7 V common mode at 1.71 V.
xireg_diode ireg ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_0 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_1 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_2 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_3 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_4 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_5 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_6 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_7 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_8 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_9 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_10 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_11 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_12 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_13 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_14 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail_15 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Input pair
xin_ref ref_side vref tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9
xin_fb fb_side feedback tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9
xload_ref ref_side ref_side vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xload_fb fb_side fb_side vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

* Drive mirrors
* Both halves of the pair reach the drive node, the reference side through a PMOS mirror, so
* the fast path nets to zero at balance and the slow path carries the whole load current.
xdrive drive fb_side vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpush_sink push ref_side vss vss sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpush_diode push push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpush drive push vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Slow trim path
* This integrator supplies the drive current that the load needs and crosses over with the
* fast path near 100 kHz, far below the loop's unity gain.
xtrim_tail trim_tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtrim_in_ref trim_mirror vref trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtrim_in_fb trim feedback trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtrim_load_ref trim_mirror trim_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_load_fb trim trim_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim_cap vss trim vss vss sky130_fd_pr__nfet_01v8 w=500 l=20 nf=5 ad=72.5 as=72.5 pd=502.9 ps=502.9
* The trim node is tied to a replica of the trim device's gate during the start-up window, so
* it starts near its working point and the loop settles within the start-up wait.
xreplica_source trim_replica ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreplica trim_replica trim_replica vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=6 ad=1.31 as=1.31 pd=9.58 ps=9.58
xreplica_switch trim preset trim_replica vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim_drive drive trim vss vss sky130_fd_pr__nfet_01v8 w=24 l=6 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Pass mirror
* The pass gate hangs on a diode to vdd, so it follows the supply and the pass current does
* not move with ripple. The 1:37.5 ratio keeps the gate pole near 40 MHz.
xdrive_diode drive drive vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpass vreg drive vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=87 as=87 pd=608.7 ps=608.7

* Feedback divider
xr_top vreg feedback vss sky130_fd_pr__res_high_po w=1 l=768
xr_bottom feedback vss vss sky130_fd_pr__res_high_po w=1 l=768
* Start-up divider
* The feed-forward capacitor charges through 250 kOhm, which alone would hold vreg low for
* 20 us after enable. A 10 kOhm pair parallels the divider for the first 1.5 us after enable.
* Both switches sit at the feedback node so that their on-resistances match.
xr_fast_top vreg fast_top vss sky130_fd_pr__res_high_po w=1 l=29.6
xfast_top_switch fast_top preset feedback vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfast_bottom_switch feedback preset fast_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_fast_bottom fast_bottom vss vss sky130_fd_pr__res_high_po w=1 l=29.6

* Start-up window
xwindow_res enable window_delay vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xwindow_cap window_delay vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xwindow_inv_p window_delay_b window_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_inv_n window_delay_b window_delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xwindow_nand_p0 preset_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_nand_p1 preset_b window_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_nand_n0 preset_b enable window_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_nand_n1 window_stack window_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_out_p preset preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwindow_out_n preset preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Feed-forward capacitor
* It shunts the divider's thermal noise above 30 kHz, where the divider alone would add
* 60 nV/sqrt(Hz) at the output.
xc_forward vreg feedback sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* Shutdown
xoff_tail ireg enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_drive drive enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_fb fb_side enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_trim trim enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output decoupling
* MOS capacitors of 168 pF each, 10 fingers of 100 um by 20 um.
xdecap_0 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003
xdecap_1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003
xdecap_2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003
xdecap_3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003
xdecap_4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003
xdecap_5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003

* Wire loads
* estimates for the routes to the ring and from the bias
cw_vreg vreg vss 50f
cw_vref vref vss 10f

.ends regulator
