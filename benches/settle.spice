* gridtrim-pga starting levels of the settling transient in the reset state
* With the fixture's guesses and the levels that follow the controls, these
* hold every named node near its level for the transient's initial solution,
* and a level here takes the place of the fixture's guess for the same node.
* A DC solution from the fixture's guesses alone failed on 8 of 20 mismatch
* samples at slow_cold. Each level is a straight line in the supply through
* the levels settled on seed 1 of tt, slow_cold and fast_hot, so the supply
* stands in for the corner's process and temperature. A level 0.3 V off still
* settles, only with more steps.

* bias core
.ic v(xdut.xbias.a)={3.317-0.460*vdd} v(xdut.xbias.vb)={1.719-0.320*vdd} v(xdut.xbias.c1)={1.479-0.166*vdd}
.ic v(xdut.xbias.c2)={1.436-0.154*vdd} v(xdut.xbias.e2)={-0.097+0.047*vdd} v(xdut.xbias.x)={-0.134+0.048*vdd}
.ic v(xdut.pb)={-1.681+1.260*vdd} v(xdut.pc)={-0.833+0.884*vdd} v(xdut.nb)={1.474-0.232*vdd}
.ic v(xdut.nc)={0.786+0.105*vdd}

* bias cell, running with BIAS_OK high
.ic v(xdut.xbias.a1)={0.674+0.696*vdd} v(xdut.xbias.b1)={0.666+0.698*vdd} v(xdut.xbias.vc1)={0.674+0.697*vdd}
.ic v(xdut.xbias.vn1)={0.671+0.697*vdd} v(xdut.xbias.vp1)={0.691+0.689*vdd}
.ic v(xdut.xbias.vr1)={0.675+0.697*vdd} v(xdut.xbias.ct)={-0.469+0.255*vdd}
.ic v(xdut.xbias.low)={-0.448+0.252*vdd} v(xdut.xbias.vc2)={-0.526+0.268*vdd}
.ic v(xdut.xbias.vn2)={-0.497+0.260*vdd} v(xdut.xbias.vp2)={-0.561+0.282*vdd}
.ic v(xdut.xbias.d)={0.4*vdd} v(xdut.xbias.dl)=0.02 v(xdut.xbias.dp)={2.002-0.374*vdd}
.ic v(xdut.xbias.e)=0.078 v(xdut.xbias.g1)={vdd} v(xdut.xbias.g2)={vdd} v(xdut.xbias.ok)={vdd}
.ic v(xdut.xbias.okb)=0 v(xdut.xbias.o1)={-1.844+1.334*vdd} v(xdut.xbias.su1)={-1.640+1.287*vdd}
.ic v(xdut.xbias.su2)={-3.278+1.575*vdd} v(xdut.xbias.vref)=1.089

* op amp
.ic v(xdut.xopamp.cp)={1.243+0.124*vdd} v(xdut.xopamp.cn)={1.244+0.123*vdd} v(xdut.xopamp.y)={1.318+0.102*vdd}
.ic v(xdut.xopamp.e)={-0.218+0.319*vdd} v(xdut.xopamp.n1)={1.465-0.233*vdd}
.ic v(xdut.xopamp.ng)={1.448-0.229*vdd} v(xdut.xopamp.ns)={1.465-0.232*vdd}
.ic v(xdut.xopamp.zn)={1.448-0.229*vdd} v(xdut.xopamp.p1)={-1.795+1.328*vdd}
.ic v(xdut.xopamp.zp)={-1.777+1.321*vdd} v(xdut.xopamp.sn)={0.128+0.942*vdd}
.ic v(xdut.xopamp.sp)={0.128+0.942*vdd} v(xdut.xopamp.sr)={0.647+0.708*vdd}
.ic v(xdut.xopamp.vbn)={3.284-0.522*vdd} v(xdut.xopamp.vbp)={-4.238+1.748*vdd}
.ic v(xdut.xopamp.vg)={3.043-0.104*vdd} v(xdut.triml)={-1.777+1.321*vdd} v(xdut.trimr)={-1.394+1.135*vdd}

* trim DAC
.ic v(xdut.xtrimdac.s0)={0.828+0.627*vdd} v(xdut.xtrimdac.s1)={0.817+0.628*vdd}
.ic v(xdut.xtrimdac.s2)={0.811+0.628*vdd} v(xdut.xtrimdac.s3)={0.814+0.628*vdd}
.ic v(xdut.xtrimdac.s4)={0.814+0.629*vdd} v(xdut.xtrimdac.s5)={0.812+0.629*vdd}
.ic v(xdut.xtrimdac.s6)={0.834+0.622*vdd} v(xdut.xtrimdac.sh)={0.825+0.627*vdd}
.ic v(xdut.xtrimdac.sm)={0.818+0.627*vdd} v(xdut.xtrimdac.c0)={-1.777+1.321*vdd}
.ic v(xdut.xtrimdac.c1)={-1.777+1.321*vdd} v(xdut.xtrimdac.c2)={-1.776+1.321*vdd}
.ic v(xdut.xtrimdac.c3)={-1.776+1.321*vdd} v(xdut.xtrimdac.c4)={-1.776+1.321*vdd}
.ic v(xdut.xtrimdac.c5)={-1.775+1.322*vdd} v(xdut.xtrimdac.c6)={-1.388+1.137*vdd}
.ic v(xdut.xtrimdac.ch)={-1.777+1.321*vdd} v(xdut.xtrimdac.cm)={-1.777+1.321*vdd}

* comparator, reset with both sides high
.ic v(xdut.xcomparator.drain1)={vdd} v(xdut.xcomparator.drain2)={vdd} v(xdut.xcomparator.latch1)={vdd}
.ic v(xdut.xcomparator.latch2)={vdd} v(xdut.xcomparator.foot)={-0.132+0.271*vdd}
.ic v(xdut.xcomparator.tail)={3.239-0.287*vdd} v(xdut.xcomparator.pre1)={0.717+0.149*vdd}
.ic v(xdut.xcomparator.pre2)={0.726+0.142*vdd} v(xdut.q)=0 v(xdut.qb)=0 v(xdut.bokh)={vdd}
.ic v(xdut.xdowncmp.outb)={vddd} v(xdut.xdownbias.outb)=0

* ladder, all near VCM in the follower
.ic v(xdut.xladder.s3)=1.5 v(xdut.xladder.s4a)=1.5 v(xdut.xladder.s4b)=1.5 v(xdut.xladder.s4c)=1.5
.ic v(xdut.xladder.s5a)=1.5 v(xdut.xladder.s5b)=1.5 v(xdut.xladder.s5c)=1.5 v(xdut.xladder.s5d)=1.5
.ic v(xdut.xladder.s5e)=1.5 v(xdut.xladder.s5f)=1.5 v(xdut.xladder.s5g)=1.5 v(xdut.xladder.t1)=1.5
.ic v(xdut.xladder.t2)=1.5 v(xdut.xladder.t3)=1.5 v(xdut.xladder.t4)=1.5

* up-shifter keepers
.ic v(xdut.xupt0.keep)={vdd} v(xdut.xupt1.keep)={vdd} v(xdut.xupt2.keep)={vdd} v(xdut.xupt3.keep)={vdd}
.ic v(xdut.xupt4.keep)={vdd} v(xdut.xupt5.keep)={vdd} v(xdut.xupt6.keep)={vdd} v(xdut.xuptap0.keep)={vdd}
.ic v(xdut.xuptap1.keep)={vdd} v(xdut.xuptap2.keep)={vdd} v(xdut.xuptap3.keep)={vdd}
.ic v(xdut.xuptap4.keep)={vdd} v(xdut.xupcal.keep)={vdd} v(xdut.xupfb.keep)={vdd} v(xdut.xupcmn.keep)={vdd}
.ic v(xdut.xuplatch.keep)={vdd}
