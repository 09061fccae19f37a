# Step read beyond one TDC step at ss

**What failed.** In the loop bench's transistor run at ss the logic read the 400 ps reference step as -0.5344 output period, against -0.48 within one TDC step (0.0396 period at the fitted 32.99 ps), so `locked` was 0 at ss. The drift before the step (-4.89 ps a cycle), the lengthening after it (719 fs) and every division's count held. At tt and ff the step read -0.4937 and -0.4752 period.

**Cause.** Not established. The figure is one reading against the mean of the two before it, and with the first-order shaped TDC that difference carries the quantization errors of three readings, up to about 1.5 steps, on top of the drift of about 1.5 cycles (7 ps). The ss loop also sits at the DAC's major carry (stored code 515), the same run whose period correction the model does not follow (the note on the major carry at ss). An earlier run at ss, with the stored code at 516 and the logic before the gain update on first differences, read -0.5146 and passed.

**Fix.** None yet. The check stays at one TDC step, and the `lock` row is on the pending list with this figure.

**Run.** `signoff sim signoff/devspread.toml loop --corner ss` on the tree of commit 99e6a76, and the signoff run of `.ci/run` at commit a462f70, schematic, with the same figures.
