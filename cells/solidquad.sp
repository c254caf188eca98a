.subckt solidquad ref band5 band4 band3 band2 band1 band0 ring_en mode_en cp_en preset
+ qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 qd_swap dc_shift1 dc_shift0
+ i_p i_n q_p q_n fb mode qd_out dc_i dc_q clk vcc vdd gnd

* reference buffer
Xrefbuf1 refb ref vdd gnd sg13g2_inv_2
Xrefbuf2 refin refb vdd gnd sg13g2_inv_4
XCw_ref refin gnd cparasitic c=15f ; route to pfd and refdiv

* bias
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc gnd bias

* oscillator
Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc vdd gnd ring
XCw_ph1p ph1p gnd cparasitic c=10f ; tap to divider
XCw_ph1n ph1n gnd cparasitic c=10f
XCw_ph3p ph3p gnd cparasitic c=10f
XCw_ph3n ph3n gnd cparasitic c=10f
Xdummy_ph3 ph3p ph3n vcc gnd cml_div2_dummy ; loads ph3 as the main divider loads ph1

* dividers
Xdivmain ph1p ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd gnd divider_main
Xdivmode mode_in phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd gnd divider_mode

* feedback buffer, the same as the reference's so that both pfd inputs see equal edges
Xfbbuf1 fbb fb vdd gnd sg13g2_inv_2
Xfbbuf2 fbin fbb vdd gnd sg13g2_inv_4
XCw_fb fbin gnd cparasitic c=15f ; route to pfd

* loop
Xpfd refin fbin up upb dn dnb vdd gnd pfd
Xcp up upb dn dnb cp_en vctrl icp vcc vdd gnd cp
Xfilter vctrl vmid preset vcc vdd gnd loop_filter
Xrefdiv refin clk vdd gnd refdiv

* outputs, the I buffer's trim held at mid-code, dc_shift0 up and dc_shift1 down
Xbufi ph0p ph0n i_p i_n vdd gnd gnd gnd gnd gnd clk dc_i dc_shift0 dc_shift1 iref_bufi vcc vdd gnd out_buffer
Xbufq ph2p ph2n q_p q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 clk dc_q dc_shift0 dc_shift1 iref_bufq vcc vdd gnd out_buffer
Xdetect i_p i_n q_p q_n qd_swap clk qd_out iref_detect vcc vdd gnd quad_detector
.ends solidquad
