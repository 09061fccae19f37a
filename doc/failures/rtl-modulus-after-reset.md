# Modulus 0 for one cycle after reset

**What failed.** The first modulus after reset release was 0 (below the divider's range of 8 to 31), so the divider loaded an invalid ratio once.

**Cause.** The triangle generator registered N, and its reset value 0 reached the modulator at the first falling edge, before the register had taken N.

**Fix.** The triangle keeps only its offset in a register and gives N less the offset combinationally, so the first modulus already follows N. The reset value of the modulus itself is 16.

**Run.** The logic bench (`benches/logic/logic.sh`, case calibration_fails) reported "divider given a modulus outside its range". `tests/cases/rtl_tb_loop.sv` now checks the lowest and highest modulus after the first edge in every case.
