# Model agreement read across the phase step

The first version of `agreement_pct` interpolated the model trajectory onto the transistor sample times over its whole record. Two identical second-order step responses (ζ 1.1, fn 0.30 MHz, 400 ps step), one sampled every 20 ns and the other every 10 ns with a 3 ns offset, read 11.9% instead of about 0. The test `test_agreement_of_identical_loops` in `tests/test_measure_lock.py` showed it on synthetic trajectories, with no simulator involved.

The cause was the first transistor sample after the step. It was matched to a straight line between a model sample taken before the step and one taken after it, so one sample in a hundred carried most of a 400 ps error.

The model trajectory is now interpolated from its samples at or after the step only, and the value of its first such sample is held back to the step. The same test now reads 1.2% in both argument orders, and a doubled loop gain reads 42% and 57%.
