* ring with its tap wires, band set, enabled
Vvmid vmid 0 {vmid_hold}
Vvswing vswing 0 {vswing_hold}
Vhold vctrl 0 {vhold}
Iiref_ring vcc iref_ring {i_iref_ring}
Rring_en ring_en vdd 1k
Vsense_icp icp 0 {icp_pin}
Vband5 band5 0 {b5*vdd}
Vband4 band4 0 {b4*vdd}
Vband3 band3 0 {b3*vdd}
Vband2 band2 0 {b2*vdd}
Vband1 band1 0 {b1*vdd}
Vband0 band0 0 {b0*vdd}

Xring vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp
+ ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc vdd 0 ring
XCw_ph1p ph1p 0 cparasitic c=10f
XCw_ph1n ph1n 0 cparasitic c=10f
XCw_ph3p ph3p 0 cparasitic c=10f
XCw_ph3n ph3n 0 cparasitic c=10f

.include loop_ring_nodeset.sp
