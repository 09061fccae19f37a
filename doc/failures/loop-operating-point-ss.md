# Loop bench operating point at ss

**What failed.** At ss the loop bench's oscillator fit deck never found its operating point. Dynamic gmin, true gmin and source stepping failed with KLU and with the default solver, and the transient operating point then ran for over ten CPU minutes without an end.

**Cause.** The ring's output reaches the divider through an AC-coupled level restorer, whose sense node biases itself at the inverter threshold. The initial conditions set the three ring nodes but not the restorer, so at the operating point the divider's clock sat between the rails or high. The divider alone converged at once with its clock low and failed every method with it high.

**Fix.** The initial conditions also set the restorer's sense node high, so the ring's output is low at the operating point. The oscillator fit deck and the transistor deck share these conditions. The restorer recovers its self-bias within its 5 ns feedback time constant, well inside the fit's 15 ns start.

**Run.** The fit deck at ss under signoff's start-up file, reduced to its operating point: with the divider removed, with its clock held low and held high, and with the new condition.
