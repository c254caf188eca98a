* balanced starting state of a ring instance named xring, as the ring bench starts it
* Emitters are set with the bases so that no npn13G2 starts with Vbe near vcc.
.nodeset v(xring.s0p)={vcc-0.11} v(xring.s0n)={vcc-0.11} v(xring.s1p)={vcc-0.11} v(xring.s1n)={vcc-0.11}
+ v(xring.s2p)={vcc-0.11} v(xring.s2n)={vcc-0.11} v(xring.s3p)={vcc-0.11} v(xring.s3n)={vcc-0.11}
+ v(xring.vload)={vcc-0.9} v(xring.vbn)=0.38 v(xring.xd.dfold)={vcc-1.0} v(xring.xd.gref)=0.61
+ v(xring.xr.rep)={vcc-0.32} v(xring.xr.oa)={vcc-0.56} v(xring.xr.lrep)={vcc-1.3} v(xring.xr.lsw)={vcc-1.3}
+ v(xring.xr.eo)=0.4 v(xring.xr.er)={vcc-0.85} v(xring.xm.e)={vcc-0.85}
+ v(xring.im0)={vcc-0.9} v(xring.im1)={vcc-0.9} v(xring.im2)={vcc-0.9} v(xring.im3)={vcc-0.9}
+ v(xring.ia0)={vcc-0.9} v(xring.ia1)={vcc-0.9} v(xring.ia2)={vcc-0.9} v(xring.ia3)={vcc-0.9}
+ v(xring.xp0.e)={vcc-0.95} v(xring.xp1.e)={vcc-0.95} v(xring.xp2.e)={vcc-0.95} v(xring.xp3.e)={vcc-0.95}
