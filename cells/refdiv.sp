.subckt refdiv ref clk vdd gnd
XTIE high vdd gnd sg13g2_tiehi
XFF q qn ref qn high vdd gnd sg13g2_dfrbp_1
XBUF clk q vdd gnd sg13g2_buf_2
XW1 clk gnd cparasitic c=20f
.ends refdiv
