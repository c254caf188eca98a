.subckt ring_stage inp inn auxp auxn outp outn imain iaux vload vcc gnd

* main pair
XQ1 outn inp imain gnd npn13G2 Nx=2 ; 0.72 mA at band 24, the current density of the first cut
XQ2 outp inn imain gnd npn13G2 Nx=2

* auxiliary pair
XQ3 outn auxp iaux gnd npn13G2 Nx=2
XQ4 outp auxn iaux gnd npn13G2 Nx=2

* loads
XM1 outp vload vcc vcc sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u ; triode, 0.3 V drop at the full tail current
XM2 outn vload vcc vcc sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XRL1 outp vcc gnd rppd w=2u l=5.4u ; 0.7 kohm carries most of the current at the lock band, so the load stays near linear over the swing
XRL2 outn vcc gnd rppd w=2u l=5.4u

* delay capacitors
XCL1 outp vcc cap_cmim w=11.15u l=11.14u ; 188 fF keeps 5% on both range rows and puts 2.5 GHz where the drift row has room at every corner
XCL2 outn vcc cap_cmim w=11.15u l=11.14u

* wire
XC1 outp gnd cparasitic c=8f
XC2 outn gnd cparasitic c=8f
XC3 imain gnd cparasitic c=3f
XC4 iaux gnd cparasitic c=3f

.ends ring_stage
