* behavioural stand-in for the ring and the main divider, for the settling run of the two-run loop form only
* The ring is a phase integrator: f = funit (base + band) (1 + kt1 dv + kt2 dv^2) with dv = vctrl - vmid, fitted
* to the ring bench at the same corner (solidquad.loop_model.ring_fit), base being the fixed units of the ring's
* band DAC (ring_dac in cells/ring.sp, which the loop bench reads). fb rises when the ring phase, delayed
* by the divider's measured delay, passes a multiple of 16 cycles, so no node runs at the ring frequency.

.subckt ring_divider_phase vctrl vmid iref_main0 iref_main1 iref_main2
+ band5 band4 band3 band2 band1 band0 ring_en fb phase vcc vdd gnd
+ funit=50e6 base=36 kt1=0.06 kt2=0 fnom=2.5e9 delay=0 phase0=0 edge=40p rout=500 cout=10f ratio=16 cvctrl=0.58p

* bias pins, each near 1 V at its typical current
Riref0 iref_main0 gnd 12.5k
Riref1 iref_main1 gnd 20k
Riref2 iref_main2 gnd 33k

* inputs
Bcode code gnd V = 32*u(v(band5,gnd)-v(vdd,gnd)/2) + 16*u(v(band4,gnd)-v(vdd,gnd)/2) + 8*u(v(band3,gnd)-v(vdd,gnd)/2)
+ + 4*u(v(band2,gnd)-v(vdd,gnd)/2) + 2*u(v(band1,gnd)-v(vdd,gnd)/2) + u(v(band0,gnd)-v(vdd,gnd)/2)
Ben enable gnd V = u(v(ring_en,gnd)-v(vdd,gnd)/2)
* the ring's own load on vctrl, its steering pairs' gates, which the loop bench measures at the corner
Cvctrl vctrl gnd {cvctrl}

* dv is clamped to 1 V either way, because gmin stepping from scratch passes through node voltages that
* overflow the polynomial and ngspice then stops; vctrl itself works within 0.4 V of vmid
Bdv dv gnd V = min(max(v(vctrl,vmid), -1), 1)
Bfreq freq gnd V = v(enable,gnd) * funit * (base + v(code,gnd))
+ * (1 + kt1*v(dv,gnd) + kt2*v(dv,gnd)*v(dv,gnd)) / fnom

* excess phase in cycles
* The 1 nF capacitor takes (f - fnom) x 1 nA/Hz, so it holds the phase gained on fnom, a few cycles at most,
* and the ring phase is fnom time plus that. The current is held at zero in the operating point (time = 0),
* because the node has no dc path but the 1 T leak.
Bexcess gnd excess I = time > 0 ? 1e-9 * fnom * (v(freq,gnd) - 1) : 0
Cexcess excess gnd 1n
Rexcess excess gnd 1T
Bphase phase gnd V = fnom*time + v(excess,gnd) + phase0

* fb from the delayed phase, the tanh gain set for the 10 to 90% edge at fnom
Bfb xfb gnd V = v(vdd,gnd) * (1 + tanh(2.2*ratio/(6.283185307179586*fnom*edge)
+ * sin(6.283185307179586*(v(phase,gnd) - fnom*v(freq,gnd)*delay)/ratio))) / 2
Rfb xfb fb {rout}
Cfb fb gnd {cout}

.ends ring_divider_phase
