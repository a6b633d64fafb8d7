* Bias and reference

.subckt bias vdd vss enable fast_start icp iring ireg icmp vref_reg

* Enable inverter
xinv_p enable_b enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xinv_n enable_b enable vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Bandgap branches
* Each branch carries Vbe/R1 plus dVbe/R0, so the current is a bandgap voltage over a
* res_high_po resistance and Icp times any res_high_po resistor stays flat.
xpa na pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit, 2 um long for matching
xpb nb pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA unit
xr1a na vss vss sky130_fd_pr__res_high_po w=1 l=398.2 $ 3 % longer than xr1b so a cold rest point cannot hold
xr1b nb vss vss sky130_fd_pr__res_high_po w=1 l=386.5 $ about 126 kOhm, Vbe over it is the falling half
xr0 nb emitter8 vss sky130_fd_pr__res_high_po w=1 l=40.4 $ R1/R0 near 9.6 flattens vref_reg from -40 to 125 C
xq1 vss vss na sky130_fd_pr__pnp_05v5_W3p40L3p40 $ one unit
xq8_0 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ eight units give dVbe = VT ln 8
xq8_1 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_2 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_3 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_4 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_5 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_6 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit
xq8_7 vss vss emitter8 sky130_fd_pr__pnp_05v5_W3p40L3p40 $ unit

* Bandgap amplifier
* The inputs are low-threshold PMOS because the emitter nodes reach 0.85 V at -40 C and a
* standard PMOS pair would then leave the tail no headroom at 1.71 V.
xpt tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA tail
* About 1 uA from enable keeps the amplifier moving while the core current is still small.
xr_tail_aid enable tail vss sky130_fd_pr__res_xhigh_po w=0.69 l=158 $ 0.5 MOhm, about 1 uA
xp_in_a amp_mirror na tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide and long, weak inversion for low offset
xp_in_b amp_out nb tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xp_in_a
xn_load_a amp_mirror amp_mirror amp_ground vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ long for output resistance
xn_load_b amp_out amp_mirror amp_ground vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches xn_load_a
* The loads return through a switch because with enable low the input pair conducts from the
* raised mirror gate into the loads, and a gate pull-up alone then draws 90 uA.
xamp_switch amp_ground enable vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA with a few mV drop

* Mirror gate driver
* A second stage at the loads' current density keeps both pair drains at the same voltage,
* which removes the 2 to 4 mV systematic offset of a single stage driving the mirror gate.
* It runs at 20 uA so that the mirror gate pole sits near 7 MHz, well above the loop's
* unity gain, which the capacitor on the first stage holds near 1 MHz.
xdriver_0 pgate amp_out amp_ground vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ twice the load size at twice its current
xdriver_1 pgate amp_out amp_ground vss sky130_fd_pr__nfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ second half of the driver
xp_diode_0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units set the mirror at 20 uA
xp_diode_1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ second unit
xcomp vss amp_out vss vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 6 pF dominant pole

* Start-up
* The core also rests with no current at all. A weak pull-up raises sense until the 10 uA
* leg conducts, and sense lifts the driver gate through a follower meanwhile.
xsu_pull sense enable_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA
xsu_sense sense ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, trips once the leg conducts
* The follower draws through 200 kOhm so that it lifts the driver gate gently and the core
* current does not overshoot by 20 % when sense falls.
xr_kick vdd kick_supply vss sky130_fd_pr__res_xhigh_po w=0.69 l=63 $ 200 kOhm limits the kick
xsu_kick kick_supply sense amp_out vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ follower onto the driver gate
xsu_off sense enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* Shutdown
xoff_pgate pgate enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch
xoff_n10 ngate10 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xoff_n50 ngate50 enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xoff_vr vr_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xoff_amp amp_out enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
* Long switches on the filtered nodes keep their leakage through 1 MOhm below 0.1 mV at 125 C.
xoff_ring iring_gate enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 um long for low leakage
xoff_ref vref_reg enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 2 um long for low leakage

* 10 uA leg
xp10 ngate10 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xnd10 ngate10 ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NMOS unit, about 0.2 V overdrive

* Pump, regulator and comparator sinks
xicp_0 icp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units, 20 uA
xicp_1 icp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ second unit
xireg ireg ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA
xicmp icmp ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA

* 50 uA leg
* The diode runs at the full 50 uA so that it charges the 60 pF filter in under a microsecond.
xp50_0 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ five units, 50 uA
xp50_1 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xp50_2 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xp50_3 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xp50_4 ngate50 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xnd50_0 ngate50 ngate50 diode50_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units, same density as the sinks
xnd50_1 ngate50 ngate50 diode50_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xnd50_2 ngate50 ngate50 diode50_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xnd50_3 ngate50 ngate50 diode50_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xnd50_4 ngate50 ngate50 diode50_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xr_diode50 diode50_source vss vss sky130_fd_pr__res_high_po w=1 l=13.6 $ 5 kOhm, matches the sink

* Start-up boost of the 50 uA leg
* While fast_start is high another 100 uA and ten more diodes join at the same current
* density, so the filter charges three times as fast and the gate voltage stays put.
xfs_inv_p fast_start_b fast_start vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xfs_inv_n fast_start_b fast_start vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter
xfs_late_p fast_start_late fast_start_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
xfs_late_n fast_start_late fast_start_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum inverter

* Boost sources
* The boost sources are switched at their gates, which a transmission gate joins to pgate only
* while fast_start is high. A drain switch instead let the ten drains jump to vdd on release,
* and their gate-drain charge lifted pgate by 35 mV, so every output dipped by up to 19 %.
* The pull-up waits one inverter, so it never pulls on pgate through the closing gate. The
* PMOS in the drain is held on and keeps the drains at the level the boost was sized for.
xboost_gate_n pgate fast_start boost_gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, carries only gate charge
xboost_gate_p boost_gate fast_start_b pgate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
xboost_gate_off boost_gate fast_start_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cuts the boost within a few ns
xboost_p_0 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ten more units
xboost_p_1 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_2 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_3 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_4 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_5 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_6 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_7 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_8 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_9 boost_drain boost_gate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit
xboost_p_series ngate50 vss boost_drain vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ held on, its drop sets the boost current density as the start-up was trimmed
xboost_n_0 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ten more diodes
xboost_n_1 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_2 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_3 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_4 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_5 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_6 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_7 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_8 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xboost_n_9 ngate50 ngate50 boost_ground vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xr_boost_0 boost_ground boost_bottom vss sky130_fd_pr__res_high_po w=1 l=13.6 $ 5 kOhm, matches the diodes
xr_boost_1 boost_ground boost_bottom vss sky130_fd_pr__res_high_po w=1 l=13.6 $ second 5 kOhm for ten diodes
xboost_n_switch boost_bottom fast_start vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 32 um keeps its drop near 2 mV

* Ring current filter
* The gate sits near 0.9 V, where an NMOS switch alone is nearly off at -40 C, so the short
* is a transmission gate.
xrf_ring ngate50 iring_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm
xsw_ring ngate50 fast_start iring_gate vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um for enough drive at -40 C
xsw_ring_p iring_gate fast_start_b ngate50 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ low threshold, the gate sits near 0.9 V
xcf_ring_0 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF, four make 60 pF
xcf_ring_1 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF
xcf_ring_2 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF
xcf_ring_3 iring_gate vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF

* Ring sink
* The filter quiets the gate, so the sink's own noise is what reaches the ring. A 5 kOhm
* source resistor, 0.25 V at 50 uA, divides the sink's channel noise by its degeneration and
* leaves the resistor's own noise well below the sink's shot noise. The sink stays in
* saturation down to about 0.45 V.
xiring_0 iring iring_gate iring_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ five units, 50 uA
xiring_1 iring iring_gate iring_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xiring_2 iring iring_gate iring_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xiring_3 iring iring_gate iring_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xiring_4 iring iring_gate iring_source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xr_iring iring_source vss vss sky130_fd_pr__res_high_po w=1 l=13.6 $ 5 kOhm degeneration

* Regulator reference
* A replica diode and a follower at equal current density cancel Vgs, so the follower's
* output copies I times R3 from a low impedance and charges the filter within the start-up wait.
xpref vr_gate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit
xnrep vr_gate vr_gate vr_r3 vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um keeps its gate below 1.4 V at ss
xr3 vr_r3 vss vss sky130_fd_pr__res_high_po w=1 l=222.9 $ I times R3 is 0.70 V at tt
xnfol_0 vdd vr_gate vref_int vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same size and current as the replica
xfol_sink_0 vref_int ngate10 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, 10 uA

* Reference filter
xrf_ref vref_int vref_reg vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm
xsw_ref vref_int fast_start vref_reg vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um for enough drive at -40 C
xcf_ref_0 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF, four make 60 pF
xcf_ref_1 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF
xcf_ref_2 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF
xcf_ref_3 vref_reg vss sky130_fd_pr__cap_mim_m3_1 w=86.45 l=86.45 $ 15 pF

* Wire loads
* estimates for the routes to the pump, ring and regulator
cw_icp icp vss 20f
cw_iring iring vss 20f
cw_ireg ireg vss 10f
cw_icmp icmp vss 20f
cw_vref vref_reg vss 10f

.ends bias
