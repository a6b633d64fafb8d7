* Synthesiser core

.subckt pll_core vdd vss ref enable fast_start preset band0 band1 band2 band3
+ trim0 trim1 trim2 trim3 trim4 trim5 s0 s1 s2
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ ref_dly div early vctrl_low vctrl_high vco clk_out

* bias and ring supply
xbias vdd vss enable fast_start icp iring ireg icmp vref_reg bias
xregulator vdd vss enable vref_reg ireg vreg regulator

* reference path
xdtc vdd vss ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly dtc
xpfd vdd vss ref_dly div up up_b dn dn_b pfd
xbang_bang vdd vss ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early bang_bang

* pump and filter
xcharge_pump vdd vss up up_b dn dn_b preset icp icmp vctrl vctrl_low vctrl_high charge_pump
xloop_filter vctrl gnd_filter loop_filter

* oscillator
xring_vco vreg vdd vss gnd_filter vctrl band0 band1 band2 band3 iring vco ring_vco

* feedback divider
xprescaler vdd vss vco mc pout prescaler
xswallow_counter vdd vss pout vco s0 s1 s2 mc div swallow_counter

* output
xoutput_buffer vdd vss vco clk_out output_buffer

* filter ground joint
* estimate of the one strap where the filter and V-to-I return meets vss
rgnd_filter gnd_filter vss 0.5

.ends pll_core
