solidquad settling loop, phase-domain ring and divider
.include {{header}}
.include {{netlist}}
.include {{kitcells}}
.include $ROOT/models/ring_divider_phase.sp

Vcc vcc 0 {vcc}
Vdd vdd 0 {vdd}

* reference through 50 ohm and the top's buffer
Vref refsource 0 PULSE(0 {vdd} {{ref_delay}} 40p 40p {{ref_high}} {{ref_period}})
Rref refsource ref 50
Xrefbuf1 refb ref vdd 0 sg13g2_inv_2
Xrefbuf2 refin refb vdd 0 sg13g2_inv_4
XCw_ref refin 0 cparasitic c=15f

* controls
Rring_en ring_en vdd 1k
Vcp_en cp_en_source 0 PWL(0 0 {{pump_on}} 0 {{pump_on_end}} {vdd})
Rcp_en cp_en_source cp_en 1k
Rband5 band5 {{band5}} 1k
Rband4 band4 {{band4}} 1k
Rband3 band3 {{band3}} 1k
Rband2 band2 {{band2}} 1k
Rband1 band1 {{band1}} 1k
Rband0 band0 {{band0}} 1k
Rpreset preset 0 1k

* bias, the branches of the left-out blocks end in 1 V sinks
Xbias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2
+ iref_bufi iref_bufq iref_detect vmid vswing vcc 0 bias
XCw_vswing vswing 0 cparasitic c=0.1p
Vsink_mode0 iref_mode0 0 1.0
Vsink_mode1 iref_mode1 0 1.0
Vsink_mode2 iref_mode2 0 1.0
Vsink_bufi iref_bufi 0 1.0
Vsink_bufq iref_bufq 0 1.0
Vsink_detect iref_detect 0 1.0

* the ring's band dac and pump copy on iref_ring, so icp is the ring's own
Xdac iref_ring band5 band4 band3 band2 band1 band0 vbn vmid vcc 0 ring_dac
Xcopy icp vbn vmid vcc 0 ring_pump_copy

* ring and main divider as one phase integrator, fitted at this corner
Xphase vctrl vmid iref_main0 iref_main1 iref_main2 band5 band4 band3 band2 band1 band0 ring_en
+ fb phase vcc vdd 0 ring_divider_phase {{phase_fit}}

* the top's feedback buffer
Xfbbuf1 fbb fb vdd 0 sg13g2_inv_2
Xfbbuf2 fbin fbb vdd 0 sg13g2_inv_4
XCw_fb fbin 0 cparasitic c=15f

* loop
Xpfd refin fbin up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_en vctrl icp vcc vdd 0 cp
Xfilter vctrl vmid preset vcc vdd 0 loop_filter
Xrefdiv refin clk vdd 0 refdiv

* the dac's operating point is started near its own so that Newton does not leave the bias core, and gmin
* stepping runs first because plain Newton diverged at tt with the dac on iref_ring
.nodeset v(xdac.gref)=0.61 v(xdac.dfold)={vcc-1.0} v(vbn)=0.38 v(icp)=1.0
.ic {{initial}}
.options noopiter
.options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-16
.tran {{step}} {{stop}} 0 {{max_step}}

.control
save v(refin) v(fbin) v(fb) v(phase) v(vctrl) v(vmid) v(xfilter.zero) v(up) v(dn) v(icp)
run
wrdata {{waves}} v(refin) v(fbin) v(fb) v(phase) v(vctrl) v(vmid) v(xfilter.zero) v(up) v(dn) v(icp)
.endc
.end
