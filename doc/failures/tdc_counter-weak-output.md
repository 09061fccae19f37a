# TSPC counter missed every other count at ff

**What failed.** With a 500 ps clock from a kit buf_1 at ff, bit 0 of tdc_counter toggled on every other rising edge.

**Cause.** The output pull-up of each TSPC stage was 1 um wide and drove the toggle node, which also carries the next bit's clock, the stage's own data input, the bit inverter and the keeper (about 20 fF). The node rose in about 200 ps, so the clock fell before the stage had settled.

**Fix.** The output pull-up is 2 um, the output stack 1.2 um, the precharge device 1.5 um, and the keeper is 0.5 um long instead of 1 um. The counter then counted 40 edges correctly at ff with 400 and 500 ps clocks, at tt with 600 ps and at ss with 1 ns.

**Run.** Counter deck with a pulse source through a kit buf_1 into clk and kit buf_1 loads on q0 to q4, at ff, tt and ss (schematic, outside signoff).
