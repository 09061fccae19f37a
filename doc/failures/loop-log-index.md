# Loop log read the logic's start rows from the end of the edge list

**What failed.** The first loop bench run on the final circuits at tt stopped after its settling run with "t_ref is not strictly increasing" from the lock judge.

**Cause.** The loop log was written from an analog cycle computed as the phase-step cycle less 20, a negative number once the step moved to cycle 3. Rows of the logic's start sequence then indexed the list of reference edges from its end.

**Fix.** The log starts at the first analog cycle and skips every row with a negative analog index. Judged again on the same run's data, the settling run reads locked.

**Run.** `signoff sim signoff/devspread.toml loop --corner tt`, schematic.
