.subckt bias iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2 iref_bufi iref_bufq iref_detect vmid vswing vcc gnd

* vbe/r core
XQ1 core_a core_a gnd gnd npn13G2 Nx=1 ; vbe reference diode at 20 uA
XM1 core_g core_g core_a gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; near weak inversion, keeps core_g below 2 V at cold
XM2 core_p core_g core_b gnd sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; equal to XM1 so core_b tracks core_a
XR1 core_b gnd gnd rppd w=1u l=143u ; 37 kohm, vbe/R1 = 20 uA
XM3 core_p core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; two 10 uA mirror units
XM4 core_g core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xcore_wire core_p vcc cparasitic c=100f

* ptat core
* XM8 feeds four times the current of XM7, so delta vbe spans a density ratio of 32 (90 mV)
XQ2a ptat_a ptat_a gnd gnd npn13G2 Nx=10 ; kit mismatch is 10 % of Is per device, so devices are paralleled
XQ2b ptat_a ptat_a gnd gnd npn13G2 Nx=10
XQ3a ptat_e ptat_e gnd gnd npn13G2 Nx=10 ; eight times the area of XQ2
XQ3b ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3c ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3d ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3e ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3f ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3g ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3h ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3i ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3j ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3k ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3l ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3m ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3n ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3o ptat_e ptat_e gnd gnd npn13G2 Nx=10
XQ3p ptat_e ptat_e gnd gnd npn13G2 Nx=10
XM5 ptat_g ptat_g ptat_a gnd sg13_hv_nmos w=40u l=8u ng=1 m=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; four times XM6 at four times its current
XM6 ptat_p ptat_g ptat_b gnd sg13_hv_nmos w=40u l=8u ng=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u ; large area, its offset is a share of only 90 mV
XR2 ptat_b ptat_e gnd rppd w=1u l=78u ; 20 kohm, 4.5 uA
XM7 ptat_p ptat_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 4.5 uA unit
XM8 ptat_g ptat_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u

* start-up
* each start node stays high until a copy of its own core's current takes its resistor's current, and its kick
* device meanwhile pulls that core's mirror gate off zero; a series stack of both copies left the kick on at 125 C
XR3 vcc start_core gnd rhigh w=0.5u l=368u ; 1 Mohm, 2 uA once running
XM31 core_sense core_p vcc vcc sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 2 uA copy of the vbe/R core
XM32 core_sense core_sense gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM9 start_core core_sense gnd gnd sg13_hv_nmos w=9u l=4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; 2.25 times its diode, takes XR3's current from 0.3 to 0.6 of the core current
XM11 core_p start_core gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; only has to lift the mirror off zero
XR10 vcc start_ptat gnd rhigh w=0.5u l=368u ; 1 Mohm
XM33 ptat_sense ptat_p vcc vcc sg13_hv_pmos w=7u l=4u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u ; 1.6 uA copy of the ptat core
XM34 ptat_sense ptat_sense gnd gnd sg13_hv_nmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM10 start_ptat ptat_sense gnd gnd sg13_hv_nmos w=9u l=4u ng=1 as=3.06p ad=3.06p ps=18.68u pd=18.68u ; takes XR10's current from 0.35 to 0.7 of the core current
XM12 ptat_p start_ptat gnd gnd sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vmid reference
* 20 uA of vbe/R1 and 9 uA of ptat current into R4 give a flat 1.4 V, and every ratio uses rppd
XM13 mid_ref core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM14 mid_ref ptat_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XR4 mid_ref gnd gnd rppd w=1u l=186u ; 48 kohm
XC1 mid_ref gnd cap_cmim w=30u l=30u ; 1.35 pF, 2.4 MHz with R4

* vmid buffer
XQ4a buffer_d mid_ref buffer_e gnd npn13G2 Nx=10 ; four in parallel, the pair offset goes straight into vmid
XQ4b buffer_d mid_ref buffer_e gnd npn13G2 Nx=10
XQ4c buffer_d mid_ref buffer_e gnd npn13G2 Nx=10
XQ4d buffer_d mid_ref buffer_e gnd npn13G2 Nx=10
XQ5a vmid vmid buffer_e gnd npn13G2 Nx=10 ; unity-gain feedback side
XQ5b vmid vmid buffer_e gnd npn13G2 Nx=10
XQ5c vmid vmid buffer_e gnd npn13G2 Nx=10
XQ5d vmid vmid buffer_e gnd npn13G2 Nx=10
XR5 buffer_e gnd gnd rppd w=1u l=24u ; 6.2 kohm, 0.12 mA tail slews 28 pF by 0.4 V in 0.1 us
XM15 buffer_d buffer_d vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM16 vmid buffer_d vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XC2 vmid gnd cap_cmim w=40u l=40u ; 2.4 pF keeps the output pole dominant with no filter attached
Xmid_wire vmid gnd cparasitic c=50f

* swing reference
* ptat current into rppd with a small rhigh share, so swing/vt holds and the share trims the fixed-code drift
XM17 swing_d ptat_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 9 uA
XM18 swing_d swing_d gnd gnd sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM19 swing_raw swing_d gnd gnd sg13_hv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XR6 vcc swing_mid gnd rppd w=1u l=110.1u ; 28.5 kohm, 0.29 V at tt with XR7
XR7 swing_mid swing_raw gnd rhigh w=1u l=1.35u ; about 5.5% of the resistor at -2300 ppm/K
XR8 swing_raw vswing gnd rhigh w=0.5u l=368u ; 1 Mohm
XC3 vswing vcc cap_cmim w=73u l=73u ; 8 pF, 16 kHz with XR8
Xswing_wire vswing vcc cparasitic c=50f

* ring reference filter
XR9 ptat_p ring_gate gnd rhigh w=0.5u l=368u ; 1 Mohm
XC4 ring_gate vcc cap_cmim w=73u l=73u ; 8 pF, about 10 kHz at tt with XR9 and the 22 mirror gates

* outputs, 10 uA a unit, the ring's 4.5 uA ptat units
* thick-oxide mirrors take the 1.9 V from vcc down to a 0.7 V pin at ff_cold
XM20 iref_ring ring_gate vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=22 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; 100 uA, twice the former reference, halves the relative noise of the ring band current
XM22 iref_main0 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM23 iref_main1 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM24 iref_main2 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM25 iref_mode0 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=8 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM26 iref_mode1 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM27 iref_mode2 core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=3 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM28 iref_bufi core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM29 iref_bufq core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM30 iref_detect core_p vcc vcc sg13_hv_pmos w=20u l=4u ng=1 m=5 as=6.8p ad=6.8p ps=40.68u pd=40.68u

.ends bias
