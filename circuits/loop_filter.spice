* Loop filter

.subckt loop_filter vctrl gnd_filter

* zero resistor
* 2.5 kOhm sets the zero with C1 at 255 kHz
xr vctrl zero gnd_filter sky130_fd_pr__res_high_po w=1.41 l=9.68

* C1, ten 25 pF plates
* 100 x 125 um each so that C1 reaches 250 pF as repeated units
xc1_0 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_1 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_2 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_3 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_4 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_5 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_6 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_7 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_8 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125
xc1_9 zero gnd_filter sky130_fd_pr__cap_mim_m3_1 w=100 l=125

* C2 ripple pole
* 11 pF puts b = C1/C2 near 23
xc2 vctrl gnd_filter sky130_fd_pr__cap_mim_m3_1 w=50 l=110

* wire load
* estimate for the route from the pump to the ring
cwire vctrl gnd_filter 30f

.ends loop_filter
