Accumulator co-simulation smoke test

.param vdd = 1.8
.param reference_period = 20n
.param div_high = 4.4n
.option method = trap

* Supply
vsupply vdd 0 {vdd}

* Divider clock through its driver
vdiv div_source 0 pulse(0 {vdd} 10n 100p 100p {div_high} {reference_period})
rdiv div_source div 1k
* Wire and gate load, estimate
cdiv div 0 20f

* Reset release between divider edges
vreset reset_source 0 pwl(0 0 35n 0 35.1n {vdd})
rreset reset_source rst_n 1k
* Wire and gate load, estimate
creset rst_n 0 20f

* Bridges into the logic
.model to_logic adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 10p fall_delay = 10p)
abridge_in [div rst_n] [div_logic rst_n_logic] to_logic

* Accumulator in Icarus, N = 18.25 stepped to 18.3125 at 205 ns
* The d_cosim delay stands for the registers' clock-to-output delay.
aaccumulator [div_logic rst_n_logic]
+ [s2_logic s1_logic s0_logic code9_logic code8_logic code7_logic code6_logic code5_logic
+  code4_logic code3_logic code2_logic code1_logic code0_logic] accumulator_model
.model accumulator_model d_cosim simulation = "ivlng" delay = 300p
+ sim_args = ["accumulator_cosim.vvp" "+n_int=18" "+frac=16384" "+gain=3372"
+ "+step_ps=205000" "+step_frac=20480"]

* Bridges back to analog
.model to_analog dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2}
+ t_rise = 100p t_fall = 100p)
abridge_out [s2_logic s1_logic s0_logic code9_logic code8_logic code7_logic code6_logic
+ code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic]
+ [s2 s1 s0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] to_analog

.control
set num_threads = 1
echo "running 22 divider cycles"
tran 10p 445n
echo "co-simulation finished"
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(div) v(rst_n) v(s2) v(s1) v(s0) v(code9) v(code8) v(code7) v(code6)
+ v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
quit
.endc

.end
