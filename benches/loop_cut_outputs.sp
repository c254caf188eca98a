* output buffers, quadrature detector and lane loads, with the reference side for clk
* The taps are driven apart through a CML load, because the buffers' self-biased chain and duty integrators
* have no operating point that Newton finds with balanced inputs.
Vlane vlane 0 {vdd}
Iiref_bufi vcc iref_bufi {i_iref_bufi}
Iiref_bufq vcc iref_bufq {i_iref_bufq}
Iiref_detect vcc iref_detect {i_iref_detect}
Vref refsource 0 0
Rref refsource ref 50
Rqtrim5 qtrim5 vdd 1k
Rqtrim4 qtrim4 0 1k
Rqtrim3 qtrim3 0 1k
Rqtrim2 qtrim2 0 1k
Rqtrim1 qtrim1 0 1k
Rqtrim0 qtrim0 0 1k
Rqd_swap qd_swap 0 1k
Rdc_shift1 dc_shift1 0 1k
Rdc_shift0 dc_shift0 0 1k
Vcut_ph0p cut_ph0p_source 0 {vcc}
Rcut_ph0p cut_ph0p_source cut_ph0p 300
Vcut_ph0n cut_ph0n_source 0 {vcc-0.3}
Rcut_ph0n cut_ph0n_source cut_ph0n 300
Vcut_ph2p cut_ph2p_source 0 {vcc}
Rcut_ph2p cut_ph2p_source cut_ph2p 300
Vcut_ph2n cut_ph2n_source 0 {vcc-0.3}
Rcut_ph2n cut_ph2n_source cut_ph2n 300

Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f
Xrefdiv refin clk vdd 0 refdiv
Xbufi cut_ph0p cut_ph0n i_p i_n vdd 0 0 0 0 0 clk dc_i dc_shift0 dc_shift1 iref_bufi vcc vdd 0 out_buffer
Xbufq cut_ph2p cut_ph2n q_p q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 clk dc_q dc_shift0 dc_shift1 iref_bufq vcc vdd 0 out_buffer
Xdetect i_p i_n q_p q_n qd_swap clk qd_out iref_detect vcc vdd 0 quad_detector

.include loop_lanes.sp
