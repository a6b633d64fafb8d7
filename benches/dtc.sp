DTC delay versus code

* Supplies, the DTC's own for its power
vsupply vdd 0 {vdd}
vsupply_dtc vdd_dtc 0 {vdd}

* Reference through its on-chip driver
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
cwire_ref ref 0 5f

* Divider output and code register in lock
* div rises with ref_dly and falls 2 ns later, and the register's outputs change 0.3 ns after
* that, while the ramp rests low. The edge times follow the delay d0 + code*slope, which a
* first short run measures. The sources are written by `python3 benches/dtc_post.py sources`,
* which holds the code sequence.
.param d0=1.5n slope=3p
vdiv div_source 0 pwl(
+ 0 0
+ {1.9000e-09+d0+0*slope} 0  {2.0000e-09+d0+0*slope} {vdd}  {4.0000e-09+d0+0*slope} {vdd}  {4.1000e-09+d0+0*slope} 0
+ {2.1900e-08+d0+511*slope} 0  {2.2000e-08+d0+511*slope} {vdd}  {2.4000e-08+d0+511*slope} {vdd}  {2.4100e-08+d0+511*slope} 0
+ {4.1900e-08+d0+511*slope} 0  {4.2000e-08+d0+511*slope} {vdd}  {4.4000e-08+d0+511*slope} {vdd}  {4.4100e-08+d0+511*slope} 0
+ {6.1900e-08+d0+511*slope} 0  {6.2000e-08+d0+511*slope} {vdd}  {6.4000e-08+d0+511*slope} {vdd}  {6.4100e-08+d0+511*slope} 0
+ {8.1900e-08+d0+511*slope} 0  {8.2000e-08+d0+511*slope} {vdd}  {8.4000e-08+d0+511*slope} {vdd}  {8.4100e-08+d0+511*slope} 0
+ {1.0190e-07+d0+511*slope} 0  {1.0200e-07+d0+511*slope} {vdd}  {1.0400e-07+d0+511*slope} {vdd}  {1.0410e-07+d0+511*slope} 0
+ {1.2190e-07+d0+511*slope} 0  {1.2200e-07+d0+511*slope} {vdd}  {1.2400e-07+d0+511*slope} {vdd}  {1.2410e-07+d0+511*slope} 0
+ {1.4190e-07+d0+512*slope} 0  {1.4200e-07+d0+512*slope} {vdd}  {1.4400e-07+d0+512*slope} {vdd}  {1.4410e-07+d0+512*slope} 0
+ {1.6190e-07+d0+512*slope} 0  {1.6200e-07+d0+512*slope} {vdd}  {1.6400e-07+d0+512*slope} {vdd}  {1.6410e-07+d0+512*slope} 0
+ {1.8190e-07+d0+512*slope} 0  {1.8200e-07+d0+512*slope} {vdd}  {1.8400e-07+d0+512*slope} {vdd}  {1.8410e-07+d0+512*slope} 0
+ {2.0190e-07+d0+511*slope} 0  {2.0200e-07+d0+511*slope} {vdd}  {2.0400e-07+d0+511*slope} {vdd}  {2.0410e-07+d0+511*slope} 0
+ {2.2190e-07+d0+0*slope} 0  {2.2200e-07+d0+0*slope} {vdd}  {2.2400e-07+d0+0*slope} {vdd}  {2.2410e-07+d0+0*slope} 0
+ {2.4190e-07+d0+1*slope} 0  {2.4200e-07+d0+1*slope} {vdd}  {2.4400e-07+d0+1*slope} {vdd}  {2.4410e-07+d0+1*slope} 0
+ {2.6190e-07+d0+960*slope} 0  {2.6200e-07+d0+960*slope} {vdd}  {2.6400e-07+d0+960*slope} {vdd}  {2.6410e-07+d0+960*slope} 0
+ {2.8190e-07+d0+1022*slope} 0  {2.8200e-07+d0+1022*slope} {vdd}  {2.8400e-07+d0+1022*slope} {vdd}  {2.8410e-07+d0+1022*slope} 0
+ {3.0190e-07+d0+1023*slope} 0  {3.0200e-07+d0+1023*slope} {vdd}  {3.0400e-07+d0+1023*slope} {vdd}  {3.0410e-07+d0+1023*slope} 0
+ {3.2190e-07+d0+64*slope} 0  {3.2200e-07+d0+64*slope} {vdd}  {3.2400e-07+d0+64*slope} {vdd}  {3.2410e-07+d0+64*slope} 0
+ {3.4190e-07+d0+1*slope} 0  {3.4200e-07+d0+1*slope} {vdd}  {3.4400e-07+d0+1*slope} {vdd}  {3.4410e-07+d0+1*slope} 0
+ {3.6190e-07+d0+2*slope} 0  {3.6200e-07+d0+2*slope} {vdd}  {3.6400e-07+d0+2*slope} {vdd}  {3.6410e-07+d0+2*slope} 0
+ {3.8190e-07+d0+896*slope} 0  {3.8200e-07+d0+896*slope} {vdd}  {3.8400e-07+d0+896*slope} {vdd}  {3.8410e-07+d0+896*slope} 0
+ {4.0190e-07+d0+1021*slope} 0  {4.0200e-07+d0+1021*slope} {vdd}  {4.0400e-07+d0+1021*slope} {vdd}  {4.0410e-07+d0+1021*slope} 0
+ {4.2190e-07+d0+1022*slope} 0  {4.2200e-07+d0+1022*slope} {vdd}  {4.2400e-07+d0+1022*slope} {vdd}  {4.2410e-07+d0+1022*slope} 0
+ {4.4190e-07+d0+128*slope} 0  {4.4200e-07+d0+128*slope} {vdd}  {4.4400e-07+d0+128*slope} {vdd}  {4.4410e-07+d0+128*slope} 0
+ {4.6190e-07+d0+3*slope} 0  {4.6200e-07+d0+3*slope} {vdd}  {4.6400e-07+d0+3*slope} {vdd}  {4.6410e-07+d0+3*slope} 0
+ {4.8190e-07+d0+4*slope} 0  {4.8200e-07+d0+4*slope} {vdd}  {4.8400e-07+d0+4*slope} {vdd}  {4.8410e-07+d0+4*slope} 0
+ {5.0190e-07+d0+832*slope} 0  {5.0200e-07+d0+832*slope} {vdd}  {5.0400e-07+d0+832*slope} {vdd}  {5.0410e-07+d0+832*slope} 0
+ {5.2190e-07+d0+1019*slope} 0  {5.2200e-07+d0+1019*slope} {vdd}  {5.2400e-07+d0+1019*slope} {vdd}  {5.2410e-07+d0+1019*slope} 0
+ {5.4190e-07+d0+1020*slope} 0  {5.4200e-07+d0+1020*slope} {vdd}  {5.4400e-07+d0+1020*slope} {vdd}  {5.4410e-07+d0+1020*slope} 0
+ {5.6190e-07+d0+192*slope} 0  {5.6200e-07+d0+192*slope} {vdd}  {5.6400e-07+d0+192*slope} {vdd}  {5.6410e-07+d0+192*slope} 0
+ {5.8190e-07+d0+7*slope} 0  {5.8200e-07+d0+7*slope} {vdd}  {5.8400e-07+d0+7*slope} {vdd}  {5.8410e-07+d0+7*slope} 0
+ {6.0190e-07+d0+8*slope} 0  {6.0200e-07+d0+8*slope} {vdd}  {6.0400e-07+d0+8*slope} {vdd}  {6.0410e-07+d0+8*slope} 0
+ {6.2190e-07+d0+768*slope} 0  {6.2200e-07+d0+768*slope} {vdd}  {6.2400e-07+d0+768*slope} {vdd}  {6.2410e-07+d0+768*slope} 0
+ {6.4190e-07+d0+1015*slope} 0  {6.4200e-07+d0+1015*slope} {vdd}  {6.4400e-07+d0+1015*slope} {vdd}  {6.4410e-07+d0+1015*slope} 0
+ {6.6190e-07+d0+1016*slope} 0  {6.6200e-07+d0+1016*slope} {vdd}  {6.6400e-07+d0+1016*slope} {vdd}  {6.6410e-07+d0+1016*slope} 0
+ {6.8190e-07+d0+256*slope} 0  {6.8200e-07+d0+256*slope} {vdd}  {6.8400e-07+d0+256*slope} {vdd}  {6.8410e-07+d0+256*slope} 0
+ {7.0190e-07+d0+15*slope} 0  {7.0200e-07+d0+15*slope} {vdd}  {7.0400e-07+d0+15*slope} {vdd}  {7.0410e-07+d0+15*slope} 0
+ {7.2190e-07+d0+16*slope} 0  {7.2200e-07+d0+16*slope} {vdd}  {7.2400e-07+d0+16*slope} {vdd}  {7.2410e-07+d0+16*slope} 0
+ {7.4190e-07+d0+704*slope} 0  {7.4200e-07+d0+704*slope} {vdd}  {7.4400e-07+d0+704*slope} {vdd}  {7.4410e-07+d0+704*slope} 0
+ {7.6190e-07+d0+1007*slope} 0  {7.6200e-07+d0+1007*slope} {vdd}  {7.6400e-07+d0+1007*slope} {vdd}  {7.6410e-07+d0+1007*slope} 0
+ {7.8190e-07+d0+1008*slope} 0  {7.8200e-07+d0+1008*slope} {vdd}  {7.8400e-07+d0+1008*slope} {vdd}  {7.8410e-07+d0+1008*slope} 0
+ {8.0190e-07+d0+320*slope} 0  {8.0200e-07+d0+320*slope} {vdd}  {8.0400e-07+d0+320*slope} {vdd}  {8.0410e-07+d0+320*slope} 0
+ {8.2190e-07+d0+31*slope} 0  {8.2200e-07+d0+31*slope} {vdd}  {8.2400e-07+d0+31*slope} {vdd}  {8.2410e-07+d0+31*slope} 0
+ {8.4190e-07+d0+32*slope} 0  {8.4200e-07+d0+32*slope} {vdd}  {8.4400e-07+d0+32*slope} {vdd}  {8.4410e-07+d0+32*slope} 0
+ {8.6190e-07+d0+682*slope} 0  {8.6200e-07+d0+682*slope} {vdd}  {8.6400e-07+d0+682*slope} {vdd}  {8.6410e-07+d0+682*slope} 0
+ {8.8190e-07+d0+991*slope} 0  {8.8200e-07+d0+991*slope} {vdd}  {8.8400e-07+d0+991*slope} {vdd}  {8.8410e-07+d0+991*slope} 0
+ {9.0190e-07+d0+992*slope} 0  {9.0200e-07+d0+992*slope} {vdd}  {9.0400e-07+d0+992*slope} {vdd}  {9.0410e-07+d0+992*slope} 0
+ {9.2190e-07+d0+341*slope} 0  {9.2200e-07+d0+341*slope} {vdd}  {9.2400e-07+d0+341*slope} {vdd}  {9.2410e-07+d0+341*slope} 0
+ {9.4190e-07+d0+63*slope} 0  {9.4200e-07+d0+63*slope} {vdd}  {9.4400e-07+d0+63*slope} {vdd}  {9.4410e-07+d0+63*slope} 0
+ {9.6190e-07+d0+64*slope} 0  {9.6200e-07+d0+64*slope} {vdd}  {9.6400e-07+d0+64*slope} {vdd}  {9.6410e-07+d0+64*slope} 0
+ {9.8190e-07+d0+640*slope} 0  {9.8200e-07+d0+640*slope} {vdd}  {9.8400e-07+d0+640*slope} {vdd}  {9.8410e-07+d0+640*slope} 0
+ {1.0019e-06+d0+959*slope} 0  {1.0020e-06+d0+959*slope} {vdd}  {1.0040e-06+d0+959*slope} {vdd}  {1.0041e-06+d0+959*slope} 0
+ {1.0219e-06+d0+960*slope} 0  {1.0220e-06+d0+960*slope} {vdd}  {1.0240e-06+d0+960*slope} {vdd}  {1.0241e-06+d0+960*slope} 0
+ {1.0419e-06+d0+384*slope} 0  {1.0420e-06+d0+384*slope} {vdd}  {1.0440e-06+d0+384*slope} {vdd}  {1.0441e-06+d0+384*slope} 0
+ {1.0619e-06+d0+127*slope} 0  {1.0620e-06+d0+127*slope} {vdd}  {1.0640e-06+d0+127*slope} {vdd}  {1.0641e-06+d0+127*slope} 0
+ {1.0819e-06+d0+128*slope} 0  {1.0820e-06+d0+128*slope} {vdd}  {1.0840e-06+d0+128*slope} {vdd}  {1.0841e-06+d0+128*slope} 0
+ {1.1019e-06+d0+576*slope} 0  {1.1020e-06+d0+576*slope} {vdd}  {1.1040e-06+d0+576*slope} {vdd}  {1.1041e-06+d0+576*slope} 0
+ {1.1219e-06+d0+895*slope} 0  {1.1220e-06+d0+895*slope} {vdd}  {1.1240e-06+d0+895*slope} {vdd}  {1.1241e-06+d0+895*slope} 0
+ {1.1419e-06+d0+896*slope} 0  {1.1420e-06+d0+896*slope} {vdd}  {1.1440e-06+d0+896*slope} {vdd}  {1.1441e-06+d0+896*slope} 0
+ {1.1619e-06+d0+448*slope} 0  {1.1620e-06+d0+448*slope} {vdd}  {1.1640e-06+d0+448*slope} {vdd}  {1.1641e-06+d0+448*slope} 0
+ {1.1819e-06+d0+255*slope} 0  {1.1820e-06+d0+255*slope} {vdd}  {1.1840e-06+d0+255*slope} {vdd}  {1.1841e-06+d0+255*slope} 0
+ {1.2019e-06+d0+256*slope} 0  {1.2020e-06+d0+256*slope} {vdd}  {1.2040e-06+d0+256*slope} {vdd}  {1.2041e-06+d0+256*slope} 0
+ {1.2219e-06+d0+1023*slope} 0  {1.2220e-06+d0+1023*slope} {vdd}  {1.2240e-06+d0+1023*slope} {vdd}  {1.2241e-06+d0+1023*slope} 0
+ {1.2419e-06+d0+767*slope} 0  {1.2420e-06+d0+767*slope} {vdd}  {1.2440e-06+d0+767*slope} {vdd}  {1.2441e-06+d0+767*slope} 0
+ {1.2619e-06+d0+768*slope} 0  {1.2620e-06+d0+768*slope} {vdd}  {1.2640e-06+d0+768*slope} {vdd}  {1.2641e-06+d0+768*slope} 0
+ {1.2819e-06+d0+0*slope} 0  {1.2820e-06+d0+0*slope} {vdd}  {1.2840e-06+d0+0*slope} {vdd}  {1.2841e-06+d0+0*slope} 0
+ {1.3019e-06+d0+511*slope} 0  {1.3020e-06+d0+511*slope} {vdd}  {1.3040e-06+d0+511*slope} {vdd}  {1.3041e-06+d0+511*slope} 0
+ {1.3219e-06+d0+512*slope} 0  {1.3220e-06+d0+512*slope} {vdd}  {1.3240e-06+d0+512*slope} {vdd}  {1.3241e-06+d0+512*slope} 0
+ {1.3419e-06+d0+960*slope} 0  {1.3420e-06+d0+960*slope} {vdd}  {1.3440e-06+d0+960*slope} {vdd}  {1.3441e-06+d0+960*slope} 0)
vcode0 code_source0 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.2430e-07+d0+0*slope} 0  {2.2440e-07+d0+0*slope} {vdd}
+ {2.4430e-07+d0+1*slope} {vdd}  {2.4440e-07+d0+1*slope} 0
+ {2.8430e-07+d0+1022*slope} 0  {2.8440e-07+d0+1022*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.2430e-07+d0+64*slope} 0  {3.2440e-07+d0+64*slope} {vdd}
+ {3.4430e-07+d0+1*slope} {vdd}  {3.4440e-07+d0+1*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.0430e-07+d0+1021*slope} {vdd}  {4.0440e-07+d0+1021*slope} 0
+ {4.4430e-07+d0+128*slope} 0  {4.4440e-07+d0+128*slope} {vdd}
+ {4.6430e-07+d0+3*slope} {vdd}  {4.6440e-07+d0+3*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.2430e-07+d0+1019*slope} {vdd}  {5.2440e-07+d0+1019*slope} 0
+ {5.6430e-07+d0+192*slope} 0  {5.6440e-07+d0+192*slope} {vdd}
+ {5.8430e-07+d0+7*slope} {vdd}  {5.8440e-07+d0+7*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.4430e-07+d0+1015*slope} {vdd}  {6.4440e-07+d0+1015*slope} 0
+ {6.8430e-07+d0+256*slope} 0  {6.8440e-07+d0+256*slope} {vdd}
+ {7.0430e-07+d0+15*slope} {vdd}  {7.0440e-07+d0+15*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {7.6430e-07+d0+1007*slope} {vdd}  {7.6440e-07+d0+1007*slope} 0
+ {8.0430e-07+d0+320*slope} 0  {8.0440e-07+d0+320*slope} {vdd}
+ {8.2430e-07+d0+31*slope} {vdd}  {8.2440e-07+d0+31*slope} 0
+ {8.6430e-07+d0+682*slope} 0  {8.6440e-07+d0+682*slope} {vdd}
+ {8.8430e-07+d0+991*slope} {vdd}  {8.8440e-07+d0+991*slope} 0
+ {9.0430e-07+d0+992*slope} 0  {9.0440e-07+d0+992*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode1 code_source1 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.6430e-07+d0+960*slope} 0  {2.6440e-07+d0+960*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.4430e-07+d0+1*slope} 0  {3.4440e-07+d0+1*slope} {vdd}
+ {3.6430e-07+d0+2*slope} {vdd}  {3.6440e-07+d0+2*slope} 0
+ {4.0430e-07+d0+1021*slope} 0  {4.0440e-07+d0+1021*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {4.4430e-07+d0+128*slope} 0  {4.4440e-07+d0+128*slope} {vdd}
+ {4.6430e-07+d0+3*slope} {vdd}  {4.6440e-07+d0+3*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.2430e-07+d0+1019*slope} {vdd}  {5.2440e-07+d0+1019*slope} 0
+ {5.6430e-07+d0+192*slope} 0  {5.6440e-07+d0+192*slope} {vdd}
+ {5.8430e-07+d0+7*slope} {vdd}  {5.8440e-07+d0+7*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.4430e-07+d0+1015*slope} {vdd}  {6.4440e-07+d0+1015*slope} 0
+ {6.8430e-07+d0+256*slope} 0  {6.8440e-07+d0+256*slope} {vdd}
+ {7.0430e-07+d0+15*slope} {vdd}  {7.0440e-07+d0+15*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {7.6430e-07+d0+1007*slope} {vdd}  {7.6440e-07+d0+1007*slope} 0
+ {8.0430e-07+d0+320*slope} 0  {8.0440e-07+d0+320*slope} {vdd}
+ {8.2430e-07+d0+31*slope} {vdd}  {8.2440e-07+d0+31*slope} 0
+ {8.4430e-07+d0+32*slope} 0  {8.4440e-07+d0+32*slope} {vdd}
+ {8.8430e-07+d0+991*slope} {vdd}  {8.8440e-07+d0+991*slope} 0
+ {9.2430e-07+d0+341*slope} 0  {9.2440e-07+d0+341*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode2 code_source2 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.6430e-07+d0+960*slope} 0  {2.6440e-07+d0+960*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {4.6430e-07+d0+3*slope} 0  {4.6440e-07+d0+3*slope} {vdd}
+ {4.8430e-07+d0+4*slope} {vdd}  {4.8440e-07+d0+4*slope} 0
+ {5.2430e-07+d0+1019*slope} 0  {5.2440e-07+d0+1019*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {5.6430e-07+d0+192*slope} 0  {5.6440e-07+d0+192*slope} {vdd}
+ {5.8430e-07+d0+7*slope} {vdd}  {5.8440e-07+d0+7*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.4430e-07+d0+1015*slope} {vdd}  {6.4440e-07+d0+1015*slope} 0
+ {6.8430e-07+d0+256*slope} 0  {6.8440e-07+d0+256*slope} {vdd}
+ {7.0430e-07+d0+15*slope} {vdd}  {7.0440e-07+d0+15*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {7.6430e-07+d0+1007*slope} {vdd}  {7.6440e-07+d0+1007*slope} 0
+ {8.0430e-07+d0+320*slope} 0  {8.0440e-07+d0+320*slope} {vdd}
+ {8.2430e-07+d0+31*slope} {vdd}  {8.2440e-07+d0+31*slope} 0
+ {8.6430e-07+d0+682*slope} 0  {8.6440e-07+d0+682*slope} {vdd}
+ {8.8430e-07+d0+991*slope} {vdd}  {8.8440e-07+d0+991*slope} 0
+ {9.0430e-07+d0+992*slope} 0  {9.0440e-07+d0+992*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode3 code_source3 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.6430e-07+d0+960*slope} 0  {2.6440e-07+d0+960*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {5.8430e-07+d0+7*slope} 0  {5.8440e-07+d0+7*slope} {vdd}
+ {6.0430e-07+d0+8*slope} {vdd}  {6.0440e-07+d0+8*slope} 0
+ {6.4430e-07+d0+1015*slope} 0  {6.4440e-07+d0+1015*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {6.8430e-07+d0+256*slope} 0  {6.8440e-07+d0+256*slope} {vdd}
+ {7.0430e-07+d0+15*slope} {vdd}  {7.0440e-07+d0+15*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {7.6430e-07+d0+1007*slope} {vdd}  {7.6440e-07+d0+1007*slope} 0
+ {8.0430e-07+d0+320*slope} 0  {8.0440e-07+d0+320*slope} {vdd}
+ {8.2430e-07+d0+31*slope} {vdd}  {8.2440e-07+d0+31*slope} 0
+ {8.4430e-07+d0+32*slope} 0  {8.4440e-07+d0+32*slope} {vdd}
+ {8.8430e-07+d0+991*slope} {vdd}  {8.8440e-07+d0+991*slope} 0
+ {9.2430e-07+d0+341*slope} 0  {9.2440e-07+d0+341*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode4 code_source4 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.6430e-07+d0+960*slope} 0  {2.6440e-07+d0+960*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {7.0430e-07+d0+15*slope} 0  {7.0440e-07+d0+15*slope} {vdd}
+ {7.2430e-07+d0+16*slope} {vdd}  {7.2440e-07+d0+16*slope} 0
+ {7.6430e-07+d0+1007*slope} 0  {7.6440e-07+d0+1007*slope} {vdd}
+ {7.8430e-07+d0+1008*slope} {vdd}  {7.8440e-07+d0+1008*slope} 0
+ {8.0430e-07+d0+320*slope} 0  {8.0440e-07+d0+320*slope} {vdd}
+ {8.2430e-07+d0+31*slope} {vdd}  {8.2440e-07+d0+31*slope} 0
+ {8.6430e-07+d0+682*slope} 0  {8.6440e-07+d0+682*slope} {vdd}
+ {8.8430e-07+d0+991*slope} {vdd}  {8.8440e-07+d0+991*slope} 0
+ {9.0430e-07+d0+992*slope} 0  {9.0440e-07+d0+992*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode5 code_source5 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.6430e-07+d0+960*slope} 0  {2.6440e-07+d0+960*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {7.8430e-07+d0+1008*slope} {vdd}  {7.8440e-07+d0+1008*slope} 0
+ {8.2430e-07+d0+31*slope} 0  {8.2440e-07+d0+31*slope} {vdd}
+ {8.6430e-07+d0+682*slope} {vdd}  {8.6440e-07+d0+682*slope} 0
+ {8.8430e-07+d0+991*slope} 0  {8.8440e-07+d0+991*slope} {vdd}
+ {9.0430e-07+d0+992*slope} {vdd}  {9.0440e-07+d0+992*slope} 0
+ {9.2430e-07+d0+341*slope} 0  {9.2440e-07+d0+341*slope} {vdd}
+ {9.4430e-07+d0+63*slope} {vdd}  {9.4440e-07+d0+63*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0043e-06+d0+959*slope} {vdd}  {1.0044e-06+d0+959*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1643e-06+d0+448*slope} 0  {1.1644e-06+d0+448*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0)
vcode6 code_source6 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.4430e-07+d0+1*slope} 0  {2.4440e-07+d0+1*slope} {vdd}
+ {3.2430e-07+d0+64*slope} {vdd}  {3.2440e-07+d0+64*slope} 0
+ {3.8430e-07+d0+896*slope} 0  {3.8440e-07+d0+896*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {4.8430e-07+d0+4*slope} 0  {4.8440e-07+d0+4*slope} {vdd}
+ {5.6430e-07+d0+192*slope} {vdd}  {5.6440e-07+d0+192*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {7.2430e-07+d0+16*slope} 0  {7.2440e-07+d0+16*slope} {vdd}
+ {8.0430e-07+d0+320*slope} {vdd}  {8.0440e-07+d0+320*slope} 0
+ {8.6430e-07+d0+682*slope} 0  {8.6440e-07+d0+682*slope} {vdd}
+ {9.2430e-07+d0+341*slope} {vdd}  {9.2440e-07+d0+341*slope} 0
+ {9.4430e-07+d0+63*slope} 0  {9.4440e-07+d0+63*slope} {vdd}
+ {9.6430e-07+d0+64*slope} {vdd}  {9.6440e-07+d0+64*slope} 0
+ {1.0043e-06+d0+959*slope} 0  {1.0044e-06+d0+959*slope} {vdd}
+ {1.0243e-06+d0+960*slope} {vdd}  {1.0244e-06+d0+960*slope} 0
+ {1.0443e-06+d0+384*slope} 0  {1.0444e-06+d0+384*slope} {vdd}
+ {1.0643e-06+d0+127*slope} {vdd}  {1.0644e-06+d0+127*slope} 0
+ {1.0843e-06+d0+128*slope} 0  {1.0844e-06+d0+128*slope} {vdd}
+ {1.1243e-06+d0+895*slope} {vdd}  {1.1244e-06+d0+895*slope} 0
+ {1.1443e-06+d0+896*slope} 0  {1.1444e-06+d0+896*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0
+ {1.3243e-06+d0+512*slope} 0  {1.3244e-06+d0+512*slope} {vdd})
vcode7 code_source7 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.4430e-07+d0+1*slope} 0  {2.4440e-07+d0+1*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.6430e-07+d0+2*slope} 0  {3.6440e-07+d0+2*slope} {vdd}
+ {4.4430e-07+d0+128*slope} {vdd}  {4.4440e-07+d0+128*slope} 0
+ {5.0430e-07+d0+832*slope} 0  {5.0440e-07+d0+832*slope} {vdd}
+ {5.6430e-07+d0+192*slope} {vdd}  {5.6440e-07+d0+192*slope} 0
+ {6.2430e-07+d0+768*slope} 0  {6.2440e-07+d0+768*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {7.2430e-07+d0+16*slope} 0  {7.2440e-07+d0+16*slope} {vdd}
+ {7.8430e-07+d0+1008*slope} {vdd}  {7.8440e-07+d0+1008*slope} 0
+ {8.4430e-07+d0+32*slope} 0  {8.4440e-07+d0+32*slope} {vdd}
+ {9.0430e-07+d0+992*slope} {vdd}  {9.0440e-07+d0+992*slope} 0
+ {9.6430e-07+d0+64*slope} 0  {9.6440e-07+d0+64*slope} {vdd}
+ {1.0443e-06+d0+384*slope} {vdd}  {1.0444e-06+d0+384*slope} 0
+ {1.0643e-06+d0+127*slope} 0  {1.0644e-06+d0+127*slope} {vdd}
+ {1.0843e-06+d0+128*slope} {vdd}  {1.0844e-06+d0+128*slope} 0
+ {1.1243e-06+d0+895*slope} 0  {1.1244e-06+d0+895*slope} {vdd}
+ {1.1843e-06+d0+255*slope} {vdd}  {1.1844e-06+d0+255*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2443e-06+d0+767*slope} {vdd}  {1.2444e-06+d0+767*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0
+ {1.3243e-06+d0+512*slope} 0  {1.3244e-06+d0+512*slope} {vdd})
vcode8 code_source8 0 pwl(
+ 0 0
+ {4.3000e-09+d0+0*slope} 0  {4.4000e-09+d0+0*slope} {vdd}
+ {1.2430e-07+d0+511*slope} {vdd}  {1.2440e-07+d0+511*slope} 0
+ {1.8430e-07+d0+512*slope} 0  {1.8440e-07+d0+512*slope} {vdd}
+ {2.0430e-07+d0+511*slope} {vdd}  {2.0440e-07+d0+511*slope} 0
+ {2.4430e-07+d0+1*slope} 0  {2.4440e-07+d0+1*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.6430e-07+d0+2*slope} 0  {3.6440e-07+d0+2*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {4.8430e-07+d0+4*slope} 0  {4.8440e-07+d0+4*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {6.0430e-07+d0+8*slope} 0  {6.0440e-07+d0+8*slope} {vdd}
+ {6.8430e-07+d0+256*slope} {vdd}  {6.8440e-07+d0+256*slope} 0
+ {7.4430e-07+d0+704*slope} 0  {7.4440e-07+d0+704*slope} {vdd}
+ {8.0430e-07+d0+320*slope} {vdd}  {8.0440e-07+d0+320*slope} 0
+ {8.6430e-07+d0+682*slope} 0  {8.6440e-07+d0+682*slope} {vdd}
+ {9.2430e-07+d0+341*slope} {vdd}  {9.2440e-07+d0+341*slope} 0
+ {9.8430e-07+d0+640*slope} 0  {9.8440e-07+d0+640*slope} {vdd}
+ {1.0443e-06+d0+384*slope} {vdd}  {1.0444e-06+d0+384*slope} 0
+ {1.1043e-06+d0+576*slope} 0  {1.1044e-06+d0+576*slope} {vdd}
+ {1.1643e-06+d0+448*slope} {vdd}  {1.1644e-06+d0+448*slope} 0
+ {1.1843e-06+d0+255*slope} 0  {1.1844e-06+d0+255*slope} {vdd}
+ {1.2243e-06+d0+1023*slope} {vdd}  {1.2244e-06+d0+1023*slope} 0
+ {1.2443e-06+d0+767*slope} 0  {1.2444e-06+d0+767*slope} {vdd}
+ {1.2643e-06+d0+768*slope} {vdd}  {1.2644e-06+d0+768*slope} 0
+ {1.2843e-06+d0+0*slope} 0  {1.2844e-06+d0+0*slope} {vdd}
+ {1.3043e-06+d0+511*slope} {vdd}  {1.3044e-06+d0+511*slope} 0
+ {1.3243e-06+d0+512*slope} 0  {1.3244e-06+d0+512*slope} {vdd})
vcode9 code_source9 0 pwl(
+ 0 0
+ {1.2430e-07+d0+511*slope} 0  {1.2440e-07+d0+511*slope} {vdd}
+ {1.8430e-07+d0+512*slope} {vdd}  {1.8440e-07+d0+512*slope} 0
+ {2.4430e-07+d0+1*slope} 0  {2.4440e-07+d0+1*slope} {vdd}
+ {3.0430e-07+d0+1023*slope} {vdd}  {3.0440e-07+d0+1023*slope} 0
+ {3.6430e-07+d0+2*slope} 0  {3.6440e-07+d0+2*slope} {vdd}
+ {4.2430e-07+d0+1022*slope} {vdd}  {4.2440e-07+d0+1022*slope} 0
+ {4.8430e-07+d0+4*slope} 0  {4.8440e-07+d0+4*slope} {vdd}
+ {5.4430e-07+d0+1020*slope} {vdd}  {5.4440e-07+d0+1020*slope} 0
+ {6.0430e-07+d0+8*slope} 0  {6.0440e-07+d0+8*slope} {vdd}
+ {6.6430e-07+d0+1016*slope} {vdd}  {6.6440e-07+d0+1016*slope} 0
+ {7.2430e-07+d0+16*slope} 0  {7.2440e-07+d0+16*slope} {vdd}
+ {7.8430e-07+d0+1008*slope} {vdd}  {7.8440e-07+d0+1008*slope} 0
+ {8.4430e-07+d0+32*slope} 0  {8.4440e-07+d0+32*slope} {vdd}
+ {9.0430e-07+d0+992*slope} {vdd}  {9.0440e-07+d0+992*slope} 0
+ {9.6430e-07+d0+64*slope} 0  {9.6440e-07+d0+64*slope} {vdd}
+ {1.0243e-06+d0+960*slope} {vdd}  {1.0244e-06+d0+960*slope} 0
+ {1.0843e-06+d0+128*slope} 0  {1.0844e-06+d0+128*slope} {vdd}
+ {1.1443e-06+d0+896*slope} {vdd}  {1.1444e-06+d0+896*slope} 0
+ {1.2043e-06+d0+256*slope} 0  {1.2044e-06+d0+256*slope} {vdd}
+ {1.2643e-06+d0+768*slope} {vdd}  {1.2644e-06+d0+768*slope} 0
+ {1.3043e-06+d0+511*slope} 0  {1.3044e-06+d0+511*slope} {vdd})

xdiv_driver div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_1
xcode_driver0 code_source0 0 0 vdd vdd code0 sky130_fd_sc_hd__buf_1
xcode_driver1 code_source1 0 0 vdd vdd code1 sky130_fd_sc_hd__buf_1
xcode_driver2 code_source2 0 0 vdd vdd code2 sky130_fd_sc_hd__buf_1
xcode_driver3 code_source3 0 0 vdd vdd code3 sky130_fd_sc_hd__buf_1
xcode_driver4 code_source4 0 0 vdd vdd code4 sky130_fd_sc_hd__buf_1
xcode_driver5 code_source5 0 0 vdd vdd code5 sky130_fd_sc_hd__buf_1
xcode_driver6 code_source6 0 0 vdd vdd code6 sky130_fd_sc_hd__buf_1
xcode_driver7 code_source7 0 0 vdd vdd code7 sky130_fd_sc_hd__buf_1
xcode_driver8 code_source8 0 0 vdd vdd code8 sky130_fd_sc_hd__buf_1
xcode_driver9 code_source9 0 0 vdd vdd code9 sky130_fd_sc_hd__buf_1

* Device under test
xdtc vdd_dtc 0 ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly dtc

* Detector flop and sampler on ref_dly
xpfd_flop ref_dly vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
xsampler vdd 0 ref_dly div 0 0 0 0 0 vdd early bang_bang
cwire_ref_dly ref_dly 0 10f

.control
set num_threads=1

* Tighten the tolerance, since the default leaves a few ps of noise on each edge
option reltol=1e-4

* Time the first two edges, codes 0 and 511, for the divider and register timing
tran 10p 30n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply/2
meas tran first trig v(ref) val=$&half rise=1 targ v(ref_dly) val=$&half rise=1
meas tran second trig v(ref) val=$&half rise=2 targ v(ref_dly) val=$&half rise=2
let estimate = (second - first)/511
alterparam d0 = $&first
alterparam slope = $&estimate
echo "register timed for $&first s at code 0 and $&estimate s a code"
reset

* Run the sequence
* The run ends with the last reference cycle, so a slow DTC's last div fall is still inside it.
tran 10p 1361n 0 20p
meas tran supply find v(vdd) at=1n
let half = supply/2

* Write every edge after the first
echo "# edge delay div_fall plate9 ramp code0..code9" > dtc_edges.txt
let count = 68
let times = vector(count)
let i = 1
while i < count
  let start = 2n + i*20n - 1n
  let edge_time = -1
  let dly = -1
  let div_fall = -1
  meas tran edge_time when v(ref)=$&half rise=1 td=$&start
  meas tran dly trig v(ref) val=$&half rise=1 td=$&start targ v(ref_dly) val=$&half rise=1 td=$&start
  meas tran div_fall trig v(ref_dly) val=$&half rise=1 td=$&start targ v(div) val=$&half fall=1 td=$&start
  if dly < 0
    echo "error: no ref_dly edge at edge $&i"
    quit 1
  end
  if div_fall < 0
    echo "error: no div fall at edge $&i"
    quit 1
  end
  let times[i] = edge_time
  let before = edge_time - 0.3n
  meas tran plate find v(xdtc.plate9_0) at=$&before
  meas tran ramp find v(xdtc.ramp) at=$&before
  meas tran bit0 find v(code0) at=$&edge_time
  meas tran bit1 find v(code1) at=$&edge_time
  meas tran bit2 find v(code2) at=$&edge_time
  meas tran bit3 find v(code3) at=$&edge_time
  meas tran bit4 find v(code4) at=$&edge_time
  meas tran bit5 find v(code5) at=$&edge_time
  meas tran bit6 find v(code6) at=$&edge_time
  meas tran bit7 find v(code7) at=$&edge_time
  meas tran bit8 find v(code8) at=$&edge_time
  meas tran bit9 find v(code9) at=$&edge_time
  echo "$&i $&dly $&div_fall $&plate $&ramp $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7 $&bit8 $&bit9" >> dtc_edges.txt
  let i = i + 1
end

* Supply current at mid code, over two cycles of code 512
let from_time = times[7]
let to_time = times[9]
meas tran dtc_current avg i(vsupply_dtc) from=$&from_time to=$&to_time
echo "$&dtc_current $&supply" > dtc_supply.txt
.endc

.end
