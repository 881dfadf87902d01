* gridtrim-pga analog fixture with the logic held at DC levels
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=1 tap0=0 tap1=0 tap2=0 tap3=0 tap4=0
.param cal=0 fb=0 cmn=0 latch=0

* The ramps serve only a transient that settles the circuit from zero. VCM
* comes from a stage on the same supply, so it rises with VDDA.
VDDA VDDA 0 dc {vdd} pwl(0 0 1u {vdd})
VDDD VDDD 0 dc {vddd} pwl(0 0 1u {vddd})
VCMS VCMS 0 dc 1.5 pwl(0 0 1u 1.5)
RCM VCMS VCM 10
CL VOUT 0 5p

XDUT VIN VCM VOUT VDDA VDDD 0 T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4
+ CAL FB CMN LATCH CMP BIAS_OK pga_analog

VT0 T0 0 {t0*vddd}
VT1 T1 0 {t1*vddd}
VT2 T2 0 {t2*vddd}
VT3 T3 0 {t3*vddd}
VT4 T4 0 {t4*vddd}
VT5 T5 0 {t5*vddd}
VT6 T6 0 {t6*vddd}
VTAP0 TAP0 0 {tap0*vddd}
VTAP1 TAP1 0 {tap1*vddd}
VTAP2 TAP2 0 {tap2*vddd}
VTAP3 TAP3 0 {tap3*vddd}
VTAP4 TAP4 0 {tap4*vddd}
VCAL CAL 0 {cal*vddd}
VFB FB 0 {fb*vddd}
VCMN CMN 0 {cmn*vddd}
VLATCH LATCH 0 {latch*vddd}

* Starting guesses for the operating point. Newton alone stalls on the
* shifters' latches and the trim DAC's steering nodes, and a transient from
* zero left the circuit a little short of settled (the 24 dB bandwidth
* scattered from 365 to 433 kHz at slow_cold between ways of starting it).
* With these the operating point converges by gmin stepping, which at
* slow_cold also needs the smaller gmin. The stricter pivoting let three
* mismatch samples converge that stopped with the default.
.option gmin=1e-15 pivrel=1e-2
.nodeset v(xdut.d0)={t0*vdd} v(xdut.db0)={(1-t0)*vdd} v(xdut.d1)={t1*vdd} v(xdut.db1)={(1-t1)*vdd}
.nodeset v(xdut.d2)={t2*vdd} v(xdut.db2)={(1-t2)*vdd} v(xdut.d3)={t3*vdd} v(xdut.db3)={(1-t3)*vdd}
.nodeset v(xdut.d4)={t4*vdd} v(xdut.db4)={(1-t4)*vdd} v(xdut.d5)={t5*vdd} v(xdut.db5)={(1-t5)*vdd}
.nodeset v(xdut.d6)={t6*vdd} v(xdut.db6)={(1-t6)*vdd}
.nodeset v(xdut.sel0)={tap0*vdd} v(xdut.selb0)={(1-tap0)*vdd} v(xdut.sel1)={tap1*vdd} v(xdut.selb1)={(1-tap1)*vdd}
.nodeset v(xdut.sel2)={tap2*vdd} v(xdut.selb2)={(1-tap2)*vdd} v(xdut.sel3)={tap3*vdd} v(xdut.selb3)={(1-tap3)*vdd}
.nodeset v(xdut.sel4)={tap4*vdd} v(xdut.selb4)={(1-tap4)*vdd}
.nodeset v(xdut.calh)={cal*vdd} v(xdut.calhb)={(1-cal)*vdd} v(xdut.fbh)={fb*vdd} v(xdut.fbhb)={(1-fb)*vdd}
.nodeset v(xdut.cmnh)={cmn*vdd} v(xdut.cmnhb)={(1-cmn)*vdd} v(xdut.clkh)={latch*vdd} v(xdut.clkhb)={(1-latch)*vdd}
.nodeset v(xdut.xbias.a)=1.9 v(xdut.xbias.vb)=0.75 v(xdut.xbias.c1)=0.95 v(xdut.xbias.c2)=0.95
.nodeset v(xdut.xbias.e2)=0.05 v(xdut.pb)={vdd-0.9} v(xdut.pc)={vdd-1.2} v(xdut.nb)=0.75
.nodeset v(xdut.nc)=1.1 v(xdut.xbias.x)=0
.nodeset v(xdut.xbias.a1)={vdd-0.3} v(xdut.xbias.b1)={vdd-0.3} v(xdut.xbias.vn1)={vdd-0.3}
.nodeset v(xdut.xbias.vc1)={vdd-0.3} v(xdut.xbias.vr1)={vdd-0.3} v(xdut.xbias.vp1)={vdd-0.33}
.nodeset v(xdut.xbias.vn2)=0.35 v(xdut.xbias.vc2)=0.35 v(xdut.xbias.vp2)=0.36 v(xdut.xbias.ct)=0.36
.nodeset v(xdut.xbias.o1)={vdd-0.74} v(xdut.xbias.g1)={vdd} v(xdut.xbias.g2)={vdd}
.nodeset v(xdut.xbias.su1)={vdd-0.7} v(xdut.xbias.su2)={vdd-1.4}
* the supply monitor above its threshold, since its hysteresis has two states
.nodeset v(xdut.xbias.dl)=0 v(xdut.xbias.low)=0 v(xdut.xbias.ok)={vdd} v(xdut.xbias.okb)=0
.nodeset v(xdut.bokh)={vdd} v(xdut.xbias.vref)=1.09 v(xdut.xbias.d)={0.4*vdd} v(xdut.xbias.e)={0.025*vdd}
.nodeset v(vout)=1.5 v(xdut.inn)=1.5 v(xdut.inp)=1.5 v(xdut.triml)={vdd-0.8} v(xdut.trimr)={vdd-1.0}
.nodeset v(xdut.xtrimdac.s0)={vdd-0.3} v(xdut.xtrimdac.s1)={vdd-0.3} v(xdut.xtrimdac.s2)={vdd-0.3}
.nodeset v(xdut.xtrimdac.s3)={vdd-0.3} v(xdut.xtrimdac.s4)={vdd-0.3} v(xdut.xtrimdac.s5)={vdd-0.3}
.nodeset v(xdut.xtrimdac.s6)={vdd-0.3} v(xdut.xtrimdac.sh)={vdd-0.3}
.nodeset v(xdut.xtrimdac.c0)={vdd-0.9} v(xdut.xtrimdac.c1)={vdd-0.9} v(xdut.xtrimdac.c2)={vdd-0.9}
.nodeset v(xdut.xtrimdac.c3)={vdd-0.9} v(xdut.xtrimdac.c4)={vdd-0.9} v(xdut.xtrimdac.c5)={vdd-0.9}
.nodeset v(xdut.xtrimdac.c6)={vdd-0.9} v(xdut.xtrimdac.ch)={vdd-0.9}
