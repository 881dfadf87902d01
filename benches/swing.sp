* gridtrim-pga linear input and output range at each gain
* The range is the span of VIN about VCM over which the incremental gain
* dVOUT/dVIN stays within 1% of its value at VCM, with the trim at mid-code in
* normal operation. VIN ramps from VCM to each side and back with the output
* moving at 10 V/ms at most, about the steepest slope of a full-scale 1 kHz
* sine, and the gains follow one another in one transient. A transient was
* taken because DC sweeps through the point where the pair cuts off failed
* to converge at fast_hot. Near the rails at high gain the ramp reads a
* narrower range than a DC sweep (0.12 V against 0.05 V at 24 dB, tt).

* each gain has a 900 us slot: 20 us at VCM after the tap changes, then VIN
* down and back in 440 us and up and back in 440 us, by 2.2 V / G or to a rail
VDDA VDDA 0 {vdd}
VCMS VCMS 0 1.5
RCM VCMS VCM 10
VSIG SIG VCMS pwl(0 0
+ 20u 0 240u -1.5 460u 0 680u {vdd-1.5} 900u 0
+ 920u 0 1140u -1.1026 1360u 0 1580u 1.1026 1800u 0
+ 1820u 0 2040u -0.5526 2260u 0 2480u 0.5526 2700u 0
+ 2720u 0 2940u -0.2770 3160u 0 3380u 0.2770 3600u 0
+ 3620u 0 3840u -0.1388 4060u 0 4280u 0.1388 4500u 0)
RIN SIG VIN 1k
CL VOUT 0 5p

Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN VOUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
Xladder VOUT VCM INN SEL0 SEL1 SEL2 SEL3 SEL4 SELB0 SELB1 SELB2 SELB3 SELB4 VDDA 0 ladder
Xcalsw VIN VCM INP INN VOUT OFF ON OFF ON OFF ON VDDA 0 calsw
Xtrimdac TRIML TRIMR OFF OFF OFF OFF OFF OFF ON ON ON ON ON ON ON OFF
+ OFF ON PB PC VDDA 0 trimdac
XWOUT VOUT 0 cparasitic c=80f

* The switch gates are driven as the level shifters would set them, and the
* next tap closes 2 us before the last one opens. The comparator is left
* out, since its gate draws no current.
VON ON 0 {vdd}
VOFF OFF 0 0
VSEL0 SEL0 0 pwl(0 {vdd} 902u {vdd} 903u 0)
VSELB0 SELB0 0 pwl(0 0 902u 0 903u {vdd})
VSEL1 SEL1 0 pwl(0 0 900u 0 901u {vdd} 1802u {vdd} 1803u 0)
VSELB1 SELB1 0 pwl(0 {vdd} 900u {vdd} 901u 0 1802u 0 1803u {vdd})
VSEL2 SEL2 0 pwl(0 0 1800u 0 1801u {vdd} 2702u {vdd} 2703u 0)
VSELB2 SELB2 0 pwl(0 {vdd} 1800u {vdd} 1801u 0 2702u 0 2703u {vdd})
VSEL3 SEL3 0 pwl(0 0 2700u 0 2701u {vdd} 3602u {vdd} 3603u 0)
VSELB3 SELB3 0 pwl(0 {vdd} 2700u {vdd} 2701u 0 3602u 0 3603u {vdd})
VSEL4 SEL4 0 pwl(0 0 3600u 0 3601u {vdd})
VSELB4 SELB4 0 pwl(0 {vdd} 3600u {vdd} 3601u 0)

* Starting guesses for every node of the bias cell and the op amp, near the
* solution at VCM. With the fixture's shorter list, the operating point at
* the start failed now and then in the bias core.
.option gmin=1e-15 pivrel=1e-2 method=gear trtol=1
.nodeset v(xbias.a)=1.8 v(xbias.vb)=0.67 v(xbias.c1)=0.9 v(xbias.c2)=0.9 v(xbias.e2)=0.05
.nodeset v(xbias.a1)={vdd-0.3} v(xbias.b1)={vdd-0.3} v(xbias.vn1)={vdd-0.3} v(xbias.vc1)={vdd-0.3}
.nodeset v(xbias.vr1)={vdd-0.3} v(xbias.vp1)={vdd-0.33} v(xbias.vn2)=0.35 v(xbias.vc2)=0.35
.nodeset v(xbias.vp2)=0.36 v(xbias.ct)=0.36 v(xbias.low)=0.37 v(xbias.o1)={vdd-0.74}
.nodeset v(xbias.d)={0.4*vdd} v(xbias.e)=0.08 v(xbias.dl)=0.02
.nodeset v(xbias.g1)={vdd} v(xbias.g2)={vdd} v(xbias.ok)={vdd} v(xbias.okb)=0 v(bokh)={vdd}
.nodeset v(xbias.su1)={vdd-0.7} v(xbias.su2)={vdd-1.4} v(xbias.vref)=1.07 v(xbias.x)=0.03
.nodeset v(pb)={vdd-0.82} v(pc)={vdd-1.2} v(nb)=0.7 v(nc)=1.12
.nodeset v(vout)=1.5 v(inn)=1.5 v(inp)=1.5 v(triml)={vdd-0.72} v(trimr)={vdd-0.94}
.nodeset v(xopamp.e)=0.83 v(xopamp.cp)=1.65 v(xopamp.cn)=1.65 v(xopamp.y)=1.65 v(xopamp.vg)=2.7
.nodeset v(xopamp.n1)=0.7 v(xopamp.ng)=0.7 v(xopamp.ns)=0.7 v(xopamp.zn)=0.7 v(xopamp.vbn)=1.55
.nodeset v(xopamp.p1)={vdd-0.72} v(xopamp.sr)={vdd-0.72} v(xopamp.zp)={vdd-0.72} v(xopamp.vbp)={vdd-1.8}
.nodeset v(xopamp.sn)={vdd-0.06} v(xopamp.sp)={vdd-0.06}
.nodeset v(xtrimdac.s0)={vdd-0.4} v(xtrimdac.s1)={vdd-0.4} v(xtrimdac.s2)={vdd-0.4}
.nodeset v(xtrimdac.s3)={vdd-0.4} v(xtrimdac.s4)={vdd-0.4} v(xtrimdac.s5)={vdd-0.4}
.nodeset v(xtrimdac.s6)={vdd-0.4} v(xtrimdac.sh)={vdd-0.4} v(xtrimdac.sm)={vdd-0.4}
.nodeset v(xtrimdac.c0)={vdd-0.72} v(xtrimdac.c1)={vdd-0.72} v(xtrimdac.c2)={vdd-0.72}
.nodeset v(xtrimdac.c3)={vdd-0.72} v(xtrimdac.c4)={vdd-0.72} v(xtrimdac.c5)={vdd-0.72}
.nodeset v(xtrimdac.c6)={vdd-0.93} v(xtrimdac.cm)={vdd-0.72} v(xtrimdac.ch)=1.25

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
tran 0.5u 4500u 0 0.5u
let slope = deriv(v(vout)) / (deriv(v(vin)) + 1e-12)

* windows start 5 us into each ramp, where the slope has settled
let index = 0
foreach setting_db 0 6 12 18 24
  let start = index * 900u
  let down_from = start + 25u
  let down_to = start + 240u
  let up_from = start + 465u
  let up_to = start + 680u
  set down_from = "$&down_from"
  set down_to = "$&down_to"
  set up_from = "$&up_from"
  set up_to = "$&up_to"
  let index = index + 1

  * a measure that fails keeps the -1 set before it, and nothing is printed
  let at_vcm = -1
  meas tran at_vcm find slope at = $down_from
  let deviation = abs(slope / at_vcm - 1)
  let in_low = -1
  let out_low = -1
  let in_high = -1
  let out_high = -1
  meas tran in_low find v(vin) when deviation = 0.01 rise = 1 from = $down_from to = $down_to
  meas tran out_low find v(vout) when deviation = 0.01 rise = 1 from = $down_from to = $down_to
  meas tran in_high find v(vin) when deviation = 0.01 rise = 1 from = $up_from to = $up_to
  meas tran out_high find v(vout) when deviation = 0.01 rise = 1 from = $up_from to = $up_to
  if at_vcm lt 0 or in_low lt 0 or out_low lt 0 or in_high lt 0 or out_high lt 0
    echo "swing at $setting_db dB: a ramp ended before the gain left its 1% band"
  else
    echo "in_low_{$setting_db}db_v = $&in_low"
    echo "in_high_{$setting_db}db_v = $&in_high"
    echo "out_low_{$setting_db}db_v = $&out_low"
    echo "out_high_{$setting_db}db_v = $&out_high"
  end
end
.endc
.end
