.subckt cml_div2 inp inn outp outn ibias vcc gnd

* bias reference and mirrors
XQref ibias ibias eref gnd npn13G2 Nx=1 ; diode of the ibias mirror
XRref eref gnd gnd rppd w=1u l=4.5u ; 1.25 k, 0.1 V at 80 uA
XQtm mtail ibias etm gnd npn13G2 Nx=5 ; master tail x5
XRtm etm gnd gnd rppd w=2u l=1.65u ; 250 ohm, same drop as the reference
XQts stail ibias ets gnd npn13G2 Nx=5 ; slave tail x5
XRts ets gnd gnd rppd w=2u l=1.65u
XQkp kp ibias ekp gnd npn13G2 Nx=2 ; follower sink x1.25
XRkp ekp gnd gnd rppd w=1u l=3.5u ; 1 k
XRckp ckp kp gnd rppd w=0.5u l=5.5u ; 2.9 k holds Vce under 1.6 V at ff_cold
XQkn kn ibias ekn gnd npn13G2 Nx=2
XRkn ekn gnd gnd rppd w=1u l=3.5u
XRckn ckn kn gnd rppd w=0.5u l=5.5u

* clock level shift
XQfp vcc inp ckp gnd npn13G2 Nx=1 ; one Vbe down keeps the clock pair out of saturation
XQfn vcc inn ckn gnd npn13G2 Nx=1

* master latch, tracks while inp is high
XQm1 mn outn mtrack gnd npn13G2 Nx=1
XQm2 mp outp mtrack gnd npn13G2 Nx=1
XQm3 mn mp mhold gnd npn13G2 Nx=1
XQm4 mp mn mhold gnd npn13G2 Nx=1
XQm5 mtrack ckp mtail gnd npn13G2 Nx=1
XQm6 mhold ckn mtail gnd npn13G2 Nx=1
XRmp vcc mp gnd rppd w=1u l=2.9u ; 800 ohm, 0.32 V at 0.4 mA
XRmn vcc mn gnd rppd w=1u l=2.9u

* slave latch, tracks while inn is high
XQs1 outn mp strack gnd npn13G2 Nx=1
XQs2 outp mn strack gnd npn13G2 Nx=1
XQs3 outn outp shold gnd npn13G2 Nx=1
XQs4 outp outn shold gnd npn13G2 Nx=1
XQs5 strack ckn stail gnd npn13G2 Nx=1
XQs6 shold ckp stail gnd npn13G2 Nx=1
XRsp vcc outp gnd rppd w=1u l=2.9u
XRsn vcc outn gnd rppd w=1u l=2.9u

* wire loads
XCmp mp gnd cparasitic c=6f
XCmn mn gnd cparasitic c=6f
XCsp outp gnd cparasitic c=6f
XCsn outn gnd cparasitic c=6f
XCckp ckp gnd cparasitic c=4f
XCckn ckn gnd cparasitic c=4f
XCmt mtail gnd cparasitic c=2f
XCst stail gnd cparasitic c=2f

.ends cml_div2
