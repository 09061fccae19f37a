# Oscillator operating points at ss

**What failed.** At ss the model bench's curve deck never found the operating point of its first run, band 2 at code 128. Dynamic gmin, true gmin and source stepping failed with KLU, and the transient operating point was still running after seven CPU minutes, when the bench was stopped. The band run of the same bench, which starts at band 0 and code 512, converged at ss.

**Cause.** Not traced. With the circuits of commit bf7cc56, runs reduced to their operating point (the ring's initial conditions applied, 90 s limit) failed at codes 128 and 129 in bands 2 and 8 and converged at codes 127, 512, 896 and 897. In the curve deck, which steps bands 2 and 8, code 127 as the first run failed again, and code 897 as the first run converged and let 127 converge after it. With the circuits of commit 09669f9 a deck of band 2 alone failed at code 127 and at code 897 followed by 127, and seeding the curve deck with the band run's operating point as `.nodeset` values did not help.

**Fix.** Partial. The curve is measured at codes 127 and 897, symmetric about 512, which removes the failure at code 128 with the older circuits, and the gain count's chord between 128 and 896 is taken from the fitted table. At ss the curve deck still fails with the present circuits, so the bench gives no figure there. The loop bench fits codes 128, 512 and 896 with the same deck style and is likely to meet the same search at ss.

**Run.** Operating points of the model bench's oscillator deck at ss (tt and ff for codes 127 and 897), schematic, outside signoff under signoff's start-up file.
