Mode count of 17 at 1.2 GHz, ss_hot
===================================

The ss_hot run of the divider testbench with the five-point ladder gave a mode-chain count of 17 at 1.2 GHz, which ended the range there and gave fmin_ghz = 2.3.
The mode output had edges at 2.91 ns, 16.28 ns and 29.61 ns. The first is a start-up edge, and the last came 1.3 ns after the input edge that caused it, beyond the last input edge of the record, so it was dropped and only the start-up period was counted.
Each point now runs 1.5 ns longer than the two output periods and the settling time, so the closing edge lies inside the input record, and only the last period is counted.
