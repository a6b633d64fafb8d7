* Serializer clock buffer

.subckt output_buffer vdd vss vco clk_out

* Input stage
xp1 vdd vco mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout of four into the output stage
xn1 mid vco vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF on the ring output

* Output stage
xp2 vdd mid clk_out vdd sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 65 ps rise into 42 fF at ss
xn2 clk_out mid vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 55 ps fall into 42 fF at ss

* Wire load (estimate)
cwire_mid mid vss 1f

.ends output_buffer
