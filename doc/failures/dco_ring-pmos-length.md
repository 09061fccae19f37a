# Ring top node above the supply

**What failed.** The first ring had 8 um nfets and 18 um pfets, both at 0.3 um. Fed with 1.6 to 2.4 mA, its top node (iring) settled at 1.80 to 2.14 V, above vdd, so no DAC could have delivered the current.

**Cause.** The kit's pfet_01v8 loses most of its drive with length. At 1.2 V of gate drive it carries 9 uA per um at 0.3 um against 49 uA per um at 0.15 um, while the nfet only drops from 186 to 110 uA per um. A ring this weak needs a high supply to draw the DAC current.

**Fix.** The pfets are at minimum length and 72 um wide (8 fingers), and the nfets keep twice the minimum length at 32 um. The top node now sits at 1.19 V at 1.6 mA and 1.32 V at 2.4 mA at tt, inside the DAC's compliance.

**Run.** Ring sizing sweep at tt with a bench current source into iring and plain load capacitors (schematic, outside signoff).
