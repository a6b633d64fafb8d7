* Ring oscillator

.subckt ring_vco vreg vdd vss gnd_filter vctrl band0 band1 band2 band3 iring vco wire_scale=1

* V-to-I
* A native device keeps the resistor's top about 0.1 V below vctrl, so the gain holds at
* 0.47 V, where a standard NMOS is still below threshold. 0.9 um is its longest bin at 10 um.
xvtoi vtoi_drain vctrl vtoi_source vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 57 kOhm sets about 17 uA/V and tracks the bias resistor over the corner
xrvtoi vtoi_source gnd_filter vss sky130_fd_pr__res_high_po w=0.35 l=60

* Sense mirror at vdd
* The native drain must sit above vctrl, so its current is read at vdd and folded down.
* At 80/1.5 um the diode runs near weak inversion and sits closer to vdd than a 40/2 um one,
* which leaves the native drain room at 1.71 V and 1.23 V. The gate area of 120 um2 a device
* keeps the node's settling near 8 ns, and 1.5 um keeps the copy close to linear.
xsense vtoi_drain vtoi_drain sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
xsense_copy copy_drain vtoi_drain sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=80 l=1.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

* Sense supply filter
* The native's drain follows the sense supply, and its output conductance and drain
* capacitance turn supply ripple into ring current. 1 kOhm and 77 pF put a pole near 2 MHz,
* which cuts 10 MHz ripple six times for about 30 mV of drop at the top of the window.
xr_sense_supply vdd sense_supply vss sky130_fd_pr__res_high_po w=1 l=1.9 $ 1 kOhm
xc_sense_supply0 vss sense_supply vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.5 pF, five make 77 pF
xc_sense_supply1 vss sense_supply vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.5 pF
xc_sense_supply2 vss sense_supply vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.5 pF
xc_sense_supply3 vss sense_supply vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.5 pF
xc_sense_supply4 vss sense_supply vss vss sky130_fd_pr__nfet_01v8 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58 $ 15.5 pF

* Copy cascode
* The copy's drain is held a fixed drop below the sense supply, so its channel-length
* modulation no longer turns ripple into ring current. The gate rides two diodes below the
* supply at about the sense diode's current density. The cascode is small because its
* drain junction and overlap couple the supply into the fold node.
xsense_cascode fold cascode_gate copy_drain sense_supply sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small drain, still 0.3 V over saturation
xcascode_top cascode_mid cascode_mid sense_supply sense_supply sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 2 uA, the sense diode's density
xcascode_bottom cascode_gate cascode_gate cascode_mid sense_supply sky130_fd_pr__pfet_01v8_lvt w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches xcascode_top
xr_cascode cascode_gate vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=114 $ 360 kOhm sets about 2 uA
xcascode_hold sense_supply cascode_gate sense_supply sense_supply sky130_fd_pr__pfet_01v8 w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1.7 pF holds the gate to the supply above 1 MHz

* 16/2 um with 8.7 kOhm below each: the fold's noise falls by the degeneration, and the
* sink still leaves 0.4 V of drain room at the iring node.
xfold_diode fold fold fold_source vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_fold_diode fold_source vss vss sky130_fd_pr__res_high_po w=1 l=25.5
xfold_sink iring fold fold_sink_source vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr_fold_sink fold_sink_source vss vss sky130_fd_pr__res_high_po w=1 l=25.5

* Current reference diode
* The bias sinks iring and the fold adds the V-to-I current. The diode and every feed device
* carry a source resistor that drops about 0.1 V, so their channel noise reaches the ring
* divided by the degeneration and the resistors' own noise stays below the shot noise of the
* feed. At 200/1 um the diode stays near weak inversion, so the feed keeps its drain room.
xreference iring iring reference_source vreg sky130_fd_pr__pfet_01v8_lvt w=200 l=1 nf=2 ad=29 as=58 pd=200.58 ps=401.16
xr_reference vreg reference_source vss sky130_fd_pr__res_high_po w=1 l=4.67

* Ring feed
* The base carries 23.8 units and the band bits add 1, 2, 4 and 8, so the current part of
* the band step is largest at the low codes, where the plate part is smallest. The switches
* drop under 10 mV. Each source resistor scales inversely with its device's width. The lengths
* allow for the kit's contact resistance, about 380 Ohm at 1 um width, which would otherwise
* leave the short base and diode resistors high and widen the band step.
xfeed ring_supply iring feed_source vreg sky130_fd_pr__pfet_01v8_lvt w=266.8 l=1 nf=3 ad=51.58 as=51.58 pd=356.89 ps=356.89 $ 23.8 units put band 0 below 0.776 GHz at ff
xr_feed vreg feed_source vss sky130_fd_pr__res_high_po w=1 l=3.21
xfeed_unit0 feed_drain0 iring unit_source0 vreg sky130_fd_pr__pfet_01v8_lvt w=11.23 l=1 ad=3.2567 as=3.2567 pd=23.04 ps=23.04
xr_unit0 vreg unit_source0 vss sky130_fd_pr__res_high_po w=1 l=102.85
xfeed_switch0 ring_supply band0_b feed_drain0 vreg sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed_unit1 feed_drain1 iring unit_source1 vreg sky130_fd_pr__pfet_01v8_lvt w=22.46 l=1 ad=6.5134 as=6.5134 pd=45.5 ps=45.5
xr_unit1 vreg unit_source1 vss sky130_fd_pr__res_high_po w=1 l=50.84
xfeed_switch1 ring_supply band1_b feed_drain1 vreg sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfeed_unit2 feed_drain2 iring unit_source2 vreg sky130_fd_pr__pfet_01v8_lvt w=44.92 l=1 ad=13.0268 as=13.0268 pd=90.42 ps=90.42
xr_unit2 vreg unit_source2 vss sky130_fd_pr__res_high_po w=1 l=24.83
xfeed_switch2 ring_supply band2_b feed_drain2 vreg sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xfeed_unit3 feed_drain3 iring unit_source3 vreg sky130_fd_pr__pfet_01v8_lvt w=89.84 l=1 ad=26.0536 as=26.0536 pd=180.26 ps=180.26
xr_unit3 vreg unit_source3 vss sky130_fd_pr__res_high_po w=1 l=11.83
xfeed_switch3 ring_supply band3_b feed_drain3 vreg sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Stage 1
* Minimum lengths for speed. These widths hold the supply node near 1.05 V at 1 GHz.
* Each 1.16 um plate (3.4 fF) is one band's share of capacitance, and the fixed plate is
* 1 um (2.6 fF). With the base current they keep every band step at most 6 % at ss, and the
* range is still wide enough for band 15 to reach 1.00 GHz at ss and band 0 0.80 GHz at ff
* with every wire load doubled.
xstage1_p ring1 ring3 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage1_n ring1 ring3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfixed1 ring1 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ small, so band 15 gains more than band 0
xplate1_0_0 ring1 plate1_0 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch1_0 plate1_0 band0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate1_2_0 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate1_2_1 ring1 plate1_2 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch1_2 plate1_2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xplate1_3_0 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate1_3_1 ring1 plate1_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch1_3 plate1_3 band3_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap1_p tap1 ring1 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap1_n tap1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 2
xstage2_p ring2 ring1 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage2_n ring2 ring1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfixed2 ring2 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ small, so band 15 gains more than band 0
xplate2_1_0 ring2 plate2_1 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch2_1 plate2_1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate2_2_0 ring2 plate2_2 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch2_2 plate2_2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate2_3_0 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate2_3_1 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate2_3_2 ring2 plate2_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch2_3 plate2_3 band3_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtap2_p tap2 ring2 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap2_n tap2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Stage 3
xstage3_p ring3 ring2 ring_supply vreg sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
xstage3_n ring3 ring2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
xfixed3 ring3 vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ small, so band 15 gains more than band 0
xplate3_1_0 ring3 plate3_1 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch3_1 plate3_1 band1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate3_2_0 ring3 plate3_2 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch3_2 plate3_2 band2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xplate3_3_0 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate3_3_1 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate3_3_2 ring3 plate3_3 sky130_fd_pr__cap_mim_m3_1 w=1.16 l=1.16
xplate_switch3_3 plate3_3 band3_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xtap3_p tap3 ring3 vreg vreg sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtap3_n tap3 ring3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Band bit inverters
xband_inverter0 band0 vss vss vdd vdd band0_b sky130_fd_sc_hd__inv_1
xband_inverter1 band1 vss vss vdd vdd band1_b sky130_fd_sc_hd__inv_1
xband_inverter2 band2 vss vss vdd vdd band2_b sky130_fd_sc_hd__inv_1
xband_inverter3 band3 vss vss vdd vdd band3_b sky130_fd_sc_hd__inv_1

* Crossing to vdd
* The taps swing from 0 to vreg, which leaves the vdd PMOS below threshold when high.
* The 1 um taps keep the crossing's load off the ring.
xcross_p cross tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross_n cross tap3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive_p vco cross vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrive_n vco cross vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Dummy crossings
* They give ring1 and ring2 the same load as ring3.
xdummy1_p dummy1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy1_n dummy1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy2_p dummy2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy2_n dummy2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads (estimates)
* Each is an assumed route length of metal1 times its capacitance to substrate in the kit's
* nominal Magic extraction rules (sky130A.tech, metal1: 25.78 aF/um2 of area and 40.57 aF/um
* of fringe an edge), which give 85 aF/um at the 0.14 um minimum width and 107 aF/um at 1 um.
* Coupling to neighbours is left out. wire_scale multiplies all six for a layout check.
cwire_ring1 ring1 vss {2f*wire_scale} $ 24 um at 0.14 um, to the stage, plates and tap
cwire_ring2 ring2 vss {2f*wire_scale} $ as ring1
cwire_ring3 ring3 vss {2f*wire_scale} $ as ring1
cwire_supply ring_supply vss {10f*wire_scale} $ 94 um at 1 um, the stages and feed switches
cwire_iring iring vss {5f*wire_scale} $ 59 um at 0.14 um, the bias to the feed's gates
cwire_vco vco vss {3f*wire_scale} $ 35 um at 0.14 um, the driver to the block's edge

.ends ring_vco
