.subckt pfd ref fb up upb dn dnb vdd gnd

XTIE high vdd gnd sg13g2_tiehi
XFUP qu qun ref high reset_b vdd gnd sg13g2_dfrbp_1
XFDN qd qdn fb high reset_b vdd gnd sg13g2_dfrbp_1

* reset path
XAND both_b qu qd vdd gnd sg13g2_nand2_1
XDLY reset_b both_b vdd gnd sg13g2_dlygate4sd1_1 ; overlap of about 480 ps at tt, 350 ps at ff_cold and 680 ps at ss_hot

* outputs
XIU up qun vdd gnd sg13g2_inv_1
XIUB upb qu vdd gnd sg13g2_inv_2 ; stronger than XIU, so upb turns ahead of up on both edges and no switch pair in cp opens both switches at once
XID dn qdn vdd gnd sg13g2_inv_1
XIDB dnb qd vdd gnd sg13g2_inv_2

* wire loads
XW1 up gnd cparasitic c=10f
XW2 upb gnd cparasitic c=10f
XW3 dn gnd cparasitic c=10f
XW4 dnb gnd cparasitic c=10f
XW5 reset_b gnd cparasitic c=5f
.ends pfd
