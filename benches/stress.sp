* gridtrim-pga stress: VDDD late, calibration, overdrive at both rails, gain steps while driven
.include spice/pga_analog.spice
.include spice/gridtrim.spice

* VDDA ramps first and VDDD follows at 20 us, so the shifters' keepers hold
* every switch while the logic is unpowered. VCM and VIN's source ramp with
* VDDA, as they come from stages on the same supply. VIN sits 1 V above VCM
* once up, so a half-open switch shows as current from VIN.
VDDA VDDA 0 pwl(0 0 10u {vdd})
VDDD VDDD 0 pwl(0 0 20u 0 25u {vddd})
VCMS VCMS 0 pwl(0 0 10u 1.5)
RCM VCMS VCM 10
VSIG SIG 0 pwl(0 0 10u 2.5 25u 2.5 25.1u 1.5 180u 1.5 180.1u {vdd} 195u {vdd} 195.1u 0
+ 225u 0 225.1u {vdd} 240u {vdd} 240.1u 1.55)
RIN SIG VIN 1k
CL VOUT 0 5p

VCLKS CLKS 0 pulse(0 {vddd} 25.5u 2n 2n 498n 1u)
RCLK CLKS CLK 100
* RST_N opens with a falling edge, so the logic's asynchronous reset holds
* its outputs at their reset levels from time zero, as flip-flops held in
* reset do while VDDD comes up. Without the edge the co-simulated logic kept
* its unknown start, all zeros, until the first clock edge at 25.5 us, and
* the shifters followed those zeros as VDDD rose: the loop opened with INN
* on no switch.
VRSTS RSTS 0 pwl(0 {vddd} 2n 0 30u 0 30.002u {vddd})
RRST RSTS RST_N 100
* 24 dB, 0 dB from 210 us, 24 dB from 240 us and 0 dB again at 255 us
VG2S G2S 0 pwl(0 {vddd} 210u {vddd} 210.002u 0 240u 0 240.002u {vddd} 255u {vddd} 255.002u 0)
RG2 G2S G2 100
VG1 G1 0 0
VG0 G0 0 0

XDUT VIN VCM VOUT VDDA VDDD 0 CLK RST_N G0 G1 G2 READY gridtrim
.model calctl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calctl.vvp"]

* trapezoidal: with Gear the bias core's npn stopped the fast_hot, 3.0 V run at 22 us
.option method=trap reltol=1e-4
.save v(vout) v(vcm) v(ready) i(vsig)
+ v(xdut.xanalog.xopamp.cp) v(xdut.xanalog.xopamp.cn) v(xdut.xanalog.xopamp.e)
+ v(xdut.xanalog.inp) v(xdut.xanalog.inn)
+ v(xdut.xanalog.xbias.c1) v(xdut.xanalog.xbias.c2) v(xdut.xanalog.xbias.e2)
.tran 10n 270u uic

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
run
let vce_pair_p = v(xdut.xanalog.xopamp.cp) - v(xdut.xanalog.xopamp.e)
let vce_pair_n = v(xdut.xanalog.xopamp.cn) - v(xdut.xanalog.xopamp.e)
let vce_core_1 = v(xdut.xanalog.xbias.c1)
let vce_core_8 = v(xdut.xanalog.xbias.c2) - v(xdut.xanalog.xbias.e2)
let vbe_reverse_p = v(xdut.xanalog.xopamp.e) - v(xdut.xanalog.inp)
let vbe_reverse_n = v(xdut.xanalog.xopamp.e) - v(xdut.xanalog.inn)
let output = v(vout) - v(vcm)
meas tran pair_p max vce_pair_p
meas tran pair_n max vce_pair_n
meas tran core_1 max vce_core_1
meas tran core_8 max vce_core_8
meas tran reverse_p max vbe_reverse_p
meas tran reverse_n max vbe_reverse_n
meas tran leak avg i(vsig) from = 12u to = 20u
meas tran high_24 find output at = 194u
meas tran low_24 find output at = 209u
meas tran low_0 find output at = 224u
meas tran high_0 find output at = 239u
meas tran driven_24 find output at = 254u
meas tran driven_0 find output at = 269u
meas tran ready_s when v(ready) = 0.6 rise = 1
let vce_max_v = pair_p
let vbe_reverse_v = reverse_p
let polarity_v = high_24
if pair_n gt vce_max_v
  let vce_max_v = pair_n
end
if core_1 gt vce_max_v
  let vce_max_v = core_1
end
if core_8 gt vce_max_v
  let vce_max_v = core_8
end
if reverse_n gt vbe_reverse_v
  let vbe_reverse_v = reverse_n
end
if -low_24 lt polarity_v
  let polarity_v = -low_24
end
if -low_0 lt polarity_v
  let polarity_v = -low_0
end
if high_0 lt polarity_v
  let polarity_v = high_0
end
let vin_leak_ua = abs(leak) * 1e6
let recovery_24 = abs(driven_24 - 15.8489 * 0.05) * 1e3
let recovery_0 = abs(driven_0 - 0.05) * 1e3
let ready_us = ready_s * 1e6
echo "ready_us = $&ready_us"
echo "vin_leak_ua = $&vin_leak_ua"
echo "vbe_reverse_v = $&vbe_reverse_v"
echo "polarity_v = $&polarity_v"
echo "recovery_24_mv = $&recovery_24"
echo "recovery_0_mv = $&recovery_0"
echo "vce_max_v = $&vce_max_v"
.endc
.end
