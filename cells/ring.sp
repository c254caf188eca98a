.subckt ring vctrl vmid vswing iref band5 band4 band3 band2 band1 band0 ring_en icp ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid vcc vdd gnd

* stages, main from k-1 and auxiliary from k-2, crossed once on the wrap
X0 s3n s3p s2n s2p s0p s0n im0 ia0 vload vcc gnd ring_stage
X1 s0p s0n s3n s3p s1p s1n im1 ia1 vload vcc gnd ring_stage
X2 s1p s1n s0p s0n s2p s2n im2 ia2 vload vcc gnd ring_stage
X3 s2p s2n s1p s1n s3p s3n im3 ia3 vload vcc gnd ring_stage

* tails
XT0 im0 ia0 vctrl vmid vbn gnd ring_tail
XT1 im1 ia1 vctrl vmid vbn gnd ring_tail
XT2 im2 ia2 vctrl vmid vbn gnd ring_tail
XT3 im3 ia3 vctrl vmid vbn gnd ring_tail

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

* start kick
XI ring_enb ring_en vdd gnd sg13g2_inv_1
XK0 s0n ring_enb gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u ; 0.36 mA unbalances stage 0 from any state
XK1 s0p gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u ; off copies keep every ring node equally loaded
XK2 s1p gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XK3 s1n gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XK4 s2p gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XK5 s2n gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XK6 s3p gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u
XK7 s3n gnd gnd gnd sg13_hv_nmos w=6u l=0.45u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* wire
XC1 vbn gnd cparasitic c=20f
XC2 vload gnd cparasitic c=20f
XC3 ring_enb gnd cparasitic c=2f
XC4 icp gnd cparasitic c=10f

.ends ring

.subckt ring_tail imain iaux vctrl vmid vbn gnd

* fixed shares
XS1 nm vbn gnd gnd sg13_lv_nmos w=4u l=1u m=23 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 16.6 uA a unit at band 24
XS2 na vbn gnd gnd sg13_lv_nmos w=4u l=1u m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; small feed-forward share, so the stages switch further
XC1 imain vmid nm gnd sg13_hv_nmos w=40u l=0.45u ng=4 ad=6.8p as=10.2p pd=41.4u ps=62.1u ; holds the tail drain at the diode voltage up to band 63
XC2 iaux vmid na gnd sg13_hv_nmos w=20u l=0.45u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u

* steering pair, degenerated between split tail halves
* thick oxide because vctrl reaches 1.8 V; wide so that the vctrl side keeps its source above 0.3 V at 1.0 V and -40 C
XF1 imain vmid sm gnd sg13_hv_nmos w=80u l=0.45u ng=8 ad=13.6p as=15.3p pd=83.4u ps=93.8u
XF2 iaux vctrl sa gnd sg13_hv_nmos w=80u l=0.45u ng=8 ad=13.6p as=15.3p pd=83.4u ps=93.8u
XRD sm sa gnd rppd w=1u l=280u ; 73 kohm sets the steered current, so kvco/f goes as 1/(band current)
XH1 sm vbn gnd gnd sg13_lv_nmos w=1.6u l=1u ad=0.54p as=0.54p pd=3.88u ps=3.88u ; 0.4 unit a side, little more than the steered current, so the vctrl side runs light at 1.0 V
XH2 sa vbn gnd gnd sg13_lv_nmos w=1.6u l=1u ad=0.54p as=0.54p pd=3.88u ps=3.88u
.ends ring_tail

.subckt ring_pump_copy icp vbn vmid vcc gnd
XI1 ni vbn gnd gnd sg13_lv_nmos w=4u l=1u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; three tail units, 50 uA at the lock band
XI2 nfold vmid ni gnd sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.4u ; keeps the unit drains below 1 V
XI3 nfold nfold vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u
XI4 icp nfold vcc vcc sg13_hv_pmos w=20u l=1u ng=2 ad=3.4p as=6.8p pd=20.7u ps=41.4u ; the pin sits near 1 V on the pump's diode
.ends ring_pump_copy

.subckt ring_dac iref band5 band4 band3 band2 band1 band0 vbn vmid vcc gnd

* reference and unit legs
XRP iref gref gnd rppd w=1u l=18u ; 4.7 k lifts the pin above 0.7 V
XREF gref gref gnd gnd sg13_lv_nmos w=0.318u l=4u m=20 ad=0.108p as=0.108p pd=1.32u ps=1.32u ; 2.3 uA a leg unit, width trims the unit so both corner ends clear
XL6 dsum gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=36 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; base of 36 units, the largest that keeps both corner ends of the range
XL5 d5 gref gnd gnd sg13_lv_nmos w=0.306u l=4u m=32 ad=0.104p as=0.104p pd=1.29u ps=1.29u ; 2% over its weight lifts the top bands alone, where ss_hot needs it
XL4 d4 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=16 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL3 d3 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=8 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL2 d2 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=4 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL1 d1 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=2 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XL0 d0 gref gnd gnd sg13_lv_nmos w=0.3u l=4u m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* band switches, widths follow the bit weight so every leg sees the same drop
XW5 dsum band5 d5 gnd sg13_lv_nmos w=16u l=0.13u ng=8 ad=2.72p as=5.44p pd=32.7u ps=32.7u
XW4 dsum band4 d4 gnd sg13_lv_nmos w=8u l=0.13u ng=4 ad=1.36p as=2.72p pd=16.7u ps=16.7u
XW3 dsum band3 d3 gnd sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=8.68u ps=8.68u
XW2 dsum band2 d2 gnd sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XW1 dsum band1 d1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XW0 dsum band0 d0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* fold to the tail bias
XDC dfold vmid dsum gnd sg13_hv_nmos w=20u l=0.45u ng=4 ad=3.4p as=5.1p pd=20.7u ps=31.0u ; keeps the dac and switches below 1 V
XPD dfold dfold vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=20.7u ps=31.0u
XPM vbn dfold vcc vcc sg13_hv_pmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=20.7u ps=31.0u ; equal to XPD
XND vbn vbn gnd gnd sg13_lv_nmos w=4u l=1u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; eight tail units at the full dac current, so the mirror adds less relative noise
XCB vbn gnd cap_cmim w=20u l=20u
.ends ring_dac

.subckt ring_replica vswing vload vbn vmid vcc gnd

* half-stage copy
XML rep vamp vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; half a load at half the current, same swing
XRL rep vcc gnd rppd w=1u l=10.8u ; half a stage load
XQR rep vcc er gnd npn13G2 Nx=1
XCR er vmid nr gnd sg13_hv_nmos w=36u l=0.45u ng=4 ad=6.1p as=9.2p pd=37.8u ps=56.7u ; same density as the tail cascodes
XSR nr vbn gnd gnd sg13_lv_nmos w=2u l=1u m=25 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half of the 25 stage units at vctrl = vmid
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
XRV vamp vload gnd rppd w=1u l=192u ; 50 kohm
XCV2 vload vcc cap_cmim w=73u l=73u ; 8 pF, 400 kHz, large so that the resistor's own noise stays small
.ends ring_replica

.subckt ring_tap inp inn outp outn vload vbn vmid vcc gnd
XQ1 outn inp e gnd npn13G2 Nx=1
XQ2 outp inn e gnd npn13G2 Nx=1
XM1 outp vload vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u ; half a stage, same swing
XM2 outn vload vcc vcc sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XRL1 outp vcc gnd rppd w=1u l=10.8u
XRL2 outn vcc gnd rppd w=1u l=10.8u
XC e vmid n gnd sg13_hv_nmos w=36u l=0.45u ng=4 ad=6.1p as=9.2p pd=37.8u ps=56.7u
XS n vbn gnd gnd sg13_lv_nmos w=4u l=1u m=14 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCP outp gnd cparasitic c=10f
XCN outn gnd cparasitic c=10f
.ends ring_tap

.subckt ring_midlevel phmid vload vbn vmid vcc gnd
XM phmid vload vcc vcc sg13_lv_pmos w=1.2u l=0.13u ad=0.41p as=0.41p pd=3.08u ps=3.08u ; 0.4 of a tap load at 0.21 of its current gives half the swing
XRL phmid vcc gnd rppd w=1u l=26.9u ; 0.4 of a tap load
XQ phmid vcc e gnd npn13G2 Nx=1
XC e vmid n gnd sg13_hv_nmos w=8u l=0.45u ad=2.72p as=2.72p pd=17.4u ps=17.4u
XS n vbn gnd gnd sg13_lv_nmos w=4u l=1u m=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XCD phmid vcc cap_cmim w=10u l=10u
.ends ring_midlevel
