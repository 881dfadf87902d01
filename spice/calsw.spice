* gridtrim-pga calibration switches around the op amp inputs
.subckt calsw VIN VCM INP INN VOUT CAL CALB FB FBB CMN CMNB VDDA VSS

* VIN to INP, NMOS only: INP stops a VGS below VDDA, so with VIN at the top
* rail the pair's cascodes keep conducting and the output cannot reverse
* w = 6u gives about 1 kOhm at slow_cold, for noise
XNIN VIN CALB INP VSS sg13_hv_nmos w=6u l=0.5u

* VCM to INP during calibration
XNCI VCM CAL INP VSS sg13_hv_nmos w=4u l=0.5u
XPCI VCM CALB INP VDDA sg13_hv_pmos w=4u l=0.5u

* unity reset, VOUT to INN; VOUT can sit at a rail when it closes
XNFB VOUT FB INN VSS sg13_hv_nmos w=4u l=0.5u
XPFB VOUT FBB INN VDDA sg13_hv_pmos w=4u l=0.5u

* open window, VCM to INN
XNCN VCM CMN INN VSS sg13_hv_nmos w=4u l=0.5u
XPCN VCM CMNB INN VDDA sg13_hv_pmos w=4u l=0.5u

XWINP INP VSS cparasitic c=20f
.ends calsw
