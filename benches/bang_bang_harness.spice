* Bang-bang sampler harness

* Supply
vsupply vdd 0 {vdd}

* Reference and divider edges through kit buffers
* Each deck's control block moves the divider's delay, and its period, between runs, and may
* start both pulses earlier.
vref ref_source 0 pulse(0 {vdd} 2n 50p 50p 3n 10n)
vdiv div_source 0 pulse(0 {vdd} 2n 50p 50p 3n 10n)
xref_driver ref_source 0 0 vdd vdd ref_dly sky130_fd_sc_hd__buf_2
xdiv_driver div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
cwire_ref ref_dly 0 5f
cwire_div div 0 5f

* Detector flops on the same two nets
xpfd vdd 0 ref_dly div up up_b dn dn_b pfd
cup up 0 20f
cup_b up_b 0 20f
cdn dn 0 20f
cdn_b dn_b 0 20f

* Trim code through the logic's output drivers
vtrim0 trim_source0 0 0
vtrim1 trim_source1 0 0
vtrim2 trim_source2 0 0
vtrim3 trim_source3 0 0
vtrim4 trim_source4 0 0
vtrim5 trim_source5 0 {vdd}
xtrim_driver0 trim_source0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1
xtrim_driver1 trim_source1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
xtrim_driver2 trim_source2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
xtrim_driver3 trim_source3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
xtrim_driver4 trim_source4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
xtrim_driver5 trim_source5 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_1

* Sampler and the logic's capture flop
xsampler vdd 0 ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early bang_bang
xcapture ref_b early vdd 0 0 vdd vdd early_q sky130_fd_sc_hd__dfrtp_1
xcapture_clock ref_source 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_1
