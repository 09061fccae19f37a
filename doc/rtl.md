# Loop logic

The loop logic (`devspread_ctrl`) runs in the reference domain. Every register is clocked on the falling edge of `ref_clk`, so the TDC state, frozen since the window closed, is sampled 10 ns after the reference edge, and every output changes at that falling edge. Reset is asynchronous and active low.

## Ports of devspread_ctrl

| Port | Direction | Width | Format | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | Reference clock, registers act on its falling edge |
| rst_n | in | 1 | | Asynchronous reset, active low |
| tdc_state | in | 15 | | Frozen ring state, bit i is stage s_i |
| tdc_count | in | 5 | | Coarse counter q4..q0 |
| tdc_sign | in | 1 | | 1 when the reference edge came first |
| tdc_over | in | 1 | | Window beyond the readable range |
| lor | in | 1 | | Loss of reference, clears lock asynchronously |
| n_target | in | 29 | unsigned, 5 integer and 24 fraction bits | Mean divide ratio N |
| spread_enable | in | 1 | | Down-spread triangle on |
| cal_band | in | 4 | | Stored oscillator band |
| cal_code | in | 10 | | Stored DAC code |
| cal_gain | in | 24 | unsigned, 8 integer and 16 fraction bits | Stored cancellation gain g, raw TDC steps per output period |
| cal_kdco | in | 24 | unsigned integer | Stored oscillator gain in Hz per DAC LSB |
| cal_c0 | in | 16 | unsigned, 4 integer and 12 fraction bits | TDC target c0 in output periods |
| lock_cycles | in | 10 | unsigned integer | Cycles within the window before lock (64 by default) |
| bias_wait_cycles | in | 16 | unsigned integer | Reference cycles with `byp` high after reset (0 allowed) |
| band | out | 4 | | Oscillator band b3..b0 |
| dac_code | out | 10 | | Oscillator DAC code c9..c0 |
| modulus | out | 5 | | Divider modulus, loaded by the divider's own output pulse |
| byp | out | 1 | | Bias filter bypass |
| lock | out | 1 | | Lock flag |
| lol | out | 1 | | Loss of lock flag |
| debug_code | out | 11 | signed integer | TDC code in raw steps |
| debug_code_valid | out | 1 | | Low for a discarded or over-range code |
| debug_e_q | out | 32 | signed, 8 integer and 24 fraction bits | Accumulated quantization error e_q in output periods, as subtracted from this cycle's code |
| debug_phi | out | 24 | signed, 8 integer and 16 fraction bits | Phase error phi in output periods |
| debug_gain | out | 24 | unsigned, 8 integer and 16 fraction bits | Cancellation gain g |
