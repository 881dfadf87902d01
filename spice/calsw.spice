* gridtrim-pga calibration switches around the op amp inputs
.subckt calsw VIN VCM INP INN VOUT CAL CALB FB FBB CMN CMNB VDDA VSS

* VIN to INP, NMOS only: INP stops a VGS below VDDA, so with VIN at the top
* rail the pair's cascodes keep conducting and the output cannot reverse
* Near that stop the switch runs in weak inversion and the pair's base
* current drops across it, which ends the linear input range at 0 dB. Four
* times the width moves that end up by 25 to 40 mV and lowers its noise.
XNIN VIN CALB INP VSS sg13_hv_nmos w=24u l=0.5u

* VCM to INP during calibration
XNCI VCM CAL INP VSS sg13_hv_nmos w=4u l=0.5u
XPCI VCM CALB INP VDDA sg13_hv_pmos w=4u l=0.5u

* unity reset, VOUT to INN; VOUT can sit at a rail when it closes
XNFB VOUT FB INN VSS sg13_hv_nmos w=4u l=0.5u
XPFB VOUT FBB INN VDDA sg13_hv_pmos w=4u l=0.5u

* open window, VCM to INN
XNCN VCM CMN INN VSS sg13_hv_nmos w=4u l=0.5u
XPCN VCM CMNB INN VDDA sg13_hv_pmos w=4u l=0.5u

* input clamp, carries nothing while the loop holds INP and INN together
* A step of VIN from rail to rail lifts INP at once while INN follows VOUT,
* which slews. Unclamped, the pair then saw 2.1 V of reverse VBE against the
* kit's 1.6 V rating. One diode-connected device a direction holds INP - INN
* near one threshold voltage. PMOS, because NMOS diodes here stopped the
* operating point of the whole amplifier from converging at slow_cold.
XDP INN INN INP VDDA sg13_hv_pmos w=24u l=0.5u
XDN INP INP INN VDDA sg13_hv_pmos w=24u l=0.5u

XWINP INP VSS cparasitic c=20f
.ends calsw
