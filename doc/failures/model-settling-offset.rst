Static ref-to-fb offset in the behavioural settling run
=======================================================

A closed loop of the behavioural ring and divider with the transistor pfd, cp and loop_filter (ngspice, typical models, ideal 50 uA pump reference and 1.4 V vmid, a 0.75 us run from a preset vctrl with the reference advanced by 0.4 ns) settled with fb leading the reference by 45 ps (mean of the last 32 cycles, 7.5 ps spread). The lock condition of the loop bench allows 20 ps. The run took 645 s of CPU.

vctrl also dips by about 16 mV for roughly 2 ns after every reference edge and returns to 1.402 V before the next one. The recovery is much faster than R C1 C2 / (C1 + C2) = 23 ns, so the dip is charge taken from C2 and given back by the pump's switching rather than a net charge, while the static offset means that the up and down charges only balance with fb early. The cause lies in the pfd and cp and was not found in this run. The reference spur at ph0 of the behavioural ring was -54.4 dBc.

The phase-domain model, with the planned values and the measured first error of 331 ps, agreed with the run within 12.9% of the step, and most of that is the static offset that the linear model does not hold.
