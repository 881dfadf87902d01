* gridtrim-pga power-up on a slow supply: VDDA ramps over 1 ms with RST_N high from the start
* The logic supply is up in 10 us and RST_N follows it, so calibration starts
* as soon as BIAS_OK rises on the way up. BIAS_OK needs VDDA above about
* 2.8 V, so READY comes near 1.07 ms with the amplifier's full headroom.
* VCM comes from a stage on the same supply and ramps with VDDA.
.include spice/pga_analog.spice
.include spice/gridtrim.spice

VDDA VDDA 0 pwl(0 0 1m {vdd})
VDDD VDDD 0 pwl(0 0 10u {vddd})
VCMS VCMS 0 pwl(0 0 1m 1.5)
RCM VCMS VCM 10
VSIG SIG VCMS pwl(0 0 1.3m 0 1.30002m 50m)
RIN SIG VIN 1k
CL VOUT 0 5p

VCLKS CLKS 0 pulse(0 {vddd} 0.5u 2n 2n 498n 1u)
RCLK CLKS CLK 100
RRST VDDD RST_N 100
VG2 G2 0 {vddd}
VG1 G1 0 0
VG0 G0 0 0

XDUT VIN VCM VOUT VDDA VDDD 0 CLK RST_N G0 G1 G2 READY gridtrim
.model calctl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/calctl.vvp"]

.option method=gear reltol=1e-4
.save v(vout) v(vcm) v(ready) v(sig) v(vdda) i(vdda) v(xdut.t0) v(xdut.t1) v(xdut.t2)
+ v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6)
.tran 20n 1.33m uic

.control
* extraction drops each npn13G2's selft=0, so the kit's default is set to the
* same; with self-heating on, the thermal node goes to NaN at -40 C and 100 C
alterparam npn13g2 selft=0
reset
run
meas tran ready_s when v(ready) = 0.6 rise = 1
meas tran vdda_at_ready find v(vdda) when v(ready) = 0.6 rise = 1
let output = v(vout) - v(vcm)
meas tran before avg output from = 1.29m to = 1.3m
meas tran after avg output from = 1.325m to = 1.33m
meas tran sig_before find v(sig) at = 1.29m
meas tran sig_after find v(sig) at = 1.329m
meas tran bit0 find v(xdut.t0) at = 1.329m
meas tran bit1 find v(xdut.t1) at = 1.329m
meas tran bit2 find v(xdut.t2) at = 1.329m
meas tran bit3 find v(xdut.t3) at = 1.329m
meas tran bit4 find v(xdut.t4) at = 1.329m
meas tran bit5 find v(xdut.t5) at = 1.329m
meas tran bit6 find v(xdut.t6) at = 1.329m
let low_bits = (bit0 gt 0.6) + 2 * (bit1 gt 0.6) + 4 * (bit2 gt 0.6) + 8 * (bit3 gt 0.6)
let final_code = low_bits + 16 * (bit4 gt 0.6) + 32 * (bit5 gt 0.6) + 64 * (bit6 gt 0.6)
let ready_us = ready_s * 1e6
let offset_uv = abs(before) / 15.8489 * 1e6
let step_error_pct = abs((after - before) / (15.8489 * (sig_after - sig_before)) - 1) * 100
echo "final_code = $&final_code"
echo "ready_us = $&ready_us"
echo "vdda_at_ready_v = $&vdda_at_ready"
echo "offset_uv = $&offset_uv"
echo "step_error_pct = $&step_error_pct"
.endc

.end
