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
