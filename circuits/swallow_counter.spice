* Pulse-swallow counter

.subckt swallow_counter vdd vss pout vco s0 s1 s2 mc div

* Count prescaler cycles (Johnson, 00 10 11 01)
xcount_x pout count_y_b vss vss vdd vdd count_x sky130_fd_sc_hd__dfxtp_1
xcount_y pout count_x vss vss vdd vdd count_y sky130_fd_sc_hd__dfxtp_1
xcount_inv count_y vss vss vdd vdd count_y_b sky130_fd_sc_hd__inv_1

* Decode the first cycle
xfirst count_x count_y vss vss vdd vdd first sky130_fd_sc_hd__nor2_1

* Capture s at the terminal count
xswallow0 first s0 vss vss vdd vdd swallow0 sky130_fd_sc_hd__dfxtp_1
xswallow1 first s1 vss vss vdd vdd swallow1 sky130_fd_sc_hd__dfxtp_1
xswallow2 first s2 vss vss vdd vdd swallow2 sky130_fd_sc_hd__dfxtp_1

* Mode control
xmode_term swallow0 count_x count_y_b vss vss vdd vdd mode_term sky130_fd_sc_hd__a21o_1
xmode_sum swallow1 mode_term swallow0 first swallow2 vss vss vdd vdd mode_b sky130_fd_sc_hd__a221oi_1
xmode_inv mode_b vss vss vdd vdd mc sky130_fd_sc_hd__inv_1

* Retime to vco
xload pout vss vss vdd vdd load sky130_fd_sc_hd__inv_1
xretime vco first load vss vss vdd vdd div sky130_fd_sc_hd__edfxtp_1

* Wire loads (estimates)
cwire_first first vss 2f
cwire_mc mc vss 3f
cwire_load load vss 1f

.ends swallow_counter
