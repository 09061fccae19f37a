# Second co-simulation crashed ngspice

**What failed.** The settling run with the logic (Verilator) and the oscillator stand-in (Icarus) as two `d_cosim` instances ended with a segmentation fault right after the operating point, after the note "Duplicate value 1 in cm_irreversible()".

**Cause.** Both instances passed the default `irreversible` value of 1 to ngspice, which keeps one such index for each model.

**Fix.** The stand-in's model sets `irreversible=2`. Icarus then reports an input that reaches it after ngspice stepped back in time ("time reversal"). Those inputs are code and modulus changes, and they arrived at most 24 ps late with trtol at 1. The bench counts them and prints the latest.

**Run.** Settling run at tt from the loop bench, schematic, outside signoff.
