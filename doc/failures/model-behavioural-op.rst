Behavioural ring started from a huge phase
==========================================

The first closed-loop check of the behavioural ring and divider (ngspice, typical models, with the transistor pfd, cp and loop_filter) failed in the operating point. With ring_en high from the start, the phase node of ring_behavioural sat at 1.25e12 V and the divider latches reported a singular matrix during source stepping.

The phase current was gated with u(time) to keep it at zero in the operating point, but ngspice evaluates u(0) as 0.5, so half the phase current flowed into the 1 T leak. Both models now use ``time > 0 ? ... : ...``, which holds the phase current at zero and every divider latch at +1 in the operating point. The test deck tests/cases/behavioural_models.sp keeps a ring that is enabled from the start, which covers the case.

Both models have since been replaced by one phase-domain block for the settling run (models/ring_divider_phase.sp), whose excess-phase integrator follows the same rule, and tests/cases/behavioural_models.sp holds a block enabled from the start and one enabled at 20 ns.

With the bias cell's current-sensing start-up, the settling run at ss_hot stopped in its operating point: gmin stepping from scratch passed through a vctrl far outside its range, the polynomial of the frequency expression overflowed ("out of range for *" in ``b.xphase.bfreq``), and the testbench treats that line as fatal (sign-off run on a clean clone at 7b08303, spec/loop/ss_hot/settling/pre, schematic). The block now clamps vctrl - vmid to 1 V either way before the polynomial. In the normal range of 1.0 to 1.8 V nothing changes: the same deck with the clamp ends its 79.2 ns with the phase within 2.4e-5 cycles and vctrl within 0.03 mV of the run without it (scratch runs build/s18_fix/pre/pre_again and pre_repo). A first form of the clamp used ``limit()``, which ngspice's B source does not know, and tests/test_models.py failed on it with the frequency of dv = 0, so the clamp is written with min and max.
