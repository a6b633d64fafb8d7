# Retiming flop above the top input frequency

When vco runs faster than the divider can follow, div stops toggling instead of miscounting. The schematic step-up test (ratio walking 16 to 20) showed this at 2.3 GHz at ss, 3.1 GHz at tt and 4.0 GHz at ff. In each case the TSPC prescaler still divided correctly, and the kit retiming flop (`sky130_fd_sc_hd__edfxtp_1`) no longer transferred its master to its slave within the short clock phase. At ss and 2.3 GHz the retiming flop stayed high from power-up, so div fell after its first two vco periods and stayed low.

No fix was needed inside the range. The highest passing inputs (2.1 GHz at ss, 2.8 GHz at tt, 3.6 GHz at ff) are at least 1.6 times the required 1.3, 1.6 and 2.0 GHz.

Keep this failure mode in mind if you change the retiming flop or the ring's top band. A divider that stops gives no div_clk edges, and the band search then reads the ring as far too slow. Rerun the step-up test after any such change.
