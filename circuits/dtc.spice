* Reference delay DTC

* Unit capacitor groups
.subckt dtc_cap1 top bottom
xc0 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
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

.subckt dtc_cap64 top bottom
x0 top bottom dtc_cap32
x1 top bottom dtc_cap32
.ends dtc_cap64

.subckt dtc_cap128 top bottom
x0 top bottom dtc_cap64
x1 top bottom dtc_cap64
.ends dtc_cap128

.subckt dtc_cap256 top bottom
x0 top bottom dtc_cap128
x1 top bottom dtc_cap128
.ends dtc_cap256

.subckt dtc_cap512 top bottom
x0 top bottom dtc_cap256
x1 top bottom dtc_cap256
.ends dtc_cap512

* Bit driver and switch
* The switch width is passed in as 0.75 um per unit capacitor, so every bit has the
* same switch R*C and the bank stays binary in both states.
.subckt dtc_bit vdd vss code plate wsw=0.75 nsw=1 wdrvn=0.42 wdrvp=0.84
xn_in code_b code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp_in code_b code vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn_drv gate code_b vss vss sky130_fd_pr__nfet_01v8 w={wdrvn} l=0.15 ad={0.29*wdrvn} as={0.29*wdrvn} pd={2*wdrvn+0.58} ps={2*wdrvn+0.58}
xp_drv gate code_b vdd vdd sky130_fd_pr__pfet_01v8 w={wdrvp} l=0.15 ad={0.29*wdrvp} as={0.29*wdrvp} pd={2*wdrvp+0.58} ps={2*wdrvp+0.58}
xn_switch plate gate vss vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={wsw+0.58*nsw+0.58} ps={wsw+0.58*nsw+0.58}
.ends dtc_bit

.subckt dtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly

* Reference buffer
xn_buffer1 ref_b ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_buffer1 ref_b ref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn_buffer2 drive ref_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=5.16 ps=5.16
xp_buffer2 drive ref_b vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=9.16 ps=9.16

* Delay inverter
* The NMOS sets the ramp slope and so the LSB. The PMOS recharges the whole bank
* within the reference's low half, since a ramp that starts short of vdd bends the curve.
xn_delay ramp drive vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15 ad=1.89 as=1.89 pd=13.6 ps=13.6
xp_delay ramp drive vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.9 as=13.9 pd=57.3 ps=57.3

* Sharpening inverter
xn_sharp ref_dly ramp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp_sharp ref_dly ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Switched bank
xbit0 vdd vss code0 plate0 dtc_bit wsw=0.75 nsw=1
xbit1 vdd vss code1 plate1 dtc_bit wsw=1.5 nsw=1
xbit2 vdd vss code2 plate2 dtc_bit wsw=3 nsw=1
xbit3 vdd vss code3 plate3 dtc_bit wsw=6 nsw=2
xbit4 vdd vss code4 plate4 dtc_bit wsw=12 nsw=4
xbit5 vdd vss code5 plate5 dtc_bit wsw=24 nsw=8
xbit6 vdd vss code6 plate6 dtc_bit wsw=48 nsw=16
xbit7 vdd vss code7 plate7 dtc_bit wsw=96 nsw=32 wdrvn=0.5 wdrvp=1
xbit8 vdd vss code8 plate8 dtc_bit wsw=192 nsw=64 wdrvn=1 wdrvp=2
xbit9 vdd vss code9 plate9 dtc_bit wsw=384 nsw=128 wdrvn=2 wdrvp=4

xcap0 ramp plate0 dtc_cap1
xcap1 ramp plate1 dtc_cap2
xcap2 ramp plate2 dtc_cap4
xcap3 ramp plate3 dtc_cap8
xcap4 ramp plate4 dtc_cap16
xcap5 ramp plate5 dtc_cap32
xcap6 ramp plate6 dtc_cap64
xcap7 ramp plate7 dtc_cap128
xcap8 ramp plate8 dtc_cap256
xcap9 ramp plate9 dtc_cap512

* Wire loads (estimates)
cwire_ramp ramp vss 40f
cwire_ref_dly ref_dly vss 2f
cwire_plate0 plate0 vss 0.2f
cwire_plate1 plate1 vss 0.4f
cwire_plate2 plate2 vss 0.8f
cwire_plate3 plate3 vss 1.6f
cwire_plate4 plate4 vss 3.2f
cwire_plate5 plate5 vss 6.4f
cwire_plate6 plate6 vss 12.8f
cwire_plate7 plate7 vss 25.6f
cwire_plate8 plate8 vss 51.2f
cwire_plate9 plate9 vss 102.4f

.ends dtc
