* gridtrim-pga settling from zero: the whole amplifier in its reset state, supplies ramped in 1 us
.include spice/pga_analog.spice

* reset state of the logic: unity follower of VCM, trim at mid-code
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=1 tap0=0 tap1=0 tap2=0 tap3=0 tap4=0
.param cal=1 fb=1 cmn=0 latch=0

* VCM and VIN's source come from stages on the same supply
VDDA VDDA 0 pwl(0 0 1u {vdd})
VDDD VDDD 0 pwl(0 0 1u {vddd})
VCMS VCMS 0 pwl(0 0 1u 1.5)
RCM VCMS VCM 10
VSIG SIG VCMS 0
RIN SIG VIN 1k
CL VOUT 0 5p

XDUT VIN VCM VOUT VDDA VDDD 0 T0 T1 T2 T3 T4 T5 T6 TAP0 TAP1 TAP2 TAP3 TAP4
+ CAL FB CMN LATCH CMP BIAS_OK pga_analog

* the logic's bridges drive fixed levels whatever VDDD does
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

.option method=gear
.save v(vout) v(vcm) v(bias_ok) v(xdut.nb)
.tran 100n 10u 0 100n uic

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
run

* a transient that stops leaves the script running on a truncated plot
let last = length(time) - 1
let end_us = time[last] * 1e6
if end_us < 9.999
  echo "settling transient stopped at $&end_us us"
else
  let nb_v = v(xdut.nb)[last]
  let bias_ok_v = v(bias_ok)[last]
  let follower_mv = (v(vout)[last] - v(vcm)[last]) * 1e3
  echo "nb_v = $&nb_v"
  echo "bias_ok_v = $&bias_ok_v"
  echo "follower_mv = $&follower_mv"
end
.endc
.end
