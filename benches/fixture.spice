* gridtrim-pga analog fixture with the logic held at DC levels
.param t0=0 t1=0 t2=0 t3=0 t4=0 t5=0 t6=1 tap0=0 tap1=0 tap2=0 tap3=0 tap4=0
.param cal=0 fb=0 cmn=0 latch=0

VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vddd}
VCMS VCMS 0 1.5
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
