* gridtrim-pga loop gain at 0 dB into 5 pF
* The loop is broken between the selected tap and INN; everything else that
* hangs on INN and VOUT stays in place.
VDDA VDDA 0 {vdd}
VCMS VCMS 0 1.5
RCM VCMS VCM 10
RIN VCMS VIN 1k
CL VOUT 0 5p

Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN VOUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
Xladder VOUT VCM FBK ON OFF OFF OFF OFF OFF ON ON ON ON VDDA 0 ladder
Xcalsw VIN VCM INP INN VOUT OFF ON OFF ON OFF ON VDDA 0 calsw
Xtrimdac TRIML TRIMR OFF OFF OFF OFF OFF OFF ON ON ON ON ON ON ON OFF
+ OFF ON PB PC VDDA 0 trimdac
Xcomparator VOUT VCM OFF Q QB VDDA 0 NB PB comparator
XWOUT VOUT 0 cparasitic c=80f

VON ON 0 {vdd}
VOFF OFF 0 0
VBREAK INN FBK dc 0 ac 1

.control
op
let gm_p = @n.xopamp.xmpo.nsg13_hv_pmos[gm]
let gm_n = @n.xopamp.xmno.nsg13_hv_nmos[gm]
let rz_p = 1 / @n.xopamp.xmzp.nsg13_hv_pmos[gds]
let rz_n = 1 / @n.xopamp.xmzn.nsg13_hv_nmos[gds]
let rzgm_p = rz_p * gm_p
let rzgm_n = rz_n * gm_n
echo "rzgm_p = $&rzgm_p"
echo "rzgm_n = $&rzgm_n"

ac dec 40 10 1g
let loop = -v(fbk) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac phase_at find loop_deg when loop_db = 0
meas ac a0_db find loop_db at = 10
let pm_deg = 180 + phase_at
let ugf_mhz = ugf_hz / 1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
