# Reference source leaves its first edge unmodulated

With sinusoidal phase modulation set, the first rising edge of `reference_source` came at exactly 10 ns and carried no offset, while every later edge carried the modulation.

The first edge time was set before the offset function was first called. Only the edges after it added the offset.

The first edge now takes its offset like every other edge, so a phase step or modulation that starts at time zero is applied from the first edge.

Run: `tests/test_model_blocks.py::test_reference_phase_modulation`, before the fix.
