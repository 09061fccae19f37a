# Oscillator table reader loops on a bad line

A fitted table whose first field was a word instead of a band number kept `oscillator_model` reading forever, and the test that feeds it a garbled table never finished.

`$fscanf` matched nothing on that line, returned zero and left the file position where it was. The loop ran until end of file and only rejected lines with some fields read, so it never reached the end. A table that named one band twice and left out another was also accepted, because the reader counted lines and not bands.

The reader now stops with an error on any line that does not give all five fields, and it keeps one flag a band, so a table must name every band.

Run: `tests/test_model_blocks.py`, garbled-table cases, before the fix.
