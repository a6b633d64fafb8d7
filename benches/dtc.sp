DTC delay versus code

* Supply
vsupply vdd 0 {vdd}

* Reference through its on-chip driver
vref ref_source 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
xref_driver ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
cwire_ref ref 0 5f

* Code register stand-in
* Each code changes 6.5 ns after its reference edge, once ref_dly has risen and the ramp
* rests low. At ss the longest delay is close to 5 ns, so an earlier change would land on
* the ramp at the top codes.
vcode0 code_source0 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  28.5n 0  28.6n {vdd}  48.5n {vdd}
+ 48.6n 0  88.5n 0  88.6n {vdd}  108.5n {vdd}  108.6n 0  128.5n 0
+ 128.6n {vdd}  148.5n {vdd}  148.6n 0  188.5n 0  188.6n {vdd}  208.5n {vdd}
+ 208.6n 0  248.5n 0  248.6n {vdd}  268.5n {vdd}  268.6n 0  308.5n 0
+ 308.6n {vdd}  328.5n {vdd}  328.6n 0  368.5n 0  368.6n {vdd}  388.5n {vdd}
+ 388.6n 0  428.5n 0  428.6n {vdd}  448.5n {vdd}  448.6n 0  488.5n 0
+ 488.6n {vdd}  508.5n {vdd}  508.6n 0  548.5n 0  548.6n {vdd}  568.5n {vdd}
+ 568.6n 0  608.5n 0  608.6n {vdd}  628.5n {vdd}  628.6n 0  668.5n 0
+ 668.6n {vdd}  688.5n {vdd}  688.6n 0  708.5n 0  708.6n {vdd}  748.5n {vdd}
+ 748.6n 0  788.5n 0  788.6n {vdd}  808.5n {vdd}  808.6n 0  848.5n 0
+ 848.6n {vdd}  868.5n {vdd}  868.6n 0  908.5n 0  908.6n {vdd}  928.5n {vdd}
+ 928.6n 0  968.5n 0  968.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0
+ 1009n {vdd}  1048n {vdd}  1049n 0  1088n 0  1089n {vdd}  1108n {vdd}
+ 1109n 0)
vcode1 code_source1 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  68.5n 0  68.6n {vdd}  108.5n {vdd}
+ 108.6n 0  148.5n 0  148.6n {vdd}  168.5n {vdd}  168.6n 0  208.5n 0
+ 208.6n {vdd}  228.5n {vdd}  228.6n 0  248.5n 0  248.6n {vdd}  268.5n {vdd}
+ 268.6n 0  308.5n 0  308.6n {vdd}  328.5n {vdd}  328.6n 0  368.5n 0
+ 368.6n {vdd}  388.5n {vdd}  388.6n 0  428.5n 0  428.6n {vdd}  448.5n {vdd}
+ 448.6n 0  488.5n 0  488.6n {vdd}  508.5n {vdd}  508.6n 0  548.5n 0
+ 548.6n {vdd}  568.5n {vdd}  568.6n 0  608.5n 0  608.6n {vdd}  628.5n {vdd}
+ 628.6n 0  648.5n 0  648.6n {vdd}  688.5n {vdd}  688.6n 0  728.5n 0
+ 728.6n {vdd}  748.5n {vdd}  748.6n 0  788.5n 0  788.6n {vdd}  808.5n {vdd}
+ 808.6n 0  848.5n 0  848.6n {vdd}  868.5n {vdd}  868.6n 0  908.5n 0
+ 908.6n {vdd}  928.5n {vdd}  928.6n 0  968.5n 0  968.6n {vdd}  988.5n {vdd}
+ 988.6n 0  1008n 0  1009n {vdd}  1048n {vdd}  1049n 0  1088n 0
+ 1089n {vdd}  1108n {vdd}  1109n 0)
vcode2 code_source2 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  68.5n 0  68.6n {vdd}  108.5n {vdd}
+ 108.6n 0  188.5n 0  188.6n {vdd}  228.5n {vdd}  228.6n 0  268.5n 0
+ 268.6n {vdd}  288.5n {vdd}  288.6n 0  328.5n 0  328.6n {vdd}  348.5n {vdd}
+ 348.6n 0  368.5n 0  368.6n {vdd}  388.5n {vdd}  388.6n 0  428.5n 0
+ 428.6n {vdd}  448.5n {vdd}  448.6n 0  488.5n 0  488.6n {vdd}  508.5n {vdd}
+ 508.6n 0  548.5n 0  548.6n {vdd}  568.5n {vdd}  568.6n 0  608.5n 0
+ 608.6n {vdd}  628.5n {vdd}  628.6n 0  668.5n 0  668.6n {vdd}  688.5n {vdd}
+ 688.6n 0  708.5n 0  708.6n {vdd}  748.5n {vdd}  748.6n 0  788.5n 0
+ 788.6n {vdd}  808.5n {vdd}  808.6n 0  848.5n 0  848.6n {vdd}  868.5n {vdd}
+ 868.6n 0  908.5n 0  908.6n {vdd}  928.5n {vdd}  928.6n 0  968.5n 0
+ 968.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0  1009n {vdd}  1048n {vdd}
+ 1049n 0  1088n 0  1089n {vdd}  1108n {vdd}  1109n 0)
vcode3 code_source3 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  68.5n 0  68.6n {vdd}  108.5n {vdd}
+ 108.6n 0  188.5n 0  188.6n {vdd}  228.5n {vdd}  228.6n 0  308.5n 0
+ 308.6n {vdd}  348.5n {vdd}  348.6n 0  388.5n 0  388.6n {vdd}  408.5n {vdd}
+ 408.6n 0  448.5n 0  448.6n {vdd}  468.5n {vdd}  468.6n 0  488.5n 0
+ 488.6n {vdd}  508.5n {vdd}  508.6n 0  548.5n 0  548.6n {vdd}  568.5n {vdd}
+ 568.6n 0  608.5n 0  608.6n {vdd}  628.5n {vdd}  628.6n 0  648.5n 0
+ 648.6n {vdd}  688.5n {vdd}  688.6n 0  728.5n 0  728.6n {vdd}  748.5n {vdd}
+ 748.6n 0  788.5n 0  788.6n {vdd}  808.5n {vdd}  808.6n 0  848.5n 0
+ 848.6n {vdd}  868.5n {vdd}  868.6n 0  908.5n 0  908.6n {vdd}  928.5n {vdd}
+ 928.6n 0  968.5n 0  968.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0
+ 1009n {vdd}  1048n {vdd}  1049n 0  1088n 0  1089n {vdd}  1108n {vdd}
+ 1109n 0)
vcode4 code_source4 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  68.5n 0  68.6n {vdd}  108.5n {vdd}
+ 108.6n 0  188.5n 0  188.6n {vdd}  228.5n {vdd}  228.6n 0  308.5n 0
+ 308.6n {vdd}  348.5n {vdd}  348.6n 0  428.5n 0  428.6n {vdd}  468.5n {vdd}
+ 468.6n 0  508.5n 0  508.6n {vdd}  528.5n {vdd}  528.6n 0  568.5n 0
+ 568.6n {vdd}  588.5n {vdd}  588.6n 0  608.5n 0  608.6n {vdd}  628.5n {vdd}
+ 628.6n 0  668.5n 0  668.6n {vdd}  688.5n {vdd}  688.6n 0  708.5n 0
+ 708.6n {vdd}  748.5n {vdd}  748.6n 0  788.5n 0  788.6n {vdd}  808.5n {vdd}
+ 808.6n 0  848.5n 0  848.6n {vdd}  868.5n {vdd}  868.6n 0  908.5n 0
+ 908.6n {vdd}  928.5n {vdd}  928.6n 0  968.5n 0  968.6n {vdd}  988.5n {vdd}
+ 988.6n 0  1008n 0  1009n {vdd}  1048n {vdd}  1049n 0  1088n 0
+ 1089n {vdd}  1108n {vdd}  1109n 0)
vcode5 code_source5 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  68.5n 0  68.6n {vdd}  108.5n {vdd}
+ 108.6n 0  188.5n 0  188.6n {vdd}  228.5n {vdd}  228.6n 0  308.5n 0
+ 308.6n {vdd}  348.5n {vdd}  348.6n 0  428.5n 0  428.6n {vdd}  468.5n {vdd}
+ 468.6n 0  548.5n 0  548.6n {vdd}  588.5n {vdd}  588.6n 0  628.5n 0
+ 628.6n {vdd}  668.5n {vdd}  668.6n 0  688.5n 0  688.6n {vdd}  708.5n {vdd}
+ 708.6n 0  728.5n 0  728.6n {vdd}  748.5n {vdd}  748.6n 0  788.5n 0
+ 788.6n {vdd}  808.5n {vdd}  808.6n 0  848.5n 0  848.6n {vdd}  868.5n {vdd}
+ 868.6n 0  908.5n 0  908.6n {vdd}  928.5n {vdd}  928.6n 0  968.5n 0
+ 968.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0  1009n {vdd}  1048n {vdd}
+ 1049n 0  1088n 0  1089n {vdd}  1108n {vdd}  1109n 0)
vcode6 code_source6 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  48.5n 0  48.6n {vdd}  128.5n {vdd}
+ 128.6n 0  188.5n 0  188.6n {vdd}  228.5n {vdd}  228.6n 0  288.5n 0
+ 288.6n {vdd}  368.5n {vdd}  368.6n 0  428.5n 0  428.6n {vdd}  468.5n {vdd}
+ 468.6n 0  528.5n 0  528.6n {vdd}  608.5n {vdd}  608.6n 0  668.5n 0
+ 668.6n {vdd}  728.5n {vdd}  728.6n 0  748.5n 0  748.6n {vdd}  768.5n {vdd}
+ 768.6n 0  808.5n 0  808.6n {vdd}  828.5n {vdd}  828.6n 0  848.5n 0
+ 848.6n {vdd}  868.5n {vdd}  868.6n 0  888.5n 0  888.6n {vdd}  928.5n {vdd}
+ 928.6n 0  948.5n 0  948.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0
+ 1009n {vdd}  1048n {vdd}  1049n 0  1088n 0  1089n {vdd}  1108n {vdd}
+ 1109n 0  1128n 0  1129n {vdd})
vcode7 code_source7 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  48.5n 0  48.6n {vdd}  108.5n {vdd}
+ 108.6n 0  168.5n 0  168.6n {vdd}  248.5n {vdd}  248.6n 0  308.5n 0
+ 308.6n {vdd}  368.5n {vdd}  368.6n 0  428.5n 0  428.6n {vdd}  468.5n {vdd}
+ 468.6n 0  528.5n 0  528.6n {vdd}  588.5n {vdd}  588.6n 0  648.5n 0
+ 648.6n {vdd}  708.5n {vdd}  708.6n 0  768.5n 0  768.6n {vdd}  848.5n {vdd}
+ 848.6n 0  868.5n 0  868.6n {vdd}  888.5n {vdd}  888.6n 0  928.5n 0
+ 928.6n {vdd}  988.5n {vdd}  988.6n 0  1008n 0  1009n {vdd}  1048n {vdd}
+ 1049n 0  1088n 0  1089n {vdd}  1108n {vdd}  1109n 0  1128n 0
+ 1129n {vdd})
vcode8 code_source8 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  48.5n 0  48.6n {vdd}  108.5n {vdd}
+ 108.6n 0  168.5n 0  168.6n {vdd}  228.5n {vdd}  228.6n 0  288.5n 0
+ 288.6n {vdd}  348.5n {vdd}  348.6n 0  408.5n 0  408.6n {vdd}  488.5n {vdd}
+ 488.6n 0  548.5n 0  548.6n {vdd}  608.5n {vdd}  608.6n 0  668.5n 0
+ 668.6n {vdd}  728.5n {vdd}  728.6n 0  788.5n 0  788.6n {vdd}  848.5n {vdd}
+ 848.6n 0  908.5n 0  908.6n {vdd}  968.5n {vdd}  968.6n 0  988.5n 0
+ 988.6n {vdd}  1028n {vdd}  1029n 0  1048n 0  1049n {vdd}  1068n {vdd}
+ 1069n 0  1088n 0  1089n {vdd}  1108n {vdd}  1109n 0  1128n 0
+ 1129n {vdd})
vcode9 code_source9 0 pwl(
+ 0 {vdd}  8.5n {vdd}  8.6n 0  48.5n 0  48.6n {vdd}  108.5n {vdd}
+ 108.6n 0  168.5n 0  168.6n {vdd}  228.5n {vdd}  228.6n 0  288.5n 0
+ 288.6n {vdd}  348.5n {vdd}  348.6n 0  408.5n 0  408.6n {vdd}  468.5n {vdd}
+ 468.6n 0  528.5n 0  528.6n {vdd}  588.5n {vdd}  588.6n 0  648.5n 0
+ 648.6n {vdd}  708.5n {vdd}  708.6n 0  768.5n 0  768.6n {vdd}  828.5n {vdd}
+ 828.6n 0  888.5n 0  888.6n {vdd}  948.5n {vdd}  948.6n 0  1008n 0
+ 1009n {vdd}  1068n {vdd}  1069n 0  1108n 0  1109n {vdd})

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
tran 10p 1152n 0 50p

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
