# Fastest band above the planned range

**What failed.** With the switched capacitors alone, band 0 ran at 1.80 GHz at 1.6 mA and 2.40 GHz at 2.4 mA at tt, against about 1.75 GHz planned for its top. At ff the top would have reached about 3 GHz, beyond what the prescaler and divider are designed for.

**Cause.** The large ring devices leave the nodes with about 250 fF of their own, so the fixed load was smaller than the band plan assumed.

**Fix.** The bank holds a fixed 100 fF MIM capacitor on each ring node. Band 0 now spans 1.28 to 1.71 GHz at tt.

**Run.** Ring and bank at tt with a bench current source of 1.6 and 2.4 mA into iring and stand-in loads (schematic, outside signoff), then benches/osc/osc.sh at tt.
