# Divider edge before the first reference edge inverted the window pairing

**What failed.** In the first settling runs every TDC reading had `over` set and `sign` 0, with the divider edge 1.5 ns after each reference edge.

**Cause.** The stand-in's first divider edge came 19 ns before the first reference edge. It opened a window that only the first reference edge closed, and from then on each window ran from a divider edge to the next reference edge, 18.5 ns, beyond the 8 ns range.

**Fix.** The stand-in starts so that its first divider edge follows the first reference edge by the window target. The loop itself recovers from such a pairing by slipping a cycle, but the bench is meant to start near lock.

**Run.** Settling run at tt from the loop bench, schematic, outside signoff.
