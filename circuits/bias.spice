* Bias and reference

.subckt bias vdd vss enable fast_start icp iring ireg icmp vref_reg

* Enable inverter
xinv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bandgap branches
* Each branch carries Vbe/R1 plus dVbe/R0, so the current is a bandgap voltage over a
* res_high_po resistance and Icp times any res_high_po resistor stays flat.
xpa na pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpb nb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xr1a na vss vss sky130_fd_pr__res_high_po w=1 l=398.2
xr1b nb vss vss sky130_fd_pr__res_high_po w=1 l=386.5
xr0 nb emitter8 vss sky130_fd_pr__res_high_po w=1 l=40.4
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_0 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_1 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_2 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_3 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_4 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_5 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_6 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq8_7 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Bandgap amplifier
* The inputs are low-threshold PMOS because the emitter nodes reach 0.85 V at -40 C and a
* standard PMOS pair would then leave the tail no headroom at 1.71 V.
xpt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp_in_b amp_mirror nb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xp_in_a pgate na tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xn_load_b amp_mirror amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn_load_a pgate amp_mirror vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* Dominant pole on the mirror gate
xcomp vdd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up
* The core also rests with no current at all. A weak pull-up raises sense until the 10 uA
* leg conducts, and sense pulls the mirror gate down meanwhile.
xsu_pull sense enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsu_sense sense ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsu_kick pgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu_off sense enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Shutdown
xoff_pgate pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_n10 ngate10 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_n50 ngate50 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_vr vr_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Long switches on the filtered nodes keep their leakage through 1 MOhm below 0.1 mV at 125 C.
xoff_ring iring_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff_ref vref_reg enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 10 uA leg
xp10 ngate10 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd10 ngate10 ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Pump, regulator and comparator sinks
xicp_0 icp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicp_1 icp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xireg ireg ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xicmp icmp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 50 uA leg
* The diode runs at the full 50 uA so that it charges the 60 pF filter in under a microsecond.
xp50_0 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp50_1 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp50_2 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp50_3 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp50_4 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd50_0 ngate50 ngate50 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd50_1 ngate50 ngate50 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd50_2 ngate50 ngate50 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd50_3 ngate50 ngate50 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd50_4 ngate50 ngate50 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Ring current filter
xrf_ring ngate50 iring_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xsw_ring ngate50 fast_start iring_gate vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf_ring_0 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ring_1 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ring_2 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ring_3 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45

* Ring sink
xiring_0 iring iring_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiring_1 iring iring_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiring_2 iring iring_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiring_3 iring iring_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xiring_4 iring iring_gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Regulator reference
* A replica diode and a follower at equal current density cancel Vgs, so the follower's
* output copies I times R3 from a low impedance and charges the filter within the start-up wait.
xpref vr_gate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnrep vr_gate vr_gate vr_r3 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr3 vr_r3 vss vss sky130_fd_pr__res_high_po w=1 l=226.1
xnfol_0 vdd vr_gate vref_int vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xnfol_1 vdd vr_gate vref_int vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol_sink_0 vref_int ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfol_sink_1 vref_int ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Reference filter
xrf_ref vref_int vref_reg vss sky130_fd_pr__res_xhigh_po w=0.69 l=317
xsw_ref vref_int fast_start vref_reg vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcf_ref_0 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ref_1 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ref_2 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45
xcf_ref_3 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45

* Wire loads
* estimates for the routes to the pump, ring and regulator
cw_icp icp vss 20f
cw_iring iring vss 20f
cw_ireg ireg vss 10f
cw_icmp icmp vss 20f
cw_vref vref_reg vss 10f

.ends bias
