Behavioural ring started from a huge phase
==========================================

The first closed-loop check of the behavioural ring and divider (ngspice, typical models, with the transistor pfd, cp and loop_filter) failed in the operating point. With ring_en high from the start, the phase node of ring_behavioural sat at 1.25e12 V and the divider latches reported a singular matrix during source stepping.

The phase current was gated with u(time) to keep it at zero in the operating point, but ngspice evaluates u(0) as 0.5, so half the phase current flowed into the 1 T leak. Both models now use ``time > 0 ? ... : ...``, which holds the phase current at zero and every divider latch at +1 in the operating point. The test deck tests/cases/behavioural_models.sp keeps a ring that is enabled from the start, which covers the case.

Both models have since been replaced by one phase-domain block for the settling run (models/ring_divider_phase.sp), whose excess-phase integrator follows the same rule, and tests/cases/behavioural_models.sp holds a block enabled from the start and one enabled at 20 ns.
