# Oscillator operating point at code 128 at ss

**What failed.** At ss the model bench's curve deck never found the operating point of its first run, band 2 at code 128. Dynamic gmin, true gmin and source stepping failed with KLU, and the transient operating point was still running after seven CPU minutes, when the bench was stopped.

**Cause.** Runs of the same deck reduced to their operating point (the ring's initial conditions applied, 90 s limit) failed at codes 128 and 129 in bands 2 and 8 at ss, and converged at codes 127, 512, 896 and 897 in the same bands. Code 128 is the first code with only the upper half of the DAC's bits in use. Why the search fails there was not traced.

**Fix.** The model bench measures the curve at codes 127 and 897, symmetric about 512, and takes the gain count's chord between 128 and 896 from the fitted table. Both codes converged at ss, tt and ff in the bands the bench uses. The loop bench still fits codes 128, 512 and 896.

**Run.** Operating points of the model bench's oscillator deck at ss, tt and ff, schematic, outside signoff under signoff's start-up file.
