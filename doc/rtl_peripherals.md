# Peripheral logic

The loop logic is surrounded by three small blocks in other clock domains. The monitor domain runs on `mon_clk`, the oscillator divided by 16 (50 to about 140 MHz), and holds a Gray counter of its own edges and the loss-of-reference watchdog. The monitor runs in the reference domain beside `devspread_ctrl` and turns its edge increments and phase error into readings. The register block runs on the host's APB clock `pclk`, so it answers while the reference is missing, and it carries configuration into the reference domain and readings out of it.

| Domain | Clock and edge | Modules | Reset |
|---|---|---|---|
| Monitor | `mon_clk`, rising | `mon_counter`, `lor_watchdog` | `rst_n` through its own `reset_sync` in each module |
| Reference | `ref_clk`, falling | `devspread_ctrl`, `monitor`, reference side of `regs` | `rst_n` through `reset_sync` with `FALLING` set |
| Host | `pclk`, rising | host side of `regs` | `presetn` through `reset_sync` |

Every register has a reset value. `reset_sync` clears its two flops asynchronously and releases on the second active edge, so a module's outputs take their reset values while its clock is held still, and release cannot reach some flops one edge before others.

## Monitor domain

`mon_counter` counts rising edges of `mon_clk` in a 6-bit binary counter and registers its Gray code, so `mon_gray` changes in exactly one bit an edge and leaves from flops. `devspread_ctrl` synchronises it with two flops and differences it into `mon_increment`. The count starts with the third edge after reset release.

`lor_watchdog` watches `ref_toggle`, a flop in the reference domain that toggles on every falling edge of `ref_clk`. The toggle is used instead of `ref_clk` itself because at 0.8 GHz `mon_clk` is exactly 50 MHz and coherent with the reference, so samples of `ref_clk` would all see the same level (the design review, DR-6). The toggle passes two synchroniser flops and a third that detects its changes.

| Port | Direction | Width | Meaning |
|---|---|---|---|
| mon_clk | in | 1 | Prescaled oscillator |
| rst_n | in | 1 | Asynchronous reset, active low |
| ref_toggle | in | 1 | Reference-domain toggle flop, unsynchronised |
| lor | out | 1 | Loss of reference, a level in the `mon_clk` domain |

`lor` is set after 13 consecutive `mon_clk` cycles in which the synchronised toggle does not change, which with the synchroniser and the change detector is the 16th `mon_clk` edge after the last toggle. It is cleared by a run of 16 changes that each follow the previous one within 8 `mon_clk` cycles. The first change after a stop only starts the run, so `lor` falls on the third `mon_clk` edge after the 17th falling edge of the returned `ref_clk` (380 to 400 ns after the reference restarts, with `mon_clk` at 50 MHz). A reference that returns slowly, with changes 9 to 12 cycles apart, neither clears `lor` nor, once it is clear, sets it. Both rules hold for `mon_clk` from about 27 MHz, where the sampled toggle still changes in most cycles, up to 400 MHz, where a change takes 8 cycles. `lor` resets to 0 because the watchdog cannot judge the reference until `mon_clk` runs, and a low `lor` lets the reference domain start.

The reference domain synchronises `lor` with two flops. The top module (`devspread_top`, described with the loop logic) forces lock low and loss of lock high at the pins while `lor` is set, and the sequencer relocks after the return, with lock low until the relock completes.

## Monitor

`monitor` acts on the falling edge of `ref_clk` and keeps three readings. Each is replaced only when a complete window closes, and its valid flag rises with the first complete window and stays set until reset.

| Port | Direction | Width | Format | Meaning |
|---|---|---|---|---|
| ref_clk, rst_n | in | 1 | | Reference clock and asynchronous reset |
| mon_increment | in | 3 | unsigned | `mon_clk` edges counted in the last reference cycle |
| running | in | 1 | | The loop runs |
| spread_active | in | 1 | | The triangle runs |
| triangle_quarter | in | 2 | 0 to 3 | Falling first half, falling second half, rising first half, rising second half |
| phi | in | 24 | signed, 8 integer and 16 fraction bits | Phase error in output periods |
| phi_valid | in | 1 | | `phi` is a valid reading |
| frequency_count | out | 15 | unsigned | Prescaled edges over 3200 reference cycles |
| frequency_valid | out | 1 | | |
| quarter_count | out | 4 x 20 | unsigned | Prescaled edges in each quarter over 256 triangles, index = quarter |
| quarter_valid | out | 1 | | |
| phi_mean | out | 24 | unsigned, 8 integer and 16 fraction bits | Mean of \|phi\| over 1024 valid samples, rounded down |
| phi_peak | out | 24 | as phi_mean | Largest \|phi\| over the same samples |
| phi_stats_valid | out | 1 | | |

The frequency window runs from reset without a gap, 3200 cycles long. The output frequency is `frequency_count` x 16 x 50 MHz / 3200, that is 250 kHz a count (4800 at 1.2 GHz). With spread on, a window holds exactly two triangles, so the count is the mean over the triangle.

A quarter window starts at the top of the triangle, at the first cycle of quarter 0 after quarter 3 or when `spread_active` rises, and closes after 256 triangles (8.192 ms). Each cycle's increment is added to the counter of that cycle's quarter. When `spread_active` falls, the partial window is dropped and the last reading stays. The depth relative to the top of the triangle is

depth = 4 D / (S + 2 D), with D = Q0 + Q3 - Q1 - Q2 and S = Q0 + Q1 + Q2 + Q3.

The count resolves depth only if the prescaler phase at the quarter boundaries moves from one triangle to the next. At 0.8, 1.0 and 1.2 GHz a triangle holds a whole number of prescaled periods, and the depth reads 0.33% or 0.67% for a true 0.50% however long it is averaged (the design review, SR-3). The mean N is therefore lowered by 17/25600 while spread is on, so the phase walks through 17 whole counts in a window. `devspread_top` subtracts that offset (11141 in the 24 fraction bits of N) from the N that it passes to `devspread_ctrl`.

The phase window counts only cycles with `running` and `phi_valid` high, so over-range and discarded readings are left out of both the mean and the peak. When `running` falls the partial window is dropped.

| Case | Quarter counts Q0 to Q3 | Depth read |
|---|---|---|
| 1.2 GHz, 0.5% triangle, N lowered by 17/25600 | 153404, 153020, 153020, 153403 | 0.49936% |
| 0.8 GHz, same | 102269, 102011, 102011, 102268 | 0.50294% |
| 1.2 GHz, N not lowered | 153344, 153088, 153088, 153344 | 0.33361% |

These figures come from the monitor's Icarus unit bench (`tests/test_rtl_periph.py`, cases `depth_1200`, `depth_800` and `depth_1200_fixed`) with a synthetic oscillator whose edges are counted exactly. They are not from the model or from transistors.

## Register block

`regs` is an APB slave with 32-bit data on `pclk`. `pready` is always high, so every transfer completes in its access phase, whether or not `ref_clk` runs. `prdata` is driven during a read and is zero otherwise. `pslverr` is set in the access phase for an address outside the map, for an address that is not a multiple of 4, and for a write to a read-only register. Such a write changes nothing.

### Register map

Addresses are byte addresses on `paddr`. Bits not listed read as 0 and ignore writes.

| Address | Register | Field | Bits | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | apply | 0 | 0 | W1 | Writing 1 starts an apply, reads 0 |
| | | spread_enable | 1 | 0 | RW | Down-spread triangle on |
| | | cal_stored | 2 | 0 | RW | 1 starts from stored calibration, 0 runs the band search and gain counting |
| | | busy | 8 | 0 | RO | An apply is waiting or in progress |
| 0x04 | N_TARGET | n_target | 28:0 | 0x18000000 | RW | Mean N, unsigned, 5 integer and 24 fraction bits (24.0) |
| 0x08 | CAL_BAND_CODE | code | 9:0 | 512 | RW | Stored DAC code |
| | | band | 19:16 | 8 | RW | Stored band |
| 0x0C | CAL_GAIN | gain | 23:0 | 0x1C0000 | RW | Stored cancellation gain g, 8 integer and 16 fraction bits (28.0) |
| | | settled | 24 | 0 | RW | The stored gain comes from a settled lock (`cal_gain_settled`) |
| 0x10 | CAL_KDCO | kdco | 23:0 | 250000 | RW | Stored oscillator gain, Hz per DAC LSB |
| 0x14 | TDC_TARGET | target_ps | 15:0 | 1900 | RW | TDC target, the window the loop settles to with zero modulator error, in ps (1.9 ns) |
| 0x18 | LOCK_CYCLES | lock_cycles | 9:0 | 64 | RW | Cycles within the window before lock |
| 0x1C | BIAS_WAIT_CYCLES | bias_wait_cycles | 15:0 | 100 | RW | Reference cycles with the bias filter bypassed (2 us) |
| 0x20 | STATUS | lock | 0 | 0 | RO | Lock |
| | | lol | 1 | 1 | RO | Loss of lock |
| | | lor | 2 | 0 | RO | Loss of reference |
| | | cal_fail | 3 | 0 | RO | Calibration failed |
| | | running | 4 | 0 | RO | The loop runs |
| | | busy | 8 | 0 | RO | As in CONTROL |
| 0x24 | RESULT_BAND_CODE | code | 9:0 | 0 | RO | DAC code found by calibration |
| | | band | 19:16 | 0 | RO | Band found by calibration |
| 0x28 | RESULT_GAIN | gain | 23:0 | 0 | RO | Cancellation gain, format as CAL_GAIN |
| 0x2C | RESULT_KDCO | kdco | 23:0 | 0 | RO | Measured oscillator gain, Hz per DAC LSB |
| 0x30 | FREQUENCY | count | 14:0 | 0 | RO | `frequency_count` |
| | | valid | 31 | 0 | RO | `frequency_valid` |
| 0x34 | QUARTER_0 | count | 19:0 | 0 | RO | Quarter 0 count, read also captures QUARTER_1 to QUARTER_3 |
| | | valid | 31 | 0 | RO | `quarter_valid` |
| 0x38 | QUARTER_1 | count, valid | 19:0, 31 | 0 | RO | Quarter 1, as captured by the last read of QUARTER_0 |
| 0x3C | QUARTER_2 | count, valid | 19:0, 31 | 0 | RO | Quarter 2, likewise |
| 0x40 | QUARTER_3 | count, valid | 19:0, 31 | 0 | RO | Quarter 3, likewise |
| 0x44 | PHI_MEAN | mean | 23:0 | 0 | RO | Mean \|phi\|, read also captures PHI_PEAK |
| | | valid | 31 | 0 | RO | `phi_stats_valid` |
| 0x48 | PHI_PEAK | peak, valid | 23:0, 31 | 0 | RO | Peak \|phi\|, as captured by the last read of PHI_MEAN |

STATUS bits 0 to 4 are the inputs after two `pclk` flops each. They are levels from any domain and are read without `ref_clk`.

### Configuration

The host writes the configuration registers freely, and nothing reaches the reference domain until an apply. A write of 1 to CONTROL bit 0 sets busy. On the next `pclk` edge the registers are copied into a held set, with the TDC target converted to output periods, and a request is raised. The apply waits one more edge when N_TARGET or TDC_TARGET was written on the edge before. The reference side sees the request after two falling edges of `ref_clk`, copies the held set into its shadow registers, pulses `restart` for one reference cycle and raises an acknowledge. The host side drops the request when the acknowledge has passed its own two flops, and busy clears when the dropped acknowledge has come back. The shadow registers drive the configuration ports of `devspread_ctrl` and change only at the edge that raises `restart`, so the sequencer sees a stable configuration when it returns to START.

### TDC target

The host gives the target as a time, because the window that the TDC can read is bounded in time by its over-range timer, whatever the output frequency. `devspread_ctrl` takes the target c0 in output periods, 4 integer and 12 fraction bits, so the register block converts it with the N of the same apply, c0 = t N / 20 ns. `target_conversion` registers t N, with N cut to 16 fraction bits, on every `pclk` edge and multiplies it by 2^37 / 320000 rounded up, so c0 lies within 0.75 LSB (1/4096 period) of t N / 20 ns. A target beyond 15.9998 periods reads as 15.9998. The held set and the shadow take the converted value, and their reset value is the default of 1900 ps at N = 24, 2.28 periods (9339).

The conversion follows the host registers one edge behind, so an apply copies a finished value and leaves no later than without it, and no reference-domain path carries it. A serial form started by the apply delayed the first configured START, and logic bench case `search_1200_tdc_45ps` then locked 1.7 us later in the model. The `pclk` domain is outside the timing check. Its two products, 16 by 21 bits into the register and 37 bits by the 19-bit constant out of it, must each settle within one `pclk` period.

At the default of 1.9 ns, lock windows with spread on reach 3.11 ns at 0.8 GHz, against 3.72 ns with a target of 2.5 ns, which is what the former default of 2.0 periods gave at that frequency (logic bench case `spread_800_ff`, model, and the same case with the target at 2500 ps).

### Queued applies

An apply written while busy is held and starts when the running one completes, with the registers as they are at that moment. Several applies written during one busy period start one more transfer. While `ref_clk` is stopped an apply waits with busy set, and it completes when the reference returns.

### Readings

The calibration results and the monitor readings cross as one 208-bit word. The reference side captures the word and raises a request, the host side copies it on the synchronised request and acknowledges, and the reference side captures again once the dropped acknowledge has returned. The word therefore never changes while it is copied, and a reading on the host side is at most about 6 reference cycles and 9 `pclk` cycles old. The quarter counts and the phase pair belong to one window each but are read in several transfers. A read of QUARTER_0 or PHI_MEAN therefore captures the rest of its group, which the following reads return.

### Timing

The held set and the 208-bit word are sampled by the other clock without synchronisers, because the handshake keeps them stable for at least two cycles of the destination clock before they are copied. These paths need a maximum delay of one destination period in the flow rather than a false path. Every other crossing goes through two flops.

### Resets

`presetn` resets the host side and `rst_n` the reference side, each asynchronously with release on its own clock. A reset of the reference side returns the shadow registers to the reset values of the map without a `restart` pulse, while the host registers keep their contents until the next apply. A reset of either side that falls inside a transfer can leave one configuration or one reading word mixed from old and reset values. The next transfer replaces a reading word. A mixed configuration is replaced only by the next apply, so `presetn` should not be asserted while busy is set.

## Tests

`tests/test_rtl_periph.py` compiles each module with its own testbench from `tests/cases/rtl_tb_<module>.sv` in Icarus and fails on a FAIL line, a missing PASS line, an unknown value or a bench that does not finish. Each bench checks its outputs for unknown values on every clock edge and after a reset with every clock held still. The same file lints each module with `verilator --lint-only -Wall -Wno-UNUSEDSIGNAL` and runs Yosys `hierarchy -check`, `proc` and `check -assert` on it through `read_slang`, with no latch allowed.

| Bench | Checks |
|---|---|
| reset_sync | Assertion with the clock held still, release on the second rising and the second falling edge |
| mon_counter | Reset with `mon_clk` held low and high, first count on the third edge, one bit changing an edge, wrap |
| lor_watchdog | `lor` low for 1 ms with `mon_clk` at exactly 50 MHz on, 1 ps before and 1 ps after the falling reference edge and on the rising edge, and at 45, 50.5 and 140 MHz. Reference stopped high and low at 50 and 140 MHz, `lor` 13 to 16 `mon_clk` edges after the last toggle (16 measured). A slow return keeps `lor` set, a 50 MHz return clears it within 340 ns plus four `mon_clk` periods. Reset with `mon_clk` held. The same coherent case with `ref_clk` watched in place of the toggle must fail |
| monitor | Frequency with sources at 1.2025 and 1.1975 GHz against a 1.2 GHz target (4810 and 4790 exactly), a mixed window, readings held between windows. Quarter counts of four unequal quarter frequencies exactly, held when spread stops, replaced by the next window. Depth as tabled above, within 0.01% of 0.50%. Mean and peak \|phi\| with the larger magnitude positive and then negative, invalid samples skipped, the most negative phi |
| regs | Reset values and no unknown output with both clocks held, then each clock held alone. Write and read back of every host register (all ones and a pattern). Apply with the shadow copy exact and the target converted with the N of its own apply (7997 ps at N = 23.99998, 16 and 31.0), one `restart` pulse of one cycle, no other change of the configuration, busy readable, a second and third apply while busy. `pslverr` for unmapped, misaligned and read-only writes, `pready` always high. Status read with `ref_clk` stopped high and low, an apply waiting for the reference. Readings exact, group captures, no register mixing two reference cycles while every input moves each cycle. `pclk` at 33.3 MHz, and at 7 and 140 ns for the apply, status and reading cases |

`tests/test_rtl_units.py` runs `target_conversion` alone (`tests/cases/rtl_tb_target.sv`) on known answers, 1900 ps to 6226 at N = 16 and to 9339 at N = 24, saturation, and 40 random pairs against the same integer steps in Python, each taken at one edge and held while the inputs move before the next. The Python steps are themselves checked to lie within 0.75 LSB of t N / 20 ns over 300 random pairs.

Two planted faults, each a patch applied to a copy of `rtl/monitor.sv`, must be caught: quarters 1 and 2 swapped (`tests/cases/rtl_fault_quarter_swap.patch`) and a doubled frequency count (`tests/cases/rtl_fault_frequency_double.patch`).

Zero-delay simulation cannot show metastability or skew between bits, so the reading tests show only that each register comes from one captured word. The structure, with one synchronised handshake for each direction and no multi-bit value passing through synchroniser flops, is what keeps the bits together in silicon.
