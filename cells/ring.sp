.subckt ring vctrl vmid vswing iref band5 band4 band3 band2 band1 band0 ring_en icp ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc vdd gnd

* stages, main from k-1 and auxiliary from k-2, crossed once on the wrap
X0 s3n s3p s2n s2p s0p s0n im0 ia0 vload vcc gnd ring_stage
X1 s0p s0n s3n s3p s1p s1n im1 ia1 vload vcc gnd ring_stage
X2 s1p s1n s0p s0n s2p s2n im2 ia2 vload vcc gnd ring_stage
X3 s2p s2n s1p s1n s3p s3n im3 ia3 vload vcc gnd ring_stage

* tails, stage 0's foot opened while ring_en is low and the others on always-on copies of its switch
XT0 im0 ia0 vctrl vmid vbn foot0 gnd ring_tail
XT1 im1 ia1 vctrl vmid vbn foot1 gnd ring_tail
XT2 im2 ia2 vctrl vmid vbn foot2 gnd ring_tail
XT3 im3 ia3 vctrl vmid vbn foot3 gnd ring_tail
XG0 foot0 ring_en gnd ring_tail_switch
XG1 foot1 vdd gnd ring_tail_switch
XG2 foot2 vdd gnd ring_tail_switch
XG3 foot3 vdd gnd ring_tail_switch

* band dac and load replica
XD iref band5 band4 band3 band2 band1 band0 vbn vmid vcc gnd ring_dac
XR vswing vload vbn vmid vcc gnd ring_replica

* pump current, a copy of the band current
XPC icp vbn vmid vcc gnd ring_pump_copy

* taps
XP0 s0p s0n ph0p ph0n vload vbn vmid vcc gnd ring_tap
XP1 s1p s1n ph1p ph1n vload vbn vmid vcc gnd ring_tap
XP2 s2p s2n ph2p ph2n vload vbn vmid vcc gnd ring_tap
XP3 s3p s3n ph3p ph3n vload vbn vmid vcc gnd ring_tap
XM phmid vload vbn vmid vcc gnd ring_midlevel

* node followers, s3p's feeds the mode chain and the rest load the other nodes alike
XF0p s0p f0p vbn vmid vcc gnd ring_follower
XF0n s0n f0n vbn vmid vcc gnd ring_follower
XF1p s1p f1p vbn vmid vcc gnd ring_follower
XF1n s1n f1n vbn vmid vcc gnd ring_follower
XF2p s2p f2p vbn vmid vcc gnd ring_follower
XF2n s2n f2n vbn vmid vcc gnd ring_follower
XF3p s3p mode_in vbn vmid vcc gnd ring_follower
XF3n s3n f3n vbn vmid vcc gnd ring_follower

* start kick
XI ring_enb ring_en vdd gnd sg13g2_inv_1
XK0 s0n ring_enb gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u ; 0.72 mA into one load of stage 0, whose tail is off, holds the ring still
XK1 s0p gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u ; off copies keep every ring node equally loaded
XK2 s1p gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XK3 s1n gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XK4 s2p gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XK5 s2n gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XK6 s3p gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u
XK7 s3n gnd gnd gnd sg13_hv_nmos w=12u l=0.45u ng=4 ad=2.04p as=3.06p pd=13.4u ps=20.1u

* wire
XC1 vbn gnd cparasitic c=20f
XC2 vload gnd cparasitic c=20f
XC3 ring_enb gnd cparasitic c=2f
XC4 icp gnd cparasitic c=10f
XC5 f0p gnd cparasitic c=5f ; dummy follower outputs carry the wire of mode_in
XC6 f0n gnd cparasitic c=5f
XC7 f1p gnd cparasitic c=5f
XC8 f1n gnd cparasitic c=5f
XC9 f2p gnd cparasitic c=5f
XC10 f2n gnd cparasitic c=5f
XC11 f3n gnd cparasitic c=5f
XC12 mode_in gnd cparasitic c=5f

.ends ring

.subckt ring_tail imain iaux vctrl vmid vbn foot gnd

* fixed shares
XS1 nm vbn foot gnd sg13_lv_nmos w=4u l=1u m=46 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 16.6 uA a unit at band 24, twice the first loop's units for less ring noise
XS2 na vbn foot gnd sg13_lv_nmos w=4u l=1u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; small feed-forward share, so the stages switch further
XC1 imain vmid nm gnd sg13_hv_nmos w=80u l=0.45u ng=8 ad=13.6p as=15.3p pd=83.4u ps=93.8u ; holds the tail drain at the diode voltage up to band 63
XC2 iaux vmid na gnd sg13_hv_nmos w=40u l=0.45u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62.1u

* steering pair, degenerated between split tail halves
* thick oxide because vctrl reaches 1.8 V; wide so that the vctrl side keeps its source above 0.3 V at 1.0 V and -40 C
XF1 imain vmid sm gnd sg13_hv_nmos w=240u l=0.45u ng=24 ad=40.8p as=42.5p pd=250u ps=260u ; half again the width at twice the current keeps the vctrl side above 0.3 V at ss_hot
XF2 iaux vctrl sa gnd sg13_hv_nmos w=240u l=0.45u ng=24 ad=40.8p as=42.5p pd=250u ps=260u
XRD sm sa gnd rppd w=2u l=266u ; 35 kohm sets the steered current, so kvco/f goes as 1/(band current)
XH1 sm vbn foot gnd sg13_lv_nmos w=3.2u l=1u ad=1.09p as=1.09p pd=7.08u ps=7.08u ; 0.8 unit a side, little more than the steered current, so the vctrl side runs light at 1.0 V
XH2 sa vbn foot gnd sg13_lv_nmos w=3.2u l=1u ad=1.09p as=1.09p pd=7.08u ps=7.08u
.ends ring_tail

.subckt ring_tail_switch foot on gnd
* The stage's current is switched at the foot and not at the unit gates, because charging 0.6 pF of stage 0's
* gates from vbn at release dipped vbn by 4 mV for about 5 ns.
XS foot on gnd gnd sg13_lv_nmos w=1000u l=0.13u ng=100 ad=170p as=173p pd=1.1m ps=1.1m ; under 1 mV at twice the stage current, since the replica and dac have no such drop
XCF foot gnd cparasitic c=5f
.ends ring_tail_switch

.subckt ring_pump_copy icp vbn vmid vcc gnd
XI1 ni vbn gnd gnd sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four tail units, 69 uA at tt's lock band
XI2 nfold vmid ni gnd sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u ; keeps the unit drains below 1 V
XI3 nfold nfold vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XI4 icp nfold vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u ; the pin sits near 1 V on the pump's diode
.ends ring_pump_copy

.subckt ring_dac iref band5 band4 band3 band2 band1 band0 vbn vmid vcc gnd

* reference and unit legs
XRP iref gref gnd rppd w=1u l=18u ; 4.7 k lifts the pin above 0.7 V
XREF gref gref gnd gnd sg13_lv_nmos w=0.318u l=4u m=40 ad=0.108p as=0.108p pd=1.32u ps=1.32u ; 2.3 uA a leg unit, width trims the unit so both corner ends clear
XL6 dsum gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=72 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; base of 36 units, the largest that keeps both corner ends of the range
XL5 d5 gref gnd gnd sg13_lv_nmos w=0.306u l=4u m=64 ad=0.104p as=0.104p pd=1.29u ps=1.29u ; 2% over its weight lifts the top bands alone, where ss_hot needs it
XL4 d4 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=32 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL3 d3 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL2 d2 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL1 d1 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL0 d0 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* band switches, widths follow the bit weight so every leg sees the same drop
XW5 dsum band5 d5 gnd sg13_lv_nmos w=32u l=0.13u ng=16 ad=5.44p as=10.9p pd=64.7u ps=64.7u
XW4 dsum band4 d4 gnd sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=5.44p pd=32.7u ps=32.7u
XW3 dsum band3 d3 gnd sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.72p pd=16.7u ps=16.7u
XW2 dsum band2 d2 gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=8.68u ps=8.68u
XW1 dsum band1 d1 gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=4.68u ps=4.68u
XW0 dsum band0 d0 gnd sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.34p as=0.68p pd=4.68u ps=4.68u

* fold to the tail bias
XDC dfold vmid dsum gnd sg13_hv_nmos w=40u l=0.45u ng=8 ad=6.8p as=7.65p pd=43.4u ps=48.8u ; keeps the dac and switches below 1 V
XPD dfold dfold vcc vcc sg13_hv_pmos w=240u l=2u ng=48 ad=40.8p as=42.5p pd=256u ps=267u ; 2 um for low flicker, twelve times the width so the top band keeps the fold's room at ss_hot
XPM vbn dfold vcc vcc sg13_hv_pmos w=241u l=2u ng=48 ad=41.0p as=42.7p pd=257u ps=268u ; 0.4% over XPD restores the scale of the former 0.5 um mirror, whose output gained 1 to 3% by channel-length modulation
XND vbn vbn gnd gnd sg13_lv_nmos w=4u l=1u m=16 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; sixteen tail units at the full dac current, so the mirror adds less relative noise
XCB vbn gnd cap_cmim w=20u l=20u
.ends ring_dac

.subckt ring_replica vswing vload vbn vmid vcc gnd

* half-stage copy
XML rep vamp vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; a quarter of a stage load at a quarter of its current, same swing
XRL rep vcc gnd rppd w=1u l=10.8u ; a quarter of a stage load
XQR rep vcc er gnd npn13G2 Nx=1
XCR er vmid nr gnd sg13_hv_nmos w=36u l=0.45u ng=4 ad=6.1p as=9.2p pd=37.8u ps=56.7u ; same density as the tail cascodes
XSR nr vbn gnd gnd sg13_lv_nmos w=2u l=1u m=25 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; a quarter of the 50 stage units at vctrl = vmid
XCW rep gnd cparasitic c=8f

* level shift, keeps the amplifier pair out of saturation
XF1 vcc rep lrep gnd sg13_hv_nmos w=2u l=0.45u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mos followers draw no current from the filtered vswing
XF2 vcc vswing lsw gnd sg13_hv_nmos w=2u l=0.45u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCF1 lrep vmid nf1 gnd sg13_hv_nmos w=1u l=0.45u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCF2 lsw vmid nf2 gnd sg13_hv_nmos w=1u l=0.45u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSF1 nf1 vbn gnd gnd sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four units keep the level shift and halve the flicker noise at lrep
XSF2 nf2 vbn gnd gnd sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* amplifier, vamp follows rep
XQA oa lrep eo gnd npn13G2 Nx=1
XQB vamp lsw eo gnd npn13G2 Nx=1
XPA oa oa vcc vcc sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XPB vamp oa vcc vcc sg13_lv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSO eo vbn gnd gnd sg13_lv_nmos w=4u l=1u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCV vamp vcc cap_cmim w=20u l=20u ; dominant pole

* load bias filter, outside the replica loop so that its dc is unchanged
XRV vamp vload gnd rhigh w=0.5u l=368u ; 1 Mohm
XCV2 vload vcc cap_cmim w=73u l=73u ; 8 pF, 20 kHz, far below the loop bandwidth; the large capacitor keeps the resistor's noise small
.ends ring_replica

.subckt ring_tap inp inn outp outn vload vbn vmid vcc gnd
XQ1 outn inp e gnd npn13G2 Nx=1
XQ2 outp inn e gnd npn13G2 Nx=1
XM1 outp vload vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; a quarter of a stage, same swing
XM2 outn vload vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRL1 outp vcc gnd rppd w=1u l=10.8u
XRL2 outn vcc gnd rppd w=1u l=10.8u
XC e vmid n gnd sg13_hv_nmos w=36u l=0.45u ng=4 ad=6.1p as=9.2p pd=37.8u ps=56.7u
XS n vbn gnd gnd sg13_lv_nmos w=4u l=1u m=14 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCP outp gnd cparasitic c=10f
XCN outn gnd cparasitic c=10f
.ends ring_tap

.subckt ring_midlevel phmid vload vbn vmid vcc gnd

* replica of a stage at half its current, a ring node's mid-level
XM level vload vcc vcc sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u ; 0.4 of the replica load at 0.2 of its current gives half of vswing
XRL level vcc gnd rppd w=1u l=26.9u ; 0.4 of the replica load
XQ level vcc e gnd npn13G2 Nx=1
XC e vmid n gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS n vbn gnd gnd sg13_lv_nmos w=2u l=1u m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2.5 tail units, the replica's half-size devices
XCD level vcc cap_cmim w=10u l=10u

* one Vbe down, as mode_in
XF level phmid vbn vmid vcc gnd ring_follower
XCF phmid vcc cap_cmim w=10u l=10u ; holds phmid against the kick of the mode latch's clock pair
.ends ring_midlevel

.subckt ring_follower in out vbn vmid vcc gnd
XQ vcc in out gnd npn13G2 Nx=1 ; single-ended, so a common-mode ring moves its output too
XC out vmid n gnd sg13_hv_nmos w=12u l=0.45u ng=2 ad=2.04p as=4.08p pd=13.4u ps=26.8u
XS n vbn gnd gnd sg13_lv_nmos w=4u l=1u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; four tail units, enough to drive one latch clock input at 2.5 GHz
.ends ring_follower
