# Inputs reached the stand-in later than the fixed bound

**What failed.** With trtol kept at 7 in the settling run, the bench failed because an input reached the Icarus stand-in 84.9 ps late, beyond its fixed bound of 50 ps. Of 706 late inputs, half were later than 43 ps.

**Cause.** A larger trtol lets ngspice take and then reject longer steps, and an input that the logic sent during a rejected step reaches the stand-in up to one step late. The fixed bound did not say which late inputs matter. A code word that arrives 100 ps late moves the output phase by the code step's share of the frequency times 100 ps, well under 1 ps. A modulus word is wrong only when it should have reached the stand-in before a load and arrived after it.

**Fix.** The stand-in prints, for each modulus word, how long after its last load it arrived, and the bench fails when any word arrived within the latest lateness seen in the run. At tt the closest word came 1520 ps after a load, against 69 ps of lateness at most.

**Run.** Loop bench at tt, schematic, the settling run outside signoff.
