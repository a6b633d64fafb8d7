* Pulse-swallow counter

.subckt swallow_counter vdd vss pout vco s0 s1 s2 mc div

* Count prescaler cycles (Johnson, 00 10 11 01)
xcount_x pout count_y_b vss vss vdd vdd count_x sky130_fd_sc_hd__dfxtp_1
xcount_y pout count_x vss vss vdd vdd count_y sky130_fd_sc_hd__dfxtp_1
xcount_inv count_y vss vss vdd vdd count_y_b sky130_fd_sc_hd__inv_1

* Decode the first cycle
xfirst count_x count_y vss vss vdd vdd first sky130_fd_sc_hd__nor2_1

* Capture s at the terminal count
* Only one Johnson bit changes at a time, so first is free of glitches and can
* clock the register.
xswallow0 first s0 vss vss vdd vdd swallow0 sky130_fd_sc_hd__dfxtp_1
xswallow1 first s1 vss vss vdd vdd swallow1 sky130_fd_sc_hd__dfxtp_1
xswallow2 first s2 vss vss vdd vdd swallow2 sky130_fd_sc_hd__dfxtp_1

* Mode control, mc = 1 while the cycle count is below S
* Codes 5 to 7 act as 4.
xmode_term swallow0 count_x count_y_b vss vss vdd vdd mode_term sky130_fd_sc_hd__a21o_1
xmode_sum swallow1 mode_term swallow0 first swallow2 vss vss vdd vdd mode_b sky130_fd_sc_hd__a221oi_1
xmode_inv mode_b vss vss vdd vdd mc sky130_fd_sc_hd__inv_1

* Retime to vco
* The flop loads first only while pout is low, which is three vco edges after
* the terminal count. first can settle later than the next vco edge at ss, and
* sampling it there would move div by a whole period.
xload pout vss vss vdd vdd load sky130_fd_sc_hd__inv_1
xretime vco first load vss vss vdd vdd retimed sky130_fd_sc_hd__edfxtp_1

* End div two vco periods after it rises
* Keep div short because the DTC code loads on its falling edge and must land
* before ref falls. A prescaler cycle of high time is too late at ss.
xdelay1 vco retimed vss vss vdd vdd delayed1 sky130_fd_sc_hd__dfxtp_1
xdelay2 vco delayed1 vss vss vdd vdd delayed2 sky130_fd_sc_hd__dfxtp_1
xpulse delayed2 retimed vss vss vdd vdd div sky130_fd_sc_hd__and2b_2

* Wire loads (estimates)
cwire_first first vss 2f
cwire_mc mc vss 3f
cwire_load load vss 1f
cwire_retimed retimed vss 2f

.ends swallow_counter
