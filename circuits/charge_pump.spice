* Charge pump

.subckt charge_pump vdd vss up up_b dn dn_b preset icp icmp vctrl vctrl_low vctrl_high

* Reference mirror
* Every current below is a whole number of 10 uA units of these two cells, so the ratios hold
* at every corner.
Xref_diode_0 icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; two units take the 20 uA bias sink
Xref_diode_1 icp icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xnbias_feed nbias icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6
Xnbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; NMOS unit, 10 uA

* Main up source, 50 units
Xup_source_0 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; 50 units for 487 uA, the diode's larger drop costs 2 %
Xup_source_1 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_2 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_3 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_4 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_5 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_6 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_7 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_8 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_9 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_10 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_11 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_12 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_13 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_14 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_15 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_16 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_17 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_18 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_19 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_20 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_21 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_22 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_23 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_24 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_25 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_26 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_27 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_28 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_29 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_30 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_31 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_32 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_33 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_34 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_35 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_36 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_37 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_38 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_39 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_40 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_41 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_42 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_43 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_44 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_45 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_46 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_47 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_48 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xup_source_49 up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit

* Main down source, 50 units
Xdn_source_0 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; gate set by the replica loop
Xdn_source_1 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_2 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_3 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_4 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_5 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_6 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_7 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_8 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_9 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_10 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_11 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_12 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_13 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_14 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_15 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_16 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_17 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_18 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_19 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_20 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_21 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_22 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_23 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_24 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_25 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_26 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_27 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_28 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_29 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_30 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_31 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_32 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_33 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_34 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_35 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_36 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_37 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_38 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_39 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_40 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_41 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_42 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_43 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_44 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_45 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_46 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_47 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_48 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xdn_source_49 dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit

* Steering switches
* The idle current is steered into the buffer node, which follows vctrl, so the source drains
* hold their level and no charge is shared when a switch closes.
Xup_switch up_drain up_on_b vctrl vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; 60 mV at 490 uA and vctrl 1.3 V
Xup_park up_drain up_park_b buffer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; same as the switch it replaces
Xdn_switch dn_drain dn_on vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; 120 mV at 490 uA and vctrl 0.85 V
Xdn_park dn_drain dn_park buffer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; same as the switch it replaces

* Buffer source and sink
* A parked source draws its whole current from the buffer while the other one is on. The
* buffer source and sink switch in together with the main switches and return that current,
* so the buffer holds its level on pulses of any length. When idle they spill into
* each other on a node held at vctrl, so their drains are at the buffer level when they switch.
* Their drains swing to a rail while the spill node is one-sided, so each takes its gate
* through its own low-pass to keep that kick off the main mirror gates.
Xsource_filter icp source_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.8  ; 50 kOhm into the 3 pF gate
Xsink_filter ngate sink_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.8  ; 50 kOhm
Xsink_hold sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 2 pF beside the 1 pF gate
Xbuffer_source source_drain source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=1 nf=50 as=116 ad=116 ps=830 pd=830  ; equal to the up source, needs only a few percent
Xbuffer_sink sink_drain sink_gate vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 as=29 ad=29 ps=230 pd=230  ; equal to the down source
Xsource_on source_drain source_on_b buffer vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; same as the main switches
Xsource_idle source_drain source_idle_b spill vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 m=7 as=1.74 ad=1.74 ps=12.6 pd=12.6
Xsink_on sink_drain sink_on buffer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xsink_idle sink_drain sink_idle spill vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=7 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xspill_amp vdd vss vctrl spill spill icp nbias charge_pump_amplifier

* Switch drive with preset
* Preset parks both sources on the buffer instead of cutting their gates, so the mirrors stay
* settled and the pump is ready the moment preset falls.
Xpreset_inv vdd vss preset preset_b charge_pump_inverter
Xup_on_gate vdd vss up preset_b up_on_b charge_pump_nand
Xup_park_gate vdd vss up_b preset up_park_b charge_pump_nor
Xdn_on_gate vdd vss dn_b preset dn_on charge_pump_nor
Xdn_park_gate vdd vss dn preset_b dn_park charge_pump_nand

* Buffer source and sink drive
* Their own gates leave the main switches' edges as they were, which a doubled load slowed
* enough to raise the gain near zero error by a tenth.
Xsource_on_gate vdd vss up preset_b source_on_b charge_pump_nand
Xsource_idle_gate vdd vss up_b preset source_idle_b charge_pump_nor
Xsink_on_gate vdd vss dn_b preset sink_on charge_pump_nor
Xsink_idle_gate vdd vss dn preset_b sink_idle charge_pump_nand

* Replica branch, one seventh
Xrep_up_source_0 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; seven units, 70 uA
Xrep_up_source_1 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_source_2 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_source_3 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_source_4 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_source_5 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_source_6 rep_up_drain icp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; unit
Xrep_up_switch rep_up_drain vss replica vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6  ; one unit of the main switch
Xrep_dn_switch rep_dn_drain vdd replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; one unit of the main switch
Xrep_dn_source_0 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; seven units
Xrep_dn_source_1 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xrep_dn_source_2 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xrep_dn_source_3 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xrep_dn_source_4 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xrep_dn_source_5 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit
Xrep_dn_source_6 rep_dn_drain ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; unit

* Replica loop
* The amplifier and the replica's down source form a two-stage loop, so the Miller capacitor
* across the second stage sets its bandwidth near 10 MHz.
* The loop follows vctrl through a 100 ns low-pass. A long pulse moves vctrl by up to 40 mV/ns,
* which the loop cannot follow, and its slewing raised the down current by up to a half during
* and after the pulse.
Xmatch_filter vctrl vctrl_slow vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.8  ; 50 kOhm
Xmatch_hold vctrl_slow vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 2 pF
Xmatch_amp vdd vss replica vctrl_slow ngate icp nbias charge_pump_amplifier
Xmatch_comp ngate replica sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 2 pF Miller capacitor

* Buffer follower
Xbuffer_amp vdd vss vctrl buffer buffer icp nbias charge_pump_amplifier
Xbuffer_cap buffer vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 2 pF, absorbs one-sided pulses

* Preset divider
* The divider draws current only during preset. Its 1 kOhm source adds little to the filter's
* own 2.5 kOhm, so the 260 pF settles to 5 mV in about 5 us. It is switched at the top, so the
* tap rests at ground and the low-threshold pass device is reverse biased while preset is low.
Xpreset_enable preset_head preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 as=11.6 ad=11.6 ps=80.6 pd=80.6  ; 60 Ohm, counted in the upper leg
Xpreset_top preset_head preset_tap vss sky130_fd_pr__res_high_po w=2 l=11  ; tap at 0.473 of vdd
Xpreset_bottom preset_tap vss vss sky130_fd_pr__res_high_po w=2 l=10.2

* Preset pass, T-switch
* The middle of the pass is held at the buffer level while preset is low, so the switch next
* to vctrl sees almost no voltage and its low-threshold PMOS does not leak into the filter.
Xpass_outer_n preset_tap preset pass_middle vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.6 pd=40.6  ; 150 Ohm with the PMOS at 0.85 V
Xpass_outer_p preset_tap preset_b pass_middle vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.6 pd=40.6  ; low threshold conducts at 0.85 V
Xpass_inner_n pass_middle preset vctrl vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 as=5.8 ad=5.8 ps=40.6 pd=40.6
Xpass_inner_p pass_middle preset_b vctrl vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.6 pd=40.6
Xpass_hold_n pass_middle preset_b buffer vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6  ; carries only leakage
Xpass_hold_p pass_middle preset buffer vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.6 pd=2.6

* Window thresholds
* The taps sit at 0.694 and 0.248 of vdd (1.25 and 0.45 V at 1.8 V), so the window follows the
* pump's own headroom, which also scales with vdd.
Xwindow_top vdd threshold_high vss sky130_fd_pr__res_xhigh_po w=0.69 l=19  ; 200 kOhm in all, 9 uA
Xwindow_mid threshold_high threshold_low vss sky130_fd_pr__res_xhigh_po w=0.69 l=28
Xwindow_bottom threshold_low vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=15.5

* Window comparator bias
Xcmp_diode icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; takes the 10 uA bias sink
Xcmp_nfeed cmp_nbias icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6
Xcmp_ndiode cmp_nbias cmp_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6

* Low comparator, PMOS pair
Xlow_tail low_tail icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; one PMOS unit
Xlow_in_p low_mirror threshold_low low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6  ; low threshold keeps the tail saturated at 0.45 V
Xlow_in_n low_out vctrl low_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
Xlow_load_d low_mirror low_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xlow_load_m low_out low_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xlow_gain low_stage low_out vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; twice the mirror, so it trips at balance
Xlow_gain_load low_stage icmp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.6 pd=16.6
Xlow_drive vdd vss low_stage vctrl_low charge_pump_inverter

* High comparator, NMOS pair
Xhigh_tail high_tail cmp_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; one NMOS unit
Xhigh_in_p high_mirror vctrl high_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6  ; wide for low offset
Xhigh_in_n high_out threshold_high high_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
Xhigh_load_d high_mirror high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6  ; low threshold leaves the pair drain room at 1.25 V
Xhigh_load_m high_out high_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
Xhigh_gain high_stage high_out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.6 pd=8.6  ; twice the mirror, so it trips at balance
Xhigh_gain_load high_stage cmp_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xhigh_drive vdd vss high_stage vctrl_high charge_pump_inverter

* Wire load estimates
Cwire_vctrl vctrl vss 20f
Cwire_buffer buffer vss 10f
Cwire_up up_drain vss 10f
Cwire_dn dn_drain vss 10f
Cwire_source source_drain vss 10f
Cwire_sink sink_drain vss 10f
Cwire_spill spill vss 5f
Cwire_ngate ngate vss 10f
.ends charge_pump

.subckt charge_pump_amplifier vdd vss inp inn out pbias nbias

* PMOS pair, low inputs
Xp_tail p_tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 m=2 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; 20 uA
Xp_in_p p_mirror inp p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6  ; low threshold lets the pair work up to 0.95 V at 1.71 V
Xp_in_n out inn p_tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
Xp_load_d p_mirror p_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xp_load_m out p_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.6 pd=4.6

* NMOS pair, high inputs
Xn_tail n_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; 20 uA
Xn_in_p n_mirror inp n_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
Xn_in_n out inn n_tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 as=2.9 ad=2.9 ps=20.6 pd=20.6
Xn_load_d n_mirror n_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6  ; low threshold keeps the pair saturated at 1.3 V
Xn_load_m out n_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.6 pd=8.6
.ends charge_pump_amplifier

.subckt charge_pump_inverter vdd vss in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends charge_pump_inverter

.subckt charge_pump_nand vdd vss a b out
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6
Xna out a stack vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6  ; fast edge on the data input
Xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.6 pd=8.6
.ends charge_pump_nand

.subckt charge_pump_nor vdd vss a b out
Xpa out a stack vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6  ; matches the NAND pull-down
Xpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
.ends charge_pump_nor
