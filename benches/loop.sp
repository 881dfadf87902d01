* gridtrim-pga op amp alone, loop gain in unity feedback into 5 pF
.include spice/bias.spice

VDDA VDDA 0 {vdd}
VCMS VCMS 0 1.5
RCM VCMS INP 10
CL OUT 0 5p

Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN OUT VDDA 0 NB PB NC PC TRIML TRIMR opamp

* loop broken at INN
VBREAK INN OUT dc 0 ac 1

.control
* Every npn13G2 of the schematics sets selft=0, and extraction drops instance
* parameters, so the kit's default is set to the same before the run. With
* self-heating on, the thermal node goes to NaN at -40 C and at 100 C.
alterparam npn13g2 selft=0
reset

* The follower has a second DC solution with OUT at VDDA and the INN devices
* saturated, which gmin stepping finds on the extracted core at fast_hot.
* Source stepping, which brings the supplies up from zero as at power-up, is
* tried when the first solution is off. The transient fallback stays off.
optran 1 1 1 0 10u 0
op
let out_v = v(out)
if abs(out_v - 1.5) gt 0.05
  option gminsteps=0
  op
  let out_v = v(out)
end
echo "out_v = $&out_v"
if abs(out_v - 1.5) gt 0.05
  echo "follower output off 1.5 V, no phase margin printed"
  quit 1
end

ac dec 40 10 1g
let loop = -v(out) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac phase_at find loop_deg when loop_db = 0
meas ac a0_db find loop_db at = 10
let pm_deg = 180 + phase_at
let ugf_mhz = ugf_hz / 1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"

* the AC analysis solves its own operating point, so its gain shows which
if a0_db lt 60
  echo "loop gain at 10 Hz below 60 dB, no phase margin printed"
  quit 1
end
echo "pm_deg = $&pm_deg"
.endc
.end
