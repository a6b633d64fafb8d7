DTC delay versus code

* Supply
vsupply vdd 0 {vdd}

* Reference through its on-chip driver
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
cwire_ref ref 0 5f

* Code register stand-in
* Each code changes 7.5 ns after its reference edge, once ref_dly has risen and the ramp
* rests low, and the bank settles before the reference falls. At ss the longest delay is
* about 5.7 ns, so an earlier change would catch the ramp before the clamp has pulled it down.
vcode0 code_source0 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  29.5n 0  29.6n {vdd}  49.5n {vdd}
+ 49.6n 0  89.5n 0  89.6n {vdd}  109.5n {vdd}  109.6n 0  129.5n 0
+ 129.6n {vdd}  149.5n {vdd}  149.6n 0  189.5n 0  189.6n {vdd}  209.5n {vdd}
+ 209.6n 0  249.5n 0  249.6n {vdd}  269.5n {vdd}  269.6n 0  309.5n 0
+ 309.6n {vdd}  329.5n {vdd}  329.6n 0  369.5n 0  369.6n {vdd}  389.5n {vdd}
+ 389.6n 0  429.5n 0  429.6n {vdd}  449.5n {vdd}  449.6n 0  489.5n 0
+ 489.6n {vdd}  509.5n {vdd}  509.6n 0  549.5n 0  549.6n {vdd}  569.5n {vdd}
+ 569.6n 0  609.5n 0  609.6n {vdd}  629.5n {vdd}  629.6n 0  669.5n 0
+ 669.6n {vdd}  689.5n {vdd}  689.6n 0  709.5n 0  709.6n {vdd}  749.5n {vdd}
+ 749.6n 0  789.5n 0  789.6n {vdd}  809.5n {vdd}  809.6n 0  849.5n 0
+ 849.6n {vdd}  869.5n {vdd}  869.6n 0  909.5n 0  909.6n {vdd}  929.5n {vdd}
+ 929.6n 0  969.5n 0  969.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0
+ 1009.6n {vdd}  1049.5n {vdd}  1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}
+ 1109.6n 0)
vcode1 code_source1 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  69.5n 0  69.6n {vdd}  109.5n {vdd}
+ 109.6n 0  149.5n 0  149.6n {vdd}  169.5n {vdd}  169.6n 0  209.5n 0
+ 209.6n {vdd}  229.5n {vdd}  229.6n 0  249.5n 0  249.6n {vdd}  269.5n {vdd}
+ 269.6n 0  309.5n 0  309.6n {vdd}  329.5n {vdd}  329.6n 0  369.5n 0
+ 369.6n {vdd}  389.5n {vdd}  389.6n 0  429.5n 0  429.6n {vdd}  449.5n {vdd}
+ 449.6n 0  489.5n 0  489.6n {vdd}  509.5n {vdd}  509.6n 0  549.5n 0
+ 549.6n {vdd}  569.5n {vdd}  569.6n 0  609.5n 0  609.6n {vdd}  629.5n {vdd}
+ 629.6n 0  649.5n 0  649.6n {vdd}  689.5n {vdd}  689.6n 0  729.5n 0
+ 729.6n {vdd}  749.5n {vdd}  749.6n 0  789.5n 0  789.6n {vdd}  809.5n {vdd}
+ 809.6n 0  849.5n 0  849.6n {vdd}  869.5n {vdd}  869.6n 0  909.5n 0
+ 909.6n {vdd}  929.5n {vdd}  929.6n 0  969.5n 0  969.6n {vdd}  989.5n {vdd}
+ 989.6n 0  1009.5n 0  1009.6n {vdd}  1049.5n {vdd}  1049.6n 0  1089.5n 0
+ 1089.6n {vdd}  1109.5n {vdd}  1109.6n 0)
vcode2 code_source2 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  69.5n 0  69.6n {vdd}  109.5n {vdd}
+ 109.6n 0  189.5n 0  189.6n {vdd}  229.5n {vdd}  229.6n 0  269.5n 0
+ 269.6n {vdd}  289.5n {vdd}  289.6n 0  329.5n 0  329.6n {vdd}  349.5n {vdd}
+ 349.6n 0  369.5n 0  369.6n {vdd}  389.5n {vdd}  389.6n 0  429.5n 0
+ 429.6n {vdd}  449.5n {vdd}  449.6n 0  489.5n 0  489.6n {vdd}  509.5n {vdd}
+ 509.6n 0  549.5n 0  549.6n {vdd}  569.5n {vdd}  569.6n 0  609.5n 0
+ 609.6n {vdd}  629.5n {vdd}  629.6n 0  669.5n 0  669.6n {vdd}  689.5n {vdd}
+ 689.6n 0  709.5n 0  709.6n {vdd}  749.5n {vdd}  749.6n 0  789.5n 0
+ 789.6n {vdd}  809.5n {vdd}  809.6n 0  849.5n 0  849.6n {vdd}  869.5n {vdd}
+ 869.6n 0  909.5n 0  909.6n {vdd}  929.5n {vdd}  929.6n 0  969.5n 0
+ 969.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0  1009.6n {vdd}  1049.5n {vdd}
+ 1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}  1109.6n 0)
vcode3 code_source3 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  69.5n 0  69.6n {vdd}  109.5n {vdd}
+ 109.6n 0  189.5n 0  189.6n {vdd}  229.5n {vdd}  229.6n 0  309.5n 0
+ 309.6n {vdd}  349.5n {vdd}  349.6n 0  389.5n 0  389.6n {vdd}  409.5n {vdd}
+ 409.6n 0  449.5n 0  449.6n {vdd}  469.5n {vdd}  469.6n 0  489.5n 0
+ 489.6n {vdd}  509.5n {vdd}  509.6n 0  549.5n 0  549.6n {vdd}  569.5n {vdd}
+ 569.6n 0  609.5n 0  609.6n {vdd}  629.5n {vdd}  629.6n 0  649.5n 0
+ 649.6n {vdd}  689.5n {vdd}  689.6n 0  729.5n 0  729.6n {vdd}  749.5n {vdd}
+ 749.6n 0  789.5n 0  789.6n {vdd}  809.5n {vdd}  809.6n 0  849.5n 0
+ 849.6n {vdd}  869.5n {vdd}  869.6n 0  909.5n 0  909.6n {vdd}  929.5n {vdd}
+ 929.6n 0  969.5n 0  969.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0
+ 1009.6n {vdd}  1049.5n {vdd}  1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}
+ 1109.6n 0)
vcode4 code_source4 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  69.5n 0  69.6n {vdd}  109.5n {vdd}
+ 109.6n 0  189.5n 0  189.6n {vdd}  229.5n {vdd}  229.6n 0  309.5n 0
+ 309.6n {vdd}  349.5n {vdd}  349.6n 0  429.5n 0  429.6n {vdd}  469.5n {vdd}
+ 469.6n 0  509.5n 0  509.6n {vdd}  529.5n {vdd}  529.6n 0  569.5n 0
+ 569.6n {vdd}  589.5n {vdd}  589.6n 0  609.5n 0  609.6n {vdd}  629.5n {vdd}
+ 629.6n 0  669.5n 0  669.6n {vdd}  689.5n {vdd}  689.6n 0  709.5n 0
+ 709.6n {vdd}  749.5n {vdd}  749.6n 0  789.5n 0  789.6n {vdd}  809.5n {vdd}
+ 809.6n 0  849.5n 0  849.6n {vdd}  869.5n {vdd}  869.6n 0  909.5n 0
+ 909.6n {vdd}  929.5n {vdd}  929.6n 0  969.5n 0  969.6n {vdd}  989.5n {vdd}
+ 989.6n 0  1009.5n 0  1009.6n {vdd}  1049.5n {vdd}  1049.6n 0  1089.5n 0
+ 1089.6n {vdd}  1109.5n {vdd}  1109.6n 0)
vcode5 code_source5 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  69.5n 0  69.6n {vdd}  109.5n {vdd}
+ 109.6n 0  189.5n 0  189.6n {vdd}  229.5n {vdd}  229.6n 0  309.5n 0
+ 309.6n {vdd}  349.5n {vdd}  349.6n 0  429.5n 0  429.6n {vdd}  469.5n {vdd}
+ 469.6n 0  549.5n 0  549.6n {vdd}  589.5n {vdd}  589.6n 0  629.5n 0
+ 629.6n {vdd}  669.5n {vdd}  669.6n 0  689.5n 0  689.6n {vdd}  709.5n {vdd}
+ 709.6n 0  729.5n 0  729.6n {vdd}  749.5n {vdd}  749.6n 0  789.5n 0
+ 789.6n {vdd}  809.5n {vdd}  809.6n 0  849.5n 0  849.6n {vdd}  869.5n {vdd}
+ 869.6n 0  909.5n 0  909.6n {vdd}  929.5n {vdd}  929.6n 0  969.5n 0
+ 969.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0  1009.6n {vdd}  1049.5n {vdd}
+ 1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}  1109.6n 0)
vcode6 code_source6 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  49.5n 0  49.6n {vdd}  129.5n {vdd}
+ 129.6n 0  189.5n 0  189.6n {vdd}  229.5n {vdd}  229.6n 0  289.5n 0
+ 289.6n {vdd}  369.5n {vdd}  369.6n 0  429.5n 0  429.6n {vdd}  469.5n {vdd}
+ 469.6n 0  529.5n 0  529.6n {vdd}  609.5n {vdd}  609.6n 0  669.5n 0
+ 669.6n {vdd}  729.5n {vdd}  729.6n 0  749.5n 0  749.6n {vdd}  769.5n {vdd}
+ 769.6n 0  809.5n 0  809.6n {vdd}  829.5n {vdd}  829.6n 0  849.5n 0
+ 849.6n {vdd}  869.5n {vdd}  869.6n 0  889.5n 0  889.6n {vdd}  929.5n {vdd}
+ 929.6n 0  949.5n 0  949.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0
+ 1009.6n {vdd}  1049.5n {vdd}  1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}
+ 1109.6n 0  1129.5n 0  1129.6n {vdd})
vcode7 code_source7 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  49.5n 0  49.6n {vdd}  109.5n {vdd}
+ 109.6n 0  169.5n 0  169.6n {vdd}  249.5n {vdd}  249.6n 0  309.5n 0
+ 309.6n {vdd}  369.5n {vdd}  369.6n 0  429.5n 0  429.6n {vdd}  469.5n {vdd}
+ 469.6n 0  529.5n 0  529.6n {vdd}  589.5n {vdd}  589.6n 0  649.5n 0
+ 649.6n {vdd}  709.5n {vdd}  709.6n 0  769.5n 0  769.6n {vdd}  849.5n {vdd}
+ 849.6n 0  869.5n 0  869.6n {vdd}  889.5n {vdd}  889.6n 0  929.5n 0
+ 929.6n {vdd}  989.5n {vdd}  989.6n 0  1009.5n 0  1009.6n {vdd}  1049.5n {vdd}
+ 1049.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}  1109.6n 0  1129.5n 0
+ 1129.6n {vdd})
vcode8 code_source8 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  49.5n 0  49.6n {vdd}  109.5n {vdd}
+ 109.6n 0  169.5n 0  169.6n {vdd}  229.5n {vdd}  229.6n 0  289.5n 0
+ 289.6n {vdd}  349.5n {vdd}  349.6n 0  409.5n 0  409.6n {vdd}  489.5n {vdd}
+ 489.6n 0  549.5n 0  549.6n {vdd}  609.5n {vdd}  609.6n 0  669.5n 0
+ 669.6n {vdd}  729.5n {vdd}  729.6n 0  789.5n 0  789.6n {vdd}  849.5n {vdd}
+ 849.6n 0  909.5n 0  909.6n {vdd}  969.5n {vdd}  969.6n 0  989.5n 0
+ 989.6n {vdd}  1029.5n {vdd}  1029.6n 0  1049.5n 0  1049.6n {vdd}  1069.5n {vdd}
+ 1069.6n 0  1089.5n 0  1089.6n {vdd}  1109.5n {vdd}  1109.6n 0  1129.5n 0
+ 1129.6n {vdd})
vcode9 code_source9 0 pwl(
+ 0 {vdd}  9.5n {vdd}  9.6n 0  49.5n 0  49.6n {vdd}  109.5n {vdd}
+ 109.6n 0  169.5n 0  169.6n {vdd}  229.5n {vdd}  229.6n 0  289.5n 0
+ 289.6n {vdd}  349.5n {vdd}  349.6n 0  409.5n 0  409.6n {vdd}  469.5n {vdd}
+ 469.6n 0  529.5n 0  529.6n {vdd}  589.5n {vdd}  589.6n 0  649.5n 0
+ 649.6n {vdd}  709.5n {vdd}  709.6n 0  769.5n 0  769.6n {vdd}  829.5n {vdd}
+ 829.6n 0  889.5n 0  889.6n {vdd}  949.5n {vdd}  949.6n 0  1009.5n 0
+ 1009.6n {vdd}  1069.5n {vdd}  1069.6n 0  1109.5n 0  1109.6n {vdd})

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
xdtc vdd 0 ref code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 ref_dly dtc

* PFD flop clock pin and bang-bang input
xpfd_flop ref_dly vdd vdd 0 0 vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
cload_bang_bang ref_dly 0 10f

.control
set num_threads=1

* Tighten the tolerance, since the default leaves a few ps of noise on each edge
option reltol=1e-4
tran 10p 1152n 0 20p

* Read the supply
meas tran supply find v(vdd) at=1n
let half = supply/2

* Measure every edge after the warm-up edge
compose codes values 0 1 960 1022 1023 64 1 2 896 1021 1022 128 3 4 832 1019 1020 192 7 8 768 1015 1016 256 15 16 704 1007 1008 320 31 32 682 991 992 341 63 64 640 959 960 384 127 128 576 895 896 448 255 256 1023 767 768 0 511 512 960
let count = length(codes)
let delays = vector(count)
echo "# code delay_ns" > dtc_curve.txt
let i = 0
while i < count
  let start = 2n + (i + 1)*20n - 1n
  let dly = -1
  meas tran dly trig v(ref) val=$&half rise=1 td=$&start targ v(ref_dly) val=$&half rise=1 td=$&start
  if dly < 0
    echo "error: no ref_dly edge in cycle $&i"
    quit 1
  end
  let delays[i] = dly
  let code = codes[i]
  let delay_ns = dly*1e9
  echo "$&code $&delay_ns" >> dtc_curve.txt
  echo "edge $&i code $&code delay $&delay_ns ns"
  let i = i + 1
end

* Find the end points
let first = 0
let last = 0
let i = 0
while i < count
  if codes[i] = 0
    let first = delays[i]
  end
  if codes[i] = 1023
    let last = delays[i]
  end
  let i = i + 1
end
let range = last - first
let lsb = range/1023

* Compare with the end-point line
let deviation = abs(delays - first - codes*lsb)
let inl = vecmax(deviation)

* Compare codes that differ by one
let largest = 0
let i = 0
while i < count
  let j = 0
  while j < count
    if codes[j] = codes[i] + 1
      let step = abs(delays[j] - delays[i])
      if step > largest
        let largest = step
      end
    end
    let j = j + 1
  end
  let i = i + 1
end

* Report
let range_ns = range*1e9
let inl_ps = inl*1e12
let largest_step_ps = largest*1e12
let lsb_ps = lsb*1e12
let d0_ns = first*1e9
echo "range_ns = $&range_ns"
echo "inl_ps = $&inl_ps"
echo "largest_step_ps = $&largest_step_ps"
echo "lsb_ps = $&lsb_ps"
echo "d0_ns = $&d0_ns"
.endc

.end
