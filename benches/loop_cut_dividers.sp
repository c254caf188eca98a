* both divider chains, mode divider off
* The taps are driven apart (one side at vcc, the other 0.3 V below) through a CML load, because the first
* latch has no operating point that Newton finds with balanced inputs.
Iiref_main0 vcc iref_main0 {i_iref_main0}
Iiref_main1 vcc iref_main1 {i_iref_main1}
Iiref_main2 vcc iref_main2 {i_iref_main2}
Iiref_mode0 vcc iref_mode0 {i_iref_mode0}
Iiref_mode1 vcc iref_mode1 {i_iref_mode1}
Iiref_mode2 vcc iref_mode2 {i_iref_mode2}
Rmode_en mode_en 0 1k
Vcut_ph1p cut_ph1p_source 0 {vcc}
Rcut_ph1p cut_ph1p_source cut_ph1p 300
Vcut_ph1n cut_ph1n_source 0 {vcc-0.3}
Rcut_ph1n cut_ph1n_source cut_ph1n 300
Vcut_ph3p cut_ph3p_source 0 {vcc}
Rcut_ph3p cut_ph3p_source cut_ph3p 300
Vcut_ph3n cut_ph3n_source 0 {vcc-0.3}
Rcut_ph3n cut_ph3n_source cut_ph3n 300
* mode_in and phmid one Vbe below a high ring node and below the mid-level
Vcut_mode_in cut_mode_in_source 0 {vcc-0.8}
Rcut_mode_in cut_mode_in_source cut_mode_in 300
Vcut_phmid cut_phmid_source 0 {vcc-0.95}
Rcut_phmid cut_phmid_source cut_phmid 300

Xdivmain cut_ph1p cut_ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd 0 divider_main
Xdummy_ph3 cut_ph3p cut_ph3n vcc 0 cml_div2_dummy
Xdivmode cut_mode_in cut_phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd 0 divider_mode
