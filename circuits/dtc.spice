* Reference delay DTC

* Unit capacitor groups
.subckt dtc_cap1 top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ smallest MIM the kit draws, about 9.5 fF
.ends dtc_cap1

.subckt dtc_cap2 top bottom
x0 top bottom dtc_cap1
x1 top bottom dtc_cap1
.ends dtc_cap2

.subckt dtc_cap4 top bottom
x0 top bottom dtc_cap2
x1 top bottom dtc_cap2
.ends dtc_cap4

.subckt dtc_cap8 top bottom
x0 top bottom dtc_cap4
x1 top bottom dtc_cap4
.ends dtc_cap8

.subckt dtc_cap16 top bottom
x0 top bottom dtc_cap8
x1 top bottom dtc_cap8
.ends dtc_cap16

.subckt dtc_cap32 top bottom
x0 top bottom dtc_cap16
x1 top bottom dtc_cap16
.ends dtc_cap32

* Bit driver
.subckt dtc_driver vdd vss code gate code_b driver_width=0.42 input_width=0.42
xn_input code_b code vss vss sky130_fd_pr__nfet_01v8 w={input_width} l=0.15 ad={0.29*input_width} as={0.29*input_width} pd={2*input_width+0.58} ps={2*input_width+0.58} $ drives the driver and the NMOS keepers
xp_input code_b code vdd vdd sky130_fd_pr__pfet_01v8 w={2*input_width} l=0.15 ad={0.58*input_width} as={0.58*input_width} pd={4*input_width+0.58} ps={4*input_width+0.58} $ twice the NMOS
xn_driver gate code_b vss vss sky130_fd_pr__nfet_01v8 w={driver_width} l=0.15 ad={0.29*driver_width} as={0.29*driver_width} pd={2*driver_width+0.58} ps={2*driver_width+0.58} $ switch gate within 1 % of its rail 0.6 ns after the code at ss
xp_driver gate code_b vdd vdd sky130_fd_pr__pfet_01v8 w={2*driver_width} l=0.15 ad={0.58*driver_width} as={0.58*driver_width} pd={4*driver_width+0.58} ps={4*driver_width+0.58} $ twice the NMOS
.ends dtc_driver

* Switch and plate keeper of one column
* Every device on a plate is sized per unit capacitor and multiplied by the column's units,
* with its junction areas and perimeters, so an off plate's load is exactly its share of the
* bank and the bit weights stay binary: per unit a 2x2 um capacitor, a 0.75 um switch and a
* keeper of two 0.42 um devices. Bits 5 to 9 are whole columns of 32 units, each with its own
* plate, switch and keeper drawn under it, and bits 0 to 4 are one shorter column each, so the
* plate's own wiring grows with the bit exactly as its devices do.
.subckt dtc_column vdd vss gate code_b plate ramp units=32
xn_switch plate gate vss vss sky130_fd_pr__nfet_01v8 w={0.75*units} l=0.15 ad={0.2175*units} as={0.2175*units} pd={2.08*units} ps={2.08*units} $ R*C 16 ps at ss

* Off plate keeper
* An off plate would otherwise float and drift with leakage over its whole off-time. The
* keeper is a transmission gate that joins the plate to the ramp over the whole swing, so the
* column's capacitors hold no charge of their own and the plate carries only its own small
* capacitance along with the ramp. An NMOS keeper alone lets go near the top of the
* recharge, at a point that follows the code-dependent level the ramp rested at.
xn_keeper plate code_b ramp vss sky130_fd_pr__nfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units} $ kit minimum per unit
xp_keeper plate gate ramp vdd sky130_fd_pr__pfet_01v8 w={0.42*units} l=0.15 ad={0.1218*units} as={0.1218*units} pd={1.42*units} ps={1.42*units} $ same width, conducts near the top
.ends dtc_column

.subckt dtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly

* Reference buffer
xn_buffer1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on ref
xp_buffer1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ balanced with the NMOS
xn_buffer2 drive ref_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ six times the first stage
xp_buffer2 drive ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ fast edge into the delay inverter

* Delay inverter
* The ramp must start from a full vdd, because a ramp that starts short of the rail by
* an amount that depends on the load bends the curve. The PMOS is sized to recharge the
* whole bank well within the reference's low half at ss. The discharge device is lvt
* because its larger overdrive makes its current follow vdd less, which is most of what the
* ramp's rise from a higher start gives back.
xn_delay ramp fall vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sets the slope, so that at ss the code changes before the reference falls
xp_delay ramp drive vdd vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 ad=20.9 as=20.9 pd=145 ps=145 $ ramp starts within 1 uV of vdd at ss

* Quiet supply for the sharpener
* The sharpener's threshold moved with vdd and set most of the DTC's supply sensitivity.
* Its first stage runs from a native follower whose gate is vdd through a 1.8 us filter, so
* a 10 MHz ripple reaches the threshold about 100 times weaker (estimate), while a slow
* supply change still passes and is trimmed with the gain. The follower's bias sets how fast
* quiet settles after each decision: with a 95 kOhm sink, the first edge after a large code
* change came 1.1 ps late at ss on the extracted layout, and a larger decoupling capacitor
* made it three times worse. 47.5 kOhm doubles the bias and takes that memory out.
xr_quiet vdd quiet_gate vss sky130_fd_pr__res_xhigh_po w=0.69 l=317 $ 1 MOhm
xc_quiet quiet_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF
xn_follower vdd quiet_gate quiet vss sky130_fd_pr__nfet_03v3_nvt w=40 l=0.9 ad=11.6 as=11.6 pd=80.6 ps=80.6 $ native, so quiet sits near 0.25 V below vdd
xc_decouple quiet vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds quiet through the trip
xr_sink quiet vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=15 $ 47.5 kOhm, the follower's bias

* Sharpening inverter
* The wide first stage drives only a minimum gate, which keeps the sharpener's delay from
* depending on the ramp's slope. Its NMOS sets the threshold, which must stay below 0.75 V
* at every corner, because the model's ramp noise deck holds the ramp there and needs
* the discharge on.
xn_sharp sharp_b ramp vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ threshold near 0.7 V
xp_sharp sharp_b ramp quiet quiet sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ wide, so the next gate is a small share of its load
xn_sharp2 sharp sharp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on the first stage
xp_sharp2 sharp sharp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced with the NMOS
xn_output ref_dly sharp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives a flop clock and 10 fF
xp_output ref_dly sharp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ rising edge near 70 ps at tt

* Discharge stop
* The delay NMOS turns off a few gates after ref_dly rises, so the ramp rests near 0.4 V
* rather than at ground and the recharge draws about a quarter less charge. The bank then
* switches on a ramp at rest, and the keepers even out the plates.
xn_late1 late_b ref_dly vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ light load on ref_dly
xp_late1 late_b ref_dly vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ balanced with the NMOS
xn_stop_drive stop_b drive stop_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xn_stop_late stop_mid late_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stacked pair
xp_stop_drive stop_b drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ releases stop_b
xp_stop_late stop_b late_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stops the discharge
xn_fall fall stop_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the delay NMOS off
xp_fall fall stop_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ starts the discharge

* Switched bank
* The falling ramp drags the switch and keeper gates through the devices' own capacitance, and
* a gate that follows a little makes its bit heavier. Each driver and input inverter from bit
* 3 up therefore drives 12 to 15 um of gate per um of NMOS, so the drag is the same small
* share in every bit. Those of bits 0 to 2 are at the kit's minimum and stiffer still.
xdriver0 vdd vss code0 gate0 code_b0 dtc_driver
xdriver1 vdd vss code1 gate1 code_b1 dtc_driver
xdriver2 vdd vss code2 gate2 code_b2 dtc_driver
xdriver3 vdd vss code3 gate3 code_b3 dtc_driver driver_width=0.75
xdriver4 vdd vss code4 gate4 code_b4 dtc_driver driver_width=1.5 input_width=0.75
xdriver5 vdd vss code5 gate5 code_b5 dtc_driver driver_width=3 input_width=1.5
xdriver6 vdd vss code6 gate6 code_b6 dtc_driver driver_width=6 input_width=3
xdriver7 vdd vss code7 gate7 code_b7 dtc_driver driver_width=12 input_width=6
xdriver8 vdd vss code8 gate8 code_b8 dtc_driver driver_width=24 input_width=12
xdriver9 vdd vss code9 gate9 code_b9 dtc_driver driver_width=48 input_width=24

xcolumn0_0 vdd vss gate0 code_b0 plate0_0 ramp dtc_column units=1
xcap0_0 plate0_0 ramp dtc_cap1
xcolumn1_0 vdd vss gate1 code_b1 plate1_0 ramp dtc_column units=2
xcap1_0 plate1_0 ramp dtc_cap2
xcolumn2_0 vdd vss gate2 code_b2 plate2_0 ramp dtc_column units=4
xcap2_0 plate2_0 ramp dtc_cap4
xcolumn3_0 vdd vss gate3 code_b3 plate3_0 ramp dtc_column units=8
xcap3_0 plate3_0 ramp dtc_cap8
xcolumn4_0 vdd vss gate4 code_b4 plate4_0 ramp dtc_column units=16
xcap4_0 plate4_0 ramp dtc_cap16
xcolumn5_0 vdd vss gate5 code_b5 plate5_0 ramp dtc_column units=32
xcap5_0 plate5_0 ramp dtc_cap32
xcolumn6_0 vdd vss gate6 code_b6 plate6_0 ramp dtc_column units=32
xcap6_0 plate6_0 ramp dtc_cap32
xcolumn6_1 vdd vss gate6 code_b6 plate6_1 ramp dtc_column units=32
xcap6_1 plate6_1 ramp dtc_cap32
xcolumn7_0 vdd vss gate7 code_b7 plate7_0 ramp dtc_column units=32
xcap7_0 plate7_0 ramp dtc_cap32
xcolumn7_1 vdd vss gate7 code_b7 plate7_1 ramp dtc_column units=32
xcap7_1 plate7_1 ramp dtc_cap32
xcolumn7_2 vdd vss gate7 code_b7 plate7_2 ramp dtc_column units=32
xcap7_2 plate7_2 ramp dtc_cap32
xcolumn7_3 vdd vss gate7 code_b7 plate7_3 ramp dtc_column units=32
xcap7_3 plate7_3 ramp dtc_cap32
xcolumn8_0 vdd vss gate8 code_b8 plate8_0 ramp dtc_column units=32
xcap8_0 plate8_0 ramp dtc_cap32
xcolumn8_1 vdd vss gate8 code_b8 plate8_1 ramp dtc_column units=32
xcap8_1 plate8_1 ramp dtc_cap32
xcolumn8_2 vdd vss gate8 code_b8 plate8_2 ramp dtc_column units=32
xcap8_2 plate8_2 ramp dtc_cap32
xcolumn8_3 vdd vss gate8 code_b8 plate8_3 ramp dtc_column units=32
xcap8_3 plate8_3 ramp dtc_cap32
xcolumn8_4 vdd vss gate8 code_b8 plate8_4 ramp dtc_column units=32
xcap8_4 plate8_4 ramp dtc_cap32
xcolumn8_5 vdd vss gate8 code_b8 plate8_5 ramp dtc_column units=32
xcap8_5 plate8_5 ramp dtc_cap32
xcolumn8_6 vdd vss gate8 code_b8 plate8_6 ramp dtc_column units=32
xcap8_6 plate8_6 ramp dtc_cap32
xcolumn8_7 vdd vss gate8 code_b8 plate8_7 ramp dtc_column units=32
xcap8_7 plate8_7 ramp dtc_cap32
xcolumn9_0 vdd vss gate9 code_b9 plate9_0 ramp dtc_column units=32
xcap9_0 plate9_0 ramp dtc_cap32
xcolumn9_1 vdd vss gate9 code_b9 plate9_1 ramp dtc_column units=32
xcap9_1 plate9_1 ramp dtc_cap32
xcolumn9_2 vdd vss gate9 code_b9 plate9_2 ramp dtc_column units=32
xcap9_2 plate9_2 ramp dtc_cap32
xcolumn9_3 vdd vss gate9 code_b9 plate9_3 ramp dtc_column units=32
xcap9_3 plate9_3 ramp dtc_cap32
xcolumn9_4 vdd vss gate9 code_b9 plate9_4 ramp dtc_column units=32
xcap9_4 plate9_4 ramp dtc_cap32
xcolumn9_5 vdd vss gate9 code_b9 plate9_5 ramp dtc_column units=32
xcap9_5 plate9_5 ramp dtc_cap32
xcolumn9_6 vdd vss gate9 code_b9 plate9_6 ramp dtc_column units=32
xcap9_6 plate9_6 ramp dtc_cap32
xcolumn9_7 vdd vss gate9 code_b9 plate9_7 ramp dtc_column units=32
xcap9_7 plate9_7 ramp dtc_cap32
xcolumn9_8 vdd vss gate9 code_b9 plate9_8 ramp dtc_column units=32
xcap9_8 plate9_8 ramp dtc_cap32
xcolumn9_9 vdd vss gate9 code_b9 plate9_9 ramp dtc_column units=32
xcap9_9 plate9_9 ramp dtc_cap32
xcolumn9_10 vdd vss gate9 code_b9 plate9_10 ramp dtc_column units=32
xcap9_10 plate9_10 ramp dtc_cap32
xcolumn9_11 vdd vss gate9 code_b9 plate9_11 ramp dtc_column units=32
xcap9_11 plate9_11 ramp dtc_cap32
xcolumn9_12 vdd vss gate9 code_b9 plate9_12 ramp dtc_column units=32
xcap9_12 plate9_12 ramp dtc_cap32
xcolumn9_13 vdd vss gate9 code_b9 plate9_13 ramp dtc_column units=32
xcap9_13 plate9_13 ramp dtc_cap32
xcolumn9_14 vdd vss gate9 code_b9 plate9_14 ramp dtc_column units=32
xcap9_14 plate9_14 ramp dtc_cap32
xcolumn9_15 vdd vss gate9 code_b9 plate9_15 ramp dtc_column units=32
xcap9_15 plate9_15 ramp dtc_cap32

* Fixed load
* These 64 units, with the keepers' own load and the ramp's own wiring, slow the fastest
* ramp, at code 0, into the range where the sharpener's delay grows linearly with the load.
* More units bend the curve less but delay the last code at ss towards the code change.
xcap_base0 vss ramp dtc_cap32
xcap_base1 vss ramp dtc_cap32

.ends dtc
