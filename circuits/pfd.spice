* Phase-frequency detector

.subckt pfd vdd vss ref_dly div up up_b dn dn_b

* Edge flops
Xflop_up ref_dly vdd reset_b vss vss vdd vdd q_up sky130_fd_sc_hd__dfrtp_1
Xflop_dn div vdd reset_b vss vss vdd vdd q_dn sky130_fd_sc_hd__dfrtp_1

* Coincidence detect
Xboth q_up q_dn vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1

* Reset delay
* A small poly resistor into the reset inverter sets the last few picoseconds of overlap, so
* the fast corner keeps its minimum width without a further gate pair.
Xdelay_inv both_b vss vss vdd vdd clear sky130_fd_sc_hd__inv_1
Xdelay_res clear clear_slow vss sky130_fd_pr__res_high_po w=0.35 l=3
Xreset_inv clear_slow vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_2

* Output gating
* The outputs are cut by the delayed reset itself, so the overlap on up and dn does not include
* the flops' own reset-to-Q time, which spreads twice as much over the corners.
Xgate_up q_up reset_b vss vss vdd vdd up_gated_b sky130_fd_sc_hd__nand2_2
Xgate_dn q_dn reset_b vss vss vdd vdd dn_gated_b sky130_fd_sc_hd__nand2_2

* Complementary drivers
Xdrive_up vdd vss up_gated_b up_b up pfd_driver
Xdrive_dn vdd vss dn_gated_b dn_b dn pfd_driver

* Wire load estimates
Cwire_both both_b vss 2f
Cwire_clear clear vss 2f
Cwire_up up vss 5f
Cwire_up_b up_b vss 5f
Cwire_dn dn vss 5f
Cwire_dn_b dn_b vss 5f
.ends pfd

.subckt pfd_driver vdd vss in out out_b

* True path, two inverters
Xpre_p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; a third of the final stage
Xpre_n mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xout_p out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; drives a pump switch gate
Xout_n out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6

* Complement path, pass gate then inverter
Xpass_p in vss passed vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 as=0.44 ad=0.44 ps=3.6 pd=3.6  ; stands in for one inverter delay
Xpass_n in vdd passed vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 as=0.22 ad=0.22 ps=2.1 pd=2.1
Xcomp_p out_b passed vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; same as the true output
Xcomp_n out_b passed vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 as=0.87 ad=0.87 ps=6.6 pd=6.6

* Crossing alignment
Xalign_ap out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4  ; weak, pulls the crossings together
Xalign_an out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xalign_bp out out_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xalign_bn out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
.ends pfd_driver
