# Divider counts the previous word

In the first set of div23 flop equations, modout rose on the input edge where the cell decided whether to swallow a period (next modout = modin and not out and state). The chain then ended its cycle on the first cell's decision edge, before the swallow that the decision caused. The holding register, loaded one oscillator period later, came too late for the first cell of the cycle just begun, and every count in the edge-level model of the chain lagged the word by one cycle (a 16/17 alternation counted 16, 17, 16 where 17, 16, 17 was loaded). In the loop that slip would turn the cancellation's correlation negative.

modout now rises with the cell's own output edge that ends the possibly lengthened period (next modout = not out and (not state or (modin and not p))). Every decision of a cycle then falls after the word is loaded, so the word present at p_in when div rises at edge j is the modulus counted from div edge j to div edge j+1.

Found with the edge-level model of the chain while the flop equations were chosen, before any transistor run. `tests/test_div_chain.py` holds the corrected equations, and the div bench checks the same rule on transistors at tt, ss and ff.
