* Bang-bang phase sampler

.subckt bang_bang vdd vss ref_dly div trim0 trim1 trim2 trim3 trim4 trim5 early

* Trimmed reference path
* A higher code delays ref_dly, so early then needs a larger lead. One step is about 1.9 ps
* at tt.
Xref_delay vdd vss ref_dly ref_edge trim0 trim1 trim2 trim3 trim4 trim5 bang_bang_delay

* Matching divider path
* The divider sees the same bank held at the mid-code, so the two paths balance at code 32.
Xdiv_delay vdd vss div div_edge vss vss vss vss vss vdd bang_bang_delay

* Arbiter
* Each external input uses the same pin of its NAND, so neither side is favoured.
Xarbiter_ref vdd vss ref_edge div_wins_b ref_wins_b bang_bang_nand2
Xarbiter_div vdd vss div_edge ref_wins_b div_wins_b bang_bang_nand2

* Metastability filter
* Each output is driven from the other arbiter node, so it stays low until the two nodes are a
* threshold apart.
Xfilter_ref_p ref_decided ref_wins_b div_wins_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6  ; small, to load the arbiter lightly
Xfilter_ref_n ref_decided ref_wins_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xfilter_div_p div_decided div_wins_b ref_wins_b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xfilter_div_n div_decided div_wins_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.4 pd=1.4

* Decision window
* The window closes on the first falling input directly, two gates ahead of the arbiter's flip
* when the winning input falls first.
Xset_gate vdd vss ref_decided ref_edge div_edge set_b bang_bang_nand3
Xclear_gate vdd vss div_decided div_edge ref_edge clear_b bang_bang_nand3

* Hold latch
Xhold_set vdd vss set_b held_b held bang_bang_nand2
Xhold_clear vdd vss clear_b held held_b bang_bang_nand2
Xout_buffer vdd vss held_b early bang_bang_inverter

* Wire load estimates
Cwire_ref ref_edge vss 2f
Cwire_div div_edge vss 2f
Cwire_early early vss 5f
.ends bang_bang

.subckt bang_bang_delay vdd vss in out bit0 bit1 bit2 bit3 bit4 bit5

* Trim driver
Xdrive_p trim_node in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xdrive_n trim_node in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6  ; its on-resistance sets the trim step

* Bit inverters
Xinvert0 vdd vss bit0 bit0_b bang_bang_inverter
Xinvert1 vdd vss bit1 bit1_b bang_bang_inverter
Xinvert2 vdd vss bit2 bit2_b bang_bang_inverter
Xinvert3 vdd vss bit3 bit3_b bang_bang_inverter
Xinvert4 vdd vss bit4 bit4_b bang_bang_inverter
Xinvert5 vdd vss bit5 bit5_b bang_bang_inverter

* Binary load bank
* Each load is a gate whose channel terminals sit at 0 V when its bit is set and at vdd when
* it is clear, so the gate capacitance switches with no floating node.
Xload0 bit0_b trim_node bit0_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 as=0.12 ad=0.12 ps=1.4 pd=1.4  ; one unit, length sets the step
Xload1 bit1_b trim_node bit1_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 m=2 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xload2 bit2_b trim_node bit2_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 m=4 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xload3 bit3_b trim_node bit3_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 m=8 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xload4 bit4_b trim_node bit4_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 m=16 as=0.12 ad=0.12 ps=1.4 pd=1.4
Xload5 bit5_b trim_node bit5_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 m=32 as=0.12 ad=0.12 ps=1.4 pd=1.4

* Output sharpener
Xsharp_p out trim_node vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; restores the edge for the arbiter
Xsharp_n out trim_node vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends bang_bang_delay

.subckt bang_bang_nand2 vdd vss a b out
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6  ; strong pair for a short resolution time
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xna out a stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
.ends bang_bang_nand2

.subckt bang_bang_nand3 vdd vss a b c out
Xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6  ; light load on the input edges
Xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xna out a upper vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xnb upper b lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
Xnc lower c vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends bang_bang_nand3

.subckt bang_bang_inverter vdd vss in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.6 pd=4.6
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.6 pd=2.6
.ends bang_bang_inverter
