.subckt ring_stage inp inn auxp auxn outp outn imain iaux vload vcc gnd

* main pair
XQ1 outn inp imain gnd npn13G2 Nx=1 ; 0.36 mA at band 24, well below peak ft current, least collector capacitance
XQ2 outp inn imain gnd npn13G2 Nx=1

* auxiliary pair
XQ3 outn auxp iaux gnd npn13G2 Nx=1
XQ4 outp auxn iaux gnd npn13G2 Nx=1

* loads
XM1 outp vload vcc vcc sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u ; triode, 0.3 V drop at the full tail current
XM2 outn vload vcc vcc sg13_lv_pmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.36u
XRL1 outp vcc gnd rppd w=1u l=5.4u ; 1.4 kohm carries most of the current at the lock band, so the load stays near linear over the swing
XRL2 outn vcc gnd rppd w=1u l=5.4u

* delay capacitors
XCL1 outp vcc cap_cmim w=7.7u l=7.7u ; 89 fF puts 2.5 GHz near band 20 at tt
XCL2 outn vcc cap_cmim w=7.7u l=7.7u

* wire
XC1 outp gnd cparasitic c=8f
XC2 outn gnd cparasitic c=8f
XC3 imain gnd cparasitic c=3f
XC4 iaux gnd cparasitic c=3f

.ends ring_stage
