solidquad blocks cut apart for the loop start
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/cells/divider_main.sp
.include $ROOT/cells/divider_mode.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}
Vlane vlane 0 {vdd}

* reference low, ring enabled, pump off
Vref refsource 0 0
Rref refsource ref 50
Rring_en ring_en vdd 1k
Rcp_en cp_en 0 1k
Rband5 band5 {{band5}} 1k
Rband4 band4 {{band4}} 1k
Rband3 band3 {{band3}} 1k
Rband2 band2 {{band2}} 1k
Rband1 band1 {{band1}} 1k
Rband0 band0 {{band0}} 1k
Rmode_en mode_en 0 1k
Rpreset preset 0 1k
Rqtrim4 qtrim4 vdd 1k
Rqtrim3 qtrim3 0 1k
Rqtrim2 qtrim2 0 1k
Rqtrim1 qtrim1 0 1k
Rqtrim0 qtrim0 0 1k
Rqd_swap qd_swap 0 1k

* bias block replaced by its operating point
Vvmid vmid 0 {{vmid}}
Vvswing vswing 0 {{vswing}}
{{sources}}

* vctrl held at the lock point
Vhold vctrl 0 {{vctrl}}

* tap inputs of dividers and buffers, driven apart through a CML load
Vcut_ph0p cut_ph0p_source 0 @ph0p@
Rcut_ph0p cut_ph0p_source cut_ph0p 300
Vcut_ph0n cut_ph0n_source 0 @ph0n@
Rcut_ph0n cut_ph0n_source cut_ph0n 300
Vcut_ph1p cut_ph1p_source 0 @ph1p@
Rcut_ph1p cut_ph1p_source cut_ph1p 300
Vcut_ph1n cut_ph1n_source 0 @ph1n@
Rcut_ph1n cut_ph1n_source cut_ph1n 300
Vcut_ph2p cut_ph2p_source 0 @ph2p@
Rcut_ph2p cut_ph2p_source cut_ph2p 300
Vcut_ph2n cut_ph2n_source 0 @ph2n@
Rcut_ph2n cut_ph2n_source cut_ph2n 300
Vcut_ph3p cut_ph3p_source 0 @ph3p@
Rcut_ph3p cut_ph3p_source cut_ph3p 300
Vcut_ph3n cut_ph3n_source 0 @ph3n@
Rcut_ph3n cut_ph3n_source cut_ph3n 300
Vcut_phmid cut_phmid_source 0 @phmid@
Rcut_phmid cut_phmid_source cut_phmid 300

Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f
Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid vcc vdd 0 ring
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
XCw_ph3p ph3p 0 cparasitic c=10f
XCw_ph3n ph3n 0 cparasitic c=10f
Xdivmain cut_ph1p cut_ph1n fb iref_main0 iref_main1 iref_main2 vcc vdd 0 divider_main
Xdivmode cut_ph3p cut_ph3n cut_phmid mode mode_en iref_mode0 iref_mode1 iref_mode2 vcc vdd 0 divider_mode
Xpfd refin fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en vctrl iref_pump vcc vdd 0 cp
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
Xrefdiv refin clk vdd 0 refdiv
Xbufi cut_ph0p cut_ph0n i_p i_n vdd 0 0 0 0 clk dc_i iref_bufi vcc vdd 0 out_buffer
Xbufq cut_ph2p cut_ph2n q_p q_n qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 clk dc_q iref_bufq vcc vdd 0 out_buffer
Xdetect i_p i_n q_p q_n qd_swap clk qd_out iref_detect vcc vdd 0 quad_detector

* lane loads
Xload_ip1 li1 i_p vlane 0 sg13g2_inv_4
Xload_ip2 li2 i_p vlane 0 sg13g2_inv_4
Xload_ip3 li3 i_p vlane 0 sg13g2_inv_4
Xload_ip4 li4 i_p vlane 0 sg13g2_inv_4
Xload_in1 li5 i_n vlane 0 sg13g2_inv_4
Xload_in2 li6 i_n vlane 0 sg13g2_inv_4
Xload_in3 li7 i_n vlane 0 sg13g2_inv_4
Xload_in4 li8 i_n vlane 0 sg13g2_inv_4
Xload_qp1 lq1 q_p vlane 0 sg13g2_inv_4
Xload_qp2 lq2 q_p vlane 0 sg13g2_inv_4
Xload_qp3 lq3 q_p vlane 0 sg13g2_inv_4
Xload_qp4 lq4 q_p vlane 0 sg13g2_inv_4
Xload_qn1 lq5 q_n vlane 0 sg13g2_inv_4
Xload_qn2 lq6 q_n vlane 0 sg13g2_inv_4
Xload_qn3 lq7 q_n vlane 0 sg13g2_inv_4
Xload_qn4 lq8 q_n vlane 0 sg13g2_inv_4
XCw_ip i_p 0 cparasitic c=50f
XCw_in i_n 0 cparasitic c=50f
XCw_qp q_p 0 cparasitic c=50f
XCw_qn q_n 0 cparasitic c=50f

.options method=trap noopiter
.control
op
print all > {{solution}}
.endc
.end
