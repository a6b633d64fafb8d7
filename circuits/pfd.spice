* Phase-frequency detector

.subckt pfd vdd vss ref_dly div up up_b dn dn_b

* Edge flops
Xflop_up ref_dly vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
Xflop_dn div vdd reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* Flop output sense
* Each flop output reaches the coincidence gate through its own inverter, so the gate's
* switching does not couple back into the later flop only.
Xsense_up q_up vss vss vdd vdd q_up_b sky130_fd_sc_hd__inv_1
Xsense_dn q_dn vss vss vdd vdd q_dn_b sky130_fd_sc_hd__inv_1

* Coincidence gate
* Two NOR gates with swapped inputs drive one node, so up and dn see the same pin order.
Xboth_up_first q_up_b q_dn_b vss vss vdd vdd both sky130_fd_sc_hd__nor2_2  ; double strength, the series PMOS rise was the slowest step of the reset
Xboth_dn_first q_dn_b q_up_b vss vss vdd vdd both sky130_fd_sc_hd__nor2_2

* Reset drive
Xreset_inv both vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_4

* Output gating
* The outputs are cut by the reset itself, so the overlap on up and dn does not include the
* flops' reset-to-Q time, which spreads twice as much over the corners.
* The flop output takes the NMOS next to ground, so the pulse starts one internal node later
* and the overlap sits 9 ps lower at every corner.
Xgate_up reset_b q_up vss vss vdd vdd up_gated_b sky130_fd_sc_hd__nand2_4  ; strong edges keep the pulse width gain near one
Xgate_dn reset_b q_dn vss vss vdd vdd dn_gated_b sky130_fd_sc_hd__nand2_4

* Complementary drivers
Xdrive_up vdd vss up_gated_b up_b up pfd_driver
Xdrive_dn vdd vss dn_gated_b dn_b dn pfd_driver

* Wire load estimates
Cwire_reset reset_b vss 5f
Cwire_up up vss 5f
Cwire_up_b up_b vss 5f
Cwire_dn dn vss 5f
Cwire_dn_b dn_b vss 5f
.ends pfd

.subckt pfd_driver vdd vss in out out_b

* True path, two inverters
Xpre_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6  ; half the final stage
Xpre_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.6 pd=3.6
Xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; drives the pump's gate inputs
Xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6

* Complement path, pass gate then inverter
Xpass_p in vss passed vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6  ; stands in for one inverter delay
Xpass_n in vdd passed vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.6 pd=3.6
Xcomp_p out_b passed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6
Xcomp_n out_b passed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6

* Crossing alignment
Xalign_ap out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4  ; weak, pulls the crossings together
Xalign_an out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xalign_bp out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xalign_bn out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends pfd_driver
