* Ring regulator

.subckt regulator vdd vss enable vref ireg vreg

* Enable inverter
xinv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Tail mirror
* Low-threshold PMOS keeps the ireg node near vdd - 0.7 V and leaves the input pair headroom
* above a 0.7 V common mode at 1.71 V.
xireg_diode ireg ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ takes the 10 uA ireg sink
xtail_0 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 units, 320 uA
xtail_1 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_2 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_3 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_4 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_5 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_6 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_7 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_8 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_9 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_10 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_11 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_12 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_13 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_14 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_15 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_16 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_17 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_18 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_19 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_20 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_21 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_22 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_23 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_24 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_25 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_26 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_27 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_28 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_29 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_30 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xtail_31 tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit

* Input pair
xin_ref ref_side vref tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9 $ weak inversion at 160 uA for the most transconductance
xin_fb fb_side feedback tail tail sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=8 ad=69.6 as=87 pd=482.3 ps=602.9 $ matches xin_ref
xload_ref ref_side ref_side ref_source vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=4 ad=37.12 as=55.68 pd=257.16 ps=385.74 $ gate near 0.6 V leaves the pair headroom
xload_fb fb_side fb_side fb_source vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=4 ad=37.12 as=55.68 pd=257.16 ps=385.74 $ matches xload_ref
xr_load_ref ref_source vss vss sky130_fd_pr__res_high_po w=4 l=6.2 $ 0.6 kOhm degeneration
xr_load_fb fb_source vss vss sky130_fd_pr__res_high_po w=4 l=6.2 $ 0.6 kOhm degeneration

* Drive mirrors
* Both halves of the pair reach the drive node, the reference side through a PMOS mirror, so
* the fast path nets to zero at balance and the slow path carries the whole load current.
* The pair runs at 320 uA, because every later noise source is divided by its transconductance.
* The NMOS mirrors are degenerated by 0.6 kOhm at 160 uA, which cuts their flicker noise by three
* and their thermal noise by a quarter. More would leave the input pair in triode at 1.71 V and
* 125 C. The PMOS mirror is degenerated by 1.2 kOhm for the same reason, which still leaves
* xpush_sink in saturation at ss.
xdrive drive fb_side drive_source vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=4 ad=37.12 as=55.68 pd=257.16 ps=385.74 $ 1:1 with xload_fb
xr_drive drive_source vss vss sky130_fd_pr__res_high_po w=4 l=6.2 $ 0.6 kOhm degeneration
xpush_sink push ref_side push_source vss sky130_fd_pr__nfet_01v8 w=256 l=1 nf=4 ad=37.12 as=55.68 pd=257.16 ps=385.74 $ 1:1 with xload_ref
xr_push_sink push_source vss vss sky130_fd_pr__res_high_po w=4 l=6.2 $ 0.6 kOhm degeneration
xpush_diode push push push_diode_top vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ carries the reference side's 160 uA
xpush drive push push_copy_top vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=129.16 ps=129.16 $ 1:1 with xpush_diode
xr_push_diode vdd push_diode_top vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kOhm degeneration
xr_push_copy vdd push_copy_top vss sky130_fd_pr__res_high_po w=2 l=6.2 $ 1.2 kOhm degeneration

* Slow trim path
* This integrator supplies the drive current that the load needs and crosses over with the
* fast path below 100 kHz, far below the loop's unity gain.
xtrim_tail trim_tail ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 10 uA
xtrim_in_ref trim_mirror vref trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ narrow, so its source sits high enough for the output swing
xtrim_in_fb trim feedback trim_tail trim_tail sky130_fd_pr__pfet_01v8_lvt w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xtrim_in_ref
xtrim_load_ref trim_mirror trim_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
xtrim_load_fb trim trim_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xtrim_load_ref
xtrim_cap vss trim vss vss sky130_fd_pr__nfet_01v8 w=250 l=20 nf=2 ad=36.3 as=72.5 pd=251.2 ps=502.3 $ 36 pF sets the 100 kHz crossover
* The trim node is tied to a 40 uA replica of the trim device's gate for the whole start-up
* window, so it leaves the window at its working point. The replica is scaled for the 10 uA of
* drive current that the ring's load of about 0.2 mA needs. The integrator must not run while
* the start-up divider loads vreg with another 70 uA, or vreg steps up by 1 % when the window ends.
xreplica_source replica_supply ireg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ four units, 40 uA
xreplica_enable trim_replica preset_b replica_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes 40 uA with a few mV drop
xreplica trim_replica trim_replica vss vss sky130_fd_pr__nfet_01v8 w=128 l=6 nf=2 ad=18.56 as=37.12 pd=128.58 ps=257.16 $ four times xtrim_drive, so about 10 uA there
xreplica_switch trim preset trim_replica vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ charges 36 pF in well under 1 us
xtrim_drive drive trim vss vss sky130_fd_pr__nfet_01v8 w=32 l=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ about 10 uA for the ring, up to 150 uA

* Pass mirror
* The pass gate hangs on a diode to vdd, so it follows the supply and the pass current does
* not move with ripple. The 1:18.75 ratio takes back the loop gain that the doubled pair
* current adds, so the unity gain stays clear of the gate pole.
xdrive_diode drive drive vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1:18.75 with the pass device
xpass vreg drive vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=87 as=87 pd=608.7 ps=608.7 $ keeps 3 mA in saturation at 0.31 V dropout

* Feedback divider
xr_top vreg feedback vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm
xr_bottom feedback vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm

* Start-up divider
* The feed-forward capacitor charges through the 1 MOhm divider, which alone would hold vreg
* low for tens of microseconds after enable. A 10 kOhm pair parallels the divider for the first
* 3 us after enable.
* Both switches sit at the feedback node so that their on-resistances match.
xr_fast_top vreg fast_top vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kOhm
xfast_top_switch fast_top preset feedback vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 150 Ohm, matched with the other switch
xfast_bottom_switch feedback preset fast_bottom vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xfast_top_switch
xr_fast_bottom fast_bottom vss vss sky130_fd_pr__res_high_po w=1 l=29.6 $ 10 kOhm

* Start-up window
xwindow_res enable window_delay vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm
xwindow_cap window_delay vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, about 3 us window
* Discharge the window on disable, so every enable starts a whole window. The resistor alone
* would take several microseconds, and a short disable would leave no pre-charge and no fast divider.
xwindow_reset window_delay enable_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties 5 pF in about 30 ns
xwindow_inv_p window_delay_b window_delay vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_inv_n window_delay_b window_delay vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
xwindow_nand_p0 preset_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_nand_p1 preset_b window_delay_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_nand_n0 preset_b enable window_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_nand_n1 window_stack window_delay_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_out_p preset preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
xwindow_out_n preset preset_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum

* Feed-forward capacitor
* It shunts the divider's thermal noise above 4 kHz. The divider is 1 MOhm a side so that its
* noise current, which the capacitor turns into output noise, is half that of 250 kOhm.
xc_forward_0 vreg feedback sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF, two make 40 pF
xc_forward_1 vreg feedback sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF

* Shutdown
xoff_tail ireg enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xoff_drive drive enable vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the pass gate at vdd
xoff_fb fb_side enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xoff_trim trim enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* Output decoupling
* MOS capacitors of 155 pF each, 10 fingers of 100 um by 20 um.
xdecap_0 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF, six make 0.93 nF
xdecap_1 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF
xdecap_2 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF
xdecap_3 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF
xdecap_4 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF
xdecap_5 vss vreg vss vss sky130_fd_pr__nfet_01v8 w=1000 l=20 nf=10 ad=145 as=145 pd=1003 ps=1003 $ 155 pF

* Wire loads
* estimates for the routes to the ring and from the bias
cw_vreg vreg vss 50f
cw_vref vref vss 10f

.ends regulator
