Bench bias reference gave a singular matrix at ss_hot
=====================================================

The first ss_hot run of the divider testbench finished every transient but was rejected for "singular matrix" warnings at the internal collector and emitter of the bench's Vbe/R reference diode, which then fed every reference pin through current-controlled sources.
That reference was a testbench part that only set the bias currents. It was replaced by DC current sources at the nominal currents times the Vbe/R factor of the corner (1.0 at tt, 0.77 at ss_hot, 1.2 at ff_cold), the factor the other testbenches use.
The second ss_hot run passed with fmin_ghz = 1.2 and fmax_ghz = 4.5.

The current sources scaled by corner are gone. The chains now take their reference currents from the bias cell itself, and the note "Divider testbench start with the bias cell and ring taps" describes how that deck starts.
