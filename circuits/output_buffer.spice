* Serializer clock buffer

.subckt output_buffer vdd vss vco clk_out

* Input stage
xp1 vdd vco mid vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
xn1 mid vco vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Output stage
xp2 vdd mid clk_out vdd sky130_fd_pr__pfet_01v8 w=5.6 l=0.15 ad=1.624 as=1.624 pd=11.78 ps=11.78
xn2 clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18

* Wire load (estimate)
cwire_mid mid vss 1f

.ends output_buffer
