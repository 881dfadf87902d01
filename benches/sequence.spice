* gridtrim-pga power-up sequence: ramps, reset, calibration, READY, a 24 dB step
* Supplies ramp in 10 us and RST_N rises 5 us after both are valid. VCM comes
* from a stage on the same supply, so it ramps with VDDA, and VIN with it. The
* step of 50 mV comes at 175 us, well after READY (about 150 us).
.param tramp=10u trst=15u tstep=175u vstep=50m

VDDA VDDA 0 pwl(0 0 {tramp} {vdd})
VDDD VDDD 0 pwl(0 0 {tramp} {vddd})
VCMS VCMS 0 pwl(0 0 {tramp} 1.5)
RCM VCMS VCM 10
VSIG SIG VCMS pwl(0 0 {tstep} 0 {tstep+2n} {vstep})
RIN SIG VIN 1k
CL VOUT 0 5p

VCLKS CLKS 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLK 100
VRSTS RSTS 0 pwl(0 0 {trst} 0 {trst+2n} {vddd})
RRST RSTS RST_N 100
VG2 G2 0 {vddd}
VG1 G1 0 0
VG0 G0 0 0

XDUT VIN VCM VOUT VDDA VDDD 0 CLK RST_N G0 G1 G2 READY gridtrim
.model calctl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calctl.vvp"]

.option method=gear reltol=1e-4
.save v(vout) v(vcm) v(ready) v(sig) i(vdda) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3)
+ v(xdut.t4) v(xdut.t5) v(xdut.t6)
.tran 100n 200u uic

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
run
meas tran ready_s when v(ready) = 0.6 rise = 1
let output = v(vout) - v(vcm)
meas tran before avg output from = 165u to = 175u
meas tran after avg output from = 195u to = 200u
meas tran supply avg i(vdda) from = 160u to = 175u
meas tran sig_before find v(sig) at = 170u
meas tran sig_after find v(sig) at = 199u
meas tran bit0 find v(xdut.t0) at = 199u
meas tran bit1 find v(xdut.t1) at = 199u
meas tran bit2 find v(xdut.t2) at = 199u
meas tran bit3 find v(xdut.t3) at = 199u
meas tran bit4 find v(xdut.t4) at = 199u
meas tran bit5 find v(xdut.t5) at = 199u
meas tran bit6 find v(xdut.t6) at = 199u
let low_bits = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6)
let final_code = low_bits + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6) + 64 * (bit6 gt 0.6)
let ready_us = ready_s * 1e6
let offset_uv = abs(before) / 15.8489 * 1e6
let iq_ua = -supply * 1e6
let step_error_pct = abs((after - before) / (15.8489 * (sig_after - sig_before)) - 1) * 100
echo "final_code = $&final_code"
echo "ready_us = $&ready_us"
echo "offset_uv = $&offset_uv"
echo "iq_ua = $&iq_ua"
echo "step_error_pct = $&step_error_pct"
.endc
