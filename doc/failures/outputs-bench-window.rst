Edge spacing window ran past the data
=====================================

The first full outputs bench at tt stopped after the trim run with "the second clock has no rising edge after the last one of the first".
The window for the code-31 spacing ended at the last simulated point, so the last I edge had no Q edge after it.
The window now ends 1 ns before the data, and the measurement keeps failing rather than dropping the edge, so a Q output that stops still fails.
